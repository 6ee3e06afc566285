# Model records

Made by `make records` (numtune/records.py) from the model, with the blocks simulated at tt on lna_core extracted, lna_bias extracted, lna_capbank extracted. Nothing here is from a whole-amplifier run; the model bench in CI compares the model with the transistors at the four corners. The typical die is trimmed at 27 C and 1.8 V by the production procedure on its own model, which gives bias code 8 and cap code 3; those codes are held over supply and temperature. Figures are at 2.6 GHz.

## Trimmed codes over supply and temperature

| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | NF (dB) | supply current (mA) |
|---|---|---|---|---|---|
| -40 | 1.62 | 12.71 | -12.75 | 1.03 | 5.584 |
| -40 | 1.8 | 12.80 | -12.50 | 1.01 | 5.627 |
| -40 | 1.98 | 12.88 | -12.29 | 0.99 | 5.665 |
| 27 | 1.62 | 11.73 | -13.25 | 1.57 | 5.566 |
| 27 | 1.8 | 11.82 | -13.02 | 1.54 | 5.604 |
| 27 | 1.98 | 11.90 | -12.83 | 1.52 | 5.638 |
| 125 | 1.62 | 10.45 | -13.99 | 2.44 | 5.573 |
| 125 | 1.8 | 10.54 | -13.79 | 2.40 | 5.606 |
| 125 | 1.98 | 10.62 | -13.63 | 2.37 | 5.635 |

## Bias code at 27 C and 1.8 V, cap code 3

IIP3 here is an estimate: the core's memoryless third-order term from a DC sweep of its gate, referred to the source through the model's gain to the gate and the share of the gate voltage across gate and source at 2.6 GHz. It leaves out the output network's swing and every frequency-dependent distortion, and is compared with the two-tone iip3 bench at tt in the README.

| bias code | supply current (mA) | S21 (dB) | NF (dB) | IIP3 (dBm, estimate) |
|---|---|---|---|---|
| 0 | 4.155 | 11.29 | 1.65 | -0.5 |
| 1 | 4.336 | 11.38 | 1.63 | -0.4 |
| 2 | 4.518 | 11.46 | 1.61 | -0.3 |
| 3 | 4.699 | 11.53 | 1.60 | -0.2 |
| 4 | 4.880 | 11.60 | 1.59 | -0.1 |
| 5 | 5.061 | 11.66 | 1.57 | 0.1 |
| 6 | 5.242 | 11.72 | 1.56 | 0.2 |
| 7 | 5.423 | 11.77 | 1.55 | 0.3 |
| 8 | 5.604 | 11.82 | 1.54 | 0.4 |
| 9 | 5.785 | 11.86 | 1.53 | 0.5 |
| 10 | 5.966 | 11.90 | 1.52 | 0.7 |
| 11 | 6.147 | 11.94 | 1.51 | 0.8 |
| 12 | 6.328 | 11.98 | 1.50 | 0.9 |
| 13 | 6.508 | 12.01 | 1.50 | 1.0 |
| 14 | 6.689 | 12.03 | 1.49 | 1.1 |
| 15 | 6.870 | 12.06 | 1.48 | 1.2 |

## Cap code at 27 C and 1.8 V, bias code 8

| cap code | bank (fF) | bank Q | S21 (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|---|---|
| 0 | 38.4 | 7.1 | 11.97 | -9.82 | 1.38 |
| 1 | 63.7 | 9.1 | 11.99 | -11.47 | 1.42 |
| 2 | 89.5 | 10.4 | 11.94 | -12.76 | 1.47 |
| 3 | 114.3 | 11.2 | 11.82 | -13.02 | 1.54 |
| 4 | 139.7 | 11.9 | 11.64 | -12.17 | 1.62 |
| 5 | 165.0 | 12.3 | 11.39 | -10.80 | 1.72 |
| 6 | 190.3 | 12.8 | 11.11 | -9.39 | 1.83 |
| 7 | 215.2 | 13.1 | 10.79 | -8.17 | 1.95 |

The run took 654 s.
