* numtune bench surroundings, less the input coil and the macro
.include $ROOT/benches/package.spice

* Package and board
Xbonds vss 0 ground_bonds l={lvss_nh*1n}
Vsupply vdd_board 0 dc {vdd} pwl(0 {vdd*(1-power_ramp)} {ramp_us*1u} {vdd})
Lvdd vdd_board vdd_bond 1n
Rvdd vdd_bond vdd 0.1

Xpad rfin vss rf_pad

* The lead inductance in nH and the pad in fF as node voltages, so that every bench can print what
* it ran with
Vlead_probe lead_probe 0 {lvss_nh}
Vpad_probe pad_probe 0 {pad_ff}

* The board's input coils as node voltages (nH and Q), so that every bench can print the parts it ran with
Vboard_lsh_probe board_lsh_probe 0 {lsh_nh*(1+board_tol_pct/100)}
Vboard_lsh_q_probe board_lsh_q_probe 0 {board_q}
Vboard_lg_probe board_lg_probe 0 {lg_nh*(1+board_tol_pct/100)}
Vboard_lg_q_probe board_lg_q_probe 0 {board_q}

* Reference current, flat with temperature, following the supply by half a ramp
Iref 0 iref dc 100u pwl(0 {100u*(1-power_ramp)} {ramp_us*0.5u} {100u*(1-power_ramp)} {ramp_us*1.5u} 100u)

* Trim codes, from the supply through 1 kohm, as the trim register on VDD drives them
Vb0 b0_drive 0 {vdd*(floor(bias_code/1)-2*floor(bias_code/2))}
Vb1 b1_drive 0 {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
Vb2 b2_drive 0 {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
Vb3 b3_drive 0 {vdd*(floor(bias_code/8)-2*floor(bias_code/16))}
Vc0 c0_drive 0 {vdd*(floor(cap_code/1)-2*floor(cap_code/2))}
Vc1 c1_drive 0 {vdd*(floor(cap_code/2)-2*floor(cap_code/4))}
Vc2 c2_drive 0 {vdd*(floor(cap_code/4)-2*floor(cap_code/8))}
Vc3 c3_drive 0 {vdd*(floor(cap_code/8)-2*floor(cap_code/16))}
Rb0 b0_drive b0 1k
Rb1 b1_drive b1 1k
Rb2 b2_drive b2 1k
Rb3 b3_drive b3 1k
Rc0 c0_drive c0 1k
Rc1 c1_drive c1 1k
Rc2 c2_drive c2 1k
Rc3 c3_drive c3 1k
