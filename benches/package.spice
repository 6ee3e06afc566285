* numtune package and pad blocks, placed by the bench surroundings and simulated alone by the model

* VSS down-bonds
.subckt ground_bonds vss board l=0.1n
Lvss vss bond {l}
Rvss bond board 0.05
.ends ground_bonds

* The integrator's pad at RFIN, with its route to the macro (pad_ff, in the bench defaults)
.subckt rf_pad rfin vss
Cpad rfin vss {pad_ff*1f}
.ends rf_pad
