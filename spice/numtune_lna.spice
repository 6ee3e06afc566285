* numtune_lna: the macro with its two on-chip coils
*
* Element values follow `make match` at tt on the extracted cells (the amplifier up to its drain at
* 2.6 GHz, K 3.71, |delta| 0.721, MAG 16.4 dB at cap code 0):
*   output: the lossy-passive optimum with Ld at Q 6 is 5.26 nH and 575 fF; used as Ld 5.2 nH, which
*     gives the most S21 at 2.6 GHz in the bench, and a 17 um MIM of 588 fF.
*   input: Z_G is 42.5 + j168 ohm, whose real part is below 50 ohm, so no shunt capacitor on chip fits
*     the conjugate solution and Lg stands alone. Its value is a bench default (benches/defaults.spice),
*     centred so that the typical die trims to cap code 3 in the 2.6 GHz band and 7 in the 2.4 GHz band.
*
* Ls of 1.5 nH gives the most room for shunt capacitance at the gate (Rin 98 ohm, Cin 242 fF
* extracted): the gate's overlap and bulk capacitance sit across the degenerated input, so a larger
* Ls no longer raises Rin. Magic extracts no inductance, so both coils stay models outside the
* drawn macro.

.subckt numtune_lna RFIN RFOUT VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3
+ ls_nh=1.5 ld_nh=5.2
XMACRO RFIN RFOUT SRC DRN VDDRF VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3 numtune_macro
XLs SRC VSS VSS coil_onchip l={ls_nh*1n} q=6
XLd VDDRF DRN VSS coil_onchip l={ld_nh*1n} q=6
.ends numtune_lna
