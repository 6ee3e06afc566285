* numtune coil models
* An on-chip coil is L with a series R that gives its Q at 2.6 GHz and 27 C at the typical sheet
* resistance, scaled by the kit's top-metal sheet resistance of the corner and with the top metal's
* temperature coefficients, both from the kit's own res_generic_m5 parameters. Its oxide capacitance to
* the substrate is split between the two ends, 25 fF per nH (a spiral on met5 over field oxide).
* Magic extracts no inductance, so the coils stay models outside the drawn cells.

.subckt coil_onchip a b sub l=1n q=6
Lcoil a mid {l}
Rloss mid b {2*3.14159265*2.6e9*l/q*sw_sky130_fd_pr__res_generic_m5_rs/0.0275} tc1={tc1sky130_fd_pr__res_generic_m5} tc2={tc2sky130_fd_pr__res_generic_m5}
Coxa a sub {l*25e-6}
Coxb b sub {l*25e-6}
.ends coil_onchip

* Off-chip coil (package and board: Lsh and Lg), copper winding, with the series R of its Q at 2.6 GHz
.subckt coil_board a b l=8n q=30
Lcoil a mid {l}
Rloss mid b {2*3.14159265*2.6e9*l/q} tc1=3.93e-3
.ends coil_board
