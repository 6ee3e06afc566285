* numtune bench surroundings
* Every bench includes this after the cells: the board and package around the macro, its supply,
* reference current and trim codes. A deck adds its own source at node src (the 50 ohm side of
* Lg) and its own 50 ohm port or load from rfout to vss, the macro's ground, because the mixer
* buffer sits on the same die.

.include $ROOT/spice/coils.spice
.include $ROOT/spice/numtune_lna.spice
.include $ROOT/benches/surroundings.spice

* Input coil on the board, and the macro
XLg src rfin coil_board l={lg_nh*1n} q=30
Xlna rfin rfout vdd vss iref b0 b1 b2 b3 c0 c1 c2 c3 numtune_lna
