* numtune bench defaults
* A plain deck may include this anywhere, because sign-off appends its own parameters after the
* deck and the last .param wins. A command bench must write it ahead of the sign-off header, or
* these values would override a row's `at`.

* Series coil on the board, the tester's nominal part, centred by `python3 -m numtune.match --centre`
* on the extracted cells: with Lsh 6.2 nH the typical die trims to the reset cap codes 3 and 7 from
* Lg 7.80 to 7.90 nH, and 7.85 nH sits in the middle. Then the VSS down-bonds, and the reset codes
* with the 2.4 GHz band's reset cap code beside them.
.param lg_nh=7.85 lvss_nh=0.1 bias_code=8 cap_code=3 cap_code_2g4=7

* Shunt coil on the board at the source side of Lg, the tester's nominal part. The conjugate
* solution of make match at both bands' centres asks for 4.6 nH, and 4.7 nH leaves code 0's S11
* minimum at tt at 2.745 GHz with a 36 fF pad. A larger Lsh spreads the codes further at the top of the
* range, and 6.2 nH puts it at 2.760 GHz with the typical die still centred on codes 3 and 7.
.param lsh_nh=6.2

* A customer's board parts against the tester's, in percent of value and as their Q
.param board_tol_pct=0 board_q=30

* The integrator's RFIN pad with its route to the macro, 20 to 36 fF (a 43 to 57 um pad alone)
.param pad_ff=28

* Supply and reference steady from the start; the powerup bench ramps them from zero
.param power_ramp=0 ramp_us=1
