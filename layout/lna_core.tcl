# lna_core: input pair, replica and VCAS decoupling of numtune
drc off
load lna_core -silent
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {name x y args} {
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 4 l 0.15 guard 0 {*}$args
}

# Both rows share one column plan: a dummy pair, 25 fingers, the replica finger at
# x 15.79, 25 fingers, a dummy pair. A generated finger pitch is 0.48 um, with
# source/drain strips at 0.03 + 0.48 k and gate pads alternating bottom and top.
set halves {2.0 18.02}

# Dummies and halves of M1 and M2
foreach {y row} {0 1 6.4 2} {
    place D${row}l 0 $y nf 2
    place D${row}r 31.05 $y nf 2
    place M${row}a 2.0 $y nf 25
    place M${row}b 18.02 $y nf 25
}

# The replica fingers have a top gate contact only, which leaves their bottom edge free for wiring
place M1r 15.79 0.31 nf 1 topc 1 botc 0
place M2r 15.79 6.71 nf 1 topc 1 botc 0

# Dummies tied to VSS
foreach y {0 6.4} {
    rect m1 -1.6 [expr {$y - 0.3}] 1.25 [expr {$y + 0.5}]
    rect m1 -1.6 [expr {$y + 4.38}] 1.25 [expr {$y + 5.2}]
    rect m1 31.05 [expr {$y - 0.3}] 33.9 [expr {$y + 0.5}]
    rect m1 31.05 [expr {$y + 4.38}] 33.9 [expr {$y + 5.2}]
}

# Guard ring
foreach {left bottom right top} {-1.6 -2.6 33.9 -2.0  -1.6 13.0 33.9 13.6  -1.6 -2.6 -1.0 13.6  33.3 -2.6 33.9 13.6} {
    rect psd $left $bottom $right $top
    rect m1 $left $bottom $right $top
}
foreach {left bottom right top} {-1.385 -2.385 33.685 -2.215  -1.385 13.215 33.685 13.385  -1.385 -2.385 -1.215 13.385  33.515 -2.385 33.685 13.385} {
    rect psc $left $bottom $right $top
    box grow c 0.1
    paint li
    box grow c -0.1
    paint mcon
}

# G bars and end connectors
rect m1 1.43 -1.0 30.88 0.28
rect m1 1.43 -1.0 1.83 5.3
rect m1 30.48 -1.0 30.88 5.3
rect m1 1.43 4.6 13.7 5.3
rect m1 18.6 4.6 30.88 5.3

# VCAS bars and end connectors
rect m1 1.43 5.8 14.15 6.68
rect m1 18.1 5.8 30.88 6.68
rect m1 1.43 5.8 1.83 12.0
rect m1 30.48 5.8 30.88 12.0
rect m1 1.43 11.0 30.88 12.0

# Strip vias: S and casc in the M1 row, casc and D in the M2 row
foreach x0 $halves {
    for {set k 0} {$k <= 25} {incr k} {
        set x [expr {$x0 + 0.015 + 0.48 * $k}]
        if {$k % 2 == 0} {
            rect via1 $x 0.7 [expr {$x + 0.26}] 2.1
            rect via1 $x 7.05 [expr {$x + 0.26}] 8.45
        } else {
            rect via1 $x 2.8 [expr {$x + 0.26}] 4.2
            rect via1 $x 9.2 [expr {$x + 0.26}] 10.6
        }
    }
}

# S up to metal 5
rect m2 2.0 0.55 14.29 2.25
rect m2 18.02 0.55 30.31 2.25
rect via2 2.1 0.75 14.19 2.05
rect via2 18.12 0.75 30.21 2.05
rect m3 2.0 0.65 30.31 2.15
rect via3 2.1 0.75 30.21 2.05
rect m4 2.0 0.65 30.31 2.15
rect via4 2.5 0.81 29.81 1.99
pin S m5 2.0 0.4 30.31 2.4

# casc on metal 2 bars and metal 3 plates, bridged over the replica column
foreach x $halves {
    rect m2 $x 2.65 [expr {$x + 12.29}] 4.35
    rect m2 $x 6.9 [expr {$x + 12.29}] 8.6
    rect via2 [expr {$x + 0.1}] 2.85 [expr {$x + 12.19}] 4.15
    rect via2 [expr {$x + 0.1}] 7.1 [expr {$x + 12.19}] 8.4
    rect m3 $x 2.8 [expr {$x + 12.29}] 8.45
}
rect m3 2.0 2.8 30.31 4.2
tag casc m2 5.0 3.3 6.0 3.7

# D up to metal 5
rect m2 2.0 9.05 30.31 10.75
rect via2 2.1 9.2 30.21 10.6
rect m3 2.0 9.1 30.31 10.7
rect via3 2.1 9.2 30.21 10.6
rect m4 2.0 9.1 30.31 10.7
rect via4 2.5 9.31 29.81 10.49
pin D m5 2.0 8.9 30.31 10.9

# G via stack and port
rect via1 1.5 -0.9 3.5 -0.35
rect m2 1.43 -0.95 3.6 -0.3
rect via2 1.5 -0.9 3.5 -0.35
rect m3 1.43 -0.95 3.6 -0.3
rect via3 1.5 -0.9 3.5 -0.35
rect m4 -6.0 -0.95 3.6 -0.3
rect m4 -6.0 -2.0 -2.0 2.0
rect via4 -5.6 -1.6 -2.4 1.6
pin G m5 -6.0 -2.0 -2.0 2.0

# VCAS over to the MIM top plate
rect via1 1.5 11.35 30.8 11.9
rect m2 1.43 11.3 30.88 12.0
rect via2 1.5 11.35 30.8 11.9
rect m3 1.43 11.3 30.88 12.0
rect via3 1.5 11.35 30.8 11.9
rect m4 1.43 11.3 40.5 12.0
pin VCAS m4 35.0 11.3 37.0 12.0

# rsrc down to Rrep
rect via1 15.805 0.7 16.065 2.1
rect m2 15.75 -3.6 16.12 2.15
tag rsrc m2 15.75 -2.0 16.12 -1.5

# xr from M1r up to M2r
rect via1 16.245 2.8 16.505 4.2
rect m2 16.2 2.75 16.55 5.3
rect m2 15.75 5.0 16.55 5.3
rect m2 15.75 5.0 16.12 8.6
rect via1 15.805 7.05 16.065 8.45
tag xr m2 15.75 6.0 16.12 6.5

# REP from M2r drain to M1r gate, out on metal 4
rect m1 16.01 4.6 16.49 4.83
rect m1 16.26 4.6 16.49 6.84
rect m1 16.26 5.4 17.4 6.0
rect via1 16.8 5.45 17.3 5.95
rect m2 16.75 5.4 17.35 6.0
rect via2 16.8 5.45 17.3 5.95
rect m3 16.75 5.4 17.35 6.0
rect via3 16.8 5.45 17.3 5.95
rect m4 -4.0 5.4 17.35 6.0
pin REP m4 -4.0 5.4 -2.5 6.0

pin VSS m1 -1.6 -2.6 -1.0 13.6

# Rrep, 17 segments of 29 um joined at alternate ends
set nseg 17
for {set k 0} {$k < $nseg} {incr k} {
    set top [expr {-4.0 - 0.6 * $k}]
    rect rm1 1.0 [expr {$top - 0.3}] 30.0 $top
    if {$k < $nseg - 1} {
        set x [expr {$k % 2 == 0 ? 30.0 : 0.4}]
        rect m1 $x [expr {$top - 0.9}] [expr {$x + 0.6}] $top
    }
}
rect m1 -0.4 -4.3 1.0 -4.0
rect m1 -0.4 -4.3 0.4 -3.3
rect via1 -0.3 -4.2 0.3 -3.4
rect m2 -0.4 -4.3 0.4 -3.3
rect m2 -0.4 -3.6 16.12 -3.3
rect m1 30.0 -13.9 33.9 -13.6
rect m1 33.3 -13.9 33.9 -2.6

# C1 and its damping resistor R1
box values 39.6 -13.9 39.6 -13.9
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 30 l 30

# The generator would stretch R1 to its default lmin of 1.65 um. The schematic's 1.25 um passes
# both DRC decks, so lmin is lowered to keep the 15 ohm.
box values 34.6 -13.9 34.6 -13.9
magic::gencell sky130::sky130_fd_pr__res_generic_po R1 w 4 l 1.25 lmin 1.25 guard 0
rect m1 33.3 -13.8 34.7 -11.9
rect via1 34.9 -9.7 38.3 -8.5
rect m2 34.8 -9.8 38.4 -8.4
rect via2 34.9 -9.7 38.3 -8.5
rect m3 34.8 -9.8 40.0 -8.4

select top cell
gds write lna_core
quit -noprompt
