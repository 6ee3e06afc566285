# Model records

Made by `make records` (numtune/records.py) from the model, with the blocks simulated at tt on lna_core extracted, lna_bias extracted, lna_capbank extracted, numtune_macro extracted. Nothing here is from a whole-amplifier run; the model bench in CI compares the model with the transistors at the four corners. The typical die is trimmed at 27 C and 1.8 V by the production procedure on its own model, which gives bias code 8, cap code 2 in the 2.6 GHz band and cap code 6 in the 2.44 GHz band; those codes are held over supply and temperature. Figures of the 2.6 GHz band are at 2.6 GHz, those of the 2.44 GHz band at 2.44 GHz, and the band's worst S11 is the highest over six points from 2.400 to 2.4835 GHz.

## 2.6 GHz band, codes 8 and 2, over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | NF (dB) | supply current (mA) |
|---|---|---|---|---|---|
| -40 | 1.62 | 13.05 | -18.25 | 1.05 | 5.563 |
| -40 | 1.8 | 13.14 | -17.84 | 1.03 | 5.603 |
| -40 | 1.98 | 13.22 | -17.46 | 1.02 | 5.639 |
| 27 | 1.62 | 12.13 | -18.96 | 1.56 | 5.542 |
| 27 | 1.8 | 12.22 | -18.61 | 1.53 | 5.576 |
| 27 | 1.98 | 12.30 | -18.30 | 1.52 | 5.607 |
| 125 | 1.62 | 10.93 | -19.85 | 2.37 | 5.533 |
| 125 | 1.8 | 11.01 | -19.61 | 2.34 | 5.562 |
| 125 | 1.98 | 11.08 | -19.39 | 2.32 | 5.588 |

## 2.44 GHz band, codes 8 and 6, over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | worst S11 in the band (dB) | NF (dB) |
|---|---|---|---|---|---|
| -40 | 1.62 | 12.87 | -13.53 | -12.41 | 1.02 |
| -40 | 1.8 | 12.96 | -13.26 | -12.15 | 1.00 |
| -40 | 1.98 | 13.04 | -13.03 | -11.93 | 0.98 |
| 27 | 1.62 | 11.87 | -14.14 | -12.99 | 1.55 |
| 27 | 1.8 | 11.96 | -13.88 | -12.74 | 1.52 |
| 27 | 1.98 | 12.04 | -13.67 | -12.53 | 1.50 |
| 125 | 1.62 | 10.56 | -15.07 | -13.84 | 2.41 |
| 125 | 1.8 | 10.65 | -14.82 | -13.59 | 2.37 |
| 125 | 1.98 | 10.73 | -14.62 | -13.40 | 2.34 |

## Bias code at 27 C and 1.8 V

The 2.6 GHz band is at cap code 2 and the 2.44 GHz band at cap code 6. IIP3 here is an estimate: the core's memoryless third-order term from a DC sweep of its gate, referred to the source through the model's gain to the gate and the share of the gate voltage across gate and source at 2.6 GHz. It leaves out the output network's swing and every frequency-dependent distortion, and is compared with the two-tone iip3 bench at tt in the README.

| bias code | supply current (mA) | S21 (dB) | NF (dB) | IIP3 (dBm, estimate) | S21 at 2.44 GHz (dB) |
|---|---|---|---|---|---|
| 0 | 4.132 | 11.67 | 1.63 | -0.6 | 11.40 |
| 1 | 4.313 | 11.76 | 1.62 | -0.5 | 11.49 |
| 2 | 4.493 | 11.85 | 1.60 | -0.4 | 11.58 |
| 3 | 4.674 | 11.92 | 1.59 | -0.2 | 11.66 |
| 4 | 4.854 | 11.99 | 1.58 | -0.1 | 11.73 |
| 5 | 5.035 | 12.06 | 1.56 | -0.0 | 11.79 |
| 6 | 5.215 | 12.12 | 1.55 | 0.1 | 11.85 |
| 7 | 5.395 | 12.17 | 1.54 | 0.3 | 11.91 |
| 8 | 5.576 | 12.22 | 1.53 | 0.4 | 11.96 |
| 9 | 5.756 | 12.27 | 1.53 | 0.5 | 12.01 |
| 10 | 5.937 | 12.31 | 1.52 | 0.7 | 12.05 |
| 11 | 6.117 | 12.35 | 1.51 | 0.8 | 12.09 |
| 12 | 6.297 | 12.39 | 1.50 | 0.9 | 12.13 |
| 13 | 6.477 | 12.42 | 1.50 | 1.0 | 12.16 |
| 14 | 6.658 | 12.45 | 1.49 | 1.2 | 12.20 |
| 15 | 6.838 | 12.48 | 1.48 | 1.3 | 12.22 |

## Cap code at 27 C and 1.8 V, bias code 8

| cap code | bank (fF) | bank Q | S21 (dB) | S11 (dB) | NF (dB) | S21 at 2.44 GHz (dB) | S11 at 2.44 GHz (dB) | worst S11 in the 2.44 GHz band (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 55.2 | 5.7 | 12.28 | -16.09 | 1.48 | 11.97 | -9.84 | -8.83 |
| 1 | 67.0 | 6.5 | 12.26 | -17.70 | 1.50 | 12.01 | -10.68 | -9.53 |
| 2 | 79.2 | 7.3 | 12.22 | -18.61 | 1.53 | 12.03 | -11.56 | -10.28 |
| 3 | 90.8 | 7.9 | 12.16 | -18.24 | 1.57 | 12.04 | -12.36 | -10.99 |
| 4 | 103.0 | 8.5 | 12.08 | -16.86 | 1.61 | 12.03 | -13.11 | -11.70 |
| 5 | 114.9 | 9.1 | 11.98 | -15.23 | 1.65 | 12.00 | -13.65 | -12.30 |
| 6 | 126.8 | 9.6 | 11.87 | -13.67 | 1.69 | 11.96 | -13.88 | -12.74 |
| 7 | 138.4 | 10.0 | 11.74 | -12.33 | 1.74 | 11.91 | -13.79 | -12.95 |
| 8 | 150.4 | 10.5 | 11.60 | -11.12 | 1.79 | 11.84 | -13.40 | -12.93 |
| 9 | 162.2 | 10.8 | 11.44 | -10.09 | 1.85 | 11.75 | -12.79 | -12.42 |
| 10 | 174.4 | 11.2 | 11.27 | -9.17 | 1.91 | 11.65 | -12.05 | -11.48 |
| 11 | 186.0 | 11.5 | 11.10 | -8.41 | 1.97 | 11.55 | -11.30 | -10.64 |
| 12 | 197.9 | 11.8 | 10.92 | -7.72 | 2.03 | 11.43 | -10.54 | -9.83 |
| 13 | 209.8 | 12.1 | 10.73 | -7.12 | 2.10 | 11.30 | -9.82 | -9.10 |
| 14 | 221.7 | 12.4 | 10.53 | -6.58 | 2.17 | 11.16 | -9.15 | -8.43 |
| 15 | 233.3 | 12.6 | 10.33 | -6.12 | 2.24 | 11.02 | -8.54 | -7.85 |

## Gain budget at 2.6 GHz

The two-port from RFIN to the drain, with the drain feed and Rq in place, is the one that `make match` sizes the output network on. At cap code 0 and bias code 8 its maximum available gain (MAG) is 16.42 dB in the model, and the trimmed die's S21 is 12.22 dB, 4.20 dB less. Each element is made lossless in turn in the model's cascade (a resistance set to zero for AC only, so that the operating point stays, Rq opened, a conductance dropped). Lg and Ld lie outside the two-port, so what each one's loss costs S21 is its share of the gap, and what they leave is mismatch at the two ports. Co is the kit's MIM, which carries no loss in its model.

| step | gain (dB) |
|---|---|
| MAG of the two-port, cap code 0 | 16.42 |
| Lg (series resistance set to zero) | -0.50 |
| Ld (series resistance set to zero) | -2.36 |
| mismatch | -1.33 |
| S21, codes 8 and 2 | 12.22 |

The elements inside the two-port lower the MAG itself. Made lossless in turn, they raise it and S21 by these amounts.

| element | change | MAG (dB) | S21 (dB) |
|---|---|---|---|
| the pad | conductance of the ESD diodes dropped | +0.00 | +0.00 |
| Ls | series resistance set to zero | +0.08 | +0.24 |
| Rq | opened | none, K falls to 0.74 | +2.59 |
| the bank | conductance dropped | +0.44 | +0.39 |

The run took 459 s.
