* numtune package and pad blocks, placed by the bench surroundings and simulated alone by the model

* VSS down-bonds
.subckt ground_bonds vss board l=0.1n
Lvss vss bond {l}
Rvss bond board 0.05
.ends ground_bonds

* Pad and ESD at RFIN
* The pad is an estimate of a 60 um square of met5 over the substrate, with its via stack.
.subckt rf_pad rfin vdd vss
Cpad rfin vss 40f
XDesdn vss rfin sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=24
XDesdp rfin vdd sky130_fd_pr__diode_pd2nw_05v5 area=20 perim=24
.ends rf_pad
