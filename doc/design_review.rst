Design review
=============

The plan of numtune was read against the specification by reviewers who had no part in it. They
worked concrete cases by hand and in small nodal models, and each fault below comes with the case
that shows it. A second reading of the plan added the trim-direction case, a reading of the first
cut added the cases from the input room on, a reading of the plan for the drawn blocks added the
cases up to the bank's span, and a reading of the plan for the band and the drawn macro added the
band's cases and the two on the macro's wiring. The cases after the CI time were met while the
macro was drawn and the bias mirror repaired. A reading of the landed band and a reading of the
plan for the input added the cases from the board coil's loss on, and the last two were met while
the input network was completed on the board. The table keeps each fault, how serious it is, what was done about it, and which row,
test or run covers it now. Rows named as ``row x`` are rows of ``signoff/numtune.toml``, and
``row numtune_dc:x`` of ``signoff/numtune_dc.toml``; ``make check`` runs them all. Figures are from
the runs that the README names.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1 nH between VSS and board ground sits in series with Ls and is shared by both ports: S11
       went from -35 dB to -2.3 dB, K fell to 0.57, and 2 nH of leads with 20 pF of decoupling
       ringed near 0.85 GHz with K below 0.
     - serious
     - VSS through several down-bonds (0.1 nH, 0.05 ohm in the bench surroundings), RFOUT returns
       to the macro's VSS, the 26 pF supply decoupling has a series resistor for Q under 1, and
       the match two-port is taken in the bench surroundings.
     - rows k and delta (0.1 to 10 GHz, trimmed codes and the four code extremes); ``make match``;
       the 0.2 and 0.4 nH lead runs of doc/crossings.md.
   * - Room for the bank: for an 80 ohm core the network takes about 40 fF of shunt
       capacitance while the pad and ESD alone are 100 to 150 fF, so no code could reach 2.6 GHz.
     - serious
     - Fixed shunt capacitance budgeted and printed by ``make match`` against
       (sqrt(Rin/50) - 1) Cin. The room in the kit's models came out far smaller than the plan
       assumed (see the last line of this table and doc/failures.md).
     - rows captrim_low, captrim_high and captrim_monotonic; ``make match`` printout.
   * - S21 spread over 4 dB: the drain coil's Q moves from 7.8 to 4.5 over temperature, and with
       gm at a flat current the spread came to 4.7 to 5.4 dB.
     - serious
     - Rq (res_high_po) across Ld inside the output two-port, and a replica resistor that tracks
       the coil (see the core-current case below), which keeps the spread under 3 dB with a flat
       current.
     - rows s21 and s21_top and the s21_spread_db goal.
   * - Noise of RB, Lg and the bank pull-ups: a 5 kohm RB cost 1.1 to 2.4 dB, a 20 to 37 nH Lg
       0.8 to 1.5 dB, 20 kohm pull-ups 0.3 to 0.9 dB.
     - serious
     - RB of res_high_po near 60 kohm, a pull-up of 268 kohm on every bank unit, Lg of 8.5 nH.
     - rows nf and nf_mismatch, and the resistive-pad test of the noise figure
       (tests/test_noise_figure.py: -3.01 dB, 3.01 dB at 290 K and 3.75 dB at 125 C).
   * - Three-point parabola fit of S11 misplaces a minimum 91 MHz away by a further 149 MHz and
       has none beyond 120 MHz.
     - serious
     - numtune/trim.py fits the die's capacitance offset to the three complex S11 values with
       the typical model and takes the code of lowest predicted S11 at 2.6 GHz, clamping at the
       end codes with a note. The trimmed bench calls it on every die.
     - tests/test_trim.py (synthetic minima from 2.35 to 2.85 GHz on both sides, clamps, bad
       inputs); every trimmed row.
   * - Bias target: the tester reads supply current (5.4 mA at code 8) while the plan aimed at the
       core's 5.0 mA.
     - moderate
     - One target, the supply current at code 8 at tt, 27 C and 1.8 V, in numtune/design.py,
       read by the trimmed bench, the model and the procedure.
     - row trim_target; row power; the bias-code cases of tests/test_trim.py (a nominal die gets
       code 8, one reading 10% low a code above 8).
   * - Replica at Vds = Vgs left M1 10 to 20% low.
     - moderate
     - A 1/50 copy of M2 gated from VCAS sits above the replica in lna_core.
     - trimmed bench prints the trimmed code and supply current; core_op bench prints the ratio.
   * - The measure step ran at another supply and temperature, so its current could not show that
       both steps saw the same draw.
     - moderate
     - The measure step repeats the tester's operating point at 27 C and 1.8 V and exits
       non-zero unless the supply current agrees to 1e-4.
     - every run of the trimmed bench.
   * - Seven steps of 50 MHz cannot span 2.40 to 2.80 GHz.
     - moderate
     - Unit MIM of 3.7 um (see the bank-span case below): S11 minimum from 2.405 to 2.890 GHz at tt, 55 to 95 MHz a code, 69 MHz on average.
     - rows captrim_low and captrim_high.
   * - .noise counted the output port's resistor, 0.3 dB high at ss_hot.
     - moderate
     - Noiseless ports, the 290 K source added in numtune/measure.py.
     - tests/test_noise_figure.py.
   * - Resetting only the holding register leaves sdo unknown.
     - moderate
     - rtl/numtune_trim.sv resets both registers to bias code 8 and cap codes 3 and 7 (one per
       band) on rst_n.
     - row trim_reset (unknown_outputs 0 in Icarus with every input unknown).
   * - A 3 kohm drain load gave IIP3 near -18 dBm.
     - moderate
     - Rq holds the drain load near 300 ohm.
     - stretch row iip3.
   * - One ngspice process per candidate code costs about 300 s a trimmed run.
     - moderate
     - The trim step and the measure step are two processes, their codes set with alter (a
       reset reloads the kit), and the direct search finds the bias code by bisection.
     - the spec check's time in the sign-off report: 858 s for every row of signoff/numtune.toml on
       aa171d5, 40 trimmed runs among them, on 8 cores.
   * - RB settles the gate over 0.1 to 0.5 us.
     - moderate
     - The func bench starts from the operating point; the powerup bench ramps VDD and IREF from
       zero and waits for the gate.
     - rows function_tt and function; rows powerup_settle and powerup_idle (2.0 to 2.9 us and 5.60 to 5.78 mA over the corners).
   * - A plain cascode on the PMOS side has only 0.78 V at ss, 1.62 V, -40 C.
     - moderate
     - Wide-swing cascodes in lna_bias; the headroom bench reads every device's margin.
     - row numtune_dc:headroom (112 to 131 mV over the corners).
   * - Trim direction (second reading): a die tuned low looks like the model at a higher code, so
       a rule that picks the code whose model S11 best matches the measurement adds capacitance
       and trims the wrong way.
     - serious
     - The procedure fits the die's capacitance offset from the reset-code data with the typical
       model, then chooses the code of lowest predicted S11 at 2.6 GHz.
     - tests/test_trim.py: a die tuned 115 MHz low gets a code below 4, and minima from 2.35 to
       2.85 GHz move the code the right way.
   * - Input room in this kit: gate overlap (0.25 fF/um a side) and gate-bulk capacitance sit in
       parallel with the degenerated input, so a 400 um M1 gave Rin 55 ohm and a room of 25 fF,
       and no Ls raised Rin above about 80 ohm.
     - serious
     - M1 cut to 200 um with Ls of 1.5 nH. The input is then a series coil alone, best near
       code 0, and the bank adds capacitance past the ideal match on the upper codes, which the
       -10 dB row allows.
     - rows s11 and captrim_*; ``make match``.
   * - Input room used up before layout: Re(Z_G) 39.4 ohm, 143 fF of fixed shunt capacitance
       against a room of 81 fF, the trimmed code 2 at tt, and 17 fF more at the gate broke
       captrim_high.
     - serious
     - No combination of the kit's levers gets there. The sweep in ``make match`` (M1 of 30, 50
       and 80 fingers, 5 to 8 mA, Ls of 1.0 to 2.5 nH) peaks at a room of 116 fF, while the pad,
       ESD and Cdc plate alone take about 100 fF; on the extracted cells Re(Z_G) is 39.1 ohm with
       138 fF fixed against 97 fF. Lg stays alone and is centred on the extracted netlist (8.5 nH),
       with a wider bank so that the range holds at both ends.
     - ``make match``; rows captrim_low, captrim_high, cap_code_centred (code 3 at tt), s11 and
       s11_untrimmed.
   * - K below 1 with a longer ground lead: 0.47 at ff_cold and 0.94 at tt with 0.4 nH in the
       VSS down-bonds.
     - serious
     - The lead is a bench parameter (0.1 nH), printed by every bench. More damping of the supply
       decoupling made the dip worse; the drain network now draws its supply through 29 ohm with
       its own 7.3 pF bypass, so its RF current loops on chip.
     - rows k_long_lead, delta_long_lead and long_lead_applied (K 1.76 or more at 0.4 nH); doc/crossings.md at
       0.2 and 0.4 nH.
   * - PMOS input cascode of the bias mirror out of saturation at ff, 125 C, 1.62 V (-23 mV), and
       the replica M1r at 55 mV at code 0.
     - serious
     - Three attempts (doc/failures.md) found no PMOS sizing in this kit that holds the crossing:
       a lvt high-swing cascode pair shares about 65 mV there. The four corners are met, and the
       core devices hold the crossing, after a flat VCAS feed and trim switches in the sink
       sources. The crossing's mirror margin stays open with its best figure.
     - rows numtune_dc:headroom and switch_margin (112 to 131 mV over the corners); numtune_dc:headroom_fast_hot_low
       (-12.5 mV, pending); row function_fast_hot_low (10.15 dB).
   * - Core current falling with temperature (5.73 mA at ss, -40 C, 4.94 mA at ff, 125 C, 1.62 V)
       from a poly replica resistor against a top-metal coil.
     - serious
     - Replica resistor of metal 1, and the coil model's loss follows the kit's top-metal sheet
       corner. The core follows IREF within 5% over temperature (5.27 to 5.50 mA). The rising
       current is not built, because the extracted S21 at ss_hot stays at 10 dB or more and the
       spread over the four corners at 3 dB or less (10.51 dB at ss_hot, 2.49 dB of spread).
     - rows s21, s21_mismatch and the s21_spread_db goal; the core_op bench at the corners.
   * - Output network off centre: S21 peaked near 2.3 GHz, 4.1 dB under the maximum available gain.
     - serious
     - ``make match`` sizes Ld and Co for the most power into 50 ohm with the coil's loss and prints
       each element's loss ("Globally optimal impedance transformation with lossy passives",
       Section II). Ld 5.2 nH, Co 588 fF.
     - row s21_peak (2.555 GHz at tt); ``make match``.
   * - Code drivers at a fixed 1.8 V, and trim switches barely on at ff, 125 C, 1.62 V.
     - moderate
     - Code pins driven from {vdd} through 1 kohm; the switches moved to the sink sources.
     - row numtune_dc:switch_margin (781 mV or more).
   * - Headroom read at one code only, which hid the replica's 55 mV at code 0.
     - moderate
     - The headroom bench takes every device that carries current at codes 0, 8 and 15, on the
       schematic, because device probes do not survive extraction.
     - rows of signoff/numtune_dc.toml.
   * - No power-up run.
     - moderate
     - The powerup bench ramps VDD over 1 us and IREF after it, and takes the idle current from
       the transient once the gate has settled.
     - rows powerup_settle and powerup_idle (2.0 to 2.9 us and 5.60 to 5.78 mA over the corners).
   * - Trim direction: a code chosen as the one whose model S11 best copies the measurement adds
       capacitance to a die tuned low.
     - serious
     - Fixed in numtune/trim.py, as the case above.
     - tests/test_trim.py.
   * - Trim at 27 C against cold S11 (-13.55 dB trimmed against -13.66 dB untrimmed at ff_cold).
     - moderate
     - The procedure trims at 27 C and 1.8 V only, and the trimmed bench holds its codes while it
       measures at the corner's temperature and supply, and at both temperature ends over the
       mismatch run. doc/model_records.md shows the typical die's trimmed S11 over supply and
       temperature from the model.
     - rows s11 and s11_mismatch; ``make records``.
   * - Circuit faults hidden once their block is drawn: a patch of a drawn block's schematic no
       longer reaches the simulation.
     - serious
     - The bank fault exchanges C1 and C2 on the bank's instance line in the top level, and the
       model fault returns Rq to VSS in the drain network, both in what stays SPICE.
     - the faults check of signoff/numtune.toml with all three layout keys.
   * - Device probes void the function run on extracted netlists.
     - serious
     - func, core_op, bias_op, capbank_ac and the model's block decks read node voltages and
       currents through 0 V sources; headroom moved to signoff/numtune_dc.toml on the schematic.
     - every row of signoff/numtune.toml on the extracted cells.
   * - A parameter row that runs at its default, because a command bench put the surroundings'
       defaults after the sign-off header.
     - serious
     - benches/defaults.spice holds the defaults; a command bench (trimmed, iip3, model) writes
       it ahead of the header, and every bench prints the lead it ran with.
     - row long_lead_applied.
   * - A fixed trim target against a raised current.
     - serious
     - One definition in numtune/design.py: the supply current at code 8 at tt, 27 C and 1.8 V
       (5.60 mA), read by the trimmed bench, the model bench and the procedure.
     - row trim_target (0.07% at tt); tests/test_trim.py gives a nominal die code 8.
   * - Wiring between the drawn blocks neither drawn nor estimated.
     - serious
     - The top level carries routes on G, S, D, VCAS and REP estimated from a floorplan (8, 4, 6,
       5 and 5 fF); ``make match`` prints them and counts them in the fixed capacitance.
     - ``make match``; every row on the extracted cells.
   * - Where the trim procedure's typical model comes from.
     - moderate
     - The trimmed and model benches simulate the blocks at tt, 27 C and 1.8 V without mismatch
       inside their own run (numtune.model.typical), on the cells that sign-off gives them, so
       no table can go stale and no die's own corner reaches the procedure.
     - every trimmed and model run.
   * - Two sizes that the generators cannot draw: a 31.5 um VCAS MIM and res_high_po of width 1 um.
     - moderate
     - VCAS MIM of 30 um; RN, RXA, RXB and RV at 1.41 um with the same values; CREP (45 um) as
       three 26 um units.
     - the drc and lvs checks of the three analog configurations.
   * - A model fault needs a model figure that can move.
     - moderate
     - The model bench prints the model's supply current per bias code against the whole
       amplifier's, with row model_supply (1% at most) beside model_s21. With Rq returned to VSS
       S21 still agrees to 0.04 dB at tt, and the supply current is 42.6% off.
     - rows model_s21 and model_supply; the fault tests/faults/drain_resistor_on_vss.patch.
   * - Bank span short at the top codes once the blocks were drawn: the typical die trimmed to code 3
       only where code 7 missed captrim_low.
     - serious
     - Unit MIM of 3.7 um and Lg of 8.5 nH, at the cost of coarser steps (doc/failures.md). Lg
       went to 8.4 nH when the production procedure tipped the typical die's tie between codes 2
       and 3 to code 2 (doc/failures.md).
     - rows captrim_low, captrim_high and cap_code_centred.
   * - More range at the gate cannot match the 2.4 GHz band: every femtofarad that lowers the S11
       minimum also lowers the real part that Lg sees, and the first release's code 7 reached
       2.43 GHz only -9.5 dB deep.
     - serious
     - No added range. Lg went to 9.4 nH, so that the 2.6 GHz die trims on the low codes (3 at
       tt) and the 2.4 GHz band on the middle ones (7 at tt), and the bank got a fourth bit below
       its old step as 15 half-size units. The pad and the ESD diodes were cut (40 to 28 fF, 20 to
       14 um2), so that code 0 still reaches 2.75 GHz with the larger Lg. ``make match`` budgets
       both bands at the four corners; ff_cold is the tight corner.
     - rows s11_2g4, s11_2g4_channels and their mismatch rows at every corner, s11, captrim_high
       and captrim_2g4_range; the band budget of ``make match``.
   * - The bank floor budget could not be met: each off unit adds its unit less its step.
     - moderate
     - 15 half-size units with switches and pull-ups scaled to them. The drawn bank's floor still
       came out at 54.8 fF at tt, not near 38 fF, because each plate's switch, pull-up poly and
       wiring do not halve with the unit (doc/failures.md). The floor is not cut further; the
       fixed capacitance at RFIN was cut instead.
     - row capbank_floor of signoff/lna_capbank.toml (62 fF at most), printed at three corners.
   * - The code of lowest S11 at a band's centre is not always the code of the best worst S11
       over the band: at tt the procedure chooses code 7, whose worst S11 over the band is
       -12.89 dB, where code 8 gives -13.08 dB (captrim bench, extracted cells).
     - moderate
     - None: the procedure keeps the lowest S11 at the centre, which the model predicts best, and
       the worst S11 over the band is judged at every corner and over the mismatch run.
     - rows s11_2g4_channels and s11_2g4_channels_mismatch.
   * - The band input reaches cap_code without a clock, so a path from band through the code
       selector to the outputs would count against the 20 ns clock with both input and output
       delays.
     - moderate
     - band is declared a false path in flow/constraint.sdc: it is a mode pin, the bank settles
       over about a microsecond, and the codes go to analog blocks that take them as static.
     - rows trim_bench (band changes during a shift, on a load edge and after reset), trim_reset
       (band at 0 and at 1), trim_setup and trim_hold.
   * - A band change steps the gate through the switched MIMs and disturbs the core current.
     - moderate
     - None needed: the gate recovers through RB. The typical die's change between codes 3 and
       7 settles within 1% in 0.57 to 0.89 us over the four corners.
     - row band_change_settle (6 us at most) of the bandchange bench.
   * - CI time: the second band adds sweeps to every trimmed run and doubles the cap codes of
       every search.
     - moderate
     - The two-tone bench steps at 5 ps instead of 2.5 ps over the same 50 ns window (a shorter
       window cannot hold whole periods of 2.58, 2.62, 2.54 and 2.66 GHz), which tests/test_tones.py
       reads on a known cubic. IIP3 at tt moved from -0.74 to -0.83 dBm on the
       extracted cells (``signoff sim signoff/numtune.toml iip3 --corner tt`` with each step, commit
       6638539), and the run from about 4.7 to 2.2 minutes. The captrim bench sets the code pins
       by alter instead of reloading the kit.
     - the CI time in the closing record of each landing.
   * - The drawn macro removes what the model reads: the model and ``make match`` took the routes
       between the blocks from estimated capacitors in the SPICE top level, and built the input,
       drain and output networks from it, so once the macro's extraction replaced them every
       trimmed run, the model bench and the model fault would stop.
     - serious
     - The model bench and the trimmed bench list numtune_macro among their cells, and the model
       reads the capacitance on the macro's own nets from the extraction in the run's netlist,
       less what each leaf cell's own extraction carries on the same nets
       (numtune/wiring.py). The passive blocks that the model simulates alone are the macro's
       own schematic (spice/numtune_blocks.spice). The model refuses a netlist without the
       macro's extraction. At tt on the extracted macro the model's S21 agrees with the
       transistors to 0.016 dB and its supply current to 0.003%
       (``signoff sim signoff/numtune.toml model --corner tt``).
     - rows model_s21, model_s21_2g4 and model_supply at every corner; tests/test_wiring.py.
   * - Magic extracts about 0.09 fF/um2 between the two plates of every MIM beside the MIM device
       itself: 132 fF between G and RFIN across Cdc and 28 fF between the drain and RFOUT across
       Co. A wiring reader that counted all of a net's capacitance as capacitance to ground would
       have put about 140 fF on the gate in the model, and the model's input match would have
       been far from the transistors'.
     - serious
     - The macro's wiring is read as capacitance to ground on each net and as coupling between
       pairs of its nets. The model places each coupling between its two nets where one block
       deck holds both (G and RFIN in the input block, the drain and RFOUT in the output block,
       the stage's nets in the stage deck) and counts the rest as capacitance to ground at both
       ends. The leaf cells carry the same plate coupling in their own extractions, which the
       bank's and the bias block's rows have always included.
     - tests/test_wiring.py (coupling kept apart, each in its deck); rows model_s21 and
       model_s21_2g4.
   * - The gate net runs to the far side of the core: with RB inside the bias block beyond the
       core, about 90 um of metal 2 would sit on the gate.
     - moderate
     - RB left the bias block. It is drawn at the macro's top level, its gate end beside the
       core's gate pad (gate_bias in spice/numtune_blocks.spice), and the long route from the bias
       block carries REP, which the bias block decouples. The gate's wiring outside the cells is
       7.0 fF extracted, less its coupling to RFIN through Cdc, against the 8 fF estimate
       (``signoff run signoff/numtune_macro.toml``).
     - row gate_wiring of signoff/numtune_macro.toml (8 fF at most); rows s11, s11_2g4 and
       s11_2g4_channels.
   * - Both planted circuit faults patched SPICE that the drawn macro replaces (the bank's code
       pins on its instance line, Rq returned to VSS), so with the macro's layout key they would
       reach no simulation.
     - serious
     - Each became the same kind of slip in what stays SPICE. Two code pins of the macro are
       exchanged on its instance line in numtune_lna (caught by captrim_monotonic, 0 at tt on a
       patched copy), and the drain coil is given the degeneration coil's value on its instance
       line (caught by model_s21, 14.2 dB at tt on a patched copy). The macro's script has a
       layout fault of its own: a metal 4 bridge across Cdc's plates, caught by LVS. A first try
       at the coil fault, Ls given Ld's value, moved the die's S11 so far from the typical
       model that the procedure refused the measurement and the model bench gave no figure,
       which is no catch (doc/failures.md).
     - the faults check of signoff/numtune.toml and of signoff/numtune_macro.toml.
   * - The bias mirror's lvt PMOS input cascode had -12.5 mV of headroom at ff, 125 C and
       1.62 V, and the crossings gave -46.2 mV (ff with high R and C, 125 C, 1.98 V) and 80.7 mV
       on the core (ss with low R and C, 125 C, 1.62 V): the room of a self-biased high-swing
       cascode is abs(Vt) of the mirror device less the cascode's overdrive.
     - serious
     - The mirror's gate is fed from a flat 5 uA (MPU) that runs down RXA and RXB to the sinks,
       so the cascode pair shares Vsg(MPI) plus a fixed 0.23 V drop that follows neither the
       code nor the PMOS threshold. MNV narrowed to lift VCAS by about 40 mV for the core at the
       ss crossing. The smallest margin is now 119 mV, at ss with low R and C, 125 C, 1.62 V
       (schematic, ``signoff sim signoff/numtune_dc.toml headroom`` at each of its corners).
       Every current is forced from IREF, so the block has no start-up state to show.
     - rows headroom and switch_margin of signoff/numtune_dc.toml at its six corners, and
       headroom_fast_hot_low.
   * - The new gate loop of the mirror (vpg through MPI and MPCI to the sinks and back up RXA and
       RXB) has two poles with 46 kohm between them: a code step overshot the REP current by 40%.
     - moderate
     - CRX, one 26 um MIM from the sinks' node to the mirror's gate, shorts the resistors at the
       loop's frequency. The overshoot is 2.3 to 3.1% on the extracted cell.
     - row bias_step_overshoot of signoff/lna_bias.toml (10% at most).
   * - ``make match`` sizes the output network on the two-port up to the drain, but Co is now
       drawn inside the macro and hangs on that drain with RFOUT open, so its bottom plate is
       counted once more: the lossy-passive optimum came out at 4.83 nH and 602 fF.
     - moderate
     - Ld stays 5.2 nH, chosen on the model of the extracted macro, which gives 12.16 dB at
       2.6 GHz at tt where 4.8 nH gives 11.90 dB, and keeps the S21 peak in its row. Co is
       unchanged (602 against 588 fF).
     - rows s21, s21_2g4 and s21_peak.
   * - The drain route crosses the core's VCAS MIM, and Cdc's bottom plates sit on RFIN: the
       extracted drain carries 11.0 fF to ground and 9.4 fF to VCAS against its 6 fF estimate,
       and RFIN 30.7 fF against the 20 fF plate estimate.
     - moderate
     - None: code 0's S11 minimum still reaches 2.755 GHz at tt against the locked 2.75 GHz, and
       Lg stays 9.4 nH with the typical die on codes 3 and 7.
     - rows captrim_high, captrim_2g4_range, cap_code_centred and cap_2g4_code_centred.
   * - Magic's LEF writer leaves the core's metal 1 resistor out of the obstructions, and the LEF
       check found 17 pieces of metal under no PIN or OBS.
     - moderate
     - The macro's LEF is written with ``lef write -hide``, which obstructs the whole area but the
       pins.
     - the lef check of signoff/numtune_macro.toml.
   * - The band's match leaned on the board coil's loss: the die side of RFIN has a real part near
       29 ohm at 2.44 GHz and 34 ohm at 2.6 GHz, Lg's own 5 ohm at Q 30 made up part of the
       difference, and at ff_cold with the codes held the worst S11 over the band went from
       -10.43 dB at Q 30 to -9.83 dB at Q 60 and -9.21 dB at 2% low and Q 60.
     - serious
     - The input network is the conjugate solution's L-network on the board: Lsh from the
       source's node to board ground, then Lg. ``make match`` gives Lsh 4.6 nH and Lg 7.7 nH at
       both bands' centres; Lsh is 6.2 nH so that code 0 reaches the top of the range with the
       largest pad, and Lg 7.85 nH centres the typical die on codes 3 and 7. The trimmed bench
       trims through the tester's nominal parts at Q 30 and measures through the board's.
     - rows board_low_* and board_high_* at ff_cold (parts 2% low at Q 60 and 2% high at Q 30),
       and the band's channel rows at every corner and over mismatch.
   * - The pad and the ESD diodes at RFIN sat in the bench, stated nowhere, and were cut for
       capacitance alone: 20 fF more at RFIN took code 0's S11 minimum at tt from 2.7675 to
       2.685 GHz.
     - serious
     - The two 14 um2 diodes are drawn in the macro beside RFIN and covered by its LVS. The
       integrator's pad is a bench parameter with a budget of 20 to 36 fF, stated in the
       datasheet with a plain word that no ESD level is characterised and that the diode to VDD
       relies on the chip's rail clamp. The bank's unit grew from 2.57 to 2.9 um (a 30% larger
       step, the floor still under its 62 fF row) so that both ends of the pad budget fit.
     - rows captrim_high_large_pad and captrim_low_small_pad at tt, with large_pad_applied and
       small_pad_applied; the LVS of signoff/numtune_macro.toml; rows capbank_step and
       capbank_floor of signoff/lna_capbank.toml.
   * - The noise figure left out M1's gate resistance, about 8.5 ohm as drawn.
     - moderate
     - numtune/gate.py puts it in series with M1's fingers, with the kit's poly sheet corner and
       temperature coefficients, in the model's stage deck and in the copy of the macro's
       extraction that the trimmed, model and iip3 benches simulate. The schematics and layouts
       that LVS compares are unchanged.
       With it the noise figure at 2.6 GHz is 2.03 dB at tt and 3.21 dB at ss_hot (without it
       1.81 and 2.90 dB, same codes and network).
     - rows nf, nf_2g4 and their mismatch rows; tests/test_gate.py (the copy and its refusal of
       a netlist without exactly 50 fingers).
   * - The band-change bench switched the reset codes 3 and 7 while the ff_cold die ran 4 and 8.
     - moderate
     - The bench switches code 0 and code 15, the ends of the range, which bound every pair of
       trimmed codes.
       The core current settles in 0.88 to 1.40 us over the four corners with gate steps of 208
       to 260 mV (6 us allowed).
     - row band_change_settle, whose text names the pair.
   * - The codes are volatile and the datasheet did not say so.
     - moderate
     - The datasheet's trim register section says that the chip reloads the codes from its own
       non-volatile store after each power-up.
     - none: a statement of use.
   * - The procedure picked the band's code by its centre alone, 0.19 dB short of the channel
       choice at tt, and at ff_cold the held code left -10.82 dB where another gave more.
     - moderate
     - The procedure and the trimmed bench's direct search pick the 2.4 GHz band's code of lowest
       worst S11 over its eleven channels, and the typical model is simulated at them.
     - the band's channel rows; tests/test_trim.py (trim_die_channels, a die whose centre and
       channel choices differ).
   * - A 50 ohm real part at RFIN is out of reach on the chip: about 105 fF would have to leave
       the gate.
     - serious
     - The shunt element goes to the board, as in the band's first case above.
     - the board rows at ff_cold and the band's channel rows.
   * - More Ls lowers the real part at the gate, and the 0.4 nH lead runs are no degeneration.
     - serious
     - None needed: Ls stays 1.5 nH, where Rin peaks.
     - ``make match`` (room sweep over Ls).
   * - Centring on the middle codes of both bands would have put the 2.6 GHz die near -12 dB.
     - serious
     - Lg is centred so that the typical die trims to the reset codes 3 and 7
       (``python3 -m numtune.match --centre``: Lg from 7.80 to 7.90 nH with Lsh 6.2 nH).
     - rows cap_code_centred and cap_2g4_code_centred.
   * - Contacting M1's gate at both ends is overridden by the kit's generator at L 0.15 um, so
       counting 2 ohm would read about 0.27 dB low.
     - moderate
     - The gate resistance is counted as drawn, one contact a finger. No poly strap was drawn.
     - as the gate-resistance case above.
   * - The pad budget did not match its own basis (a 60 um pad is 40 fF before its route).
     - moderate
     - The budget is 20 to 36 fF with the route, a pad of about 43 to 57 um with no route.
     - the two pad rows.
   * - Drawn beside RFIN, the diodes' vias, their metal 4 strip and the well tie to VDD added
       5.1 fF to RFIN, and code 0's S11 minimum at tt fell from 2.755 to 2.730 GHz.
     - moderate
     - The strip was narrowed to 3 um (1.2 fF back), and the bank's step grew by 30% on a 4.45 um
       pitch, so that code 0 reaches 2.800 GHz at the nominal pad and 2.760 GHz with 36 fF.
     - rows captrim_high and captrim_high_large_pad.
   * - The board network at the conjugate solution (Lsh 4.6 nH) packs the top codes closer, and
       code 0 with a 36 fF pad sat at 2.745 GHz.
     - moderate
     - Lsh 6.2 nH, with Lg 7.85 nH in the middle of the 7.80 to 7.90 nH over which the typical die
       trims to codes 3 and 7. S11 at tt is -29.7 dB at 2.6 GHz and -18.9 dB over the 2.4 GHz band.
     - rows captrim_high_large_pad, cap_code_centred and cap_2g4_code_centred.
