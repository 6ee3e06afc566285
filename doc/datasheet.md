# numtune datasheet

numtune is a 2.6 GHz low-noise amplifier hard macro on SKY130 for the receive front end of a radio
chip. It is a cascoded common-source stage (nfet_01v8) with inductive source degeneration, matched
at both ports by simultaneous conjugate matching on its own S-parameters, and it drives the 50 ohm
input of a mixer buffer on the same die. A tester sets two codes once per die, at 27 C and 1.8 V:
a 4-bit bias current trim (about -25% to +25% around code 8) and a 3-bit trim of the input
network's shunt capacitance. The codes are then held over the whole supply and temperature range.
A small serial register, numtune_trim, holds them.

```
            board (Q 30)  |                          numtune_lna                                      |
 50 ohm --- Lg 8.4 nH --- RFIN --+-- Cdc 3 pF --+-- G  lna_core  D --+-- Co 588 fF ------------ RFOUT --- 50 ohm
 source                   |      |              |    M1 + M2        |                                  mixer buffer
                          |   pad, ESD      lna_capbank   S         Ld 5.2 nH || Rq 485 ohm to VDDRF
                          |                 (C0..C2)      Ls 1.5 nH to VSS      VDDRF: 29 ohm from VDD, 7.3 pF to VSS
                          |                 lna_bias: IREF in, B0..B3, replica current, VCAS, RB to G
                          |
   tester --- clk rst_n sdi load --> numtune_trim --> B0..B3, C0..C2        sdo --> next register
```

The input is matched by the board coil Lg alone, because the wanted source impedance has a real
part under 50 ohm once the pad, the ESD diodes and the gate's fixed capacitance are counted (see
the README). The bank detunes the input network to centre the S11 minimum on 2.6 GHz. The drain
coil Ld and the series capacitor Co form the output L-network, sized for the most power into
50 ohm with the coil's loss. Rq de-Qs the drain coil so that the gain moves less with the coil's
temperature coefficient, and the drain network draws its supply through its own 29 ohm and
7.3 pF so that its RF current loops on chip.

## Pins

| pin | block | direction | function |
|---|---|---|---|
| RFIN | numtune_lna | in | RF input, from the 50 ohm source through Lg on the board |
| RFOUT | numtune_lna | out | RF output into the mixer buffer's 50 ohm input, returned to VSS |
| VDD | numtune_lna | supply | 1.62 to 1.98 V |
| VSS | numtune_lna | ground | through several down-bonds; the benches use 0.1 nH and 0.05 ohm |
| IREF | numtune_lna | in | 100 uA reference current, flat with temperature, sunk by the macro |
| B0..B3 | numtune_lna | in | bias code, CMOS levels from VDD (numtune_trim's bias_code) |
| C0..C2 | numtune_lna | in | cap code, CMOS levels from VDD (numtune_trim's cap_code) |
| clk | numtune_trim | in | serial clock of the tester, 50 MHz at most |
| rst_n | numtune_trim | in | asynchronous reset, active low: codes 8 and 4 |
| sdi | numtune_trim | in | serial data in |
| load | numtune_trim | in | copies the shift register into the codes on a rising clk edge |
| sdo | numtune_trim | out | serial data out, the shift register's oldest bit |
| bias_code[3:0], cap_code[2:0] | numtune_trim | out | the held codes, to B0..B3 and C0..C2 |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| junction temperature | -40 to 125 C |
| IREF | 100 uA, flat with temperature |
| source | 50 ohm through Lg = 8.4 nH with a Q of 30 or better on the board |
| load | 50 ohm, the mixer buffer's input on the same die |
| VSS lead | 0.1 nH in the benches; K stays above 1 with 0.4 nH |
| trim | once per die at 27 C and 1.8 V, then held |

## Production trim

The tester powers the die at 27 C and 1.8 V with the register in reset (bias code 8, cap code 4)
and measures the supply current and S11 at 2.45, 2.60 and 2.75 GHz. `python3 -m numtune.trim
MEASUREMENT.json` turns that into the two codes:

```
{"die": "wafer 3, x 12, y 7",
 "supply_ma": 5.58,
 "s11": {"2.45e9": {"re": -0.102, "im": 0.214},
         "2.60e9": {"db": -14.2, "deg": 35.0},
         "2.75e9": {"re": 0.051, "im": -0.310}}}
```

| input | accepted |
|---|---|
| supply_ma | supply current at the reset codes, 50% to 200% of the trim target (5.60 mA) |
| s11 | exactly the three frequencies, each as re and im or as dB and degrees, abs(S11) at most 1 |
| die | a label, printed back |

The bias code is the one whose current, scaled from the measured current by the model's current
per code, is nearest the trim target, the supply current of the typical die at code 8, 27 C and
1.8 V. For the cap code, the typical model (block simulations at tt, 27 C and 1.8 V) is fitted to
the three complex S11 values with one free parameter, the die's capacitance offset at the gate,
and the code of lowest predicted S11 at 2.6 GHz is taken. A die tuned low (too much capacitance)
therefore gets a lower code. An optimum beyond the code range is clamped to the end code and the
output says so. A missing, non-finite or out-of-range value, an unknown key or an S11 that the
typical model cannot follow (more than 0.25 rms over the three points, as from an open or shorted
probe) is refused with an error that names the field, and no codes are given. The procedure's
tests are in tests/test_trim.py.

## Trim register

numtune_trim (rtl/numtune_trim.sv) is a 7-bit shift register and a 7-bit holding register. Every
rising clk edge shifts sdi in, and sdo is the oldest bit, so registers can be chained. A word goes
in bias code first, most significant bit first, so after seven edges the shift register holds
{bias_code, cap_code}. An edge with load high copies the shift register as it was before that
edge into the holding register, which drives the codes, so the codes never change while a word is
shifted. rst_n resets both registers to bias code 8 and cap code 4.

| step | clk edges | sdi | load |
|---|---|---|---|
| shift the word | 7 | b3 b2 b1 b0 c2 c1 c0 | low |
| load | 1 | any | high |

The register is synthesised and routed by flow/trimflow.sh through the kit's stock OpenROAD flow
on sky130hd, with a 20 ns clock, inputs that change 8 to 12 ns after the rising edge and sdo
wanted 10 ns before the next one. After routing it has no violation, and its worst slack with a
5% derate is 6.34 ns for setup (slow corner, ss 100 C 1.60 V) and 0.168 ns for hold (fast corner,
ff -40 C 1.95 V).

## Performance

Figures at 2.6 GHz from `signoff run signoff/numtune.toml` on commit aa171d5, the three leaf
blocks extracted from their layouts, and the IIP3 figure from `signoff sim signoff/numtune.toml
iip3 --corner tt` on the same tree with the bench fix of the next commit. Each corner's die is
trimmed at 27 C and 1.8 V by the production procedure and measured at the corner's supply and
temperature with its codes held. The mismatch column is the worst of eight samples at tt at each
of the four ends of the supply and temperature ranges.

| quantity | limit | tt | ss_hot | ff_cold | ss_cold | mismatch, worst | source |
|---|---|---|---|---|---|---|---|
| corner: process, supply, temperature | | tt, 1.8 V, 27 C | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C | ss, 1.62 V, -40 C | tt, both ends | |
| trimmed codes (bias, cap) | | 8, 3 | 8, 2 | 7, 4 | 8, 2 | | extracted |
| S21 | 8 dB min | 11.84 | 10.51 | 12.52 | 12.98 | 10.37 | extracted |
| S21 spread over the corners | 4 dB max | 2.47 | | | | | extracted |
| S11, trimmed | -10 dB max | -13.25 | -14.16 | -11.52 | -13.06 | -12.51 | extracted |
| S11 at the reset codes | printed | -12.31 | -11.64 | -11.49 | -11.02 | | extracted |
| noise figure, 50 ohm source at 290 K | 6 dB max | 1.60 | 2.59 | 0.99 | 1.13 | 2.51 | extracted |
| lowest K, 0.1 to 10 GHz, trimmed and extreme codes | above 1 | 3.65 | 3.93 | 3.39 | 3.04 | 3.21 | extracted |
| lowest K with a 0.4 nH VSS lead | above 1 | 3.14 | 4.39 | 1.80 | 3.49 | | extracted |
| highest abs(delta), same sweeps | below 1 | 0.9978 | 0.9975 | 0.9976 | 0.9974 | 0.9978 | extracted |
| supply power at 1.8 V, trimmed | 16 mW max | 10.09 | | | | | extracted |
| S11 minimum over the cap codes | 2.45 to 2.75 GHz covered | 2.43 to 2.91 | | | | | extracted |
| IIP3, two tones | -10 dBm min (stretch) | -0.52 | | | | | extracted |
| transient gain at the reset codes | 8 dB min | 11.77 | 9.97 | 12.67 | 12.62 | | extracted |
| gate settling after power-up | 6 us max | 2.38 | 2.85 | 2.02 | 2.70 | | extracted |
| model S21 against the transistors | 0.5 dB max | 0.021 | 0.006 | 0.030 | 0.005 | | model and extracted |

Over supply and temperature at the typical process, the model (doc/model_records.md, `make
records`) gives the typical die's S21 from 10.45 dB (125 C, 1.62 V) to 12.88 dB (-40 C, 1.98 V)
and its S11 from -12.29 to -13.99 dB with the codes set at 27 C. The supply current moves 5.57 to
5.67 mA over that range at code 8.

## Curves

![S21, S11 and noise figure at the four corners](corners.png)

![S11 minimum against cap code](s11_minimum.png)

![Supply current against bias code](supply_current.png)

![S11 and S21 at each cap code at tt](s_parameters.png)

All four come from `make plots` on the extracted cells. The corner curves use the codes that the
production procedure gives each corner's die at 27 C and 1.8 V. The S11-minimum and supply plots
hold the other code at its reset value.

## Layout

| lna_core, 77.5 x 30.4 um | lna_bias, 170.1 x 141.1 um | lna_capbank, 38.2 x 76.9 um |
|---|---|---|
| ![lna_core](lna_core_layout.png) | ![lna_bias](lna_bias_layout.png) | ![lna_capbank](lna_capbank_layout.png) |

The coils (Lg on the board, Ls and Ld on chip), Cdc, Co, Rq, the drain feed and the supply
decoupling are not drawn. They are SPICE in spice/numtune_lna.spice and spice/coils.spice, with
estimated routes between the three drawn blocks.

## Open items

These stand in signoff/pending with their figures. The bias mirror's lvt PMOS input cascode has
-12.5 mV of headroom at ff, 125 C and 1.62 V on the schematic, a crossing of the ranges and not
one of the four corners, where its margin is 112 mV or more. Three recorded attempts found no
sizing that holds both, and the amplifier still gives 10.15 dB of gain there. Two crossings of
passives against transistors (doc/crossings.md, run with Lg at 8.5 nH) miss the same 100 mV headroom aim: 80.7 mV at ss
with low R and C, 125 C and 1.62 V, and -46.2 mV at ff with high R and C, 125 C and 1.98 V. The
stretch row of S11 at -15 dB is missed at tt (-13.25 dB), and gates nothing.
