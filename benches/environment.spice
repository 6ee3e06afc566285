* numtune bench surroundings
* Every bench includes this after the cells: the board and package around the macro, its supply,
* reference current and trim codes. A deck adds its own source at node src (the 50 ohm side of
* Lg) and its own 50 ohm port or load from rfout to vss, the macro's ground, because the mixer
* buffer sits on the same die.

.include $ROOT/spice/coils.spice
.include $ROOT/spice/numtune_lna.spice
.include $ROOT/benches/surroundings.spice

* Input network on the board, and the macro
* Re Z_G is under 50 ohm in both bands, so the shunt element sits at the source side of Lg. It is
* a coil and not a capacitor because make match's fit over both centres gives -28.2 dB with a
* 4.6 nH coil and Lg 7.7 nH, against -25.4 dB with 0.79 pF and Lg 10.6 nH, whose longer Lg adds
* loss. The coil also gives the antenna side a DC path to ground. The board's parts may sit off
* the tester's by board_tol_pct and at their own Q.
XLsh src 0 coil_board l={lsh_nh*(1+board_tol_pct/100)*1n} q={board_q}
XLg src rfin coil_board l={lg_nh*(1+board_tol_pct/100)*1n} q={board_q}
Xlna rfin rfout vdd vss iref b0 b1 b2 b3 c0 c1 c2 c3 numtune_lna
