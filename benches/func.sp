numtune func: whole amplifier at the reset codes, 2.6 GHz tone of -30 dBm
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/environment.spice

* -30 dBm available from 50 ohm is 20 mV open-circuit amplitude. The tone rises over 4 ns
* after 2 ns of idle, so the idle current is taken from the transient itself, and the output is
* read over 13 cycles from 7 ns after the rise, when the networks have settled.
.param tone_amp=0.02 tone_f=2.6e9
Btone tone 0 v = {tone_amp} * sin(2 * pi * {tone_f} * time) * min(max(time - 2n, 0) / 4n, 1)
Rsource tone src 50
Rport rfout vss 50

.control
set num_threads=1
save v(rfout) i(vsupply) v(lead_probe) v(pad_probe)
save v(board_lsh_probe) v(board_lsh_q_probe) v(board_lg_probe) v(board_lg_q_probe)
tran 5p 18n 0 5p

meas tran idle_supply avg i(vsupply) from=0.5n to=2n
meas tran out_pp pp v(rfout) from=13n to=18n
meas tran lead_nh avg v(lead_probe) from=0 to=2n
meas tran pad_ff avg v(pad_probe) from=0 to=2n
meas tran board_lsh_nh avg v(board_lsh_probe) from=0 to=2n
meas tran board_lsh_q avg v(board_lsh_q_probe) from=0 to=2n
meas tran board_lg_nh avg v(board_lg_probe) from=0 to=2n
meas tran board_lg_q avg v(board_lg_q_probe) from=0 to=2n
let idle_ma = -idle_supply * 1e3

* transducer gain: output amplitude against half the open-circuit source amplitude
let gain_db = 20 * log10((out_pp / 2) / (0.02 / 2))
echo "idle_ma = $&idle_ma"
echo "gain_db = $&gain_db"
echo "lead_nh = $&lead_nh"
echo "pad_ff = $&pad_ff"
echo "board_lsh_nh = $&board_lsh_nh"
echo "board_lsh_q = $&board_lsh_q"
echo "board_lg_nh = $&board_lg_nh"
echo "board_lg_q = $&board_lg_q"
.endc
.end
