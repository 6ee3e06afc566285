* numtune_macro: the drawn macro's schematic, which layout/numtune_macro.tcl draws
* Every element is the kit's, so that LVS can match it; the passive blocks and RB are in
* spice/numtune_blocks.spice. The coils stay outside: the level above joins Ls from SRC to VSS
* and Ld from VDDRF to DRN. The plates' parasitics and the routes come from the extraction.

.subckt numtune_macro RFIN RFOUT SRC DRN VDDRF VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3
XIN RFIN G VDD VSS numtune_input
XBANK G C0 C1 C2 C3 VDD VSS lna_capbank
XCORE G SRC DRN VCAS REP VSS lna_core
XBIAS IREF B0 B1 B2 B3 REP VCAS VDD VSS lna_bias

* RB sits at the gate, so that the long route from the bias block carries REP, which is
* decoupled, and not the gate.
XRB G REP VSS gate_bias

XDRAIN VDD VDDRF DRN VSS numtune_drain
XOUT DRN RFOUT numtune_output
XSUP VDD VSS supply_decoupling
.ends numtune_macro
