* numtune bench defaults
* A plain deck may include this anywhere, because sign-off appends its own parameters after the
* deck and the last .param wins. A command bench must write it ahead of the sign-off header, or
* these values would override a row's `at`.

* Input coil on the board, centred by the captrim and trimmed benches on the extracted cells so that
* the typical die trims near the reset cap code of the 2.6 GHz band; the VSS down-bonds; the reset codes,
* with the 2.4 GHz band's reset cap code beside them
.param lg_nh=9.4 lvss_nh=0.1 bias_code=8 cap_code=3 cap_code_2g4=7

* The integrator's RFIN pad with its route to the macro, 20 to 36 fF (a 43 to 57 um pad alone)
.param pad_ff=28

* Supply and reference steady from the start; the powerup bench ramps them from zero
.param power_ramp=0 ramp_us=1
