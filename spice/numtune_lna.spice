* numtune_lna: the macro's top level
*
* Element values follow `make match` at tt on the extracted cells (numtune_amp at 2.6 GHz, K 3.71,
* |delta| 0.721, MAG 16.4 dB at cap code 0):
*   output: the lossy-passive optimum with Ld at Q 6 is 5.26 nH and 575 fF; used as Ld 5.2 nH, which
*     gives the most S21 at 2.6 GHz in the bench, and a 17 um MIM of 588 fF.
*   input: Z_G is 42.5 + j168 ohm, whose real part is below 50 ohm, so no shunt capacitor on chip fits
*     the conjugate solution and Lg stands alone. Its value is a bench default (benches/defaults.spice),
*     centred so that the typical die trims to cap code 3 in the 2.6 GHz band and 7 in the 2.4 GHz band.

.subckt numtune_lna RFIN RFOUT VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3
+ ld_nh=5.2 co_w=17
XAMP RFIN D VDD vdd_rf VSS IREF B0 B1 B2 B3 C0 C1 C2 C3 numtune_amp
XOUT D RFOUT vdd_rf VSS numtune_output ld_nh={ld_nh} co_w={co_w}
.ends numtune_lna

* Output network: shunt coil to the drain supply, series capacitor to the port
.subckt numtune_output D RFOUT VDDRF VSS ld_nh=5.2 co_w=17
XLd VDDRF D VSS coil_onchip l={ld_nh*1n} q=6

* Bottom plate on the port side
XCo D co_mid sky130_fd_pr__cap_mim_m3_1 W={co_w} L={co_w} MF=1 m=1
Rco_series co_mid RFOUT 0.5
Co_plate RFOUT VSS {co_w*co_w*12.4e-18+4*co_w*0.05e-15}
.ends numtune_output

* The amplifier up to its drain: the two-port that the output network matches
* Ls of 1.5 nH gives the most room for shunt capacitance at the gate (Rin 98 ohm, Cin 242 fF
* extracted): the gate's overlap and bulk capacitance sit across the degenerated input, so a larger
* Ls no longer raises Rin. Rq of about 485 ohm holds the drain load near 300 ohm.
.subckt numtune_amp RFIN D VDD VDDRF VSS IREF B0 B1 B2 B3 C0 C1 C2 C3
+ ls_nh=1.5 rq_l=3

XIN RFIN G VSS numtune_input
XBANK G C0 C1 C2 C3 VDD VSS lna_capbank
XBIAS IREF B0 B1 B2 B3 REP VCAS VDD VSS lna_bias

* Gate bias from the replica, 60 kohm: 30 times the 2 kohm that the gate sees at match, so its
* noise stays near 0.15 dB. It sits at the gate, so that the long route from the bias block
* carries REP, which is decoupled, and not the gate.
XRB G REP VSS sky130_fd_pr__res_high_po W=0.69 L=129
XCORE G S D VCAS REP VSS lna_core

* Routes between the drawn blocks
* Estimates from a floorplan with Cdc beside the pad, the core to its right, the bank under the
* gate end of Cdc and the bias block beyond the core: metal 4 over the substrate at 8.4 aF/um2 and
* 37 aF/um of fringe a side, metal 2 at 17 aF/um2 and 40 aF/um. Each block's own wiring comes
* from its extraction once it is drawn.
*   G: 60 um of 2 um metal 4 from Cdc to the core, 20 um to the bank's top, 30 um of metal 2 to VG
*   S: 20 um of 10 um metal 5 strap to the degeneration coil
*   D: 40 um of 4 um metal 5 to Ld, Rq and Co
*   VCAS, REP: 50 um of 1 um metal 2 each between the bias block and the core
Croute_g G VSS 8f
Croute_s S VSS 4f
Croute_d D VSS 6f
Croute_vcas VCAS VSS 5f
Croute_rep REP VSS 5f

* Degeneration coil
XLs S VSS VSS coil_onchip l={ls_nh*1n} q=6

XDRAIN VDD VDDRF D VSS numtune_drain rq_l={rq_l}

* Supply decoupling
* 14 units of 30 um, 26 pF, with a series resistor that holds the Q of the resonance with
* the 1 nH supply bond (near 1 GHz) under 1.
XCsup VDD sup_damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=14 m=14
XRsup sup_damp VSS sky130_fd_pr__res_generic_po w=4 l=0.7
.ends numtune_amp

* Input DC block, bottom plate on the pad side
* Two 27 um units, 3.0 pF. Plate estimate from metal 3 over field (12.4 aF/um2) plus fringe.
.subckt numtune_input RFIN G VSS
XCdc RFIN dc_mid sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=2 m=2
Rdc_series dc_mid G 0.5
Cdc_plate RFIN VSS 20f
.ends numtune_input

* Drain feed, and the resistor that de-Qs the drain coil
* The drain network draws its supply through 29 ohm and has its own 7.3 pF bypass, so that its RF
* current loops on chip. Fed straight from VDD, that current returned through the supply bond and
* the VSS lead that the input shares, and K fell to 0.39 at ff_cold with a 0.4 nH lead.
.subckt numtune_drain VDD VDDRF D VSS rq_l=3
XRq VDDRF D VSS sky130_fd_pr__res_high_po w=2.85 l={rq_l}
XRfeed VDD VDDRF sky130_fd_pr__res_generic_po w=4 l=2.4
XCrf VDDRF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
.ends numtune_drain
