* numtune package and pad blocks, placed by the bench surroundings and simulated alone by the model

* VSS down-bonds
.subckt ground_bonds vss board l=0.1n
Lvss vss bond {l}
Rvss bond board 0.05
.ends ground_bonds

* Pad and ESD at RFIN
* The pad is an estimate of a 50 um square of met5 over the substrate, with its via stack. Pad and
* diodes were cut from a 60 um pad and 20 um2 diodes (40 fF and about 10 fF more), because fixed
* capacitance at RFIN sets how far Lg can rise, and Lg sets the depth of the 2.4 GHz band's match.
.subckt rf_pad rfin vdd vss
Cpad rfin vss 28f
XDesdn vss rfin sky130_fd_pr__diode_pw2nd_05v5 area=14 perim=15
XDesdp rfin vdd sky130_fd_pr__diode_pd2nw_05v5 area=14 perim=15
.ends rf_pad
