# numtune datasheet

numtune is a low-noise amplifier hard macro on SKY130 for the receive front end of a radio chip,
with two bands: 2.6 GHz, and 2.400 to 2.4835 GHz (the 2.4 GHz band, centred at 2.44 GHz). It is a
cascoded common-source stage (nfet_01v8) with inductive source degeneration, and it drives the
50 ohm input of a mixer buffer on the same die. A tester sets three codes once per die, at 27 C and
1.8 V: a 4-bit bias current trim (about -25% to +25% around code 8) and a 4-bit trim of the input
network's shunt capacitance for each band. The codes are then held over the whole supply and
temperature range. A small serial register, numtune_trim, holds them, and its band input chooses
which cap code drives the bank. The input is matched on the board by an L-network, a shunt coil
Lsh at the source and a series coil Lg into RFIN, and the bank in the macro trims that network at
the gate.

```
         board (2%, Q 30 to 60)    integrator |                     numtune_macro (drawn)                                 |
 50 ohm --+-- Lg 7.85 nH -------------+------- RFIN --+-- Cdc 3 pF --+-- G  lna_core  D --+-- Co 588 fF ---------- RFOUT --- 50 ohm
 source   |                           |       |       |              |    M1 + M2        |                                 mixer buffer
      Lsh 6.2 nH                 pad 28 fF    |  ESD diodes    lna_capbank   S          +-- Rq 485 ohm -- VDDRF: 29 ohm from VDD, 7.3 pF to VSS
          |                   (20 to 36 fF)   |  to VSS, VDD   (C0..C3)      |          |                   |
     board ground                             |                RB 60 kohm, REP to G     |                   |
                                              |                lna_bias: IREF in, B0..B3, replica current into REP, VCAS
                                              |                             SRC        DRN                VDDRF      (ports of the macro)
                                              |                              |          |                   |
                                              |           on chip:       Ls 1.5 nH      Ld 5.2 nH from VDDRF to DRN
                                              |                          to VSS
   tester --- clk rst_n sdi load, radio --- band --> numtune_trim --> B0..B3, C0..C3    sdo --> next register
```

The output network is the simultaneous conjugate solution of the amplifier's S-parameters at 2.6
GHz, sized with the loss of the Q 6 drain coil: the drain coil Ld and the series capacitor Co give
the most power into 50 ohm. Rq de-Qs the drain coil so that the gain moves less with the coil's
temperature coefficient, and the drain network draws its supply through its own 29 ohm and 7.3 pF so
that its RF current loops on chip. At the input, the die side of RFIN shows a real part under 50 ohm
in both bands, so the conjugate solution's L-network has its shunt element at the 50 ohm side of the
series coil, which is on the board: Lsh to board ground at the source, then Lg. No shunt capacitor
on chip could take that place. The bank is the network's trim at the gate and centres the S11
minimum on each band, and Lg is chosen so that the typical die trims to the reset codes, 3 at 2.6
GHz and 7 in the 2.4 GHz band. The output network's loaded Q is near 2, so S21 in the 2.4 GHz band
is within about 0.4 dB of S21 at 2.6 GHz.

## Pins

The macro, numtune_macro, is 381.0 x 205.5 um. Its LEF (build/layout/numtune_macro.lef, written by
`make layout`) obstructs the whole area but the pins. Positions are in um from the macro's lower
left corner, and every pin reaches the macro's edge.

| pin | block | metal, place | direction | function |
|---|---|---|---|---|
| RFIN | numtune_macro | met5, left edge, x 0 to 4, y 185 to 195 | in | RF input, from the 50 ohm source through Lsh and Lg on the board; two ESD diodes inside |
| RFOUT | numtune_macro | met5, right edge, x 377 to 381, y 194.5 to 198.5 | out | RF output into the mixer buffer's 50 ohm input, returned to VSS |
| SRC | numtune_macro | met5, top edge, x 85 to 101 | analog | M1's source, to Ls (1.5 nH on chip, to VSS) |
| DRN | numtune_macro | met5, top edge, x 153 to 161 | analog | the cascode's drain, to Ld (5.2 nH on chip, from VDDRF) |
| VDDRF | numtune_macro | met5, top edge, x 170 to 178 | analog | the drain feed's supply, to the far end of Ld |
| VDD | numtune_macro | met5, right edge, x 377 to 381, y 8 to 140 | supply | 1.62 to 1.98 V |
| VSS | numtune_macro | met5, bottom strap y 0 to 6 over the whole width, and top edge x 104 to 112 | ground | through several down-bonds; the benches use 0.1 nH and 0.05 ohm |
| IREF | numtune_macro | met2, bottom edge, x 244.1 to 244.5 | in | 100 uA reference current, flat with temperature, sunk by the macro |
| B0..B3 | numtune_macro | met2, bottom edge, 0.26 um wide, centred at x 76.8, 76.3, 75.8 and 75.3 | in | bias code, CMOS levels from VDD (numtune_trim's bias_code) |
| C0..C3 | numtune_macro | met3, bottom edge, 0.4 um wide, centred at x 4.23, 9.255, 17.555 and 34.155 | in | cap code, CMOS levels from VDD (numtune_trim's cap_code) |
| clk | numtune_trim | | in | serial clock of the tester, 50 MHz at most |
| rst_n | numtune_trim | | in | asynchronous reset, active low: bias code 8, cap codes 3 (2.6 GHz) and 7 (2.44 GHz) |
| sdi | numtune_trim | | in | serial data in |
| load | numtune_trim | | in | copies the shift register into the codes on a rising clk edge |
| band | numtune_trim | | in | 0 for the 2.6 GHz band, 1 for the 2.4 GHz band; static, outside clk timing |
| sdo | numtune_trim | | out | serial data out, the shift register's oldest bit |
| bias_code[3:0], cap_code[3:0] | numtune_trim | | out | the held bias code and the selected band's cap code, to B0..B3 and C0..C3 |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| junction temperature | -40 to 125 C |
| IREF | 100 uA, flat with temperature |
| source | 50 ohm through the board network below |
| RFIN pad | 20 to 36 fF to VSS, the integrator's pad with its route to the macro |
| load | 50 ohm, the mixer buffer's input on the same die |
| VSS lead | 0.1 nH in the benches; K stays above 1 with 0.4 nH |
| trim | once per die at 27 C and 1.8 V, then held; band may change at any time |

## Input network, pad and ESD

The board carries the input network's two coils. Lsh runs from the 50 ohm source's node to board
ground, and Lg from that node to the RFIN pad. The tester's board carries the same network at the
nominal values, and the trim is taken through it.

| part | value | tolerance | Q at 2.6 GHz |
|---|---|---|---|
| Lsh, source node to board ground | 6.2 nH | 2% | 30 to 60 |
| Lg, source node to RFIN | 7.85 nH | 2% | 30 to 60 |
| RFIN pad with its route to the macro, to VSS | 28 fF | 20 to 36 fF | |

A pad of 20 to 36 fF with its route is one of about 43 to 57 um a side with no route (an estimate at
11 aF/um2). The trim range covers that budget: at tt, code 0's S11 minimum stays at 2.75 GHz or
higher with 36 fF and the lowest code's minimum reaches 2.32 GHz or lower with 20 fF. Lsh also gives
RFIN and the antenna side a DC path to ground, so RFIN sits at 0 V.

RFIN has two ESD diodes inside the macro, beside the pin: a pw2nd diode from RFIN to VSS and a
pd2nw diode from RFIN to VDD, 14 um2 each (about 19 fF each at 0 V and 7.6 fF for the diode to
VDD at 1.8 V, estimates from the kit's capacitance per area, not from a run). No ESD level is
characterised. The kit's diode model has almost no series resistance
and cannot show a failure, and the diode to VDD relies on the chip's rail clamp between VDD and
VSS, which the integrator provides.

## Production trim

The tester powers the die at 27 C and 1.8 V with the register in reset and band low (bias code 8,
cap code 3) and measures the supply current and S11 at 2.45, 2.60 and 2.75 GHz. Nothing is
measured in the 2.4 GHz band. `python3 -m numtune.trim MEASUREMENT.json` turns that into the three
codes:

```
{"die": "wafer 3, x 12, y 7",
 "supply_ma": 5.58,
 "s11": {"2.45e9": {"re": -0.102, "im": 0.214},
         "2.60e9": {"db": -14.2, "deg": 35.0},
         "2.75e9": {"re": 0.051, "im": -0.310}}}
```

| input | accepted |
|---|---|
| supply_ma | supply current at the reset codes, 50% to 200% of the trim target (5.57 mA) |
| s11 | exactly the three frequencies, each as re and im or as dB and degrees, abs(S11) at most 1 |
| die | a label, printed back |

The bias code is the one whose current, scaled from the measured current by the model's current
per code, is nearest the trim target, the supply current of the typical die at code 8, 27 C and
1.8 V. For the cap code, the typical model (block simulations at tt, 27 C and 1.8 V) is fitted to
the three complex S11 values with one free parameter, the die's capacitance offset at the gate.
The offset is a property of the die, so it serves both bands: the 2.6 GHz band takes the code of
lowest predicted S11 at 2.6 GHz, and the 2.4 GHz band the code of lowest predicted worst S11 over
its eleven channels from 2.400 to 2.4835 GHz. A die tuned low (too much
capacitance) therefore gets a lower code in both bands. An optimum beyond the code range is
clamped to the end code of that band and the output says so. A missing, non-finite or out-of-range value, an unknown key or an S11 that the
typical model cannot follow (more than 0.25 rms over the three points, as from an open or shorted
probe) is refused with an error that names the field, and no codes are given. The procedure's
tests are in tests/test_trim.py.

## Trim register

numtune_trim (rtl/numtune_trim.sv) is a 12-bit shift register and a 12-bit holding register. Every
rising clk edge shifts sdi in, and sdo is the oldest bit, so registers can be chained. A word goes
in as the bias code, the 2.6 GHz band's cap code and the 2.4 GHz band's cap code, each most
significant bit first. An edge with load high copies the shift register as it was before that
edge into the holding register, so the codes never change while a word is shifted. band selects
which held cap code drives cap_code, without a clock. rst_n resets both registers to bias code 8
and cap codes 3 and 7, the codes that the typical die trims to; the three values stand once in
the RTL, and the benches read them from there.

The register is volatile. It resets at every power-up, so the chip must keep each die's three
codes in its own non-volatile store and reload them through sdi and load after each power-up,
before the amplifier is used. Until then the macro runs at the reset codes, which suit the typical
die only.

| step | clk edges | sdi | load |
|---|---|---|---|
| shift the word | 12 | b3 b2 b1 b0, p3 p2 p1 p0 (2.6 GHz), q3 q2 q1 q0 (2.44 GHz) | low |
| load | 1 | any | high |

A band change switches several bank units at once. Each unit that turns on pulls its plate from
VDD to VSS and steps the gate through the MIM, which recovers through RB. The bandchange bench
switches between cap codes 0 and 15, the ends of the range, which bound any die's pair of trimmed
codes, with real edges through 1 kohm, and measures the core current back within 1% of its final
value in 0.88 to 1.40 us over the four corners (6 us allowed, as at power-up), with a largest
gate step of 208 to 260 mV (`signoff run signoff/numtune.toml` on commit 74b02df).

The register is synthesised and routed by flow/trimflow.sh through the kit's stock OpenROAD flow
on sky130hd, with a 20 ns clock, inputs that change 8 to 12 ns after the rising edge and sdo
wanted 10 ns before the next one; band is a mode pin and lies outside clk timing. After routing
it has no violation, and its worst slack with a 5% derate is 6.27 ns for setup (slow corner, ss
100 C 1.60 V) and 0.180 ns for hold (fast corner, ff -40 C 1.95 V), from `signoff sim
signoff/numtune.toml trimflow --corner tt` on commit 6638539, and the same figures from `signoff
run signoff/numtune.toml` on commit 74b02df.

## Performance

Figures from one `signoff run signoff/numtune.toml` on commit 74b02df, the whole macro extracted
from its layout, with the board network of the table above at its nominal values, the 28 fF pad
and M1's gate resistance counted in the noise figure. Each corner's die is trimmed at 27 C and
1.8 V by the production procedure and measured at the corner's supply and temperature in both
bands with its three codes held. The mismatch column is the worst of eight samples at tt at each
of the four ends of the supply and temperature ranges.

| quantity | limit | tt | ss_hot | ff_cold | ss_cold | mismatch, worst | source |
|---|---|---|---|---|---|---|---|
| corner: process, supply, temperature | | tt, 1.8 V, 27 C | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C | ss, 1.62 V, -40 C | tt, both ends | |
| trimmed codes (bias, cap 2.6 GHz, cap 2.44 GHz) | | 8, 3, 7 | 8, 2, 6 | 7, 4, 7 | 8, 2, 6 | | extracted |
| S21 at 2.6 GHz | 8 dB min | 11.84 | 10.35 | 12.72 | 12.81 | 10.41 | extracted |
| S21 at 2.44 GHz | 8 dB min | 11.58 | 9.86 | 12.43 | 12.68 | 9.99 | extracted |
| S21 spread over the corners, 2.6 and 2.44 GHz | 4 dB max | 2.46, 2.82 | | | | | extracted |
| S11 at 2.6 GHz, trimmed | -10 dB max | -29.73 | -33.84 | -21.78 | -24.08 | -24.20 | extracted |
| S11 at 2.6 GHz at the reset codes | printed | -29.73 | -25.85 | -18.11 | -29.36 | | extracted |
| S11 at 2.44 GHz, trimmed | -10 dB max | -20.61 | -21.65 | -15.71 | -20.04 | -18.88 | extracted |
| worst S11 from 2.400 to 2.4835 GHz, trimmed | -10 dB max | -18.95 | -18.03 | -13.73 | -17.86 | -17.68 | extracted |
| noise figure at 2.6 GHz, 50 ohm source at 290 K, with M1's gate resistance | 6 dB max | 2.03 | 3.21 | 1.29 | 1.54 | 3.05 | extracted |
| noise figure at 2.44 GHz, same | 6 dB max | 2.06 | 3.49 | 1.24 | 1.60 | 3.17 | extracted |
| lowest K, 0.1 to 10 GHz, trimmed and extreme codes | above 1 | 5.05 | 5.73 | 4.45 | 4.35 | 4.31 | extracted |
| lowest K with a 0.4 nH VSS lead | above 1 | 5.18 | 6.07 | 4.12 | 4.66 | | extracted |
| highest abs(delta), same sweeps | below 1 | 0.941 | 0.953 | 0.928 | 0.952 | 0.943 | extracted |
| supply power at 1.8 V, trimmed | 16 mW max | 10.04 | | | | | extracted |
| S11 minimum over the cap codes | 2.45 to 2.75 GHz covered | 2.1625 to 2.800 | | | | | extracted |
| S11 minimum over the cap codes, pad at 20 and 36 fF | 2.32 GHz reached, 2.75 GHz reached | 2.180 to 2.760 | | | | | extracted |
| IIP3, two tones at 2.58 and 2.62 GHz | -10 dBm min (stretch) | 0.05 | | | | | extracted |
| transient gain at the reset codes | 8 dB min | 12.15 | 10.54 | 13.04 | 13.02 | | extracted |
| gate settling after power-up | 6 us max | 2.48 | 2.99 | 2.09 | 2.84 | | extracted |
| core current settled after switching cap codes 0 and 15 | 6 us max | 1.12 | 1.40 | 0.88 | 1.36 | | extracted |
| model S21 against the transistors, 2.6 and 2.44 GHz | 0.5 dB max | 0.029, 0.037 | 0.038, 0.041 | 0.029, 0.041 | 0.019, 0.041 | | model and extracted |

Without M1's gate resistance (8.6 ohm at tt and 27 C) the noise figure at 2.6 GHz would read 1.81 dB
at tt and 2.90 dB at ss_hot with the same codes (a scratch copy of 74b02df with the resistance set
to 1 mohm, `signoff sim signoff/numtune.toml trimmed --corner tt,ss_hot --samples 0`).

With the board's coils off the tester's nominal values, at ff_cold where the 2.4 GHz band is
tightest, and the die trimmed through the tester's nominal parts:

| board's Lsh and Lg | S11 at 2.6 GHz | S11 at 2.44 GHz | worst S11, 2.400 to 2.4835 GHz |
|---|---|---|---|
| 2% low, Q 60 | -18.46 | -13.79 | -12.11 |
| 2% high, Q 30 | -24.43 | -16.90 | -14.80 |

Over supply and temperature at the typical process, with the codes that the model's own typical
die gets at 27 C and 1.8 V (8, 3 and 6; the transistors' typical die trims to 8, 3 and 7), the
model (doc/model_records.md, `make records`) gives S21 from 10.42 (125 C, 1.62 V) to 12.88 dB
(-40 C, 1.98 V) and S11 from -25.15 to -33.26 dB at 2.6 GHz, and S21 from 10.11 to 12.76 dB with
the worst S11 over the 2.4 GHz band from -16.39 to -21.32 dB. The supply current moves 5.53 to
5.64 mA over that range at code 8.

### Gain budget

The model (`make records`, doc/model_records.md, on the circuits of commit 74b02df) takes the
two-port from RFIN to the drain, with the drain feed and Rq in place, whose output `make match`
sizes. At tt, bias code 8 and cap code 0 its maximum available gain is 16.04 dB (`make match` gives
16.03 dB on the transistors, where Co hangs on the drain with RFOUT open), and the model's own
typical die, which it trims to codes 8, 3 and 6, has 11.81 dB of S21 at 2.6 GHz. Lsh, Lg and Ld lie
outside that two-port, so each one's share is what making it lossless in the model's cascade adds
to S21, and what they leave is mismatch at the two ports. Co is the kit's MIM, whose model carries
no loss.

| step, at 2.6 GHz and tt | gain (dB) |
|---|---|
| maximum available gain of the two-port to the drain, cap code 0 | 16.04 |
| Lsh, board shunt coil at Q 30 | -0.07 |
| Lg, board series coil at Q 30 | -0.49 |
| Ld with Rq, drain coil at Q 6 | -2.35 |
| mismatch at the two ports | -1.32 |
| S21, codes 8 and 3 | 11.81 |

Ls, Rq, the bank and the macro's input (Cdc and the ESD diodes) sit inside the two-port and lower
its maximum available gain itself. Made lossless one at a time in the model, Ls would add 0.12 dB
to it and 0.23 dB to S21, the bank's conductance 0.44 and 0.53 dB, and the input's conductance
adds nothing measurable. Opening Rq would add 2.58 dB to S21 but drops K to 0.80, which is why Rq
is there.

## Curves

![S21, S11 and noise figure at the four corners](corners.png)

![S11 minimum against cap code](s11_minimum.png)

![Supply current against bias code](supply_current.png)

![S11 and S21 at each cap code at tt](s_parameters.png)

All four come from `make plots` on the circuits of commit 74b02df, on the extracted macro. The corner curves use the codes that the
production procedure gives each corner's die at 27 C and 1.8 V, solid in the 2.6 GHz band and
dashed in the 2.4 GHz band. The S11-minimum and supply plots hold the other code at its reset
value.

## Layout

![numtune_macro](numtune_macro_layout.png)

numtune_macro, 381.0 x 205.5 um. Cdc sits at the top left beside RFIN, with RFIN's two ESD diodes
beside the pin (the diode to VSS above it, the diode to VDD in its own n-well below it), the bank
under Cdc's gate end and the core to its right, turned over so that its source faces the top edge. RB stands beside
the core's gate, and the route from the bias block carries REP. The drain joins Rq, Co and DRN on
metal 5, and the supply decoupling and the drain bypass fill the right-hand side. The coils are not
drawn: Ls and Ld are on-chip coil models joined at SRC, DRN and VDDRF (spice/numtune_lna.spice and
spice/coils.spice), and Lsh and Lg are on the board.

| lna_core, 77.5 x 30.4 um | lna_bias, 170.1 x 141.1 um | lna_capbank, 68.35 x 120.7 um |
|---|---|---|
| ![lna_core](lna_core_layout.png) | ![lna_bias](lna_bias_layout.png) | ![lna_capbank](lna_capbank_layout.png) |

## Open items

None stands in signoff/pending. The crossings of the ranges were last run before the board network,
the drawn diodes and the grown bank (README, open items), and the two thinnest margins are code 0's
S11 minimum with a 36 fF pad (2.760 against 2.75 GHz at tt) and the bank's floor at ss_hot (61.50
against 62 fF). No ESD level is characterised.
