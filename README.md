# numtune

numtune is a 2.6 GHz low-noise amplifier hard macro for the receive front end of a SKY130 radio
chip. A cascoded common-source stage with inductive degeneration drives the 50 ohm input of the
mixer buffer on the same die. The match is computed from the amplifier's own S-parameters as a
simultaneous conjugate match. A tester sets two codes once, at 27 C and 1.8 V: a 4-bit bias
current trim and a 3-bit trim of the input network's shunt capacitance.

The three leaf blocks (core, bias and capacitor bank) are drawn in Magic and simulated as
extracted from their layouts. The top level, the coils and the bench surroundings stay SPICE. A
Python model cascades the blocks, simulated at the same corner, into S21, S11, noise figure and
supply current, and the production trim procedure uses it to pick both codes from the tester's
data. The trim register numtune_trim is SystemVerilog, taken through the kit's stock OpenROAD
flow. The integrator's view is [doc/datasheet.md](doc/datasheet.md).

```
            board (Q 30)  |                          numtune_lna                                      |
 50 ohm --- Lg 8.4 nH --- RFIN --+-- Cdc 3 pF --+-- G  lna_core  D --+-- Co 588 fF ------------ RFOUT --- 50 ohm port
 source                   |      |              |    M1 + M2        |                                  (mixer buffer)
                          |   pad, ESD      lna_capbank   S         Ld 5.2 nH || Rq 485 ohm to VDDRF
                          |                 (3 bit)       Ls 1.5 nH to VSS      VDDRF: 29 ohm from VDD, 7.3 pF to VSS
                          |                 lna_bias: IREF in, trimmed replica current, VCAS, RB to G
```

The input is matched by Lg alone. On the extracted cells the wanted source impedance Z_G has a real
part of 39 ohm, under 50 ohm, so the conjugate solution's shunt capacitor has no place on chip,
and no sizing of the core within the kit raises it (`make match` shows the sweep). The bank trims
the input by detuning, and Lg is centred so that the typical die trims to cap code 3. A board must
use Lg = 8.4 nH with a Q of 30 or better.

## Blocks

| block | file | content |
|---|---|---|
| lna_core | xschem/lna_core.sch, layout/lna_core.tcl | M1 and M2 (200 um, L 0.15, 50 fingers each), a one-finger replica of each in a common-centroid row with dummies, a metal 1 replica source resistor, VCAS decoupling |
| lna_bias | xschem/lna_bias.sch, layout/lna_bias.tcl | IREF input, 150 mirror units in one common-centroid array (base 45, bits 2, 4, 8 and 16, a flat 15-unit VCAS feed), high-swing PMOS cascode mirror, VCAS stack, RB of 60 kohm |
| lna_capbank | xschem/lna_capbank.sch (typed out by xschem/lna_capbank.py), layout/lna_capbank.tcl | seven 3.7 um MIM units, each with its own switch and 268 kohm pull-up, and three code inverters |
| numtune_lna | spice/numtune_lna.spice | Cdc, Ls, Ld, Rq, Co, the drain feed, the damped supply decoupling and the estimated routes between the three cells |
| numtune_input, numtune_drain, numtune_output | spice/numtune_lna.spice | the input DC block, the drain feed with Rq, and the output network, as subcircuits that the model simulates on their own |
| coil models | spice/coils.spice | on-chip coils at Q 6 with the top metal's sheet corner and temperature coefficient, the board coil at Q 30 |
| numtune_trim | rtl/numtune_trim.sv, flow/ | serial trim register, shift and holding registers both reset to codes 8 and 4, and its flow script |
| model | numtune/model.py | block simulations at one corner (bias and core per code, bank per code, pad, board coil, VSS bonds, input and output networks) cascaded as chain matrices with their noise correlation |
| trim procedure | numtune/trim.py | bias and cap codes from the tester's supply current and S11 at 2.45, 2.60 and 2.75 GHz |

| layout | size |
|---|---|
| ![lna_core](doc/lna_core_layout.png) | lna_core, 77.5 x 30.4 um |
| ![lna_bias](doc/lna_bias_layout.png) | lna_bias, 170.1 x 141.1 um |
| ![lna_capbank](doc/lna_capbank_layout.png) | lna_capbank, 38.2 x 76.9 um |

`make layout` writes each cell's GDS into build/layout from its script. Each drawn cell has its own
configuration, signoff/lna_core.toml, lna_bias.toml and lna_capbank.toml, with DRC, LVS,
extraction and a row of its own on that cell.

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

The figures below come from `signoff run signoff/numtune.toml` on commit aa171d5 (the IIP3 row
from `signoff sim signoff/numtune.toml iip3 --corner tt` on the same tree with the fix to
numtune/iip3.py that the next commit carries, because the bench still called the old trim step). The mismatch column is eight samples at tt at each of the four ends of the supply and
temperature ranges. lna_core, lna_bias and lna_capbank are extracted from their layouts, with the
estimated routes between them; headroom is on the schematic (signoff/numtune_dc.toml). Trimmed
rows are trimmed at 27 C and 1.8 V by the production procedure from the die's simulated tester
data, then measured at the corner's supply and temperature with the codes held. Power counts the
VDD pin, whose current includes the bias cell's own, and leaves out the 100 uA reference, which
is made outside the macro. The signoff verdict of that run was SIGNOFF PASS.

| row | limit | tt | ss_hot | ff_cold | ss_cold | mismatch, worst | source |
|---|---|---|---|---|---|---|---|
| trimmed codes (bias, cap) | | 8, 3 | 8, 2 | 7, 4 | 8, 2 | | extracted |
| function: transient gain, reset codes | 8 dB min | 11.77 | 9.97 | 12.67 | 12.62 | | extracted |
| S21 at 2.6 GHz, trimmed | 8 dB min | 11.84 | 10.51 | 12.52 | 12.98 | 10.37 | extracted |
| S21 spread over the corners | 4 dB max | 2.47 | | | | | extracted |
| S11 at 2.6 GHz, trimmed | -10 dB max | -13.25 | -14.16 | -11.52 | -13.06 | -12.51 | extracted |
| S11 at 2.6 GHz, untrimmed (codes 8 and 4) | printed | -12.31 | -11.64 | -11.49 | -11.02 | | extracted |
| noise figure at 2.6 GHz | 6 dB max | 1.60 | 2.59 | 0.99 | 1.13 | 2.51 | extracted |
| lowest K, 0.1 to 10 GHz, trimmed and extreme codes | above 1 | 3.65 | 3.93 | 3.39 | 3.04 | 3.21 | extracted |
| highest abs(delta), same sweeps | below 1 | 0.9978 | 0.9975 | 0.9976 | 0.9974 | 0.9978 | extracted |
| power at 1.8 V and 27 C, trimmed | 16 mW max | 10.09 | | | | | extracted |
| S11 minimum, lowest over the cap codes | 2.45 GHz max | 2.43 | | | | | extracted |
| S11 minimum, highest over the cap codes | 2.75 GHz min | 2.91 | | | | | extracted |
| cap trim monotonic | 1 | 1 | | | | | extracted |
| model against transistors, S21 at trimmed and reset codes | 0.5 dB max | 0.021 | 0.006 | 0.030 | 0.005 | | model and extracted |
| IIP3, trimmed (stretch) | -10 dBm min | -0.52 | | | | | extracted |
| S11 at 2.6 GHz, trimmed (stretch) | -15 dB max | -13.25, missed | | | | | extracted |
| trim register bench, failures | 0 max | 0 | | | | | Icarus |
| trim register, unknown outputs after reset | 0 max | 0 | | | | | Icarus |
| trim register, route violations | 0 max | 0 | | | | | OpenROAD flow |
| trim register, setup and hold slack, slow and fast, 5% derate | 0 ns min | 6.34, 0.168 | | | | | OpenROAD flow |

Rows of the project's own, from the same runs:

| row | limit | tt | ss_hot | ff_cold | ss_cold | source |
|---|---|---|---|---|---|---|
| model's supply current against the transistors', 16 bias codes | 1% max | 0.0032 | 0.0024 | 0.0052 | 0.0029 | model and extracted |
| lowest K with a 0.4 nH VSS lead | above 1 | 3.14 | 4.39 | 1.80 | 3.49 | extracted |
| function at ff, 125 C, 1.62 V | 8 dB min | | | 10.15 | | extracted |
| S21 peak at the reset cap code | 2.5 to 2.7 GHz | 2.555 | | | | extracted |
| trimmed cap code of the typical die | 3 to 5 | 3 | | | | extracted |
| supply current at code 8 against the trim target | within 2% | 0.07% | | | | extracted |
| power-up settling of the gate | 6 us max | 2.38 | 2.85 | 2.02 | 2.70 | extracted |
| idle current after power-up | 4.5 to 6.5 mA | 5.60 | 5.67 | 5.78 | 5.66 | extracted |
| smallest device margin, codes 0, 8 and 15 | 100 mV min | 121.1 | 122.8 | 111.7 | 131.5 | schematic |
| trim switch overdrive | 100 mV min | 1029 | 905 | 1173 | 781 | schematic |
| smallest device margin at ff, 125 C, 1.62 V | 100 mV min | | | -12.5, pending | | schematic |

The headroom rows come from `signoff sim` runs of signoff/numtune_dc.toml on commit 6eee1ce.
Since then the top level was split into subcircuits with the same elements and Lg moved, which
carries no DC current; those rows were not rerun outside CI. In 7 of the 40 trimmed runs the
procedure's codes differ from the direct search's by one code (ff_cold chose cap 4 where the
search chose 3, the 0.4 nH lead runs at ss chose cap 1 for 2, and mismatch sample 7 chose bias 7
for 8); the trimmed bench prints both, and every row above judges the procedure's codes.

Each drawn cell's own configuration passed with zero DRC errors and an LVS match when it was drawn
(`signoff run signoff/lna_core.toml`, `lna_bias.toml` and `lna_capbank.toml`): the core draws 5.28
mA at tt with Rin 102 ohm at the gate; the bias cell gives 102.1 uA at code 8 and a span of 1.663
from code 0 to 15; the bank steps 25.3 fF a code from a floor of 38.1 fF at tt. The crossings of the
ranges are in doc/crossings.md, run with Lg at 8.5 nH before it moved to 8.4 nH. doc/model_records.md
holds the model's records over code, supply and temperature (`make records`), among them an IIP3
estimate of +0.4 dBm at tt and code 8 against the two-tone bench's -0.52 dBm.

![S21, S11 and NF at the four corners](doc/corners.png)

The plots come from `make plots` (numtune/plots.py), on the extracted cells, with each corner's
die trimmed at 27 C and 1.8 V by the production procedure. The datasheet has the others.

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
`signoff/`, then the open items):

    make check

Other targets: `make netlists` writes build/xschem/CELL.spice from the schematics, `make layout`
the GDS of the drawn cells, and `make extracted` their extracted netlists. `make match` simulates
the amplifier's two-port at 2.6 GHz on the extracted cells, checks K and abs(delta), prints the
simultaneous conjugate match, the fixed shunt capacitance against its room, the output network
that gives the most power with lossy parts and the loss of each element, and the sweep of the room
against the kit's levers. `make crossings` runs each block's bench once at the crossings of the
ranges (doc/crossings.md). `make plots` writes the PNG files in doc/ (it needs `$PYTHON_EXE`, a
Python with the klayout module, for the layouts), and `make records` writes doc/model_records.md,
the model over code, supply and temperature. `python3 -m numtune.trim MEASUREMENT.json` trims one
die from its tester data (doc/datasheet.md has the form). `.ci/run` installs what the checks use
and runs `make check`.

The unit tests hold three listed misses, cases of tests/test_trim.py marked xfail that stay in:
a die whose minimum sits at 2.50 GHz, a die whose gate resistance is 10% above the typical model,
and a 60 ohm network. In each the code of lowest S11 at 2.6 GHz, which the procedure picks, is one
code away from the code whose S11 minimum lies nearest 2.6 GHz.

## Benches

| bench | kind | what it measures |
|---|---|---|
| func | deck | -30 dBm tone at 2.6 GHz through the whole amplifier at the reset codes, idle current |
| powerup | deck | VDD ramped over 1 us and IREF after it, the gate settling through RB, idle current from the transient |
| trimmed | numtune/trimmed.py | the die's tester data at 27 C and 1.8 V, the production procedure's codes (and the direct search's, printed beside them), then S21, S11 (trimmed and reset codes), noise figure, K and abs(delta) over 0.1 to 10 GHz at the trimmed and extreme codes, power |
| model | numtune/model_bench.py | the model from block simulations at the corner against the whole amplifier: S21 at the trimmed and reset codes, supply current at all 16 bias codes |
| captrim | deck | frequency of the S11 minimum at each cap code, and the S21 peak at the reset code |
| iip3 | numtune/iip3.py | two tones of -30 dBm, 40 MHz apart, at the trimmed codes |
| headroom | deck, signoff/numtune_dc.toml | smallest Vds - Vdsat of every device that carries current and the trim switches' overdrive, at codes 0, 8 and 15, on the schematic |
| core_op, bias_op, capbank_ac | deck | each leaf cell on its own |
| trimlogic | benches/trim/trimlogic.sh | numtune_trim against a reference model in Icarus, directed and 2000 random cycles |
| trimreset | benches/trim/trimreset.sh | outputs unknown after reset in Icarus, with every input unknown |
| trimflow | flow/trimflow.sh | numtune_trim through the stock OpenROAD flow on sky130hd (CORNERS slow and fast, 20 ns clock), route violations and setup and hold slack at each corner with a 5% derate |

Every bench includes benches/defaults.spice (the board coil, the VSS lead of 0.1 nH and the reset
codes) and benches/environment.spice: the board coil, the pad and ESD diodes, the package leads
(VSS 0.1 nH and 0.05 ohm, VDD 1 nH and 0.1 ohm), the supply, IREF and the code drivers (the
supply through 1 kohm). Every bench prints the VSS lead it ran with. The noise figure takes the
device noise from .noise with noiseless 50 ohm ports and adds the 290 K source itself.
tests/test_noise_figure.py checks that computation on an ideal 3.01 dB pad (3.01 dB at 290 K,
3.75 dB at 125 C). The trim target, the supply current at code 8 at tt, 27 C and 1.8 V (5.60 mA),
is defined once in numtune/design.py.

Capacitance-only extraction leaves the operating point as the schematic's, and device probes do
not survive extraction, so the headroom of each device is judged on the schematic in
signoff/numtune_dc.toml.

## Open items

`signoff/pending` lists every row that is not met, and `make check` prints it. Every part of the
specification is built. The headroom of the bias mirror's PMOS input cascode at ff, 125 C and
1.62 V (a crossing, not one of the four corners) is missed after three recorded attempts
(doc/failures.md) and stays printed with its figure, as do two headroom cases of the crossings of
passives against transistors (doc/crossings.md).

Four planted faults are [[fault]] entries: C1 and C2 of the bank exchanged on its instance line
(caught by captrim_monotonic), Rq returned to VSS in the drain network (caught by model_supply),
the trim register's holding register updated on every clock (caught by trim_bench), all in
signoff/numtune.toml, and the replica source resistor drawn to VSS in the core's layout (caught by
LVS in signoff/lna_core.toml).

## Documents

- doc/design_review.rst: faults found in the plan, with their fixes and what covers them.
- doc/failures.md: design failures met so far, with cause, fix and the run that showed them.
- doc/crossings.md: each block's bench at the crossings of the ranges.
- doc/datasheet.md: the datasheet, for an integrator.
- doc/model_records.md: the model over code, supply and temperature, written by `make records`.
