# numtune

numtune is a 2.6 GHz low-noise amplifier hard macro for the receive front end of a SKY130 radio
chip. A cascoded common-source stage with inductive degeneration drives the 50 ohm input of the
mixer buffer on the same die. Both ports are matched by a simultaneous conjugate match computed
from the amplifier's own S-parameters. A tester sets two codes once, at 27 C and 1.8 V: a 4-bit
bias current trim and a 3-bit trim of the input network's shunt capacitance.

This is the first cut. Every analog block is transistors of the kit, simulated as schematics with
estimated wire loads. Nothing is drawn yet, and the model, the trim procedure and the trim
register are still to come (see "Open items").

```
            board (Q 30)  |                          numtune_lna                                      |
 50 ohm --- Lg 9.4 nH --- RFIN --+-- Cdc 3 pF --+-- G  lna_core  D --+-- Co 459 fF ------------ RFOUT --- 50 ohm port
 source                   |      |              |    M1 + M2        |                                  (mixer buffer)
                          |   pad, ESD      lna_capbank   S         Ld 7.1 nH || Rq 485 ohm to VDD
                          |                 (3 bit)       Ls 1.5 nH to VSS
                          |                 lna_bias: IREF in, trimmed replica current, VCAS, RB to G
```

## Blocks

| block | file | content |
|---|---|---|
| lna_core | xschem/lna_core.sch | M1 (200 um, L 0.15) and M2 cascode, a 1/50 replica of both, VCAS decoupling |
| lna_bias | xschem/lna_bias.sch | IREF mirror, 4-bit binary trim (75 to 125%), wide-swing cascodes, VCAS, RB of 60 kohm |
| lna_capbank | xschem/lna_capbank.sch (typed out by xschem/lna_capbank.py) | seven 3.2 um MIM units with switches, 200 kohm pull-ups |
| numtune_lna | spice/numtune_lna.spice | Cdc, Ls, Ld, Rq, Co and the damped supply decoupling around the three cells |
| coil models | spice/coils.spice | on-chip coils at Q 6 with the top metal's temperature coefficient, the board coil at Q 30 |

## Ports

| port | direction | function |
|---|---|---|
| RFIN | in | RF input, through the board coil Lg from the 50 ohm source |
| RFOUT | out | RF output into the 50 ohm mixer buffer input |
| VDD, VSS | supply | 1.62 to 1.98 V; VSS through several down-bonds |
| IREF | in | 100 uA reference current, flat with temperature |
| B0..B3 | in | bias trim code, reset value 8 |
| C0..C2 | in | cap trim code, reset value 4 |

## Results

All figures below come from one run of `signoff run signoff/numtune.toml` (the configuration's
benches at the tt, ss_hot, ff_cold and ss_cold corners, with eight mismatch samples at tt at the
range ends), on the schematic transistors with estimated wire loads, not on an extracted layout,
and not from a model. Trimmed rows are trimmed at 27 C and 1.8 V at the corner's process, then
measured at the corner's supply and temperature with the codes held. Power counts the VDD pin,
whose current includes the bias cell's own, and leaves out the 100 uA reference, which is made
outside the macro.

| row | limit | tt | ss_hot | ff_cold | ss_cold | mismatch, worst | source |
|---|---|---|---|---|---|---|---|
| function: transient gain, reset codes | 8 dB min | 12.01 | 10.51 | 12.91 | 12.93 | | schematic |
| S21 at 2.6 GHz, trimmed | 8 dB min | 12.06 | 10.80 | 12.82 | 13.06 | 10.69 | schematic |
| S21 spread over the corners | 4 dB max | 2.26 | | | | | schematic |
| S11 at 2.6 GHz, trimmed | -10 dB max | -15.61 | -15.26 | -13.55 | -15.17 | -14.74 | schematic |
| S11 at 2.6 GHz, untrimmed (codes 8 and 4) | printed | -13.30 | -11.05 | -13.66 | -11.45 | | schematic |
| noise figure at 2.6 GHz | 6 dB max | 1.42 | 2.37 | 0.90 | 1.01 | 2.22 | schematic |
| lowest K, 0.1 to 10 GHz, trimmed and extreme codes | above 1 | 6.50 | 8.51 | 5.38 | 6.00 | 5.30 | schematic |
| highest abs(delta), same sweeps | below 1 | 0.9983 | 0.9984 | 0.9982 | 0.9983 | 0.9984 | schematic |
| power at 1.8 V and 27 C, trimmed | 16 mW max | 9.59 | | | | | schematic |
| S11 minimum, lowest over the cap codes | 2.45 GHz max | 2.425 | | | | | schematic |
| S11 minimum, highest over the cap codes | 2.75 GHz min | 2.815 | | | | | schematic |
| cap trim monotonic | 1 | 1 | | | | | schematic |
| IIP3, trimmed (stretch) | -10 dBm min | -2.58 | | | | | schematic |
| S11 at 2.6 GHz, trimmed (stretch) | -15 dB max | -15.61 | | | | | schematic |
| model against transistors, S21 | 0.5 dB max | not built | | | | | |
| trim register bench, reset, route, slack | | not built | | | | | |

![S11 and S21 at each cap code](doc/s_parameters.png)

The plot comes from `make plots` (numtune/plots.py), at tt on the schematic with bias code 8. Each
cap code moves the S11 minimum by 25 to 80 MHz, and the trimmed code sits where S11 at 2.6 GHz is
lowest.

The binding rows of the specification call for extracted transistors. None of these figures is
from an extracted layout yet, so every one of them still has to be repeated once the blocks are
drawn.

## Commands

The project needs these tools of the machine: ngspice, xschem and the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`. The Python packages that numtune imports (numpy, scipy,
scikit-rf, matplotlib and pytest) are all served by PyPI, and `requirements.txt` lists them.

The whole amplifier at the typical corner, with its figures printed:

    make typical

The tests, as CI runs them (netlists, unit tests, `signoff run` on every configuration in
`signoff/`, then the open items):

    make check

Other targets: `make netlists` writes build/xschem/CELL.spice from the schematics, and
`make match` simulates the amplifier's two-port at 2.6 GHz, checks K and abs(delta), and prints the
simultaneous conjugate match, the L-networks and the shunt capacitance at the gate against its
room. `.ci/run` installs what the checks use and runs `make check`.

## Benches

| bench | kind | what it measures |
|---|---|---|
| func | deck | -30 dBm tone at 2.6 GHz through the whole amplifier at the reset codes, idle current, headroom of the core and mirror devices |
| trimmed | numtune/trimmed.py | trim search at 27 C and 1.8 V, then S21, S11 (trimmed and reset codes), noise figure, K and abs(delta) over 0.1 to 10 GHz at the trimmed and extreme codes, power |
| captrim | deck | frequency of the S11 minimum at each cap code |
| iip3 | numtune/iip3.py | two tones of -30 dBm, 40 MHz apart, at the trimmed codes |
| core_op, bias_op, capbank_ac | deck | each leaf cell on its own |

Every bench includes benches/environment.spice: the board coil, the pad and ESD diodes, the
package leads (VSS 0.1 nH and 0.05 ohm, VDD 1 nH and 0.1 ohm), the supply, IREF and the code
drivers (1.8 V sources through 1 kohm). The noise figure takes the device noise from
.noise with noiseless 50 ohm ports and adds the 290 K source itself. tests/test_noise_figure.py
checks that computation on an ideal 3.01 dB pad (3.01 dB at 290 K, 3.75 dB at 125 C).

## Open items

`signoff/pending` lists every row and part that is not met or not built yet, and `make check`
prints it. In short: the model and its agreement row, the trim procedure, the trim register with
its bench, reset test and flow, the three layouts, extraction, the rising bias current with
temperature, the remaining planted faults, the crossing runs and the datasheet.

## Documents

- doc/design_review.rst: faults found in the plan, with their fixes and what covers them.
- doc/failures.md: design failures met so far, with cause, fix and the run that showed them.
