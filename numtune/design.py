"""Design values that the benches, the model and the trim procedure share."""

# Supply current at bias code 8, tt, 27 C and 1.8 V: the trim target. It is the func bench's
# idle_ma on the schematic cells; capacitance-only extraction leaves the operating point alone.
SUPPLY_TARGET = 5.60e-3

RESET_CODES = (8, 4)
