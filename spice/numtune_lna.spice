* numtune_lna: the macro with its two on-chip coils
*
* Element values follow `make match` at tt on the extracted macro (the amplifier up to its drain at
* 2.6 GHz, K 3.35, |delta| 0.717, MAG 16.0 dB at cap code 0):
*   output: the lossy-passive optimum with Ld at Q 6 is 4.82 nH and 603 fF, with Co's bottom plate
*     counted twice because the drawn Co hangs on the two-port's drain. Ld stays 5.2 nH: in the
*     model on the extracted macro it gave 12.16 dB at 2.6 GHz where 4.8 nH gave 11.90 dB, and the
*     S21 peak stays near 2.56 GHz. Co is a 17 um MIM of 588 fF.
*   input: the die side of RFIN is 33.6 - j150 ohm at 2.6 GHz (code 3) and 27.2 - j141 ohm at
*     2.44 GHz (code 7), whose real parts are below 50 ohm, so no shunt capacitor on chip fits the
*     conjugate solution. Its shunt element goes to the 50 ohm side of Lg on the board instead, as
*     a coil Lsh to board ground (4.6 nH with Lg 7.7 nH at both centres). Both are bench defaults
*     (benches/defaults.spice): Lsh raised to 6.2 nH so that code 0 still reaches the top of the
*     cap range with the largest pad, and Lg centred so that the typical die trims to cap code 3 in
*     the 2.6 GHz band and 7 in the 2.4 GHz band.
*
* Ls of 1.5 nH gives the most room for shunt capacitance at the gate (Rin 99 ohm, Cin 240 fF
* extracted): the gate's overlap and bulk capacitance sit across the degenerated input, so a larger
* Ls no longer raises Rin. Magic extracts no inductance, so both coils stay models outside the
* drawn macro.

.subckt numtune_lna RFIN RFOUT VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3
+ ls_nh=1.5 ld_nh=5.2
XMACRO RFIN RFOUT SRC DRN VDDRF VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3 numtune_macro
XLs SRC VSS VSS coil_onchip l={ls_nh*1n} q=6
XLd VDDRF DRN VSS coil_onchip l={ld_nh*1n} q=6
.ends numtune_lna
