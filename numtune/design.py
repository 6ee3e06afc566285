"""Design values that the benches, the model and the trim procedure share."""

# Supply current at bias code 8, tt, 27 C and 1.8 V: the trim target. It is the func bench's
# idle_ma on the schematic cells; capacitance-only extraction leaves the operating point alone.
SUPPLY_TARGET = 5.57e-3

# Band 0 is the 2.6 GHz band, band 1 the 2.400 to 2.4835 GHz band (band input high)
BAND_CENTRES = (2.6e9, 2.44e9)
BAND_EDGES = ((2.6e9, 2.6e9), (2.400e9, 2.4835e9))

# Channels at which each band's S11 is judged, evenly spaced from edge to edge
BAND_CHANNELS = (1, 11)

# Reset codes of the trim register: the bias code and the centre cap code of each band. The
# tester measures at the bias code and band 0's cap code.
RESET_BIAS = 8
RESET_CAPS = (3, 7)
RESET_CODES = (RESET_BIAS, RESET_CAPS[0])
