numtune bandchange: cap code switched between the ends of its range and back
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/environment.spice

* The source and the mixer buffer's port stay connected, with no tone
Rsource src 0 50
Rport rfout vss 50

* Codes 0 and 15 as node voltages, so that the control block can work out the driver edges. Every
* unit of the bank switches, so the step bounds that of any pair of trimmed codes that a die can
* hold for its two bands, at any corner and after any trim.
Vcode_from code_from 0 0
Vcode_to code_to 0 15

.control
set num_threads=1
op
let supply = v(vdd)
let from = v(code_from)
let to = v(code_to)
echo "from_code = $&from"
echo "to_code = $&to"

* Code drivers step at 0.5 us and back at 7 us with 1 ns edges, through the 1 kohm of the surroundings
let k = 0
let high = vector(4)
let low = vector(4)
while k < 4
  let high[k] = supply * (floor(from / 2^k) - 2 * floor(from / 2^(k + 1)))
  let low[k] = supply * (floor(to / 2^k) - 2 * floor(to / 2^(k + 1)))
  let k = k + 1
end
let a0 = high[0]
let b0 = low[0]
let a1 = high[1]
let b1 = low[1]
let a2 = high[2]
let b2 = low[2]
let a3 = high[3]
let b3 = low[3]
alter @vc0[pwl] = [ 0 $&a0 0.5u $&a0 0.501u $&b0 7u $&b0 7.001u $&a0 ]
alter @vc1[pwl] = [ 0 $&a1 0.5u $&a1 0.501u $&b1 7u $&b1 7.001u $&a1 ]
alter @vc2[pwl] = [ 0 $&a2 0.5u $&a2 0.501u $&b2 7u $&b2 7.001u $&a2 ]
alter @vc3[pwl] = [ 0 $&a3 0.5u $&a3 0.501u $&b3 7u $&b3 7.001u $&a3 ]

save i(l.xlna.xls.lcoil) v(xlna.xmacro.g) v(lead_probe) v(pad_probe)
save v(board_lsh_probe) v(board_lsh_q_probe) v(board_lg_probe) v(board_lg_q_probe)
tran 2n 13.5u

* core current through the degeneration coil, settled when it stays within 1% of each end value
let core = i(l.xlna.xls.lcoil)
meas tran core_before avg core from=0.3u to=0.5u
meas tran core_to avg core from=6.5u to=7u
meas tran core_back avg core from=13u to=13.5u
meas tran gate_before avg v(xlna.xmacro.g) from=0.3u to=0.5u
let error_to = abs(core - core_to) / abs(core_to)
let error_back = abs(core - core_back) / abs(core_back)
meas tran last_to when error_to=0.01 fall=last from=0.5u to=7u
meas tran last_back when error_back=0.01 fall=last from=7u to=13.5u
let settle_us = max(last_to - 0.5u, last_back - 7u) * 1e6
let gate_step = abs(v(xlna.xmacro.g) - gate_before)
meas tran gate_step_max max gate_step from=0.5u to=13.5u
let gate_step_mv = gate_step_max * 1e3
let core_ma = core_before * 1e3
let core_to_ma = core_to * 1e3
meas tran lead_nh avg v(lead_probe) from=0 to=0.5u
meas tran pad_ff avg v(pad_probe) from=0 to=0.5u
meas tran board_lsh_nh avg v(board_lsh_probe) from=0 to=0.5u
meas tran board_lsh_q avg v(board_lsh_q_probe) from=0 to=0.5u
meas tran board_lg_nh avg v(board_lg_probe) from=0 to=0.5u
meas tran board_lg_q avg v(board_lg_q_probe) from=0 to=0.5u
echo "core_ma = $&core_ma"
echo "core_to_ma = $&core_to_ma"
echo "settle_us = $&settle_us"
echo "gate_step_mv = $&gate_step_mv"
echo "lead_nh = $&lead_nh"
echo "pad_ff = $&pad_ff"
echo "board_lsh_nh = $&board_lsh_nh"
echo "board_lsh_q = $&board_lsh_q"
echo "board_lg_nh = $&board_lg_nh"
echo "board_lg_q = $&board_lg_q"
.endc
.end
