# Model records

Made by `make records` (numtune/records.py) from the model, with the blocks simulated at tt on lna_core extracted, lna_bias extracted, lna_capbank extracted. Nothing here is from a whole-amplifier run; the model bench in CI compares the model with the transistors at the four corners. The typical die is trimmed at 27 C and 1.8 V by the production procedure on its own model, which gives bias code 8, cap code 1 in the 2.6 GHz band and cap code 5 in the 2.44 GHz band; those codes are held over supply and temperature. Figures of the 2.6 GHz band are at 2.6 GHz, those of the 2.44 GHz band at 2.44 GHz, and the band's worst S11 is the highest over six points from 2.400 to 2.4835 GHz.

## 2.6 GHz band, codes 8 and 1, over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | NF (dB) | supply current (mA) |
|---|---|---|---|---|---|
| -40 | 1.62 | 12.89 | -16.94 | 1.08 | 5.584 |
| -40 | 1.8 | 12.97 | -16.58 | 1.07 | 5.627 |
| -40 | 1.98 | 13.04 | -16.23 | 1.06 | 5.665 |
| 27 | 1.62 | 11.96 | -17.55 | 1.59 | 5.566 |
| 27 | 1.8 | 12.04 | -17.26 | 1.58 | 5.604 |
| 27 | 1.98 | 12.11 | -16.98 | 1.56 | 5.638 |
| 125 | 1.62 | 10.76 | -18.27 | 2.40 | 5.573 |
| 125 | 1.8 | 10.84 | -18.08 | 2.38 | 5.606 |
| 125 | 1.98 | 10.89 | -17.90 | 2.37 | 5.635 |

## 2.44 GHz band, codes 8 and 5, over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | worst S11 in the band (dB) | NF (dB) |
|---|---|---|---|---|---|
| -40 | 1.62 | 12.57 | -12.81 | -11.74 | 1.06 |
| -40 | 1.8 | 12.65 | -12.55 | -11.50 | 1.04 |
| -40 | 1.98 | 12.71 | -12.34 | -11.29 | 1.03 |
| 27 | 1.62 | 11.57 | -13.36 | -12.28 | 1.59 |
| 27 | 1.8 | 11.65 | -13.13 | -12.05 | 1.57 |
| 27 | 1.98 | 11.71 | -12.93 | -11.86 | 1.55 |
| 125 | 1.62 | 10.28 | -14.18 | -13.05 | 2.46 |
| 125 | 1.8 | 10.36 | -13.97 | -12.84 | 2.42 |
| 125 | 1.98 | 10.42 | -13.80 | -12.67 | 2.40 |

## Bias code at 27 C and 1.8 V

The 2.6 GHz band is at cap code 1 and the 2.44 GHz band at cap code 5. IIP3 here is an estimate: the core's memoryless third-order term from a DC sweep of its gate, referred to the source through the model's gain to the gate and the share of the gate voltage across gate and source at 2.6 GHz. It leaves out the output network's swing and every frequency-dependent distortion, and is compared with the two-tone iip3 bench at tt in the README.

| bias code | supply current (mA) | S21 (dB) | NF (dB) | IIP3 (dBm, estimate) | S21 at 2.44 GHz (dB) |
|---|---|---|---|---|---|
| 0 | 4.155 | 11.51 | 1.67 | -0.7 | 11.11 |
| 1 | 4.336 | 11.60 | 1.66 | -0.6 | 11.20 |
| 2 | 4.518 | 11.68 | 1.64 | -0.5 | 11.28 |
| 3 | 4.699 | 11.75 | 1.63 | -0.4 | 11.36 |
| 4 | 4.880 | 11.82 | 1.62 | -0.3 | 11.43 |
| 5 | 5.061 | 11.88 | 1.61 | -0.2 | 11.49 |
| 6 | 5.242 | 11.94 | 1.60 | -0.0 | 11.55 |
| 7 | 5.423 | 11.99 | 1.59 | 0.1 | 11.60 |
| 8 | 5.604 | 12.04 | 1.58 | 0.2 | 11.65 |
| 9 | 5.785 | 12.08 | 1.57 | 0.3 | 11.70 |
| 10 | 5.966 | 12.12 | 1.56 | 0.4 | 11.74 |
| 11 | 6.147 | 12.16 | 1.55 | 0.6 | 11.77 |
| 12 | 6.328 | 12.20 | 1.55 | 0.7 | 11.81 |
| 13 | 6.508 | 12.23 | 1.54 | 0.8 | 11.84 |
| 14 | 6.689 | 12.25 | 1.53 | 0.9 | 11.87 |
| 15 | 6.870 | 12.28 | 1.53 | 1.0 | 11.89 |

## Cap code at 27 C and 1.8 V, bias code 8

| cap code | bank (fF) | bank Q | S21 (dB) | S11 (dB) | NF (dB) | S21 at 2.44 GHz (dB) | S11 at 2.44 GHz (dB) | worst S11 in the 2.44 GHz band (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 55.2 | 5.7 | 12.08 | -16.50 | 1.55 | 11.70 | -10.25 | -9.18 |
| 1 | 67.0 | 6.5 | 12.04 | -17.26 | 1.58 | 11.72 | -11.00 | -9.83 |
| 2 | 79.2 | 7.3 | 11.98 | -17.10 | 1.61 | 11.73 | -11.75 | -10.50 |
| 3 | 90.8 | 7.9 | 11.90 | -16.20 | 1.65 | 11.72 | -12.37 | -11.09 |
| 4 | 103.0 | 8.5 | 11.80 | -14.87 | 1.69 | 11.69 | -12.87 | -11.64 |
| 5 | 114.9 | 9.1 | 11.69 | -13.54 | 1.73 | 11.65 | -13.13 | -12.05 |
| 6 | 126.8 | 9.6 | 11.57 | -12.29 | 1.78 | 11.60 | -13.12 | -12.28 |
| 7 | 138.4 | 10.0 | 11.43 | -11.20 | 1.83 | 11.53 | -12.87 | -12.32 |
| 8 | 150.4 | 10.5 | 11.28 | -10.21 | 1.88 | 11.45 | -12.41 | -12.16 |
| 9 | 162.2 | 10.8 | 11.12 | -9.34 | 1.94 | 11.36 | -11.83 | -11.43 |
| 10 | 174.4 | 11.2 | 10.94 | -8.56 | 2.00 | 11.25 | -11.16 | -10.62 |
| 11 | 186.0 | 11.5 | 10.77 | -7.90 | 2.06 | 11.14 | -10.51 | -9.90 |
| 12 | 197.9 | 11.8 | 10.58 | -7.30 | 2.13 | 11.01 | -9.85 | -9.21 |
| 13 | 209.8 | 12.1 | 10.39 | -6.77 | 2.20 | 10.88 | -9.23 | -8.58 |
| 14 | 221.7 | 12.4 | 10.20 | -6.29 | 2.27 | 10.74 | -8.64 | -7.99 |
| 15 | 233.3 | 12.6 | 10.00 | -5.88 | 2.34 | 10.59 | -8.11 | -7.48 |

## Gain budget at 2.6 GHz

The two-port from RFIN to the drain, with the drain feed and Rq in place, is the one that `make match` sizes the output network on. At cap code 0 and bias code 8 its maximum available gain (MAG) is 16.37 dB in the model, and the trimmed die's S21 is 12.04 dB, 4.33 dB less. Each element is made lossless in turn in the model's cascade (a resistance set to zero for AC only, so that the operating point stays, Rq opened, a conductance dropped). Lg, Ld and Co lie outside the two-port, so what each one's loss costs S21 is its share of the gap, and what they leave is mismatch at the two ports.

| step | gain (dB) |
|---|---|
| MAG of the two-port, cap code 0 | 16.37 |
| Lg (series resistance set to zero) | -0.49 |
| Ld (series resistance set to zero) | -2.39 |
| Co (series resistance set to zero) | -0.04 |
| mismatch | -1.41 |
| S21, codes 8 and 1 | 12.04 |

The elements inside the two-port lower the MAG itself. Made lossless in turn, they raise it and S21 by these amounts.

| element | change | MAG (dB) | S21 (dB) |
|---|---|---|---|
| the pad | conductance of the ESD diodes dropped | +0.00 | +0.00 |
| Ls | series resistance set to zero | +0.09 | +0.26 |
| Rq | opened | none, K falls to 0.74 | +2.66 |
| Cdc and the bank | Cdc's series resistance set to zero, the bank's conductance dropped | +0.47 | +0.39 |

The run took 599 s.
