# Model records

Made by `make records` (numtune/records.py) from the model, with the blocks simulated at tt on lna_core extracted, lna_bias extracted, lna_capbank extracted. Nothing here is from a whole-amplifier run; the model bench in CI compares the model with the transistors at the four corners. The typical die is trimmed at 27 C and 1.8 V by the production procedure on its own model, which gives bias code 8, cap code 3 in the 2.6 GHz band and cap code 7 in the 2.44 GHz band; those codes are held over supply and temperature. Figures of the 2.6 GHz band are at 2.6 GHz, those of the 2.44 GHz band at 2.44 GHz, and the band's worst S11 is the highest over six points from 2.400 to 2.4835 GHz.

## 2.6 GHz band, codes 8 and 3, over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | NF (dB) | supply current (mA) |
|---|---|---|---|---|---|
| -40 | 1.62 | 12.87 | -18.11 | 1.11 | 5.584 |
| -40 | 1.8 | 12.95 | -17.65 | 1.09 | 5.627 |
| -40 | 1.98 | 13.03 | -17.25 | 1.08 | 5.665 |
| 27 | 1.62 | 11.92 | -18.90 | 1.64 | 5.566 |
| 27 | 1.8 | 12.00 | -18.50 | 1.62 | 5.604 |
| 27 | 1.98 | 12.08 | -18.15 | 1.60 | 5.638 |
| 125 | 1.62 | 10.69 | -19.95 | 2.48 | 5.573 |
| 125 | 1.8 | 10.77 | -19.64 | 2.45 | 5.606 |
| 125 | 1.98 | 10.84 | -19.37 | 2.43 | 5.635 |

## 2.44 GHz band, codes 8 and 7, over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | worst S11 in the band (dB) | NF (dB) |
|---|---|---|---|---|---|
| -40 | 1.62 | 12.57 | -13.42 | -12.29 | 1.08 |
| -40 | 1.8 | 12.65 | -13.12 | -12.01 | 1.05 |
| -40 | 1.98 | 12.72 | -12.88 | -11.78 | 1.04 |
| 27 | 1.62 | 11.55 | -14.09 | -12.93 | 1.63 |
| 27 | 1.8 | 11.63 | -13.80 | -12.65 | 1.60 |
| 27 | 1.98 | 11.71 | -13.56 | -12.42 | 1.57 |
| 125 | 1.62 | 10.23 | -15.12 | -13.85 | 2.52 |
| 125 | 1.8 | 10.32 | -14.83 | -13.58 | 2.48 |
| 125 | 1.98 | 10.39 | -14.61 | -13.37 | 2.45 |

## Bias code at 27 C and 1.8 V

The 2.6 GHz band is at cap code 3 and the 2.44 GHz band at cap code 7. IIP3 here is an estimate: the core's memoryless third-order term from a DC sweep of its gate, referred to the source through the model's gain to the gate and the share of the gate voltage across gate and source at 2.6 GHz. It leaves out the output network's swing and every frequency-dependent distortion, and is compared with the two-tone iip3 bench at tt in the README.

| bias code | supply current (mA) | S21 (dB) | NF (dB) | IIP3 (dBm, estimate) | S21 at 2.44 GHz (dB) |
|---|---|---|---|---|---|
| 0 | 4.155 | 11.47 | 1.71 | -0.7 | 11.09 |
| 1 | 4.336 | 11.56 | 1.70 | -0.6 | 11.18 |
| 2 | 4.518 | 11.64 | 1.68 | -0.5 | 11.27 |
| 3 | 4.699 | 11.71 | 1.67 | -0.3 | 11.34 |
| 4 | 4.880 | 11.78 | 1.66 | -0.2 | 11.41 |
| 5 | 5.061 | 11.84 | 1.65 | -0.1 | 11.47 |
| 6 | 5.242 | 11.90 | 1.64 | 0.0 | 11.53 |
| 7 | 5.423 | 11.96 | 1.63 | 0.1 | 11.59 |
| 8 | 5.604 | 12.00 | 1.62 | 0.2 | 11.63 |
| 9 | 5.785 | 12.05 | 1.61 | 0.4 | 11.68 |
| 10 | 5.966 | 12.09 | 1.60 | 0.5 | 11.72 |
| 11 | 6.147 | 12.13 | 1.59 | 0.6 | 11.76 |
| 12 | 6.328 | 12.16 | 1.59 | 0.7 | 11.79 |
| 13 | 6.508 | 12.19 | 1.58 | 0.8 | 11.83 |
| 14 | 6.689 | 12.22 | 1.57 | 0.9 | 11.85 |
| 15 | 6.870 | 12.24 | 1.57 | 1.0 | 11.88 |

## Cap code at 27 C and 1.8 V, bias code 8

| cap code | bank (fF) | bank Q | S21 (dB) | S11 (dB) | NF (dB) | S21 at 2.44 GHz (dB) | S11 at 2.44 GHz (dB) | worst S11 in the 2.44 GHz band (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 55.2 | 5.7 | 12.08 | -14.53 | 1.54 | 11.62 | -9.09 | -8.18 |
| 1 | 67.0 | 6.5 | 12.07 | -16.22 | 1.56 | 11.66 | -9.87 | -8.84 |
| 2 | 79.2 | 7.3 | 12.05 | -17.77 | 1.59 | 11.70 | -10.71 | -9.55 |
| 3 | 90.8 | 7.9 | 12.00 | -18.50 | 1.62 | 11.71 | -11.52 | -10.24 |
| 4 | 103.0 | 8.5 | 11.94 | -18.03 | 1.65 | 11.72 | -12.35 | -10.97 |
| 5 | 114.9 | 9.1 | 11.85 | -16.70 | 1.69 | 11.70 | -13.05 | -11.64 |
| 6 | 126.8 | 9.6 | 11.76 | -15.12 | 1.73 | 11.68 | -13.56 | -12.23 |
| 7 | 138.4 | 10.0 | 11.64 | -13.65 | 1.77 | 11.63 | -13.80 | -12.65 |
| 8 | 150.4 | 10.5 | 11.51 | -12.30 | 1.82 | 11.58 | -13.73 | -12.88 |
| 9 | 162.2 | 10.8 | 11.37 | -11.14 | 1.88 | 11.51 | -13.37 | -12.88 |
| 10 | 174.4 | 11.2 | 11.21 | -10.10 | 1.93 | 11.42 | -12.78 | -12.43 |
| 11 | 186.0 | 11.5 | 11.05 | -9.24 | 1.99 | 11.33 | -12.11 | -11.56 |
| 12 | 197.9 | 11.8 | 10.88 | -8.47 | 2.05 | 11.22 | -11.36 | -10.71 |
| 13 | 209.8 | 12.1 | 10.69 | -7.79 | 2.12 | 11.10 | -10.63 | -9.92 |
| 14 | 221.7 | 12.4 | 10.51 | -7.19 | 2.18 | 10.97 | -9.92 | -9.20 |
| 15 | 233.3 | 12.6 | 10.32 | -6.68 | 2.25 | 10.84 | -9.28 | -8.56 |

## Gain budget at 2.6 GHz

The two-port from RFIN to the drain, with the drain feed and Rq in place, is the one that `make match` sizes the output network on. At cap code 0 and bias code 8 its maximum available gain (MAG) is 16.37 dB in the model, and the trimmed die's S21 is 12.00 dB, 4.36 dB less. Each element is made lossless in turn in the model's cascade (a resistance set to zero for AC only, so that the operating point stays, Rq opened, a conductance dropped). Lg, Ld and Co lie outside the two-port, so what each one's loss costs S21 is its share of the gap, and what they leave is mismatch at the two ports.

| step | gain (dB) |
|---|---|
| MAG of the two-port, cap code 0 | 16.37 |
| Lg (series resistance set to zero) | -0.50 |
| Ld (series resistance set to zero) | -2.39 |
| Co (series resistance set to zero) | -0.04 |
| mismatch | -1.44 |
| S21, codes 8 and 3 | 12.00 |

The elements inside the two-port lower the MAG itself. Made lossless in turn, they raise it and S21 by these amounts.

| element | change | MAG (dB) | S21 (dB) |
|---|---|---|---|
| the pad | conductance of the ESD diodes dropped | +0.00 | +0.00 |
| Ls | series resistance set to zero | +0.09 | +0.25 |
| Rq | opened | none, K falls to 0.74 | +2.66 |
| Cdc and the bank | Cdc's series resistance set to zero, the bank's conductance dropped | +0.47 | +0.44 |

The run took 549 s.
