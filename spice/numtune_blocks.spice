* numtune_macro's passive blocks and gate bias, which the model also simulates on their own

* Input DC block, two 27 um units, 3.0 pF, and the ESD diodes at RFIN
* Cdc's bottom plate is on the pad side, where its capacitance to the substrate joins the pad's.
* The diodes are 3.74 um squares (about 19 fF each at 0 V), cut for capacitance, because fixed
* capacitance at RFIN lowers the top of the cap code range. No ESD level is characterised, and the
* diode to VDD relies on the chip's rail clamp.
.subckt numtune_input RFIN G VDD VSS
XCdc G RFIN sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=2 m=2
XDesdn VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=13.9876 perim=14.96
XDesdp RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=13.9876 perim=14.96
.ends numtune_input

* Drain feed, and the resistor that de-Qs the drain coil
* The drain network draws its supply through 29 ohm and has its own 7.3 pF bypass, so that its RF
* current loops on chip. Fed straight from VDD, that current returned through the supply bond and
* the VSS lead that the input shares, and K fell to 0.39 at ff_cold with a 0.4 nH lead.
* Rq of about 485 ohm holds the drain load near 300 ohm.
.subckt numtune_drain VDD VDDRF D VSS
XRq VDDRF D VSS sky130_fd_pr__res_high_po W=2.85 L=3
XRfeed VDD VDDRF sky130_fd_pr__res_generic_po W=4 L=2.4
XCrf VDDRF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
.ends numtune_drain

* Output series capacitor, a 17 um MIM of 588 fF, bottom plate on the port side
.subckt numtune_output D RFOUT
XCo D RFOUT sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
.ends numtune_output

* Supply decoupling
* 14 units of 30 um, 26 pF, with a series resistor that holds the Q of the resonance with the
* 1 nH supply bond (near 1 GHz) under 1.
.subckt supply_decoupling VDD VSS
XCsup VDD sup_damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=14 m=14
XRsup sup_damp VSS sky130_fd_pr__res_generic_po W=4 L=0.7
.ends supply_decoupling

* Gate bias from the replica, 60 kohm: 30 times the 2 kohm that the gate sees at match, so its
* noise stays near 0.15 dB
.subckt gate_bias G REP VSS
XRB G REP VSS sky130_fd_pr__res_high_po W=0.69 L=129
.ends gate_bias
