# Crossings of the ranges

The four corners of the specification pair slow transistors with slow passives and a low supply,
and fast with fast. The cases below cross them: fast and hot at low supply, passives against
transistors at both ends of the temperature range, and a longer VSS lead at each of the four
corners. Slow and cold at 1.62 V is the ss_cold corner itself, which CI runs.

Every whole-amplifier testbench (func, trimmed, captrim and
powerup) places numtune_macro as drawn and simulates its flat extraction, with Lg at 9.4 nH and the
4-bit bank. The bias mirror is the repaired one, whose cascode gate is fed from its own flat
current through RXA and RXB. The cell testbenches (core_op, bias_op and capbank_ac) run each leaf
cell's own extraction. Headroom is still judged on the schematic, because device probes do not
survive extraction.

The table comes from one run of `make crossings` on commit 5a1b519, outside CI, whose circuits
and benches are those of the commits after it. It ran each block's shortest testbench once per
case through benches/crossings.toml, which adds the passive crossings as corners to
signoff/numtune.toml, and it wrote build/crossings.log.
All 56 runs finished and printed their figures. The table was written by reading each record of
that log, and figures not named here are in the log. Neither `make check` nor the sign-off run of
signoff/numtune.toml was run with it, and the bandchange, iip3 and model testbenches are not part
of the crossings.

The sim runs a testbench once more wherever a row of it carries its own `at`. So func also ran at
125 C and 1.62 V of each case's process and passives (row function_fast_hot_low, 10.66 to
11.06 dB everywhere), and trimmed also ran with 0.4 nH in the VSS lead (rows k_long_lead,
delta_long_lead and long_lead_applied). The table gives K from that run in parentheses.

The sim also applies every row of a testbench at the case it runs, so the log marks rows missed
where they do not belong. These are long_lead_applied at 0.2 nH (which is what that row is for)
and, at cases other than tt, the rows kept to tt: cap_code_centred, cap_2g4_code_centred,
trim_target, s21_peak, the captrim rows and captrim_2g4_range. They are not counted as misses
here.

"Met" compares each figure with its row in signoff/numtune.toml, or in signoff/numtune_dc.toml for
headroom (100 mV for the devices and for the trim switches). The log gives no verdict for the cell
testbenches, so their figures are compared with the rows of each cell's own configuration
(signoff/lna_core.toml, signoff/lna_bias.toml and signoff/lna_capbank.toml). Codes are the trim
procedure's, and every figure but headroom is extracted.

| case | bench | figures | met | command |
|---|---|---|---|---|
| ff, 125 C, 1.62 V | func | gain 10.66 dB, idle 5.58 mA | yes, kept as row function_fast_hot_low | `signoff sim benches/crossings.toml func --corner ff_cold --at temp=125 --at vdd=1.62 --samples 0` |
| ff, 125 C, 1.62 V | trimmed, 2.6 GHz | S21 10.50 dB, S11 -21.28 dB (untrimmed -21.28), NF 2.35 dB, K min 4.09 (3.40), abs(delta) max 0.9979, bias code 7, cap code 3 | yes | same, bench trimmed |
| ff, 125 C, 1.62 V | trimmed, 2.4 GHz | S21 10.08 dB, S11 -14.98 dB, worst channel -13.47 dB, NF 2.33 dB, cap code 7 | yes | same, bench trimmed |
| ff, 125 C, 1.62 V | captrim, powerup | S11 minimum 2.358 to 2.720 GHz, monotonic, S21 peak 2.603 GHz, settles in 2.19 us, idle 5.58 mA | yes (captrim_high and captrim_2g4_range are kept to tt) | same, each bench |
| ff, 125 C, 1.62 V | core_op, bias_op, capbank_ac | core 5.30 mA, Rin 96.1 ohm, replica 101.7 uA at code 8, span 1.665, overshoot 3.7%, floor 51.3 fF, step 9.60 fF | yes | same, each bench |
| ff, 125 C, 1.62 V | headroom (schematic) | 129.5 mV (core 150.1 mV), switches 929.7 mV | yes, kept as rows headroom_fast_hot_low and switch_margin_fast_hot_low | `signoff sim benches/crossings.toml headroom --corner ff_cold --at temp=125 --at vdd=1.62 --schematic` |
| ss, low R and C, -40 C, 1.62 V | func | gain 12.68 dB, idle 5.47 mA | yes | `signoff sim benches/crossings.toml BENCH --corner ss_rclow_cold --samples 0` |
| ss, low R and C, -40 C, 1.62 V | trimmed, 2.6 GHz | S21 12.62 dB, S11 -18.41 dB (untrimmed -18.56), NF 1.13 dB, K min 4.01 (2.07), abs(delta) max 0.9978, bias code 9, cap code 3 | yes | same |
| ss, low R and C, -40 C, 1.62 V | trimmed, 2.4 GHz | S21 12.29 dB, S11 -13.50 dB, worst channel -12.34 dB, NF 1.09 dB, cap code 8 | yes | same |
| ss, low R and C, -40 C, 1.62 V | captrim, powerup | S11 minimum 2.380 to 2.770 GHz, monotonic, S21 peak 2.590 GHz, settles in 2.10 us, idle 5.47 mA | yes (captrim_2g4_range is kept to tt) | same |
| ss, low R and C, -40 C, 1.62 V | core_op, bias_op, capbank_ac | core 5.19 mA, Rin 109.2 ohm, replica 101.1 uA, span 1.665, overshoot 3.2%, floor 53.7 fF, step 9.50 fF | yes | same |
| ss, low R and C, -40 C, 1.62 V | headroom (schematic) | 127.3 mV (core 138.1 mV), switches 781.1 mV | yes | same, with `--schematic` in place of `--samples 0` |
| ss, low R and C, 125 C, 1.62 V | func | gain 10.69 dB, idle 5.45 mA | yes | `signoff sim benches/crossings.toml BENCH --corner ss_rclow_hot --samples 0` |
| ss, low R and C, 125 C, 1.62 V | trimmed, 2.6 GHz | S21 10.64 dB, S11 -20.65 dB (untrimmed -20.74), NF 2.49 dB, K min 5.23 (3.41), abs(delta) max 0.9979, bias code 9, cap code 3 | yes | same |
| ss, low R and C, 125 C, 1.62 V | trimmed, 2.4 GHz | S21 10.12 dB, S11 -15.28 dB, worst channel -13.96 dB, NF 2.52 dB, cap code 8 | yes | same |
| ss, low R and C, 125 C, 1.62 V | captrim, powerup | S11 minimum 2.358 to 2.725 GHz, monotonic, S21 peak 2.603 GHz, settles in 2.19 us, idle 5.45 mA | yes (captrim_high and captrim_2g4_range are kept to tt) | same |
| ss, low R and C, 125 C, 1.62 V | core_op, bias_op, capbank_ac | core 5.15 mA, Rin 98.7 ohm, replica 101.5 uA, span 1.664, overshoot 3.7%, floor 53.3 fF, step 9.37 fF | yes | same |
| ss, low R and C, 125 C, 1.62 V | headroom (schematic) | 119.3 mV (on the core), switches 905.1 mV | yes | same, with `--schematic` in place of `--samples 0` |
| ff, high R and C, -40 C, 1.98 V | func | gain 13.59 dB, idle 5.92 mA | yes | `signoff sim benches/crossings.toml BENCH --corner ff_rchigh_cold --samples 0` |
| ff, high R and C, -40 C, 1.98 V | trimmed, 2.6 GHz | S21 13.52 dB, S11 -17.46 dB (untrimmed -17.29), NF 1.09 dB, K min 2.43 (2.89), abs(delta) max 0.9977, bias code 7, cap code 2 | yes (trim_target, 4.64%, is kept to tt) | same |
| ff, high R and C, -40 C, 1.98 V | trimmed, 2.4 GHz | S21 13.44 dB, S11 -13.12 dB, worst channel -12.35 dB, NF 1.07 dB, cap code 6 | yes | same |
| ff, high R and C, -40 C, 1.98 V | captrim, powerup | S11 minimum 2.218 to 2.780 GHz, monotonic, S21 peak 2.505 GHz, settles in 2.79 us, idle 5.92 mA | yes | same |
| ff, high R and C, -40 C, 1.98 V | core_op, bias_op, capbank_ac | core 5.61 mA, Rin 98.7 ohm, replica 101.7 uA, span 1.666, overshoot 1.8%, floor 55.7 fF, step 14.75 fF | yes | same |
| ff, high R and C, -40 C, 1.98 V | headroom (schematic) | 196.9 mV (core 281.7 mV), switches 1173.3 mV | yes | same, with `--schematic` in place of `--samples 0` |
| ff, high R and C, 125 C, 1.98 V | func | gain 10.92 dB, idle 5.85 mA | yes | `signoff sim benches/crossings.toml BENCH --corner ff_rchigh_hot --samples 0` |
| ff, high R and C, 125 C, 1.98 V | trimmed, 2.6 GHz | S21 10.88 dB, S11 -19.84 dB (untrimmed -18.37), NF 2.43 dB, K min 3.15 (3.53), abs(delta) max 0.9976, bias code 7, cap code 2 | yes (trim_target, 4.64%, is kept to tt) | same |
| ff, high R and C, 125 C, 1.98 V | trimmed, 2.4 GHz | S21 10.56 dB, S11 -14.76 dB, worst channel -14.13 dB, NF 2.51 dB, cap code 6 | yes | same |
| ff, high R and C, 125 C, 1.98 V | captrim, powerup | S11 minimum 2.208 to 2.733 GHz, monotonic, S21 peak 2.498 GHz, settles in 2.94 us, idle 5.85 mA | yes (captrim_high and s21_peak are kept to tt) | same |
| ff, high R and C, 125 C, 1.98 V | core_op, bias_op, capbank_ac | core 5.55 mA, Rin 90.2 ohm, replica 101.8 uA, span 1.666, overshoot 2.2%, floor 55.3 fF, step 14.63 fF | yes | same |
| ff, high R and C, 125 C, 1.98 V | headroom (schematic) | 124.1 mV (on the core), switches 1289.6 mV | yes | same, with `--schematic` in place of `--samples 0` |
| VSS lead 0.2 nH, tt | func, trimmed at 2.6 GHz | gain 12.29 dB, S21 12.18 dB, S11 -20.87 dB, NF 1.63 dB, K min 3.70, codes 8 and 2 | yes | `signoff sim benches/crossings.toml BENCH --corner tt --at lvss_nh=0.2 --samples 0` |
| VSS lead 0.2 nH, tt | trimmed, 2.4 GHz | S21 11.96 dB, S11 -15.07 dB, worst channel -13.80 dB, NF 1.61 dB, cap code 6 | yes | same |
| VSS lead 0.2 nH, ss_hot | func, trimmed at 2.6 GHz | gain 10.76 dB, S21 10.88 dB, S11 -20.65 dB, NF 2.56 dB, K min 3.90, codes 8 and 1 | yes (cap_code_centred is kept to tt) | same, `--corner ss_hot` |
| VSS lead 0.2 nH, ss_hot | trimmed, 2.4 GHz | S21 10.50 dB, S11 -16.51 dB, worst channel -15.35 dB, NF 2.73 dB, cap code 5 | yes (cap_2g4_code_centred is kept to tt) | same |
| VSS lead 0.2 nH, ff_cold | func, trimmed at 2.6 GHz | gain 13.17 dB, S21 12.96 dB, S11 -17.84 dB, NF 1.04 dB, K min 3.44, codes 7 and 3 | yes | same, `--corner ff_cold` |
| VSS lead 0.2 nH, ff_cold | trimmed, 2.4 GHz | S21 12.65 dB, S11 -12.72 dB, worst channel -11.48 dB, NF 0.97 dB, cap code 7 | yes | same |
| VSS lead 0.2 nH, ss_cold | func, trimmed at 2.6 GHz | gain 13.16 dB, S21 13.15 dB, S11 -19.19 dB, NF 1.19 dB, K min 3.03, codes 8 and 1 | yes (cap_code_centred is kept to tt) | same, `--corner ss_cold` |
| VSS lead 0.2 nH, ss_cold | trimmed, 2.4 GHz | S21 13.09 dB, S11 -15.16 dB, worst channel -14.05 dB, NF 1.21 dB, cap code 5 | yes (cap_2g4_code_centred is kept to tt) | same |
| VSS lead 0.4 nH, tt | func, trimmed at 2.6 GHz | gain 12.34 dB, S21 12.12 dB, S11 -23.55 dB, NF 1.66 dB, K min 3.17, abs(delta) max 0.9976, codes 8 and 2 | yes, kept as rows k_long_lead, delta_long_lead and long_lead_applied | `signoff sim benches/crossings.toml BENCH --corner tt --at lvss_nh=0.4 --samples 0` |
| VSS lead 0.4 nH, tt | trimmed, 2.4 GHz | S21 11.93 dB, S11 -16.23 dB, worst channel -15.07 dB, NF 1.64 dB, cap code 6 | yes | same |
| VSS lead 0.4 nH, ss_hot | func, trimmed at 2.6 GHz | gain 10.82 dB, S21 10.83 dB, S11 -23.06 dB, NF 2.61 dB, K min 4.29, abs(delta) max 0.9974, codes 8 and 1 | yes (cap_code_centred is kept to tt) | same, `--corner ss_hot` |
| VSS lead 0.4 nH, ss_hot | trimmed, 2.4 GHz | S21 10.45 dB, S11 -17.42 dB, worst channel -16.56 dB, NF 2.77 dB, cap code 5 | yes (cap_2g4_code_centred is kept to tt) | same |
| VSS lead 0.4 nH, ff_cold | func, trimmed at 2.6 GHz | gain 13.24 dB, S21 12.92 dB, S11 -19.62 dB, NF 1.05 dB, K min 1.82, abs(delta) max 0.9977, codes 7 and 2 | yes | same, `--corner ff_cold` |
| VSS lead 0.4 nH, ff_cold | trimmed, 2.4 GHz | S21 12.66 dB, S11 -13.81 dB, worst channel -12.35 dB, NF 0.99 dB, cap code 6 | yes | same |
| VSS lead 0.4 nH, ss_cold | func, trimmed at 2.6 GHz | gain 13.18 dB, S21 13.09 dB, S11 -22.02 dB, NF 1.22 dB, K min 3.45, abs(delta) max 0.9974, codes 8 and 1 | yes (cap_code_centred is kept to tt) | same, `--corner ss_cold` |
| VSS lead 0.4 nH, ss_cold | trimmed, 2.4 GHz | S21 13.03 dB, S11 -16.34 dB, worst channel -15.37 dB, NF 1.24 dB, cap code 5 | yes (cap_2g4_code_centred is kept to tt) | same |

No binding row and no row of the project's own is missed at any case, so this run adds nothing to
signoff/pending. The three headroom cases that missed in the earlier run of this table now hold.
At ff, 125 C and 1.62 V the smallest margin is 129.5 mV, in the bias cell, where MPCI had
-12.5 mV before the mirror's cascode gate got a feed of its own (Design failures, "PMOS input
cascode of the bias mirror out of room when fast and hot"). The smallest margin of all is 119.3 mV,
on the core at ss with low R and C and 125 C, where the narrower MNV now raises VCAS without
following the poly (Design failures, "Core margin short at ss with low poly and 125 C").

The tightest binding figures are K at ff_cold with 0.4 nH in the lead (1.82) and the 2.4 GHz
band's worst channel at ff_cold with 0.2 nH (S11 -11.48 dB). Over every case S21 lies between
10.50 and 13.52 dB at 2.6 GHz and between 10.08 and 13.44 dB at 2.4 GHz. In the ss cases with a
lead of 0.2 or 0.4 nH the procedure trims the cap code to 1 (5 in the 2.4 GHz band), one below the
range that the tt rows allow, and the match it gives is still better than -15 dB at 2.6 GHz.
