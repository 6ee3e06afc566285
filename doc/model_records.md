# Model records

Made by `make records` (numtune/records.py) from the model, with the blocks simulated at tt on lna_core extracted, lna_bias extracted, lna_capbank extracted, numtune_macro extracted. Nothing here is from a whole-amplifier run; the model bench in CI compares the model with the transistors at the four corners. The typical die is trimmed at 27 C and 1.8 V by the production procedure on its own model, which gives bias code 8, cap code 3 in the 2.6 GHz band and cap code 6 in the 2.44 GHz band; those codes are held over supply and temperature. Figures of the 2.6 GHz band are at 2.6 GHz, those of the 2.44 GHz band at 2.44 GHz, and the band's worst S11 is the highest over six points from 2.400 to 2.4835 GHz.

## 2.6 GHz band, codes 8 and 3, over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | NF (dB) | supply current (mA) |
|---|---|---|---|---|---|
| -40 | 1.62 | 12.69 | -27.90 | 1.39 | 5.563 |
| -40 | 1.8 | 12.79 | -26.35 | 1.37 | 5.603 |
| -40 | 1.98 | 12.88 | -25.15 | 1.35 | 5.639 |
| 27 | 1.62 | 11.71 | -31.29 | 2.02 | 5.542 |
| 27 | 1.8 | 11.81 | -29.77 | 1.99 | 5.576 |
| 27 | 1.98 | 11.90 | -28.48 | 1.96 | 5.607 |
| 125 | 1.62 | 10.42 | -33.02 | 3.00 | 5.533 |
| 125 | 1.8 | 10.52 | -33.26 | 2.96 | 5.562 |
| 125 | 1.98 | 10.60 | -32.95 | 2.93 | 5.588 |

## 2.44 GHz band, codes 8 and 6, over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | worst S11 in the band (dB) | NF (dB) |
|---|---|---|---|---|---|
| -40 | 1.62 | 12.57 | -19.69 | -17.45 | 1.37 |
| -40 | 1.8 | 12.68 | -19.02 | -16.86 | 1.33 |
| -40 | 1.98 | 12.76 | -18.49 | -16.39 | 1.31 |
| 27 | 1.62 | 11.50 | -21.38 | -18.96 | 2.02 |
| 27 | 1.8 | 11.62 | -20.65 | -18.31 | 1.98 |
| 27 | 1.98 | 11.70 | -20.09 | -17.81 | 1.94 |
| 125 | 1.62 | 10.11 | -24.14 | -21.32 | 3.06 |
| 125 | 1.8 | 10.22 | -23.30 | -20.58 | 3.00 |
| 125 | 1.98 | 10.31 | -22.70 | -20.04 | 2.96 |

## Bias code at 27 C and 1.8 V

The 2.6 GHz band is at cap code 3 and the 2.44 GHz band at cap code 6. IIP3 here is an estimate: the core's memoryless third-order term from a DC sweep of its gate, referred to the source through the model's gain to the gate and the share of the gate voltage across gate and source at 2.6 GHz. It leaves out the output network's swing and every frequency-dependent distortion, and is compared with the two-tone iip3 bench at tt in the README.

| bias code | supply current (mA) | S21 (dB) | NF (dB) | IIP3 (dBm, estimate) | S21 at 2.44 GHz (dB) |
|---|---|---|---|---|---|
| 0 | 4.132 | 11.25 | 2.08 | -0.2 | 11.05 |
| 1 | 4.313 | 11.34 | 2.07 | -0.2 | 11.14 |
| 2 | 4.493 | 11.43 | 2.05 | -0.1 | 11.23 |
| 3 | 4.674 | 11.51 | 2.04 | 0.1 | 11.30 |
| 4 | 4.854 | 11.58 | 2.03 | 0.2 | 11.38 |
| 5 | 5.035 | 11.64 | 2.02 | 0.3 | 11.44 |
| 6 | 5.215 | 11.70 | 2.00 | 0.4 | 11.51 |
| 7 | 5.395 | 11.76 | 1.99 | 0.6 | 11.56 |
| 8 | 5.576 | 11.81 | 1.99 | 0.7 | 11.62 |
| 9 | 5.756 | 11.86 | 1.98 | 0.8 | 11.66 |
| 10 | 5.937 | 11.90 | 1.97 | 1.0 | 11.71 |
| 11 | 6.117 | 11.94 | 1.96 | 1.1 | 11.75 |
| 12 | 6.297 | 11.98 | 1.95 | 1.2 | 11.79 |
| 13 | 6.477 | 12.02 | 1.95 | 1.3 | 11.82 |
| 14 | 6.658 | 12.05 | 1.94 | 1.5 | 11.86 |
| 15 | 6.838 | 12.08 | 1.93 | 1.6 | 11.88 |

## Cap code at 27 C and 1.8 V, bias code 8

| cap code | bank (fF) | bank Q | S21 (dB) | S11 (dB) | NF (dB) | S21 at 2.44 GHz (dB) | S11 at 2.44 GHz (dB) | worst S11 in the 2.44 GHz band (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 58.7 | 5.6 | 11.86 | -14.37 | 1.92 | 11.46 | -9.22 | -8.33 |
| 1 | 74.1 | 6.3 | 11.88 | -17.68 | 1.94 | 11.56 | -10.54 | -9.44 |
| 2 | 90.0 | 6.9 | 11.86 | -23.08 | 1.96 | 11.63 | -12.19 | -10.78 |
| 3 | 105.1 | 7.4 | 11.81 | -29.77 | 1.99 | 11.67 | -14.09 | -12.29 |
| 4 | 121.0 | 7.8 | 11.72 | -23.14 | 2.02 | 11.68 | -16.50 | -14.18 |
| 5 | 136.4 | 8.2 | 11.60 | -18.04 | 2.07 | 11.66 | -19.08 | -16.27 |
| 6 | 151.9 | 8.5 | 11.45 | -14.82 | 2.13 | 11.62 | -20.65 | -18.31 |
| 7 | 167.0 | 8.8 | 11.28 | -12.61 | 2.19 | 11.54 | -19.64 | -18.02 |
| 8 | 182.5 | 9.0 | 11.08 | -10.88 | 2.26 | 11.44 | -17.22 | -15.29 |
| 9 | 197.9 | 9.2 | 10.85 | -9.53 | 2.34 | 11.31 | -14.92 | -13.18 |
| 10 | 213.8 | 9.4 | 10.61 | -8.41 | 2.42 | 11.16 | -12.96 | -11.47 |
| 11 | 228.9 | 9.5 | 10.37 | -7.53 | 2.51 | 11.00 | -11.44 | -10.15 |
| 12 | 244.4 | 9.7 | 10.10 | -6.76 | 2.61 | 10.81 | -10.15 | -9.04 |
| 13 | 259.8 | 9.8 | 9.84 | -6.12 | 2.71 | 10.61 | -9.08 | -8.11 |
| 14 | 275.4 | 10.0 | 9.56 | -5.57 | 2.82 | 10.39 | -8.18 | -7.32 |
| 15 | 290.4 | 10.1 | 9.29 | -5.10 | 2.93 | 10.17 | -7.42 | -6.67 |

## Gain budget at 2.6 GHz

The two-port from RFIN to the drain, with the drain feed and Rq in place, is the one that `make match` sizes the output network on. At cap code 0 and bias code 8 its maximum available gain (MAG) is 16.04 dB in the model, and the trimmed die's S21 is 11.81 dB, 4.23 dB less. Each element is made lossless in turn in the model's cascade (a resistance set to zero for AC only, so that the operating point stays, Rq opened, a conductance dropped). Lg and Ld lie outside the two-port, so what each one's loss costs S21 is its share of the gap, and what they leave is mismatch at the two ports. Co is the kit's MIM, which carries no loss in its model.

| step | gain (dB) |
|---|---|
| MAG of the two-port, cap code 0 | 16.04 |
| Lsh (series resistance set to zero) | -0.07 |
| Lg (series resistance set to zero) | -0.49 |
| Ld (series resistance set to zero) | -2.35 |
| mismatch | -1.32 |
| S21, codes 8 and 3 | 11.81 |

The elements inside the two-port lower the MAG itself. Made lossless in turn, they raise it and S21 by these amounts.

| element | change | MAG (dB) | S21 (dB) |
|---|---|---|---|
| the input | conductance of the ESD diodes and Cdc dropped | +0.00 | +0.00 |
| Ls | series resistance set to zero | +0.12 | +0.23 |
| Rq | opened | none, K falls to 0.80 | +2.58 |
| the bank | conductance dropped | +0.44 | +0.53 |

The run took 761 s.
