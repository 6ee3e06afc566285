# Design failures

Each entry is a failure met while designing, with its cause, the fix and the run that showed it.
All runs are on schematic transistors at the typical corner unless a corner is named.

## Input room far below the plan

- Symptom: with M1 at 400 um and 0.8 nH of degeneration, the gate showed Rin 55 ohm and Cin
  461 fF, so the room for shunt capacitance, (sqrt(Rin/50) - 1) Cin, came to about 25 fF against
  the 250 fF that the plan budgets. No degeneration coil raised Rin above about 80 ohm.
- Cause: the kit's gate overlap capacitance (about 0.25 fF/um on each side) and the gate-bulk
  capacitance sit across the degenerated input, and the operating-point probe cgg leaves the
  overlap out, so an omega_T taken from cgg (2.1e11 rad/s at 400 um) was really 1.4e11.
- Fix: M1 cut to 200 um with Ls of 1.5 nH, which gives Rin 89 ohm and Cin 242 fF and the most
  room. The match is then a series coil alone near code 0, and the bank trims past the ideal match
  on the upper codes, which the -10 dB row allows. The trimmed S11 is -13.5 to -15.6 dB over the
  corners in `signoff run signoff/numtune.toml`.
- Runs: the core_op bench (bench figures rin_ohm, cin_ff), `make match` (room 81 fF against
  143 fF of fixed shunt capacitance) and the trimmed bench.

## Core current low against its replica

- Symptom: at the reset bias code the supply drew 4.56 mA, not 5.4 mA, and the trim chose code 14.
- Cause: the degeneration coil's series resistance (4.1 ohm at Q 6) drops about 20 mV at M1's
  source, which the replica, tied straight to VSS, did not see.
- Fix: a 200 ohm poly resistor (50 times the coil's resistance) in the replica's source. The
  supply current at code 8 is now 5.50 mA at tt.
- Run: the func bench, idle_ma.

## Schematic pin directions

- Symptom: `make netlists` stopped with exit code 10 from xschem on lna_bias, with the netlist
  written all the same.
- Cause: the schematic's code and bias pins were inout while its symbol declared them in and
  out.
- Fix: ipin and opin in the schematic. The Makefile keeps failing on any xschem exit code, and its
  log goes to build/xschem/CELL.log.
- Run: `make netlists`.

## Wrong model bins outside sign-off

- Symptom: `make match` stopped with a fatal BSIM4 parameter check (negative Dsub) on a bias
  device with several fingers.
- Cause: the kit's models bin on the width of one finger only in ngspice's hsa mode, which
  sign-off sets and a plain ngspice run does not.
- Fix: numtune/spice.py writes a start-up file with `set ngbehavior=hsa` for its own runs.
- Run: `make match`.

## Cap trim range short and off centre

- Symptom: with 2.8 um units the S11 minimum moved from 2.34 to 2.63 GHz, short of 2.75 GHz.
- Cause: 14 fF steps give about 41 MHz a code, and Lg of 11 nH put the whole range low.
- Fix: 3.2 um units (19 fF steps) and Lg of 9.4 nH: 2.425 to 2.815 GHz, code 3 at 2.6 GHz.
- Run: the captrim bench.

## Input room still short of the bank

- Symptom: after the repairs below, `make match` at tt gave Re(Z_G) 49.1 ohm and 122 fF of fixed
  shunt capacitance at RFIN and G (pad, ESD, Cdc plate, bank floor and the routes between the
  blocks) against a room of 115 fF, so the bank's middle code could not be the shunt element of
  the simultaneous conjugate match.
- Cause: the room of the core alone, swept in `make match` over M1 (30, 50 and 80 fingers of
  4 um), the core current (5, 6.5 and 8 mA) and Ls (1.0, 1.5 and 2.5 nH), peaks at 116 fF (50
  fingers, 5 mA, 1.5 nH). More current raises the gate's overlap and bulk capacitance faster than
  gm, and more fingers or more Ls lower Rin. The pad, ESD and Cdc plate alone take about 100 fF.
- Fix: none within the kit. The input stays Lg alone, and Lg is centred on the extracted netlist
  so that the typical die trims to the reset code.
- Run: `make match` (room sweep at its end).

## Replica resistor off the coil's temperature coefficient

- Symptom: the core drew 5.73 mA at ss, -40 C and 4.94 mA at ff, 125 C, 1.62 V from the same
  replica current.
- Cause: the replica's 200 ohm source resistor was poly (tc1 0.5e-3) while the degeneration coil it
  copies is top metal (3.5e-3), so their drops parted by several millivolts over temperature.
- Fix: a metal 1 resistor (res_generic_m1, 0.3 um by 493 um, tc1 3.2e-3). The coil model now also
  scales its loss with the kit's top-metal sheet resistance of the corner, as a real coil would,
  so that the two track over process as well. The core then draws 5.27 to 5.50 mA over the four
  corners and the ff, 125 C, 1.62 V crossing.
- Run: the core_op bench at each corner, schematic.

## PMOS input cascode of the bias mirror out of room when fast and hot

- Symptom: the headroom bench gave MPCI -27 mV at ff, 125 C, 1.62 V, code 15, and MPV 38 mV at
  ss_hot, code 15.
- Cause: in a high-swing cascode the input device and its cascode share Vsg of the input device.
  The lvt device's Vth falls to 0.16 V at ff and 125 C, which leaves the pair about 65 mV of
  margin in all.
- Attempt 1: a plain mirror with no PMOS cascode, twice as wide. Every margin held, but the copy
  into REP read 22% high (125 uA at code 8 where 102 uA was meant), because in weak inversion
  the lvt device's DIBL turns the 0.36 V between the input's and the output's Vds into that much
  current. Best margin at the crossing: 51 mV (the replica M1r).
- Attempt 2: the cascoded mirror in regular-Vt pfet_01v8. Its Vsg of 1.2 V at ss and -40 C left
  the sinks no room (MNCBASE at -130 mV at ss_cold, -34 mV at ss_hot).
- Attempt 3: the lvt cascode with RXA and RXB scaled from 0.6 to 1.5 times. The crossing's best
  was 10 mV at 0.6 times, where tt and ff_cold fell under 100 mV. At 1.0 times all four corners
  hold (112 to 131 mV) and the crossing gives -12 mV (MPCI, code 15).
- Fix: none that holds the crossing with this kit's PMOS. The four corners are met and the
  crossing stays in signoff/pending with its figure.
- Run: the headroom bench of signoff/numtune_dc.toml, schematic.
- Attempt 4, which holds: the mirror's gate no longer sits on MPCI's drain, so the pair's room is
  no longer Vsg(MPI) alone. MPU, a quarter of the flat feed's MPF, drives a flat 5 uA into the gate
  node vpg, and that current runs down RXA (36 kohm) to the cascode gate vpc and on through RXB
  (10 kohm) to vpd, where MPCI's drain meets the sinks. MPI and MPCI now share Vsg(MPI) plus a
  0.23 V drop that follows neither the code nor the PMOS threshold, and MPI's drain still matches
  MPO's. Three more base units (48 in all) take MPU's current back, so REP moves by 0.5% (101.6 uA
  at code 8, tt) and the span stays at 1.665. At ff, 125 C, 1.62 V MPCI now has 147 mV and MPI
  141 mV, and at ff with high R and C, 125 C, 1.98 V MPCI has 172 mV. The crossing's row holds and
  has left signoff/pending.
- Run: `signoff sim signoff/numtune_dc.toml headroom` at each of its corners and with
  `--corner ff_cold --at temp=125 --at vdd=1.62`, schematic. The figures of single devices come
  from a copy of that bench that printed every device's margin.

## VCAS followed the trim code

- Symptom: with the mirror repaired, the replica M1r had 92 mV at code 0 (tt) and the VCAS source
  MPV 3 to 38 mV at code 15 (ss_hot).
- Cause: VCAS was an M2 finger's Vgs plus a drop across RV that grew linearly with the trim
  current, so no RV suited both ends of the code range.
- Fix: VCAS fed from its own flat 25 uA (15 mirror units into a PMOS diode), with RV at 13.5 kohm.
  The core margins are then 136 to 198 mV at the corners and 104 mV at the crossing.
- Run: the headroom bench.

## Trim switches barely on

- Symptom: the bit switches sat in the sinks' drains and had an overdrive of -13 mV at tt and
  -1 mV at ff, 125 C, 1.62 V.
- Cause: their sources rode near 0.8 V, so body effect took most of the gate drive.
- Fix: one switch finger per unit in the source of every sink, the always-on ones with their gates
  on VDD so that every branch drops the same. Overdrive is now 0.77 V or more.
- Run: the headroom bench.

## Sink currents high after the switch move

- Symptom: the base sink gave 83 uA and the flat feed 34 uA where 75 and 25 uA were meant.
- Cause: the new switches carried nrd and nrs of 0.29 squares whatever their width, which put tens
  of ohms in each source; the schematic's convention is 0.29 / W.
- Fix: nrd and nrs of 0.29 / W on every new device. Codes 0 and 15 then give 75 and 125 uA.
- Run: a scratch operating-point run of the bias cell at tt.

## K below 1 with a longer ground lead

- Symptom: with 0.4 nH in the VSS down-bonds, K fell to 0.39 at ff_cold (codes 15 and 7) near
  1 GHz.
- Cause: the drain network's RF current returned through the supply bond and the VSS lead that
  the input loop shares. More damping of the supply decoupling (Rsup 8 to 36 ohm) moved the dip up
  in frequency and deepened it, and more undamped decoupling deepened the supply resonance.
- Fix: the drain network (Ld and Rq) draws its supply through 29 ohm of poly and has its own 7.3 pF
  bypass, so its RF current loops on chip. K at 0.4 nH is then 1.7 or more at every corner.
- Run: the trimmed bench with `--at lvss_nh=0.4`.

## Output network peaked low

- Symptom: S21 peaked near 2.3 GHz, 4.1 dB under the maximum available gain.
- Cause: Ld and Co were the lossless conjugate L-network built with a Q 6 coil.
- Fix: `make match` maximises the transducer gain into 50 ohm with the coil's series loss and
  oxide capacitance and Co's series resistance, following "Globally optimal impedance
  transformation with lossy passives", Section II. It gave Ld 5.37 nH and Co 584 fF (13.56 dB,
  against 13.14 dB for the lossless values built with the same parts), used as 5.4 nH and a
  17 um MIM. The S21 peak moved to 2.58 GHz on the schematic.
- Run: `make match` and the captrim bench (s21_peak_ghz).

## Board coil scaled with the chip's metal

- Symptom: an edit to the coil models scaled the off-chip coil's loss with the kit's top-metal
  sheet resistance as well.
- Cause: one text replacement hit both coil models.
- Fix: the board coil keeps its copper loss alone.
- Run: read in spice/coils.spice while the core was drawn.

## Bank span short at the top codes

- Symptom: with all three blocks extracted and the 3.2 um bank, the typical die trimmed to cap code 3
  only with Lg at 8.8 nH or less, while captrim_low (2.45 GHz at most) needed Lg of 8.95 nH or more;
  at 8.8 nH code 7 sat at 2.47 GHz.
- Cause: binary steps move the S11 minimum less at the top codes, and the lower codes match deeper at
  2.6 GHz (Re(Z_G) is 39 ohm), which pulls the trimmed code one to two codes under the one whose
  minimum sits at 2.6 GHz.
- Fix: unit MIMs of 3.7 um (about 25 fF steps extracted at tt) and Lg of 8.5 nH: the S11 minimum runs
  from 2.405 to 2.890 GHz and the typical die trims to code 3. The coarser steps cost trimmed S11
  (-13.6 dB at tt where the 3.2 um bank gave -16.5 dB at code 2), which is the range against
  resolution trade of a 3-bit bank.
- Runs: the captrim and trimmed benches at tt, extracted, with `--at lg_nh` from 8.3 to 9.2 nH, and a
  scratch sweep of the unit side from 3.2 to 3.9 um on the extracted bank.

## make match stalled on a floating pad

- Symptom: `make match` ran for over 15 minutes; every cap code's operating point failed gmin and
  source stepping and fell back to a transient one.
- Cause: in the match two-port RFIN had no DC path, since Lg is not there, so the pad floated behind
  the reverse-biased ESD diodes.
- Fix: a 1 uH return from RFIN to ground in the two-port, as the board gives through Lg. Our own runs
  also load the kit's models in the order sign-off does.
- Run: `make match` (23 s after the fix).

## Typical die trimmed one code low by the production procedure

- Symptom: once the trimmed bench called the production procedure, the typical die trimmed to cap
  code 2 at tt, and row cap_code_centred (3 to 5) missed. The direct search in the same run still
  chose code 3.
- Cause: with Lg of 8.5 nH, codes 2 and 3 gave S11 of -13.555 and -13.559 dB at 2.6 GHz, a tie.
  The procedure's fitted offset of +0.9 fF at tt was enough to tip it to code 2.
- Fix: Lg of 8.4 nH. On the model at tt, code 3 then leads code 2 by about 0.2 dB (0.43 dB at
  8.3 nH), and the trimmed S11 at tt stays near -13.3 dB.
- Runs: `signoff sim signoff/numtune.toml trimmed --corner tt --samples 0`, before and after, and
  a scan of Lg from 7.9 to 8.5 nH on the model built from tt block simulations.

## Search vectors lost in the trim step

- Symptom: the first trimmed run with the procedure stopped in ngspice with `RHS "code + 1"
  invalid` in the direct search.
- Cause: the search's vectors were made after the tester's operating point and S-parameter run,
  so they lived in that analysis's plot and vanished when the search's first operating point made
  its own.
- Fix: every vector of the search is made before the first analysis.
- Run: `signoff sim signoff/numtune.toml trimmed --corner tt`.

## Slow operating points in the model's blocks

- Symptom: the first model took 69 s to build at one corner.
- Cause: each bias code was set with alterparam and reset, and a reset reloads the kit's models
  (about 2.5 s); each operating point of the bias and core also needs dynamic gmin stepping (about
  1 s), which node sets from an earlier solution did not avoid.
- Fix: the code pins are driven by their own sources and set with alter, which needs no reset, and
  the stage two-port is simulated only at the codes that are asked for. The typical model builds
  in about 20 s.
- Run: `python3 -c "from numtune import model; model.typical('build/model_try')"`, timed.

## Two-tone bench left on the old trim step

- Symptom: in `signoff run signoff/numtune.toml` on commit aa171d5 the stretch row iip3 was not
  measured; the bench stopped with `TypeError: 'module' object is not callable`.
- Cause: numtune/iip3.py still called the trimmed bench's old trim function, whose name the
  trimmed bench now gives to the imported procedure module.
- Fix: the two-tone bench takes its codes from the production procedure, as the trimmed bench
  does. It then gave -0.52 dBm at tt.
- Run: `signoff sim signoff/numtune.toml iip3 --corner tt`.

## Bank floor of the 4-bit bank above its budget

- Symptom: the drawn 4-bit bank has a floor of 54.8 fF at tt with every unit off, where the plan
  wanted about 38 fF. With Lg at 9.2 nH the S11 minimum of code 0 fell to 2.705 GHz at tt, under
  the 2.75 GHz of row captrim_high, and the 2.6 GHz die trimmed to code 1 with only code 0 below it.
- Cause: each unit's plate carries the switch's off capacitance, the pull-up's poly and its own
  wiring, and these do not halve with the unit's capacitance. A split of the extracted netlist
  gave about 17 fF in the switches, 8 fF in the pull-up poly and 20 fF in the plate wiring.
- Fix: fixed capacitance at RFIN was cut instead, so that Lg can still rise: a 50 um pad (28 fF
  against 40 fF) and ESD diodes of 14 um2 (20 um2 before), then Lg of 9.4 nH. Code 0 now sits at
  2.7675 GHz at tt, and the worst S11 over the 2.4 GHz band at ff_cold reaches -10.85 dB at its
  best code in the budget. The floor is printed by row capbank_floor of signoff/lna_capbank.toml.
- Runs: `signoff run signoff/lna_capbank.toml`, `python3 -m numtune.match --bands-only` with
  `--lg-nh` from 9.0 to 9.4 nH and each cut, and `signoff sim signoff/numtune.toml captrim --corner tt`.

## Bottom of the cap range at its limit

- Symptom: with Lg of 9.4 nH and the cuts above, code 15 puts the S11 minimum at 2.3175 GHz at
  tt, 2.5 MHz inside the 2.32 GHz of row captrim_2g4_range.
- Attempts: a unit MIM of 2.66 um and then 2.62 um (for about 7% and 4% more span) both broke
  Magic's capm.11 spacing at the 4.15 um unit pitch, which the pull-up's five legs set.
- State: the 2.57 um unit stays, and the row is met with that small margin. A wider pitch, or
  legs folded another way, would give the unit room to grow.
- Runs: `signoff run signoff/lna_capbank.toml --only drc,lvs,pex` for each size,
  `signoff sim signoff/numtune.toml captrim --corner tt`.

## One point from a two-point S-parameter sweep

- Symptom: the trim step of the trimmed bench stopped with `indexing a scalar (s11)` in the
  direct search over both bands' centres.
- Cause: in this ngspice `sp lin 2 F1 F2` gives a single point, where `lin 3` gives three.
- Fix: the search sweeps three points from 2.44 to 2.6 GHz and reads the two ends.
- Run: `signoff sim signoff/numtune.toml trimmed --corner tt --schematic --samples 0`.

## S21 peak read as 0 GHz

- Symptom: row s21_peak read 0 GHz once the captrim bench took the reset code from a node
  voltage instead of a fixed number.
- Cause: in ngspice's control language `if code = peak[1]` never held, although both were 3.
- Fix: the test goes through a scalar, the distance of the code from the reset code.
- Run: `signoff sim signoff/numtune.toml captrim --corner tt`.

## Macro's generated devices off their places

- Symptom: in the first draw of numtune_macro the two Cdc units lay half over the core's gate pad,
  and the macro's LEF put the core's guard ring and 2471 um2 of gate area on the SRC pin.
- Cause: the kit's generators draw a device about its centre, and the script placed the cells by
  their origin as if it were their lower-left corner.
- Fix: every generated device is placed by its centre. The extracted macro then matched its
  schematic at the first LVS.
- Runs: `make layout`, `signoff extract signoff/numtune_macro.toml numtune_macro`.

## VSS under the core too close to its MIM

- Symptom: Magic's deck found one capm.11 violation (MiM cap spacing to unrelated metal 3 under
  1.34 um) at (129.8, 161.82) in numtune_macro.
- Cause: the VSS line on metal 3 that runs under the turned-over core came 1.3 um from the
  core's VCAS MIM.
- Fix: the line moved 0.4 um down in the channel between the core and the bias block.
- Run: `signoff run signoff/numtune_macro.toml --only drc,lvs,pex,lef`.

## Core's metal 1 resistor outside the macro's LEF

- Symptom: the LEF check found 17 pieces of metal 1 under no PIN or OBS, all on the replica's
  source resistor in the core.
- Cause: Magic's LEF writer does not count its metal 1 resistor layer as metal 1, so the
  resistor's legs are in the GDS but in no obstruction.
- Fix: the macro's LEF is written with `lef write -hide`, which obstructs the whole area but the
  pins. Its pins also lost the inner geometry of their nets (the core's source contacts under SRC).
- Run: `signoff run signoff/numtune_macro.toml --only drc,lvs,pex,lef`.

## Core margin short at ss with low poly and 125 C

- Symptom: at ss with low R and C, 125 C and 1.62 V the replica M1r had 81 mV at code 15 and M1
  92 mV.
- Cause: VCAS's offset over an M2 finger's Vgs is 25 uA through RV, and res_high_po's sheet falls
  15% at the low corner. A longer RV lifts the high corner more than the low one, and there MPV
  (ss_hot) and M2r at code 0 (ff with high R and C, 125 C, 1.98 V) run out of room.
- Fix: MNV narrowed from 1 to 0.7 um, which raises VCAS by about 40 mV at every corner without
  following the poly, and MPF, MPV and MPU at L = 1 um instead of 2, whose lower Vdsat gives MPV
  room for the higher VCAS. The flat feed is 12 units (20 uA) into MPF, with MPV 1.25 times MPF,
  so RV still carries 25 uA. M1r now has 119 mV at the crossing, MPV 125 mV at ss_hot and M2r
  124 mV at ff with high R and C, 125 C, 1.98 V.
- Run: the headroom bench of signoff/numtune_dc.toml at ss_rclow_hot, ss_hot and ff_rchigh_hot,
  schematic.

## Bias mirror rang after a code step

- Symptom: with the gate fed through RXA and RXB, switching bit 3 on from code 0 overshot the REP
  current by 40% and switching it off undershot by 20%, with about 0.2 us of ringing at every
  corner.
- Cause: the loop from vpg through MPI and MPCI to vpd and back up RXA and RXB has two poles, the
  8 pF of MPI's and MPO's gates on vpg and the sinks' drains on vpd, with 46 kohm between them, so
  its Q came to about 2.
- Fix: CRX, one 26 um MIM unit (1.4 pF) from vpd to vpg, which shorts the resistors at the loop's
  frequency. The overshoot is now 2.3 to 3.1% on the extracted cell, kept as row
  bias_step_overshoot of signoff/lna_bias.toml.
- Runs: a transient of the schematic cell with the core's replica as load, outside sign-off, then
  `signoff run signoff/lna_bias.toml` (bench bias_op, extracted).

## Planted coil fault refused by the trim procedure

- Symptom: with the degeneration coil given the drain coil's value on a patched copy, the model
  bench exited with "the typical model follows the measurement no closer than 0.287 rms (limit
  0.25)" and gave no figure, which the faults check takes as no catch.
- Cause: 5.2 nH in the source moved the die's S11 so far from the typical model that the
  procedure refused the tester's data, as it must for a suspect die.
- Fix: the fault is the other way round, the drain coil given the degeneration coil's value. The
  input barely moves, the die trims to codes 8, 3 and 7, and model_s21 misses by 14.2 dB.
- Runs: `signoff sim signoff/numtune.toml model --corner tt` on both patched copies.

## Output network sized with the drawn Co counted twice

- Symptom: `make match` on the extracted macro gave a lossy-passive optimum of Ld 4.83 nH and Co
  602 fF, where it had given 5.26 nH and 575 fF on the estimated routes.
- Cause: Co is drawn inside the macro, so the two-port up to the drain carries Co with RFOUT open,
  and with it Co's bottom plate (29 fF) at the drain, which the sizing then counts again. The
  drain's own extracted wiring adds about 14 fF more than its estimate.
- Fix: Ld stays 5.2 nH. The model on the extracted macro gives 11.69, 11.90, 12.06, 12.16, 12.22
  and 12.25 dB of S21 at 2.6 GHz at tt for Ld of 4.6 to 5.6 nH in steps of 0.2 nH, with the S21
  peak at 2.60 GHz up to 5.0 nH, 2.55 GHz at 5.2 nH and 2.50 GHz beyond. 5.2 nH keeps the peak
  well inside its 2.5 to 2.7 GHz row.
- Run: `python3 -m numtune.match`, then the model's typical blocks on the extracted cells at each
  Ld, outside sign-off.

## 2.4 GHz band's code chosen at its centre

- Symptom: at ff_cold the trimmed die held cap code 7 in the 2.4 GHz band and its worst S11 over
  the channels was -10.82 dB, while the direct search on the die at 27 C and 1.8 V put the lowest
  S11 at 2.44 GHz on code 8. At tt the procedure held code 7 and the search code 6.
- Cause: every higher cap code gives a shallower S11 dip, so the code of lowest S11 at 2.44 GHz
  places its dip above the band and leaves the lower edge as the worst channel.
- Fix: the procedure and the search pick the code of lowest worst S11 over the 11 channels from
  2.400 to 2.4835 GHz. Both now give code 9 at ff_cold (worst -11.29 dB) and code 8 at tt (worst
  -13.42 dB against -13.40 dB), on the extracted macro.
- Runs: `signoff sim signoff/numtune.toml trimmed --corner tt -j 2 --samples 0` and the same at
  ff_cold, before and after the change.

## One-point sweep read as a vector

- Symptom: the trim step of the trimmed bench stopped with `indexing a scalar (S_1_1)` once the
  search judged 2.6 GHz from a sweep of its own.
- Cause: `sp lin 1 F F` gives a scalar, which cannot be indexed.
- Fix: the search takes `abs(s_1_1)` without an index.
- Run: `signoff sim signoff/numtune.toml trimmed --corner tt -j 2 --samples 0`.

## Code 0 under 2.75 GHz once the ESD diodes are drawn in the macro

- Symptom: with the two RFIN diodes drawn beside the pin and the pad at its nominal 28 fF, the S11
  minimum of code 0 fell from 2.755 to 2.730 GHz at tt, under the 2.75 GHz of row captrim_high.
  With the pad at 36 fF it sits at 2.700 GHz (row captrim_high_large_pad), and with 20 fF at
  2.7675 GHz. The lowest minimum is 2.2775 GHz at 28 fF and 2.2975 GHz at 20 fF, inside the
  2.32 GHz of rows captrim_2g4_range and captrim_low_small_pad.
- Cause: the bench had the diodes as bare devices on the pad's node, with no wiring. Drawn, their
  via stacks, the metal 4 strip to the pin and the well tie to VDD add 5.1 fF to RFIN in the
  extraction (30.7 to 35.8 fF, of which 2.1 fF is to VDD), about 5 MHz of code 0 per fF.
- Fix: none on this network. The diodes keep their size, and the metal 4 strip was narrowed from
  a plate to 3 um, which took 1.2 fF back. Code 0 needs a wider bank span or the input network of
  the board shunt coil; both rows stay failing until then.
- Runs: `signoff sim signoff/numtune.toml captrim --corner tt` with `--at pad_ff=36` and
  `--at pad_ff=20`, on the extracted macro, against the same bench on the previous commit.

## Board shunt coil at the conjugate solution narrowed the cap range at the top

- Symptom: with the board network at the conjugate solution of both bands' centres (Lsh 5.3 nH,
  Lg 8.3 nH, centred on codes 3 and 7), the S11 minimum of cap code 0 at tt fell to 2.735 GHz,
  under the 2.75 GHz that the captrim range asks for. Lg 8.1 nH lifted it to 2.770 GHz but moved
  the typical die to codes 4 and 8.
- Cause: the shunt coil makes the source's reactance fall with frequency, so the codes spread
  further apart, and with code 3 held at 2.6 GHz code 0 lands lower. A smaller Lsh makes it worse
  (2.6975 GHz at 4.0 nH).
- Fix: Lsh 6.5 nH with Lg 8.3 nH. Code 0 sits at 2.760 GHz, the typical die trims to 3 and 7
  (from Lg 8.25 to 8.40 nH), and S11 at tt is -33.8 dB at 2.6 GHz on code 3 and -19.0 dB over the
  2.4 GHz channels on code 7. 7.5 nH gives 2.780 GHz but puts the band's best code at 8.
- Runs: `make match`, the band budget at tt for Lsh 4.0 to 8.5 nH outside sign-off, and
  `python3 -m numtune.match --centre`, all on the extracted macro.

## Grown bank ran into RB and the REP line, and the gate wiring grew

- Symptom: the bank on its 4.45 um pitch is 68.4 um wide, 4.3 um wider than before, and its
  right edge reached x 69.8 in the macro, over RB (x 67.8 to 72.6) and the REP line on metal 3
  (x 66.0). With RB moved right and down under the core's corner and its gate end run up on
  metal 1 to the gate pad, the gate net's wiring outside the cells rose from 6.9 to 7.6 fF.
  Taking that run up on metal 2 gave 7.3 fF, but the gate's coupling to REP rose from 0.3 to
  0.9 fF where it crossed the REP line.
- Cause: RB cannot stay beside the gate pad, because the core's guard ring starts at x 73.3 above
  y 164.3, so RB's gate end sits 13 um lower than before and the run to the pad doubled.
- Fix: the gate end climbs on a 0.3 um metal 1 line and joins the bank's TOP strap on metal 4
  2 um short of the pad, next to the strap's own riser. The gate net's wiring is 7.1 fF, with
  0.3 fF to REP.
- Runs: `make layout`, `signoff extract signoff/numtune_macro.toml numtune_macro` and
  `python3 -m numtune.wiring` on the four extracted cells, for each route.

## Pad budget beyond the bank's reach

- Symptom: with the diodes drawn and Lsh 6.5 nH, Lg 8.3 nH, code 0's S11 minimum at tt sat at
  2.735 GHz with the nominal 28 fF pad and 2.6925 GHz with 36 fF, while the lowest minimum with
  20 fF was 2.2375 GHz, 82 MHz under the 2.32 GHz that its row asks.
- Cause: the range was long enough but sat too low, and the typical die must stay on code 3 at
  2.6 GHz. The three code steps above code 3 had to cover 2.6 to 2.75 GHz plus the 42 MHz that
  8 fF more pad costs at the top, about 190 MHz where they gave 140 MHz.
- Fix: a larger bank step. A study in the model on the extracted macro (the bank's added
  capacitance scaled, Lsh and Lg searched with the typical die held on codes 3 and 7) gave 2.76 GHz
  for code 0 with 36 fF once the step grew by 25 to 30%. The unit grew from 2.57 to 2.9 um, which
  measured 1.30 times the step at tt on the extracted cell.
- Runs: `signoff sim signoff/numtune.toml captrim --corner tt --at pad_ff=20,28,36`, and the model
  study outside sign-off.

## Board network sized again on the grown bank

- Symptom: on the grown bank `make match` gave the conjugate solution at both centres as Lsh
  4.6 nH and Lg 7.7 nH. With Lsh 4.7 nH and Lg 7.78 nH (the typical die on codes 3 and 7), code 0's
  S11 minimum at tt with a 36 fF pad was 2.745 GHz, 5 MHz under its row.
- Cause: as before, a shunt coil near the conjugate solution packs the top codes closer.
- Fix: Lsh 6.2 nH. The typical die trims to 3 and 7 from Lg 7.80 to 7.90 nH, so Lg is 7.85 nH, and
  code 0 sits at 2.760 GHz with 36 fF. Lsh 6.8 nH with Lg 7.9 nH gave 2.7625 GHz but a shallower
  match.
- Runs: `python3 -m numtune.match --centre` at Lsh 4.7, 5.6, 6.2 and 6.8 nH, and `signoff sim
  signoff/numtune.toml captrim --corner tt` with the pad at 36 fF and Lsh and Lg set by `--at`.

## CI over 20 minutes with the board and pad rows

- Symptom: a clean CI run on d499cee passed but took 1260 s, with 1073 s in the spec check of
  signoff/numtune.toml.
- Cause: 42 trimmed runs of about 140 s each. The direct search had doubled its sweeps when the
  2.4 GHz band's code came to be judged over its channels (a sweep at 2.6 GHz and one over the
  channels at every code), and the board rows added two runs.
- Fix: each scan of the direct search stops two codes past its single minimum (25 analyses at tt
  in place of 41, the same codes), func reads its output over 13 to 18 ns in place of 20 to
  30 ns (the same 12.152 dB at tt), and `make check` runs the smaller configurations beside
  numtune's.
- Runs: `.ci/run` on fresh clones of d499cee (1260 s) and dce7837 (1044 s), and `signoff sim
  signoff/numtune.toml trimmed --corner tt` and `func --corner tt` before the second.
