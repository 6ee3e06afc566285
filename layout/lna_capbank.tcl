# lna_capbank: seven switched MIM units in one array, and the three code inverters
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via is painted at the size Magic needs for one cut, on pads of both metals
proc via {cut lower upper x y} {
    lassign [dict get {via1 {0.13 0.16} via2 {0.14 0.185} mcon {0.085 0.115}} $cut] half pad
    if {$cut ne "mcon"} {
        rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A kit device from its generator, with the generator's origin put at x y
proc device {generator x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator new {*}$args
    select cell new
    set def [instance list celldef new]
    delete
    getcell $def $orient child 0 0 parent ${x}um ${y}um
}

# The pitch keeps each MIM 1.34 um from the next unit's met3 plate (capm.11)
set pitch 5.3

# unit cell: MIM on top, switch under it, pull-up below
load lna_capbank_unit -silent
device sky130_fd_pr__cap_mim_m3_1 [expr {$pitch / 2}] 69.43 90 w 3.7 l 3.7 ccov 40
device sky130_fd_pr__nfet_01v8 1.5 64.1 0 w 2.5 l 0.15 nf 2 guard 1 viadrn 0
device sky130_fd_pr__res_high_po_0p35 3.16 31.0 0 w 0.35 l 26 nx 5 m 2 guard 0 vias 0

# TOP strap on the MIM's top contact; it abuts in the array
rect m4 0 69.735 $pitch 70.585

# VSS rail on the switch's guard ring, sources tied to the ring
rect m1 0 65.95 $pitch 66.32
foreach x {0.8 1.5 2.2} { via mcon li m1 $x 66.135 }
rect li 0.535 63.9 0.935 64.3
rect li 2.065 63.9 2.465 64.3

# gate: the two fingers' contacts sit top and bottom, joined outside the guard ring
rect m1 1.595 65.51 2.96 65.74
rect m1 2.8 61.85 2.96 65.74
rect m1 1.115 62.46 2.96 62.69
via via1 m1 m2 2.88 62.0
rect m2 2.72 61.85 4.5 62.15
rect m2 4.2 0 4.5 62.15

# drain: up to the MIM's bottom plate, down to the first pull-up leg.
# The switch sits clear of the plate, whose coupling to VSS and C0 would load the drain.
via via1 m1 m2 1.5 65.0
rect m2 1.34 65.0 1.56 67.45
via via2 m2 m3 1.5 67.45
via via1 m1 m2 1.5 63.2
rect m2 1.44 60.6 1.66 63.2
via via1 m1 m2 1.5 60.6
rect m1 1.34 60.44 1.66 61.26
via mcon li m1 1.5 61.1

# pull-up legs in series on li: upper row left to right, lower row back
rect li 2.155 61.09 3.335 61.39
rect li 3.815 61.09 4.995 61.39
rect li 1.325 31.29 2.505 31.59
rect li 2.985 31.29 4.165 31.59
rect li 4.645 30.41 4.995 31.59
rect li 2.985 30.41 4.165 30.71
rect li 1.325 30.41 2.505 30.71
rect li 3.815 0.61 4.995 0.91
rect li 2.155 0.61 3.335 0.91

# feed end of the pull-up
via mcon li m1 1.5 1.0
rect m1 1.34 0.84 1.66 1.76
via via1 m1 m2 1.5 1.6
rect m2 1.35 0 1.65 1.6

# code inverter: nfet on the left, pfet on the right
load lna_capbank_inv -silent
device sky130_fd_pr__nfet_01v8 0 0 0 w 0.42 l 0.15 nf 1 guard 1
device sky130_fd_pr__pfet_01v8 2.4 0 0 w 0.42 l 0.15 nf 1 guard 1
rect m1 -0.145 0.415 2.545 0.6
via via1 m1 m2 0.75 0.51
rect m1 0.105 -0.1 2.295 0.1
via via1 m1 m2 1.65 0
rect li -0.705 -0.1 -0.305 0.1
rect li 2.705 -0.1 3.105 0.1

# the unused lower gate contacts, widened to the least metal1 area
rect m1 -0.245 -0.6 0.245 -0.37
rect m1 2.155 -0.645 2.645 -0.415
foreach x {-0.4 0 0.4} { via mcon li m1 $x -0.995 }
foreach x {2.0 2.4 2.8} { via mcon li m1 $x 1.04 }

# top cell: bits in array order, each as bit, first unit, unit after its last
set groups {{0 0 1} {1 1 3} {2 3 7}}
set units [lindex $groups end end]
set width [expr {$pitch * $units}]

load lna_capbank -silent
box values 0 0 0 0
getcell lna_capbank_unit child 0 0 parent 0 0
box values 0um 0um ${pitch}um 70um
array $units 1
identify unit

foreach group $groups {
    lassign $group bit first last
    set left [expr {$pitch * $first}]
    set end [expr {$pitch * ($last - 1)}]

    # code and feed tracks of the bit
    rect m1 [expr {$left + 2.1}] -0.91 [expr {$end + 4.65}] -0.59
    rect m1 [expr {$left + 1.25}] -1.71 [expr {max($end + 1.75, $left + 3.5)}] -1.39
    box values [expr {$left + 3.3}]um -0.75um [expr {$left + 3.3}]um -0.75um
    label C$bit c m1

    # stubs from each unit down to the tracks
    for {set col $first} {$col < $last} {incr col} {
        set x [expr {$pitch * $col}]
        rect m2 [expr {$x + 4.2}] -0.75 [expr {$x + 4.5}] 0
        via via1 m1 m2 [expr {$x + 4.35}] -0.75
        rect m2 [expr {$x + 1.35}] -1.55 [expr {$x + 1.65}] 0
        via via1 m1 m2 [expr {$x + 1.5}] -1.55
    }

    # inverter under the bit's first unit
    box values 0 0 0 0
    getcell lna_capbank_inv child 0 0 parent [expr {$left + 1.6}]um -3.4um
    rect m2 [expr {$left + 2.2}] -2.89 [expr {$left + 2.5}] -0.75
    via via1 m1 m2 [expr {$left + 2.35}] -0.75
    rect m2 [expr {$left + 3.1}] -3.4 [expr {$left + 3.4}] -1.55
    via via1 m1 m2 [expr {$left + 3.25}] -1.55
}

# supply rails; VSS also runs up the left side to the switches' rail
rect m1 0.5 -2.5 $width -2.2
rect m1 -0.9 -4.6 $width -4.25
rect m1 -0.9 -4.6 -0.5 66.32
rect m1 -0.9 65.95 0 66.32

# ports, all on metal of this cell
rect m4 0 69.735 1.0 70.585
box values 0.5um 70.16um 0.5um 70.16um
label TOP c m4
box values 1.0um -2.35um 1.0um -2.35um
label VDD c m1
box values -0.7um 20um -0.7um 20um
label VSS c m1
set index 1
foreach name {TOP C0 C1 C2 VDD VSS} {
    findlabel $name
    port make $index
    incr index
}

select top cell
gds write lna_capbank
quit -noprompt
