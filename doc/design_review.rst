Design review
=============

The plan of numtune was read against the specification by reviewers who had no part in it. They
worked concrete cases by hand and in small nodal models, and each fault below comes with the case
that shows it. A second reading of the plan added the trim-direction case at the end. The table
keeps each fault, how serious it is, what was done about it, and which row, test or run covers it
now. Rows named as ``row x`` are rows of ``signoff/numtune.toml``; ``make check`` runs them all.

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
     - rows k and delta (0.1 to 10 GHz, trimmed codes and the four code extremes); ``make match``.
       The crossing run with a 0.2 nH lead is not run yet (pending ``crossings``).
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
     - Rq (res_high_po) across Ld inside the output two-port. The rising core current is not
       built yet, so the bias is flat.
     - rows s21 and s21_top and the s21_spread_db goal; the slope is pending
       (``bias_temperature_slope``).
   * - Noise of RB, Lg and the bank pull-ups: a 5 kohm RB cost 1.1 to 2.4 dB, a 20 to 37 nH Lg
       0.8 to 1.5 dB, 20 kohm pull-ups 0.3 to 0.9 dB.
     - serious
     - RB of res_high_po near 60 kohm, pull-ups of 260 kohm, Lg near 10 nH.
     - rows nf and nf_mismatch, and the resistive-pad test of the noise figure
       (tests/test_noise_figure.py: -3.01 dB, 3.01 dB at 290 K and 3.75 dB at 125 C).
   * - Three-point parabola fit of S11 misplaces a minimum 91 MHz away by a further 149 MHz and
       has none beyond 120 MHz.
     - serious
     - The trim procedure is not built yet. Until it is, the trimmed bench searches the codes
       directly (bias nearest 5.4 mA, then the cap code of lowest S11 at 2.6 GHz).
     - trim-fit tests come with the trim procedure (pending ``trim_procedure``).
   * - Bias target: the tester reads supply current (5.4 mA at code 8) while the plan aimed at the
       core's 5.0 mA.
     - moderate
     - One target, the supply current at 27 C and 1.8 V, in numtune/trimmed.py.
     - row power; the trimmed bench prints trim_supply_ma.
   * - Replica at Vds = Vgs left M1 10 to 20% low.
     - moderate
     - A 1/50 copy of M2 gated from VCAS sits above the replica in lna_core.
     - trimmed bench prints the trimmed code and supply current; core_op bench prints the ratio.
   * - The measure step ran at another supply and temperature, so its current could not show that
       both steps saw the same draw.
     - moderate
     - The measure step repeats the trim point at 27 C and 1.8 V and exits non-zero unless the
       supply current agrees to 1e-4.
     - every run of the trimmed bench.
   * - Seven steps of 50 MHz cannot span 2.40 to 2.80 GHz.
     - moderate
     - Unit MIM of 3.2 um: steps of 25 to 80 MHz on the bench's 5 MHz grid, 56 MHz on average.
     - rows captrim_low and captrim_high.
   * - .noise counted the output port's resistor, 0.3 dB high at ss_hot.
     - moderate
     - Noiseless ports, the 290 K source added in numtune/measure.py.
     - tests/test_noise_figure.py.
   * - Resetting only the holding register leaves sdo unknown.
     - moderate
     - Rule kept for the trim register, which is not built yet.
     - row trim_reset (pending).
   * - A 3 kohm drain load gave IIP3 near -18 dBm.
     - moderate
     - Rq holds the drain load near 300 ohm.
     - stretch row iip3.
   * - One ngspice process per candidate code costs about 300 s a trimmed run.
     - moderate
     - Both searches are alter loops in two processes.
     - the trimmed bench takes about 10 s a run.
   * - RB settles the gate over 0.1 to 0.5 us.
     - moderate
     - The func bench starts from the operating point and measures the tone after it has
       settled.
     - rows function_tt and function.
   * - A plain cascode on the PMOS side has only 0.78 V at ss, 1.62 V, -40 C.
     - moderate
     - Wide-swing cascodes in lna_bias, and the func bench prints the smallest margin.
     - func bench figure headroom_mirror_mv (121 mV or more at the four corners).
   * - Trim direction (second reading): a die tuned low looks like the model at a higher code, so
       a rule that picks the code whose model S11 best matches the measurement adds capacitance
       and trims the wrong way.
     - serious
     - Held for the trim procedure: fit the die's capacitance offset from the reset-code data with
       the typical model, then choose the code of lowest predicted S11 at 2.6 GHz. The trimmed
       bench's direct search is not affected, because it measures each code.
     - pending ``trim_procedure``, with a test that a die tuned low gets a code below 4.
   * - Input room in this kit: gate overlap (0.25 fF/um a side) and gate-bulk capacitance sit in
       parallel with the degenerated input, so a 400 um M1 gave Rin 55 ohm and a room of 25 fF,
       and no Ls raised Rin above about 80 ohm.
     - serious
     - M1 cut to 200 um with Ls of 1.5 nH. The input is then a series coil alone, best near
       code 0, and the bank adds capacitance past the ideal match on the upper codes, which the
       -10 dB row allows (trimmed S11 -13.5 to -15.6 dB over the corners).
     - rows s11 and captrim_*; ``make match``.
