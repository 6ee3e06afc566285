"""Two-tone bench: IIP3 at 2.6 GHz at the trimmed codes, at the corner's supply and temperature.

Run by sign-off as a command bench. The die is trimmed as the trimmed bench trims it, by the
production procedure from its tester measurement at 27 C and 1.8 V, and the codes are held for a
transient with two tones of -30 dBm each, 40 MHz apart.
"""

import sys
from pathlib import Path

from numtune import gate, spice, tones, trimmed

TONES = (2.58e9, 2.62e9)
PRODUCTS = (2.54e9, 2.66e9)
INPUT_DBM = -30.0
# The window holds whole periods of both tones and both products (all on a 20 MHz grid), and 5 ps
# gives 75 samples a period at 2.66 GHz; tests/test_tones.py reads a known cubic on this grid
STEP = 5e-12
SETTLE = 20e-9
WINDOW = 50e-9

DECK = """numtune iip3
.include $ROOT/benches/defaults.spice
{header}
.include {netlist}
.include $ROOT/benches/environment.spice
* Each tone is {input_dbm} dBm available from 50 ohm. The tones rise over 5 ns.
Btones tones 0 v = {amplitude} * (sin(2 * pi * {f1} * time) + sin(2 * pi * {f2} * time)) * min(time / 5n, 1)
Rsource tones src 50
Rport rfout vss 50
.control
set num_threads=1
alterparam bias_code = {bias}
alterparam cap_code = {cap}
reset
save v(rfout)
tran {step} {stop} 0 {step}
linearize v(rfout)
wrdata waveform.txt v(rfout)
.endc
.end
"""


def main():
    header, netlist, folder, vdd, temp = trimmed.signoff_environment()
    netlist = gate.counted(netlist, folder)
    _, result, _ = trimmed.production_codes(header, netlist, folder, search=False)
    bias, cap = result.bias_code, result.cap_code
    amplitude = 2 * (2 * 50 * 10 ** (INPUT_DBM / 10) * 1e-3) ** 0.5
    spice.run(DECK.format(header=header, netlist=netlist, input_dbm=INPUT_DBM, amplitude=f"{amplitude:.6g}",
                          f1=TONES[0], f2=TONES[1], bias=bias, cap=cap, step=STEP, stop=SETTLE + WINDOW), folder, "iip3")
    time, vectors = spice.read_wrdata(Path(folder) / "waveform.txt", ("v(rfout)",), complex_values=False)
    keep = time >= SETTLE - STEP / 2
    time, signal = time[keep][: int(round(WINDOW / STEP))], vectors["v(rfout)"][keep][: int(round(WINDOW / STEP))]
    fundamental = [tones.dbm(tones.amplitude(time, signal, f)) for f in TONES]
    third = [tones.dbm(tones.amplitude(time, signal, f)) for f in PRODUCTS]
    iip3 = tones.worst_intercept_dbm(INPUT_DBM, fundamental, third)
    print(f"tone_gain_db = {min(fundamental) - INPUT_DBM:.4f}")
    print(f"iip3_dbm = {iip3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
