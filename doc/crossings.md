# Crossings of the ranges

The four corners of the specification pair slow transistors with slow passives and a low supply,
and fast with fast. The cases below cross them: fast, hot and at low supply; passives against
transistors at both ends of the temperature range; and a longer VSS lead. Each was run once,
outside CI, by `make crossings` (benches/crossings.toml, which adds the passive crossings as corners
to signoff/numtune.toml), and this table was written from its log, build/crossings.log, by reading
each record. Slow and cold at 1.62 V is the ss_cold corner itself, which CI runs.

The sim applies every row of a bench at the case it runs, so the log also shows rows missed where
they do not belong: long_lead_applied at 0.2 nH (which is what that row is for), and the rows kept to
tt (cap_code_centred, trim_target, s21_peak and the captrim rows) at other corners. Those are not
counted as misses here.

Every figure is on the extracted cells, except headroom, which is judged on the schematic because
device probes do not survive extraction. Figures not named here were printed and are in the log.
"Met" compares each figure with its row in signoff/numtune.toml or signoff/numtune_dc.toml, or, for
a cell bench with no row at that case, with the row of the cell's own configuration.

| case | bench | figures | met | command |
|---|---|---|---|---|
| ff, 125 C, 1.62 V | func | gain 10.15 dB, idle 5.65 mA | yes; kept as row function_fast_hot_low | `signoff sim benches/crossings.toml func --corner ff_cold --at temp=125 --at vdd=1.62` |
| ff, 125 C, 1.62 V | trimmed | S21 10.13 dB, S11 -14.58 dB (untrimmed -13.89), NF 2.33 dB, K min 4.16, abs(delta) max 0.9979, codes 7 and 3 | yes | same, bench trimmed |
| ff, 125 C, 1.62 V | captrim | S11 minimum 2.480 to 2.860 GHz, monotonic, S21 peak 2.63 GHz | yes (the captrim rows are specified at tt) | same, bench captrim |
| ff, 125 C, 1.62 V | powerup | settles in 2.13 us, idle 5.65 mA | yes | same, bench powerup |
| ff, 125 C, 1.62 V | core_op, bias_op, capbank_ac | core 5.30 mA, Rin 96.1 ohm; replica 102.98 uA at code 8, span 1.659; floor 36.2 fF, step 21.0 fF | yes | same, each bench |
| ff, 125 C, 1.62 V | headroom | mirror -12.5 mV (MPCI, code 15), core 104.6 mV, switches 930 mV | no: mirror margin; kept as row numtune_dc:headroom_fast_hot_low, pending with its three attempts | `signoff sim benches/crossings.toml headroom --corner ff_cold --at temp=125 --at vdd=1.62 --schematic` |
| ss, low R and C, -40 C, 1.62 V | func, trimmed | gain 12.26 dB; S21 12.30 dB, S11 -12.97 dB, NF 1.08 dB, K min 4.21, codes 9 and 3 | yes | `signoff sim benches/crossings.toml BENCH --corner ss_rclow_cold` |
| ss, low R and C, -40 C, 1.62 V | captrim, powerup, cells | S11 minimum 2.485 to 2.905 GHz; settles in 2.03 us; core 5.19 mA, span 1.664, step 20.9 fF | yes | same |
| ss, low R and C, -40 C, 1.62 V | headroom | 105.7 mV, core 129.4 mV | yes | same, with `--schematic` |
| ss, low R and C, 125 C, 1.62 V | func, trimmed | gain 10.06 dB; S21 10.15 dB, S11 -14.35 dB, NF 2.49 dB, K min 5.31 | yes | `signoff sim benches/crossings.toml BENCH --corner ss_rclow_hot` |
| ss, low R and C, 125 C, 1.62 V | captrim, powerup, cells | S11 minimum 2.465 to 2.855 GHz; settles in 2.12 us; core 5.15 mA, span 1.662, step 20.6 fF | yes | same |
| ss, low R and C, 125 C, 1.62 V | headroom | 80.7 mV (the core: VCAS's offset falls with RV's low poly) | no: listed in signoff/pending with its figure | same, with `--schematic` |
| ff, high R and C, -40 C, 1.98 V | func, trimmed | gain 13.10 dB; S21 13.37 dB, S11 -12.33 dB (untrimmed -10.49), NF 1.00 dB, K min 2.53 | yes | `signoff sim benches/crossings.toml BENCH --corner ff_rchigh_cold` |
| ff, high R and C, -40 C, 1.98 V | captrim, powerup, cells | S11 minimum 2.360 to 2.940 GHz; settles in 2.70 us; core 5.61 mA, span 1.663, step 30.4 fF | yes | same |
| ff, high R and C, -40 C, 1.98 V | headroom | 138.1 mV | yes | same, with `--schematic` |
| ff, high R and C, 125 C, 1.98 V | func, trimmed | gain 10.28 dB; S21 10.69 dB, S11 -14.11 dB, NF 2.36 dB, K min 3.23 | yes | `signoff sim benches/crossings.toml BENCH --corner ff_rchigh_hot` |
| ff, high R and C, 125 C, 1.98 V | captrim, powerup, cells | S11 minimum 2.340 to 2.875 GHz; settles in 2.86 us; core 5.55 mA, span 1.660, step 30.2 fF | yes | same |
| ff, high R and C, 125 C, 1.98 V | headroom | -46.2 mV (MPCI, as at ff, 125 C, 1.62 V), core 196.6 mV | no: listed in signoff/pending with its figure | same, with `--schematic` |
| VSS lead 0.2 nH, tt | func, trimmed | gain 11.82 dB; S21 11.98 dB, S11 -14.27 dB, K min 3.81 | yes | `signoff sim benches/crossings.toml BENCH --corner tt --at lvss_nh=0.2` |
| VSS lead 0.2 nH, ss_hot | func, trimmed | gain 10.01 dB; S21 10.50 dB, S11 -14.91 dB, K min 4.09 | yes | same, `--corner ss_hot` |
| VSS lead 0.2 nH, ff_cold | func, trimmed | gain 12.77 dB; S21 12.62 dB, S11 -12.46 dB, K min 3.54 | yes | same, `--corner ff_cold` |
| VSS lead 0.2 nH, ss_cold | func, trimmed | gain 12.64 dB; S21 12.99 dB, S11 -14.01 dB, K min 3.20 | yes | same, `--corner ss_cold` |
| VSS lead 0.4 nH, four corners | trimmed | K min 3.16 (tt), 4.41 (ss_hot), 1.76 (ff_cold), 3.41 (ss_cold); abs(delta) max 0.9979 | yes; kept as rows k_long_lead, delta_long_lead and long_lead_applied | `signoff sim signoff/numtune.toml trimmed --corner CORNER` (the rows' own runs) |
| VSS lead 0.4 nH, four corners | func | gain 11.87 (tt), 10.07 (ss_hot), 12.85 (ff_cold), 12.65 dB (ss_cold) | yes | `signoff sim benches/crossings.toml func --corner CORNER --at lvss_nh=0.4` |

Two crossings miss a headroom row. Both come from the same root: the bias mirror's lvt PMOS devices
and its poly resistors move with the process in ways that the cascode bias cannot follow at every
crossing. The fast and hot cases are the high-swing cascode's limit (doc/failures.md, three
attempts). In the slow case with low poly, a longer RV (62 um) lifts the core to 99.8 mV, but the
mirror's input device then has 96 mV there and ss_hot falls to 100.8 mV, so RV stays at 58 um. No
block stops working at any crossing: gain, match, noise and stability rows hold at every one.
