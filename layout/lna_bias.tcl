# lna_bias: trimmed mirror, VCAS stack and gate bias
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A cut at the size Magic draws it, on pads of both metals. Metal2 under a via2
# is made longer in y, since via2.4a asks 0.085 um of it on one side.
proc via {cut x y} {
    lassign [dict get {mcon {0.085 li m1} via1 {0.13 m1 m2} via2 {0.14 m2 m3} via3 {0.16 m3 m4}} $cut] half lower upper
    set pad [expr {$half + 0.03}]
    set long [expr {$cut eq "via2" ? $pad + 0.03 : $pad}]
    rect $lower [expr {$x - $pad}] [expr {$y - $long}] [expr {$x + $pad}] [expr {$y + $long}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A kit device drawn once by its generator; its cell is placed as often as needed
proc generate {generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator new {*}$args
    select cell new
    set def [instance list celldef new]
    delete
    return $def
}

proc place {def x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent ${x}um ${y}um
}

# A tap bar 0.5 um across, contacted up to metal1 along its length
proc tap {type x1 y1 x2 y2} {
    rect [dict get {p psd n nsd} $type] $x1 $y1 $x2 $y2
    set cont [dict get {p psc n nsc} $type]
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        rect m1 [expr {$x1 + 0.14}] [expr {$c - 0.145}] [expr {$x2 - 0.14}] [expr {$c + 0.145}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
        rect m1 [expr {$c - 0.145}] [expr {$y1 + 0.14}] [expr {$c + 0.145}] [expr {$y2 - 0.14}]
    }
}

proc ring {type x1 y1 x2 y2} {
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $type $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap $type [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# NMOS mirror unit: a 2/0.5 cascode over a 2/1 sink over a 1/0.15 switch
load lna_bias_nmos -silent
set casc [generate sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0]
set sink [generate sky130_fd_pr__nfet_01v8 w 2 l 1 nf 1 guard 0 topc 1 botc 0]
set switch [generate sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]

# metal3 tracks of a row, in um above the tap strip
set track [dict create \
    VDD 1.0 B0 1.66 B1 2.32 B2 2.98 B3 3.64 \
    nsi 6.9 nsbase 7.56 nsf 8.22 ns0 8.88 ns1 9.54 ns2 10.2 ns3 10.86 \
    nin 14.6 nbase 15.26 nf 15.92 nb0 16.58 nb1 17.24 nb2 17.9 nb3 18.56 \
    IREF 22.1 vng 22.76 vpd 23.42 vpf 24.74]

# group: cascode drain, sink drain, switch drain, switch gate
set groups {
    I {vng nin nsi VDD}
    B {vpd nbase nsbase VDD}
    F {vpf nf nsf VDD}
    0 {vpd nb0 ns0 B0}
    1 {vpd nb1 ns1 B1}
    2 {vpd nb2 ns2 B2}
    3 {vpd nb3 ns3 B3}
}

foreach {group nets} $groups {
    lassign [lmap net $nets {dict get $track $net}] drain middle foot gate
    load lna_bias_unit$group -silent
    place $casc 0 20.3
    place $sink 0 12.8
    place $switch 0 5.6

    # switch source to the tap strip, gate to its track
    via via1 0.22 5.45
    rect m2 0.09 5.32 0.98 5.58
    rect m2 0.72 -0.6 0.98 5.58
    via via1 0.85 -0.6
    via via1 0 4.7
    rect m1 -0.16 4.54 0.16 4.9
    rect m2 -0.13 $gate 0.13 4.7
    via via2 0 $gate

    # switch drain to sink source
    via via1 -0.22 6.05
    rect m2 -0.775 5.89 -0.06 6.21
    rect m2 -0.775 5.92 -0.515 11.95
    via via1 -0.645 11.95
    via via2 -0.645 $foot

    # sink drain to cascode source
    via via1 0.645 13.35
    via via1 0.395 19.45
    rect m2 0.515 13.35 0.775 19.45
    rect m2 0.235 19.32 0.775 19.58
    via via2 0.645 $middle

    # cascode drain and gate
    via via1 -0.395 20.85
    rect m2 -0.525 20.85 -0.265 $drain
    via via2 -0.395 $drain
    via via1 0.45 21.5
    rect m2 0.32 21.5 0.58 22.1
    via via2 0.45 22.1

    # the input's drain, vng, also drives the sink gates
    if {$group eq "I"} {
        via via1 -0.9 14.04
        rect m2 -1.03 14.04 -0.77 22.76
        via via2 -0.9 22.76
    }
}

# end dummy, every terminal on VSS
load lna_bias_unitD -silent
place $casc 0 20.3
place $sink 0 12.8
place $switch 0 5.6
rect m1 -0.51 20.9 0.51 21.535
rect m1 -0.76 13.4 0.76 14.035
rect m1 -0.335 4.865 0.335 5.9
rect m2 -0.13 -0.6 0.13 21.2
foreach y {-0.6 5.2 13.7 21.2} { via via1 0 $y }

# Rows of 75 units, a dummy at each end. Every group splits evenly between the
# rows and row 1 holds row 0 in reverse, so each group's centroid is the array's.
set order0 IBIB3IFBI2BIIB3IBIF1BIB3IIB2IBIFB3IBI0IBIB3IFBI2BIIB3IBIF1BIB3IIB2IBIFB3IBI
set order1 [string reverse $order0]
foreach {row order} [list 0 $order0 1 $order1] {
    load lna_bias_row$row -silent
    place lna_bias_unitD -2 0
    place lna_bias_unitD 150 0
    for {set i 0} {$i < 75} {incr i} {
        place lna_bias_unit[string index $order $i] [expr {2 * $i}] 0
    }
    rect m1 -1.07 21.305 149.07 21.535
    rect m1 -1.07 13.805 149.07 14.2
    dict for {net y} $track {
        rect m3 -9.3 [expr {$y - 0.17}] 158.7 [expr {$y + 0.17}]
    }
}

# NMOS array: row 1 mirrored under row 0 about the tap strip
load lna_bias_nmos -silent
place lna_bias_row0 0 0.6
place lna_bias_row1 0 -0.6 v
tap p -10.3 -0.25 159.3 0.25
ring p -10.3 -26.6 159.3 26.6

# risers joining the two rows' tracks; vpd, vpf and VDD leave the array upwards
set risers {
    nin 152.5 nbase 153.0 nf 153.5 nb0 154.0 nb1 154.5 nb2 155.0 nb3 155.5
    IREF 156.0 vng 156.5 vpd 157.0 vpf 158.0 VDD 158.5
    nsi -3.5 nsbase -4.0 nsf -4.5 ns0 -5.0 ns1 -5.5 ns2 -6.0 ns3 -6.5
    B0 -7.0 B1 -7.5 B2 -8.0 B3 -8.5
}
foreach {net x} $risers {
    set y [expr {0.6 + [dict get $track $net]}]
    rect m2 [expr {$x - 0.13}] -$y [expr {$x + 0.13}] $y
    via via2 $x $y
    via via2 $x -$y
}

# PMOS mirror: 5/2 fingers for MPI and MPO, 5/0.5 for the cascodes, 5/1 for the
# flat feed's MPF, MPV and MPU
load lna_bias_pmos -silent
set long [generate sky130_fd_pr__pfet_01v8_lvt w 5 l 2 nf 48 guard 0 topc 1 botc 0]
set short [generate sky130_fd_pr__pfet_01v8_lvt w 5 l 0.5 nf 8 guard 0 topc 1 botc 0]
set feed [generate sky130_fd_pr__pfet_01v8_lvt w 5 l 1 nf 40 guard 0 topc 1 botc 0]
load lna_bias_pmos -silent

# 48 fingers with the sources on the top bus and the drains of A and B, in
# ABBA order, on the two below; the gate strap runs over the gate contacts
proc pair_row {def y} {
    place $def 0 $y
    rect m1 -54.795 [expr {$y + 2.525}] 54.795 [expr {$y + 2.755}]
    foreach bus {1.15 -0.4 -1.95} {
        rect m2 -55.1 [expr {$y + $bus - 0.4}] 55.1 [expr {$y + $bus + 0.4}]
    }
    for {set i 0} {$i <= 48} {incr i} {
        if {$i % 2 == 0} {
            set bus 1.15
        } elseif {(($i - 1) / 2) % 4 in {0 3}} {
            set bus -0.4
        } else {
            set bus -1.95
        }
        via via1 [expr {($i - 24) * 2.29}] [expr {$y + $bus}]
    }
}

# twelve chunks of 8 fingers, MPCI (A) and MPCO (B) in the order given;
# buses from the bottom: pin, pout, vpd, REP. The gate strap (vpc) leaves on the left.
proc cascode_row {def y order} {
    rect m1 -59.2 [expr {$y + 2.525}] 41.495 [expr {$y + 2.755}]
    foreach bus {-2.15 -1.05 0.05 1.15} {
        rect m2 -41.6 [expr {$y + $bus - 0.3}] 41.6 [expr {$y + $bus + 0.3}]
    }
    for {set k 0} {$k < 12} {incr k} {
        set center [expr {($k - 5.5) * 7.0}]
        place $def $center $y
        set a [expr {[string index $order $k] eq "A"}]
        for {set i 0} {$i <= 8} {incr i} {
            if {$i % 2 == 0} {
                set bus [expr {$a ? -2.15 : -1.05}]
            } else {
                set bus [expr {$a ? 0.05 : 1.15}]
            }
            via via1 [expr {$center + ($i - 4) * 0.79}] [expr {$y + $bus}]
        }
    }
}

# 40 fingers, a drain between each pair, the drains of MPF (F), MPV (V) and MPU (U)
# in an order symmetric about the middle; buses from the top: VDD, vpf, VCAS, vpg
proc feed_row {def y order} {
    place $def 0 $y
    rect m1 -25.635 [expr {$y + 2.525}] 59.96 [expr {$y + 2.755}]
    foreach bus {1.65 0.55 -0.55 -1.65} {
        rect m2 -25.96 [expr {$y + $bus - 0.3}] 25.96 [expr {$y + $bus + 0.3}]
    }
    for {set i 0} {$i <= 40} {incr i} {
        if {$i % 2 == 0} {
            set bus 1.65
        } else {
            set bus [dict get {F 0.55 V -0.55 U -1.65} [string index $order [expr {$i / 2}]]]
        }
        via via1 [expr {($i - 20) * 1.29}] [expr {$y + $bus}]
    }
}

cascode_row $short 0 BAABBAABBAAB
cascode_row $short 7 ABBAABBAABBA
pair_row $long 17
pair_row $long 24
feed_row $feed 34 VFVFVUFVFVVFVFUVFVFV

# n-well, its ring and the tap strips between row pairs
rect nwell -61.5 -5.0 61.5 39.5
ring n -61.0 -4.5 61.0 39.0
tap n -61.0 11.75 61.0 12.25
tap n -61.0 28.75 61.0 29.25
foreach y {18.15 25.15 35.65} {
    rect m2 -60.9 [expr {$y - 0.4}] 60.9 [expr {$y + 0.4}]
    via via1 -60.75 $y
    via via1 60.75 $y
}

# left risers: pin, pout, REP
rect m2 -55.8 -2.45 -41.6 -1.85
rect m2 -55.8 4.55 -41.6 5.15
rect m2 -55.8 16.2 -55.1 17.0
rect m2 -55.8 23.2 -55.1 24.0
rect m3 -55.77 -2.15 -55.43 23.6
foreach y {-2.15 4.85 16.6 23.6} { via via2 -55.6 $y }
rect m2 -56.6 -1.35 -41.6 -0.75
rect m2 -56.6 5.65 -41.6 6.25
rect m2 -56.6 14.65 -55.1 15.45
rect m2 -56.6 21.65 -55.1 22.45
rect m3 -56.57 -1.05 -56.23 22.05
foreach y {-1.05 5.95 15.05 22.05} { via via2 -56.4 $y }
rect m2 -57.4 0.85 -41.6 1.45
rect m2 -57.4 7.85 -41.6 8.45
rect m3 -57.37 -11.5 -57.03 8.15
foreach y {1.15 8.15} { via via2 -57.2 $y }

# out of the well on the left, to RXA, RXB and CRX: vpd, vpc and vpg
foreach y {0.05 7.05} {
    rect m2 -63.16 [expr {$y - 0.3}] -41.6 [expr {$y + 0.3}]
    via via2 -63.0 $y
}
foreach y {2.64 9.64} {
    via via1 -59.04 $y
    rect m2 -64.16 [expr {$y - 0.16}] -59.04 [expr {$y + 0.16}]
    via via2 -64.0 $y
}
foreach y {19.64 26.64} {
    rect m1 -59.2 [expr {$y - 0.115}] -54.795 [expr {$y + 0.115}]
    via via1 -59.04 $y
    rect m2 -65.16 [expr {$y - 0.16}] -59.04 [expr {$y + 0.16}]
    via via2 -65.0 $y
}
rect m2 -65.16 32.05 -25.96 32.65
via via2 -65.0 32.35

# right risers: vpd down to the array, VCAS to its port, vpf down to the array
rect m2 41.6 -0.25 58.96 0.35
rect m2 41.6 6.75 58.96 7.35
rect m3 58.63 -6.0 58.97 7.22
foreach y {0.05 7.05} { via via2 58.8 $y }
rect m2 25.96 33.15 56.36 33.75
rect m3 56.03 -25.8 56.37 33.62
via via2 56.2 33.45
rect m2 25.96 34.25 59.96 34.85
rect m3 59.63 -6.0 59.97 36.64
via via2 59.8 34.55
via via1 59.8 36.64
via via2 59.8 36.64

# passives
load lna_bias -silent
set mim [generate sky130_fd_pr__cap_mim_m3_1 w 26 l 26]
set rv [generate sky130_fd_pr__res_high_po_1p41 w 1.41 l 29 nx 2 guard 0]
set rn [generate sky130_fd_pr__res_high_po_1p41 w 1.41 l 12.7 guard 0]
set rxa [generate sky130_fd_pr__res_high_po_0p69 w 0.69 l 19 nx 4 guard 0]
set rxb [generate sky130_fd_pr__res_high_po_0p69 w 0.69 l 10 nx 2 guard 0]
set mnv [generate sky130_fd_pr__nfet_01v8 w 0.7 l 0.15 nf 1 guard 1 topc 1 botc 0]
load lna_bias -silent

place lna_bias_nmos 10.3 26.6
place lna_bias_pmos 108.5 101.5
place $rv 143 75
place $mnv 148 75.15
place $rn 160 75
place $mim 17 120
place $rxa 35 122
place $rxb 40 122

# CREP, CREPB, CREPC: turned so that the bottom plate's contact strip faces
# the array's ring; top plates come down from REP on metal4
foreach x {16 45.5 75} {
    place $mim $x 72 90
    rect m3 [expr {$x - 2}] 53.5 [expr {$x + 2}] 58.2
    via via2 $x 53.8
    rect m2 [expr {$x - 0.2}] 52.8 [expr {$x + 0.2}] 54.0
    via via1 $x 52.95
    rect m4 [expr {$x - 1}] 85.0 [expr {$x + 1}] 90.2
    via via3 $x 90
}
rect m3 0 89.7 75.2 90.3

# RV from vcs to VSS, MNV as a diode from VCAS
rect m1 141.4 89.6 144.6 91.4
rect m1 141.9 52.9 142.2 59.0
rect m1 148.105 75.2 148.335 75.735
rect m1 147.855 75.505 148.335 75.735
rect m1 147.63 59.35 147.93 74.8
rect m1 143.3 59.35 147.93 59.65
via mcon 148.3 74.17
rect m1 148.15 52.9 148.45 74.32

# risers out of the array and their branches to RN and MNV
rect m2 166.17 49.3 166.43 82.3
rect m2 166.67 49.96 166.93 67.65
rect m2 167.17 50.62 167.43 95.5
rect m2 168.17 51.94 168.43 95.5
rect m2 168.67 28.2 168.93 97.25
via via2 167.3 95.5
via via2 168.3 95.5
via via1 168.8 97.25
rect m1 159.4 82.15 170.0 82.45
via via1 166.3 82.3
rect m1 159.4 67.5 166.96 67.8
via via1 166.8 67.65
rect m1 148.0 75.55 170.0 75.85
via via1 164.7 75.7
via via2 164.7 75.7

# collectors left of the mirror's well: vpd, vpc and vpg
rect m3 45.33 101.38 45.67 136.69
rect m3 44.33 103.97 44.67 115.72
rect m3 43.33 110.8 43.67 134.02

# CRX: bottom plate (vpg) out to the right on metal3, top plate (vpd) over the top on metal4
rect m3 30.5 118.0 43.67 122.0
rect m4 14.0 132.6 16.0 137.0
rect m4 14.0 136.0 45.69 137.0
via via3 45.5 136.5

# RXA: four legs in series, vpg on the first and vpc on the last
rect m1 32.95 131.45 34.71 133.55
rect m1 34.12 110.45 35.88 112.55
rect m1 35.29 131.45 37.05 133.55
via via1 33.245 111.0
rect m2 33.085 110.84 43.67 111.16
via via2 43.5 111.0
via via1 36.755 112.0
rect m2 36.595 111.84 44.67 112.16
via via2 44.5 112.0

# RXB: two legs in series, vpc on the first and vpd on the second
rect m1 39.12 126.95 40.88 129.05
via via1 39.415 115.5
rect m2 39.255 115.34 44.67 115.66
via via2 44.5 115.5
via via1 40.585 116.5
rect m2 40.425 116.34 45.67 116.66
via via2 45.5 116.5

# trim bits down to the bottom edge
foreach x {3.3 2.8 2.3 1.8} top {24.34 23.68 23.02 22.36} {
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $top
}

# ports, each on metal of this cell
rect m1 80 0.105 90 0.395
rect m1 100 140.105 110 140.395
set index 1
foreach {name layer x y} {
    IREF m1 169.7 82.3
    B0 m2 3.3 0.3
    B1 m2 2.8 0.3
    B2 m2 2.3 0.3
    B3 m2 1.8 0.3
    REP m3 0.3 90
    VCAS m1 169.7 75.7
    VDD m1 105 140.25
    VSS m1 85 0.25
} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
    incr index
}

select top cell
gds write lna_bias
quit -noprompt
