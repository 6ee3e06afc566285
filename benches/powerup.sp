numtune powerup: VDD and IREF ramped from zero, the gate settling through RB
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/environment.spice
.param power_ramp=1 ramp_us=1

* The source and the mixer buffer's port stay connected, with no tone
Rsource src 0 50
Rport rfout vss 50

.control
set num_threads=1
save i(vsupply) v(xlna.xmacro.g) v(lead_probe) v(pad_probe)
save v(board_lsh_probe) v(board_lsh_q_probe) v(board_lg_probe) v(board_lg_q_probe)
tran 2n 12u 0 2n uic

* settled when the gate stays within 1 mV of its value at the end
meas tran gate_end avg v(xlna.xmacro.g) from=11u to=12u
let gate_error = abs(v(xlna.xmacro.g) - gate_end)
meas tran settle_time when gate_error=1m fall=last
meas tran idle_supply avg i(vsupply) from=11u to=12u
meas tran lead_nh avg v(lead_probe) from=0 to=1u
meas tran pad_ff avg v(pad_probe) from=0 to=1u
meas tran board_lsh_nh avg v(board_lsh_probe) from=0 to=1u
meas tran board_lsh_q avg v(board_lsh_q_probe) from=0 to=1u
meas tran board_lg_nh avg v(board_lg_probe) from=0 to=1u
meas tran board_lg_q avg v(board_lg_q_probe) from=0 to=1u
let settle_us = settle_time * 1e6
let idle_ma = -idle_supply * 1e3
echo "settle_us = $&settle_us"
echo "gate_v = $&gate_end"
echo "idle_ma = $&idle_ma"
echo "lead_nh = $&lead_nh"
echo "pad_ff = $&pad_ff"
echo "board_lsh_nh = $&board_lsh_nh"
echo "board_lsh_q = $&board_lsh_q"
echo "board_lg_nh = $&board_lg_nh"
echo "board_lg_q = $&board_lg_q"
.endc
.end
