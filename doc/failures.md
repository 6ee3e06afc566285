# Design failures

Each entry is a failure met while designing, with its cause, the fix and the run that showed it.
All runs are on schematic transistors at the typical corner unless a corner is named.

## Input room far below the plan

- Symptom: with M1 at 400 um and 0.8 nH of degeneration, the gate showed Rin 55 ohm and Cin
  461 fF, so the room for shunt capacitance, (sqrt(Rin/50) - 1) Cin, came to about 25 fF against
  the 250 fF that the plan budgets. No degeneration coil raised Rin above about 80 ohm.
- Cause: the kit's gate overlap capacitance (about 0.25 fF/um on each side) and the gate-bulk
  capacitance sit across the degenerated input, and the operating-point probe cgg leaves the
  overlap out, so an omega_T taken from cgg (2.1e11 rad/s at 400 um) was really 1.4e11.
- Fix: M1 cut to 200 um with Ls of 1.5 nH, which gives Rin 89 ohm and Cin 242 fF and the most
  room. The match is then a series coil alone near code 0, and the bank trims past the ideal match
  on the upper codes, which the -10 dB row allows. The trimmed S11 is -13.5 to -15.6 dB over the
  corners in `signoff run signoff/numtune.toml`.
- Runs: the core_op bench (bench figures rin_ohm, cin_ff), `make match` (room 81 fF against
  143 fF of fixed shunt capacitance) and the trimmed bench.

## Core current low against its replica

- Symptom: at the reset bias code the supply drew 4.56 mA, not 5.4 mA, and the trim chose code 14.
- Cause: the degeneration coil's series resistance (4.1 ohm at Q 6) drops about 20 mV at M1's
  source, which the replica, tied straight to VSS, did not see.
- Fix: a 200 ohm poly resistor (50 times the coil's resistance) in the replica's source. The
  supply current at code 8 is now 5.50 mA at tt.
- Run: the func bench, idle_ma.

## Schematic pin directions

- Symptom: `make netlists` stopped with exit code 10 from xschem on lna_bias, with the netlist
  written all the same.
- Cause: the schematic's code and bias pins were inout while its symbol declared them in and
  out.
- Fix: ipin and opin in the schematic. The Makefile keeps failing on any xschem exit code, and its
  log goes to build/xschem/CELL.log.
- Run: `make netlists`.

## Wrong model bins outside sign-off

- Symptom: `make match` stopped with a fatal BSIM4 parameter check (negative Dsub) on a bias
  device with several fingers.
- Cause: the kit's models bin on the width of one finger only in ngspice's hsa mode, which
  sign-off sets and a plain ngspice run does not.
- Fix: numtune/spice.py writes a start-up file with `set ngbehavior=hsa` for its own runs.
- Run: `make match`.

## Cap trim range short and off centre

- Symptom: with 2.8 um units the S11 minimum moved from 2.34 to 2.63 GHz, short of 2.75 GHz.
- Cause: 14 fF steps give about 41 MHz a code, and Lg of 11 nH put the whole range low.
- Fix: 3.2 um units (19 fF steps) and Lg of 9.4 nH: 2.425 to 2.815 GHz, code 3 at 2.6 GHz.
- Run: the captrim bench.
