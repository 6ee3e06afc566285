# numtune

numtune is a low-noise amplifier hard macro for the receive front end of a SKY130 radio chip, with
two bands: 2.6 GHz and 2.400 to 2.4835 GHz (centred at 2.44 GHz). A cascoded common-source stage
with inductive degeneration drives the 50 ohm input of the mixer buffer on the same die. A tester
sets three codes once, at 27 C and 1.8 V: a 4-bit bias current trim and, for each band, a 4-bit
trim of the input network's shunt capacitance. A band input on the trim register chooses which
cap code drives the bank.

The design starts from a simultaneous conjugate match computed from the amplifier's own
S-parameters. The output network (Ld with Rq to the supply, Co in series) starts from the conjugate
solution sized with the coil's loss at 2.6 GHz, and Ld is set on the model of the extracted macro
(spice/numtune_lna.spice gives both). At the input, the die side of RFIN has a real part under
50 ohm in both bands (34 ohm at 2.6 GHz and 27 ohm at 2.44 GHz at tt, `make match` on the
extracted macro of 74b02df), so
the conjugate solution's L-network puts its shunt element at the 50 ohm side of the series coil,
on the board: a shunt coil Lsh from the source to board ground, then the series coil Lg into RFIN.
No shunt capacitor on chip could play that part, and no sizing of the core within the kit raises
the real part (`make match` shows both). The bank in the macro is the network's trim, a shunt
capacitance at the gate that moves the match onto each band. A board uses Lsh 6.2 nH and Lg
7.85 nH, each within 2% and with a Q of 30 to 60.

The whole macro, numtune_macro, is drawn in Magic: its three leaf blocks (core, bias and capacitor
bank) as subcells, with Cdc, Co, RB, Rq, the drain feed, the supply decoupling, RFIN's two ESD
diodes and the routes between them, and Magic writes its LEF. Every whole-amplifier bench
simulates the macro as extracted from its layout. Only the coils (Lsh and Lg on the board, Ls and
Ld on chip, which Magic cannot extract), the integrator's RFIN pad and the bench surroundings stay
SPICE. M1's gate resistance, which neither the kit's models nor the extraction carry, is added in
series with its fingers wherever the noise figure is simulated. A Python model cascades the
blocks, simulated at the same corner with the macro's wiring read from its extraction, into S21,
S11, noise figure and supply current, and the production trim procedure uses it to pick all three
codes from one tester measurement in the 2.6 GHz band. The trim register numtune_trim is
SystemVerilog, taken through the kit's stock OpenROAD flow. The integrator's view is
[doc/datasheet.md](doc/datasheet.md).

```
         board (2%, Q 30 to 60)    integrator |                     numtune_macro (drawn)                                 |
 50 ohm --+-- Lg 7.85 nH -------------+------- RFIN --+-- Cdc 3 pF --+-- G  lna_core  D --+-- Co 588 fF ---------- RFOUT --- 50 ohm port
 source   |                           |       |       |              |    M1 + M2        |                                 (mixer buffer)
      Lsh 6.2 nH                 pad 28 fF    |  ESD diodes    lna_capbank   S          +-- Rq 485 ohm -- VDDRF: 29 ohm from VDD, 7.3 pF to VSS
          |                   (20 to 36 fF)   |  to VSS, VDD   (4 bit)       |          |                   |
     board ground                             |                RB 60 kohm, REP to G     |                   |
                                              |                lna_bias: IREF in, trimmed replica current into REP, VCAS
                                              |                             SRC        DRN                VDDRF      (ports of the macro)
                                              |                              |          |                   |
                                              |           numtune_lna:   Ls 1.5 nH      Ld 5.2 nH from VDDRF to DRN
                                              |                          to VSS
   tester --- clk rst_n sdi load, radio --- band --> numtune_trim --> B0..B3, C0..C3
```

## Blocks

| block | file | content |
|---|---|---|
| lna_core | xschem/lna_core.sch, layout/lna_core.tcl | M1 and M2 (200 um, L 0.15, 50 fingers each), a one-finger replica of each in a common-centroid row with dummies, a metal 1 replica source resistor, VCAS decoupling |
| lna_bias | xschem/lna_bias.sch, layout/lna_bias.tcl | IREF input, mirror units in one common-centroid array (base 48, bits 2, 4, 8 and 16, a flat 12-unit feed), a low-voltage PMOS cascode mirror whose gate is fed a flat 5 uA through RXA and RXB, VCAS stack |
| lna_capbank | xschem/lna_capbank.sch (typed out by xschem/lna_capbank.py), layout/lna_capbank.tcl | fifteen 2.9 um MIM units on a 4.45 um pitch in one array (1, 2, 4 and 8 per bit), each with its own 2.5 um switch and 481 kohm pull-up, and four code inverters |
| numtune_macro | spice/numtune_macro.spice, layout/numtune_macro.tcl | the three leaf cells, RB beside the gate, Cdc, RFIN's ESD diodes (14 um2 each, pw2nd to VSS and pd2nw to VDD), Co, Rq, the drain feed and the damped supply decoupling, and the routes between them |
| numtune_input, numtune_drain, numtune_output, supply_decoupling, gate_bias | spice/numtune_blocks.spice | the macro's passive blocks and RB, which its schematic places and the model simulates on their own |
| numtune_lna | spice/numtune_lna.spice | the macro with Ls from SRC to VSS and Ld from VDDRF to DRN |
| coil models | spice/coils.spice | on-chip coils at Q 6 with the top metal's sheet corner and temperature coefficient, the board coils at a Q of their own |
| gate resistance | numtune/gate.py | M1's gate resistance (8.6 ohm at tt and 27 C, with the poly sheet's corner and temperature coefficients), in series with its fingers in the model and in the command benches' copy of the extraction |
| numtune_trim | rtl/numtune_trim.sv, flow/ | serial trim register with a 12-bit word, a held cap code per band and the band input, both registers reset to codes 8, 3 and 7, and its flow script |
| model | numtune/model.py | block simulations at one corner (bias and core per code with M1's gate resistance, bank per code, pad, board coils, VSS bonds, input and output networks) cascaded as chain matrices with their noise correlation |
| trim procedure | numtune/trim.py | the bias code and a cap code per band from the tester's supply current and S11 at 2.45, 2.60 and 2.75 GHz |

| layout | size |
|---|---|
| ![numtune_macro](doc/numtune_macro_layout.png) | numtune_macro, 381.0 x 205.5 um, with its LEF |
| ![lna_core](doc/lna_core_layout.png) | lna_core, 77.5 x 30.4 um |
| ![lna_bias](doc/lna_bias_layout.png) | lna_bias, 170.1 x 141.1 um |
| ![lna_capbank](doc/lna_capbank_layout.png) | lna_capbank, 68.35 x 120.7 um |

`make layout` writes each cell's GDS into build/layout from its script, and the macro's LEF,
build/layout/numtune_macro.lef, beside its GDS. The macro's script places the leaf cells from their
GDS. Each drawn cell has its own configuration, signoff/lna_core.toml, lna_bias.toml and
lna_capbank.toml, with DRC, LVS, extraction and a row of its own on that cell, and
signoff/numtune_macro.toml does the same for the macro with its LEF, the trimmed S21 of the whole
amplifier on the extracted macro and the gate's wiring.

The macro's wiring outside the leaf cells replaced these estimates (`python3 -m numtune.wiring` on
the extracted cells, which prints each figure, and row gate_wiring of
signoff/numtune_macro.toml). The coupling across Cdc (132.5 fF between G and RFIN) and across Co
(27.6 fF between the drain and RFOUT) is the plate coupling that Magic extracts beside every MIM,
which the model places between its two nets.

| net | estimate | extracted, to ground | extracted, to other nets of the macro |
|---|---|---|---|
| G | 8 fF | 7.1 fF | 132.5 fF to RFIN, 0.3 fF to REP, 0.2 fF to SRC |
| SRC (S) | 4 fF | 6.2 fF | 0.2 fF to G |
| DRN (D) | 6 fF | 11.0 fF | 27.6 fF to RFOUT, 9.4 fF to VCAS, 1.2 fF to VDDRF |
| RFIN | 20 fF (Cdc's plate) | 35.9 fF, with the ESD diodes' hookup | 132.5 fF to G |
| RFOUT | 7 fF (Co's plate) | 28.9 fF | 27.6 fF to DRN, 8.2 fF to VDDRF |
| VCAS | 5 fF | 24.1 fF | 9.4 fF to DRN |
| REP | 5 fF | 7.5 fF | 0.3 fF to G |

## Ports

The macro's ports are labelled on metal at its edges (metal, place and size are in the
datasheet's pin table and in the LEF).

| port | metal | direction | function |
|---|---|---|---|
| RFIN | met5, left edge | in | RF input, through the board's Lsh and Lg from the 50 ohm source, with two ESD diodes inside the macro |
| RFOUT | met5, right edge | out | RF output into the 50 ohm mixer buffer input |
| SRC | met5, top edge | analog | M1's source, to Ls (1.5 nH to VSS) |
| DRN | met5, top edge | analog | the cascode's drain, to Ld (5.2 nH from VDDRF) |
| VDDRF | met5, top edge | analog | the drain feed's supply, to the far end of Ld |
| VDD, VSS | met5 straps | supply | 1.62 to 1.98 V; VSS through several down-bonds |
| IREF | met2, bottom edge | in | 100 uA reference current, flat with temperature |
| B0..B3 | met2, bottom edge | in | bias trim code, reset value 8 |
| C0..C3 | met3, bottom edge | in | cap trim code of the selected band, reset value 3 (2.6 GHz) or 7 (2.44 GHz) |

numtune_lna, the level above, joins Ls and Ld to SRC, DRN and VDDRF, and its own ports are those
of the macro less these three.

The trim register sits on VDD beside the macro and drives B0..B3 and C0..C3.

| register pin | direction | function |
|---|---|---|
| clk, sdi | in | serial clock and data; every rising edge shifts sdi in |
| load | in | a rising clk edge with load high copies the shift register into the held codes |
| rst_n | in | asynchronous reset of both registers to bias code 8 and cap codes 3 and 7 |
| band | in | 0 for the 2.6 GHz band, 1 for the 2.4 GHz band; selects the held cap code on C0..C3 |
| sdo | out | the oldest bit of the shift register, for a chain |

A word is 12 bits, sent in this order, each field most significant bit first:

| bits sent | field |
|---|---|
| 1 to 4 | bias code |
| 5 to 8 | cap code of the 2.6 GHz band |
| 9 to 12 | cap code of the 2.4 GHz band |

## Results

The figures below come from one `signoff run signoff/numtune.toml` on commit 74b02df. A clean CI run
on dce7837 gave all 486 of its values again but the transient gain at tt (12.1518 against 12.1519
dB), whose bench now reads a shorter window, and the direct search's codes were the same. Every
whole-amplifier bench simulates the macro extracted from its layout, leaf cells and wiring included,
and the trimmed, model and iip3 benches add M1's gate resistance; headroom is on the schematic
(signoff/numtune_dc.toml). The mismatch column is the same run's eight samples at tt at each of the
four ends of the supply and temperature ranges. Trimmed rows are trimmed at 27 C and 1.8 V by the
production procedure from the die's simulated tester data in the 2.6 GHz band, taken through the
tester's board network, then measured in both bands at the corner's supply and temperature with the
three codes held. Power counts the VDD pin, whose current includes the bias cell's own, and leaves
out the 100 uA reference, which is made outside the macro.

The 2.6 GHz band, with the rows of the specification:

| row | limit | tt | ss_hot | ff_cold | ss_cold | mismatch, worst | source |
|---|---|---|---|---|---|---|---|
| trimmed codes (bias, cap 2.6 GHz, cap 2.44 GHz) | | 8, 3, 7 | 8, 2, 6 | 7, 4, 7 | 8, 2, 6 | | extracted |
| function: transient gain, reset codes | 8 dB min | 12.15 | 10.54 | 13.04 | 13.02 | | extracted |
| S21 at 2.6 GHz, trimmed | 8 dB min | 11.84 | 10.35 | 12.72 | 12.81 | 10.41 | extracted |
| S21 spread over the corners | 4 dB max | 2.46 | | | | | extracted |
| S11 at 2.6 GHz, trimmed | -10 dB max | -29.73 | -33.84 | -21.78 | -24.08 | -24.20 | extracted |
| S11 at 2.6 GHz, untrimmed (codes 8 and 3) | printed | -29.73 | -25.85 | -18.11 | -29.36 | | extracted |
| noise figure at 2.6 GHz, with M1's gate resistance | 6 dB max | 2.03 | 3.21 | 1.29 | 1.54 | 3.05 | extracted |
| lowest K, 0.1 to 10 GHz, trimmed and extreme codes | above 1 | 5.05 | 5.73 | 4.45 | 4.35 | 4.31 | extracted |
| highest abs(delta), same sweeps | below 1 | 0.941 | 0.953 | 0.928 | 0.952 | 0.943 | extracted |
| power at 1.8 V and 27 C, trimmed | 16 mW max | 10.04 | | | | | extracted |
| S11 minimum, lowest over the cap codes | 2.45 GHz max | 2.1625 | | | | | extracted |
| S11 minimum, highest over the cap codes | 2.75 GHz min | 2.800 | | | | | extracted |
| cap trim monotonic | 1 | 1 | | | | | extracted |
| model against transistors, S21 at trimmed and reset codes | 0.5 dB max | 0.029 | 0.038 | 0.029 | 0.019 | | model and extracted |
| IIP3, trimmed (stretch) | -10 dBm min | 0.05 | | | | | extracted |
| S11 at 2.6 GHz, trimmed (stretch) | -15 dB max | -29.73 | | | | | extracted |
| trim register bench, failures | 0 max | 0 | | | | | Icarus |
| trim register, unknown outputs after reset | 0 max | 0 | | | | | Icarus |
| trim register, route violations | 0 max | 0 | | | | | OpenROAD flow |
| trim register, setup and hold slack, slow and fast, 5% derate | 0 ns min | 6.27, 0.180 | | | | | OpenROAD flow |

The 2.4 GHz band, with the band input high and the band's trimmed cap code, from the same run.
These rows are the project's own; the limits follow the 2.6 GHz rows, and S11 is also judged as
the worst of eleven points from 2.400 to 2.4835 GHz.

| row | limit | tt | ss_hot | ff_cold | ss_cold | mismatch, worst | source |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, trimmed | 8 dB min | 11.58 | 9.86 | 12.43 | 12.68 | 9.99 | extracted |
| S21 spread over the corners | 4 dB max | 2.82 | | | | | extracted |
| S11 at 2.44 GHz, trimmed | -10 dB max | -20.61 | -21.65 | -15.71 | -20.04 | -18.88 | extracted |
| S11 at 2.44 GHz, untrimmed (codes 8 and 7) | printed | -20.61 | -17.35 | -15.59 | -16.66 | | extracted |
| worst S11 from 2.400 to 2.4835 GHz, trimmed | -10 dB max | -18.95 | -18.03 | -13.73 | -17.86 | -17.68 | extracted |
| noise figure at 2.44 GHz, with M1's gate resistance | 6 dB max | 2.06 | 3.49 | 1.24 | 1.60 | 3.17 | extracted |
| lowest K, 0.1 to 10 GHz, trimmed and extreme codes | above 1 | 5.05 | 5.73 | 4.45 | 4.35 | 4.31 | extracted |
| highest abs(delta), same sweeps | below 1 | 0.941 | 0.953 | 0.928 | 0.952 | 0.943 | extracted |
| model against transistors, S21 at the band's trimmed and reset codes | 0.5 dB max | 0.037 | 0.041 | 0.041 | 0.041 | | model and extracted |
| lowest S11 minimum over the cap codes | 2.32 GHz max | 2.1625 | | | | | extracted |
| core current settled within 1% after switching cap codes 0 and 15 | 6 us max | 1.12 | 1.40 | 0.88 | 1.36 | | extracted |
| largest gate step in that switch (mV) | printed | 227 | 208 | 260 | 220 | | extracted |

The code extremes (cap codes 0 and 15, bias codes 0 and 15) are shared by both bands, so K and
abs(delta) differ between the two tables only where a band's trimmed codes set the worst case,
which happened nowhere here. Over the corners the 2.4 GHz band is tightest at ff_cold, where its
worst S11 over the channels is -13.73 dB (-10.82 dB before the board network, in the CI run on
92bf4f9).

The board and the pad, rows of the project's own from the same run. The board rows trim through
the tester's nominal parts at Q 30 and measure with both of the board's coils off by 2%, at
ff_cold, where `make match` shows the 2.4 GHz band tightest; the pad rows run the captrim bench at
tt with the pad at each end of its budget.

| row | limit | figure | where |
|---|---|---|---|
| S11 at 2.6 GHz, board's coils 2% low at Q 60 | -10 dB max | -18.46 | ff_cold |
| S11 at 2.44 GHz, board's coils 2% low at Q 60 | -10 dB max | -13.79 | ff_cold |
| worst S11 over the 2.4 GHz band, board's coils 2% low at Q 60 | -10 dB max | -12.11 | ff_cold |
| S11 at 2.6 GHz, board's coils 2% high at Q 30 | -10 dB max | -24.43 | ff_cold |
| S11 at 2.44 GHz, board's coils 2% high at Q 30 | -10 dB max | -16.90 | ff_cold |
| worst S11 over the 2.4 GHz band, board's coils 2% high at Q 30 | -10 dB max | -14.80 | ff_cold |
| code 0's S11 minimum with a 36 fF pad | 2.75 GHz min | 2.760 | tt |
| lowest S11 minimum with a 20 fF pad | 2.32 GHz max | 2.180 | tt |

Rows of the project's own in the 2.6 GHz band, from the same run, and of the macro's, the bank's
and the bias cell's own configurations:

| row | limit | tt | ss_hot | ff_cold | ss_cold | source |
|---|---|---|---|---|---|---|
| model's supply current against the transistors', 16 bias codes | 1% max | 0.0029 | 0.0022 | 0.0051 | 0.0027 | model and extracted |
| lowest K with a 0.4 nH VSS lead | above 1 | 5.18 | 6.07 | 4.12 | 4.66 | extracted |
| function at ff, 125 C, 1.62 V | 8 dB min | | | 10.57 | | extracted |
| S21 peak at the reset cap code | 2.5 to 2.7 GHz | 2.5625 | | | | extracted |
| trimmed cap codes of the typical die | 2 to 4, and 6 to 8 | 3, 7 | | | | extracted |
| supply current at code 8 against the trim target | within 2% | 0.10% | | | | extracted |
| power-up settling of the gate | 6 us max | 2.48 | 2.99 | 2.09 | 2.84 | extracted |
| idle current after power-up | 4.5 to 6.5 mA | 5.58 | 5.64 | 5.76 | 5.64 | extracted |
| trimmed S21 at 2.6 GHz, signoff/numtune_macro.toml | 8 dB min | 11.84 | 10.35 | 12.72 | | extracted |
| gate wiring outside the leaf cells, signoff/numtune_macro.toml | 8 fF max | 7.1 | | | | extracted |
| bank step and floor, signoff/lna_capbank.toml | 11.58 to 21.46 fF, 62 fF max | 15.48, 58.28 | 17.90, 61.50 | 12.82, 54.96 | | extracted |
| REP current overshoot after a code step, signoff/lna_bias.toml | 10% max | 2.63 | 2.31 | 3.10 | | extracted |
| smallest device margin, codes 0, 8 and 15 | 100 mV min | 166.7 | 124.7 | 144.0 | 167.2 | schematic |
| smallest device margin at ff, 125 C, 1.62 V | 100 mV min | | | 129.5 | | schematic |
| smallest device margin at ss, low R and C, 125 C, 1.62 V, and at ff, high R and C, 125 C, 1.98 V | 100 mV min | | | 119.3, 124.1 | | schematic |
| trim switch overdrive | 100 mV min | 1029 | 905 | 1173 | 781 | schematic |
| trim switch overdrive at ff, 125 C, 1.62 V | 100 mV min | | | 929.7 | | schematic |

The macro's rows come from `signoff run signoff/numtune_macro.toml` and the bank's from `signoff
run signoff/lna_capbank.toml` on 74b02df, the bias cell's from `signoff run signoff/lna_bias.toml`,
and the headroom rows from `signoff sim signoff/numtune_dc.toml headroom` at each of its corners,
on the bias block as merged (commit 6667187, whose bias cell is unchanged since). In the trimmed
runs the procedure's codes and the direct search's agree at tt in both bands. At ss_hot and
ss_cold the search takes one code more at 2.6 GHz (3 against 2) and one less in the 2.4 GHz band
(5 against 6), and at ff_cold one more in the 2.4 GHz band (8 against 7). The trimmed bench prints
both, and every row judges the procedure's codes.

M1's gate resistance (8.6 ohm at tt and 27 C, a hand calculation from the kit's poly sheet in
numtune/gate.py) costs 0.22 dB at tt and 0.31 dB at ss_hot of noise figure at 2.6 GHz: the same
trimmed bench with it set to 1 mohm on a scratch copy of 74b02df gives 1.81 dB at tt and 2.90 dB at
ss_hot, against 2.03 and 3.21 dB with it (`signoff sim signoff/numtune.toml trimmed --corner
tt,ss_hot --samples 0`). The rest of the rise from the 1.65 and 2.65 dB of the previous release came
with the new input network (the board's shunt coil, the grown bank and its codes) and was not split
further.

Each drawn cell's own configuration passed with zero DRC errors and an LVS match (`signoff run
signoff/lna_core.toml`, `lna_bias.toml`, `lna_capbank.toml` and `numtune_macro.toml`): the core
draws 5.28 mA at tt with Rin 102 ohm at the gate; the bias cell gives 101.6 uA at code 8 and a
span of 1.665 from code 0 to 15; the 4-bit bank steps 15.5 fF a code at tt (12.8 to 17.9 fF over
its corners) from a floor of 58.3 fF (55.0 to 61.5 fF); the macro is 381.0 x 205.5 um
(78,296 um2). doc/model_records.md holds the model's records in both bands over code, supply and
temperature (`make records`).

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

![S21, S11 and NF at the four corners](doc/corners.png)

The plots come from `make plots` (numtune/plots.py) on the circuits of commit 74b02df, on the extracted macro, with each corner's
die trimmed at 27 C and 1.8 V by the production procedure; the dashed curves are the 2.4 GHz
band. The datasheet has the others.

## Commands

The project needs these tools of the machine: ngspice, xschem, Magic, Netgen, KLayout, Icarus
Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`. The Python packages that numtune imports
(numpy, scipy, scikit-rf, matplotlib, pillow and pytest) are all served by PyPI, and `requirements.txt`
lists them.

The whole amplifier at the typical corner, with its figures printed:

    make typical

The tests, as CI runs them (netlists, layouts, unit tests, `signoff run` on every configuration in
`signoff/`, the smaller ones beside the whole amplifier's, then the open items):

    make check

Other targets: `make netlists` writes build/xschem/CELL.spice from the schematics, `make layout`
the GDS of the drawn cells and the macro's LEF, and `make extracted` their extracted netlists,
the macro's among them. `make match` simulates the amplifier's two-port at 2.6 GHz on the
extracted macro, checks K and abs(delta), prints the simultaneous conjugate match, the macro's
wiring, the fixed shunt capacitance against its room, the output network
that gives the most power with lossy parts and the loss of each element, and the sweep of the room
against the kit's levers. It then prints the impedance at RFIN in both bands, the board network of the
conjugate solution at both centres (shunt coil or shunt capacitor, then Lg) and S11 with the bench's
own network, and budgets both bands at the four corners on the whole amplifier with the board
network: for each cap code the S11 minimum, S11 at 2.6 GHz and the worst S11 over 2.400 to
2.4835 GHz (`python3 -m numtune.match --bands-only --lsh-nh 6.2 --lg-nh 7.85` runs that part
alone). `python3 -m numtune.match --centre` trims the typical die through the production procedure
at a few values of Lg (`--lg-values`, with `--lsh-nh`) and prints the Lg over which it gets the
reset codes. `make
crossings` runs each block's bench once at the crossings of the ranges (doc/crossings.md).
`python3 -m numtune.wiring NETLIST` prints the macro's wiring outside the leaf cells from a netlist
that holds the extractions of the macro and its cells. `make plots` writes the PNG files in doc/ (it needs `$PYTHON_EXE`, a
Python with the klayout module, for the layouts), and `make records` writes doc/model_records.md,
the model over code, supply and temperature. `python3 -m numtune.trim MEASUREMENT.json` trims one
die from its tester data and prints its bias code and the cap code of each band (doc/datasheet.md
has the form). `.ci/run` installs what the checks use
and runs `make check`.

The unit tests hold nine listed misses, cases of tests/test_trim.py marked xfail that stay in.
Seven are dies whose network is not the typical model's (gate resistance 10% high, board coil 3%
low or high), where the procedure picks the code next to the die's own best because the fitted
capacitance offset cannot absorb the difference. Two of them are in the 2.6 GHz band (the two
codes within 0.1 dB, and -27.9 against -29.0 dB). Five are in the 2.4 GHz band, where the worst
channel sits at a band edge whose S11 follows the width of the die's dip: 0.11 to 0.59 dB worse
over the channels than the die's own best, and 1.17 dB with the board coil 3% high. The other two
are a die off the model and a network not matched at its centre code, where the code of lowest
S11 at 2.6 GHz, which the procedure picks, is one code away from the code whose S11 minimum lies
nearest 2.6 GHz. A case with the gate resistance 10% low, listed before the 2.4 GHz band's code
was chosen by its channels, now passes and is no longer listed.

## Benches

| bench | kind | what it measures |
|---|---|---|
| func | deck | -30 dBm tone at 2.6 GHz through the whole amplifier at the reset codes, idle current |
| powerup | deck | VDD ramped over 1 us and IREF after it, the gate settling through RB, idle current from the transient |
| trimmed | numtune/trimmed.py | the die's tester data at 27 C and 1.8 V, the production procedure's three codes (and the direct search's, printed beside them: bias code by bisection, then each band's cap codes scanned upward until two codes past the single minimum of S11 at 2.6 GHz and of the worst S11 over the channels) through the tester's board network, then through the board's network in each band S21, S11 (trimmed and reset codes), noise figure and K and abs(delta) over 0.1 to 10 GHz at the trimmed and extreme codes, the worst S11 over 2.400 to 2.4835 GHz, and power |
| model | numtune/model_bench.py | the model from block simulations at the corner against the whole amplifier: S21 at the trimmed and reset codes of each band, supply current at all 16 bias codes |
| captrim | deck | frequency of the S11 minimum, S11 at 2.6 GHz and the worst S11 over the 2.4 GHz band at each of the 16 cap codes, and the S21 peak at the reset code; the pad rows run it with 20 and 36 fF |
| bandchange | deck | the cap code pins switched from 0 to 15 and back, the ends of the range, with 1 ns edges through 1 kohm: core current settling within 1% and the largest gate step |
| iip3 | numtune/iip3.py | two tones of -30 dBm, 40 MHz apart, at the trimmed codes |
| headroom | deck, signoff/numtune_dc.toml | smallest Vds - Vdsat of every device that carries current and the trim switches' overdrive, at codes 0, 8 and 15, on the schematic |
| core_op, bias_op, capbank_ac | deck | each leaf cell on its own |
| trimlogic | benches/trim/trimlogic.sh | numtune_trim against a reference model in Icarus, directed and 2000 random cycles |
| trimreset | benches/trim/trimreset.sh | outputs unknown after reset in Icarus, with every input unknown |
| trimflow | flow/trimflow.sh | numtune_trim through the stock OpenROAD flow on sky130hd (CORNERS slow and fast, 20 ns clock), route violations and setup and hold slack at each corner with a 5% derate |

Every bench includes benches/defaults.spice (the tester's Lsh of 6.2 nH and Lg of 7.85 nH, the
board's tolerance and Q against them, the pad of 28 fF, the VSS lead of 0.1 nH and the reset codes)
and benches/environment.spice: the board network, the integrator's pad, the package leads (VSS
0.1 nH and 0.05 ohm, VDD 1 nH and 0.1 ohm), the supply, IREF and the code drivers (the supply
through 1 kohm). Every bench prints the VSS lead, the pad and the board's parts (value and Q of
Lsh and Lg) that it ran with. The trimmed bench trims through the tester's parts at their nominal
values and Q 30 whatever a row sets, and measures through the board's. The trimmed, model and
iip3 benches simulate a copy of the extracted macro with M1's gate resistance in series with its
fingers (numtune/gate.py). The deck benches (func, powerup, captrim, bandchange) simulate the
extraction as it is, without it. The noise figure takes the
device noise from .noise with noiseless 50 ohm ports and adds the 290 K source itself.
tests/test_noise_figure.py checks that computation on an ideal 3.01 dB pad (3.01 dB at 290 K,
3.75 dB at 125 C). The trim target, the supply current at code 8 at tt, 27 C and 1.8 V (5.57 mA),
is defined once in numtune/design.py.

Capacitance-only extraction leaves the operating point as the schematic's, and device probes do
not survive extraction, so the headroom of each device is judged on the schematic in
signoff/numtune_dc.toml.

## Open items

`signoff/pending` lists every row that is not met, and `make check` prints it. It is empty: every
row of signoff/numtune.toml, the board and pad rows among them, is met on the extracted macro.

The crossings of the ranges (`make crossings`, doc/crossings.md) were last run on commit 5a1b519,
before the board network, the drawn diodes, the grown bank and the gate resistance, and have not
been run on this design. `make match`'s two-port and its band budget simulate the extraction as
it is, without M1's gate resistance, like the deck benches; `python3 -m numtune.match --centre`
and the trimmed bench count it. Two margins are thin: code 0's S11 minimum with a 36 fF pad is
2.760 GHz against 2.75 GHz, and the bank's floor at ss_hot is 61.50 fF against 62 fF.

Five planted faults are [[fault]] entries. In signoff/numtune.toml: two code pins exchanged on the
macro's instance line in numtune_lna (caught by captrim_monotonic), the drain coil given the
degeneration coil's value on its instance line (caught by model_s21), and the trim register's
holding register updated on every clock (caught by trim_bench). In the layouts: a metal 4 bridge
across Cdc's plates in the macro's script (caught by LVS in signoff/numtune_macro.toml), and the
replica source resistor drawn to VSS in the core's layout (caught by LVS in signoff/lna_core.toml).

## Documents

- doc/design_review.rst: faults found in the plan, with their fixes and what covers them.
- doc/failures.md: design failures met so far, with cause, fix and the run that showed them.
- doc/crossings.md: each block's bench at the crossings of the ranges.
- doc/datasheet.md: the datasheet, for an integrator.
- doc/model_records.md: the model over code, supply and temperature, written by `make records`.
