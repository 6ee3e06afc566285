# lna_capbank: fifteen switched MIM units in one array, and the four code inverters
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

# MIM side and unit pitch
# The pitch is the side plus the 1.34 um that capm.11 wants from a MIM to its neighbour's bottom
# plate, which reaches 0.2 um past the MIM, rounded up to 4.45 um. The pull-up legs of
# neighbouring units are then 1.13 um apart, against 0.83 um within a unit.
set side 2.9
set pitch 4.45
set leg 32

# Rows must stay odd, so that the last leg ends on the right under the feed stub
set rows 3

# Column of the MIM, the switch and the first pull-up leg
set axis 0.415

# unit cell: MIM on top, switch under it, pull-up below
# The generator puts the legs 0.83 um apart, and each row is the leg plus 4.16 um of heads,
# with 0.52 um between rows.
set legs_top [expr {0.6 + $rows * ($leg + 4.16) + ($rows - 1) * 0.52}]
set switch [expr {$legs_top + 1.695}]

# The MIM's top edge stays 3.98 um above the switch, so the plate grows down over the switch and
# the cell keeps its height.
set mim [expr {$switch + 3.25 - $side / 2}]
load lna_capbank_unit -silent
device sky130_fd_pr__cap_mim_m3_1 $axis $mim 90 w $side l $side ccov 40
device sky130_fd_pr__nfet_01v8 $axis $switch 90 w 1.25 l 0.15 nf 2 guard 1 viadrn 0
device sky130_fd_pr__res_high_po_0p35 [expr {$axis + 1.66}] [expr {($legs_top + 0.6) / 2}] 0 \
    w 0.35 l $leg nx 5 m $rows guard 0 vias 0

# TOP strap on the MIM's top contact; it abuts in the array
rect m4 0 [expr {$mim + 0.29}] $pitch [expr {$mim + 1.17}]

# VSS rail on the switch's guard ring, sources tied to the ring at the sides
rect m1 0 [expr {$switch + 0.935}] $pitch [expr {$switch + 1.305}]
foreach dx {-0.7 0 0.7} { via mcon li m1 [expr {$axis + $dx}] [expr {$switch + 1.05}] }
rect li [expr {$axis + 0.645}] [expr {$switch + 0.395}] [expr {$axis + 1.325}] [expr {$switch + 0.565}]
rect li [expr {$axis - 1.325}] [expr {$switch - 0.565}] [expr {$axis - 0.645}] [expr {$switch - 0.395}]

# gate: the fingers' contacts sit left and right, joined over the top of the switch
set gate_line [expr {$axis + 1.66}]
rect m1 [expr {$axis - 1.015}] [expr {$switch + 0.56}] [expr {$axis + 1.015}] [expr {$switch + 0.79}]
rect m1 [expr {$axis - 1.015}] [expr {$switch + 0.095}] [expr {$axis - 0.785}] [expr {$switch + 0.79}]
rect m1 [expr {$axis + 0.785}] [expr {$switch - 0.76}] [expr {$axis + 1.015}] [expr {$switch + 0.79}]
via via1 m1 m2 [expr {$axis + 0.9}] [expr {$switch - 0.6}]
rect m2 [expr {$axis + 0.9}] [expr {$switch - 0.75}] [expr {$gate_line + 0.15}] [expr {$switch - 0.45}]
rect m2 [expr {$gate_line - 0.15}] 0 [expr {$gate_line + 0.15}] [expr {$switch - 0.45}]

# drain: straight up into the MIM's bottom plate, down to the first pull-up leg
# The plate's contact strip sits over the switch, so that the drain needs no run of its own.
via via1 m1 m2 $axis $switch
via via2 m2 m3 $axis $switch
via mcon li m1 $axis [expr {$legs_top - 1.2}]
rect m1 [expr {$axis - 0.16}] [expr {$legs_top - 1.36}] [expr {$axis + 0.16}] [expr {$legs_top - 1.04}]
rect m1 [expr {$axis - 0.115}] [expr {$legs_top - 1.315}] [expr {$axis + 0.115}] $switch

# pull-up legs in series on li, rows alternately left to right and back
for {set row 0} {$row < $rows} {incr row} {
    set top [expr {$legs_top - $row * ($leg + 4.68)}]
    set bottom [expr {$top - $leg - 4.16}]
    set shift [expr {$row % 2}]
    foreach k [list [expr {1 - $shift}] [expr {3 - $shift}]] {
        set x [expr {$axis + 0.83 * $k}]
        rect li [expr {$x - 0.175}] [expr {$top - 0.33}] [expr {$x + 1.005}] [expr {$top - 0.03}]
    }
    foreach k [list $shift [expr {2 + $shift}]] {
        set x [expr {$axis + 0.83 * $k}]
        rect li [expr {$x - 0.175}] [expr {$bottom + 0.03}] [expr {$x + 1.005}] [expr {$bottom + 0.33}]
    }
    if {$row < $rows - 1} {
        set x [expr {$axis + 0.83 * 4 * (1 - $shift)}]
        rect li [expr {$x - 0.175}] [expr {$bottom - 0.85}] [expr {$x + 0.175}] [expr {$bottom + 0.33}]
    }
}

# feed end of the pull-up, the last leg's foot
set feed_x [expr {$axis + 4 * 0.83}]
via mcon li m1 $feed_x 1.02
rect m1 [expr {$feed_x - 0.16}] 0.86 [expr {$feed_x + 0.16}] 1.76
via via1 m1 m2 $feed_x 1.6
rect m2 [expr {$feed_x - 0.15}] 0 [expr {$feed_x + 0.15}] 1.6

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

# top cell: bits in array order, each as bit, first unit, unit after its last, inverter's place
# An inverter's input sits under its bit's first gate line. The one-unit bit is narrower than
# an inverter, so its inverter moves left.
set groups {{0 0 1 0.45} {1 1 3 1.325} {2 3 7 1.325} {3 7 15 1.325}}
set units [lindex $groups end 2]
set width [expr {$pitch * $units}]

load lna_capbank -silent
box values 0 0 0 0
getcell lna_capbank_unit child 0 0 parent 0 0
box values 0um 0um ${pitch}um 1um
array $units 1
identify unit

foreach group $groups {
    lassign $group bit first last place
    set left [expr {$pitch * $first}]
    set end [expr {$pitch * ($last - 1)}]
    set input [expr {$left + $place + 0.75}]
    set output [expr {$left + $place + 1.65}]

    # code and feed tracks of the bit
    rect m1 [expr {min($input, $left + $gate_line) - 0.16}] -0.91 [expr {$end + $gate_line + 0.16}] -0.59
    rect m1 [expr {$output - 0.16}] -1.71 [expr {$end + $feed_x + 0.16}] -1.39
    box values [expr {$left + $gate_line}]um -0.75um [expr {$left + $gate_line}]um -0.75um
    label C$bit c m1

    # stubs from each unit down to the tracks
    for {set col $first} {$col < $last} {incr col} {
        set x [expr {$pitch * $col}]
        rect m2 [expr {$x + $gate_line - 0.15}] -0.75 [expr {$x + $gate_line + 0.15}] 0
        via via1 m1 m2 [expr {$x + $gate_line}] -0.75
        rect m2 [expr {$x + $feed_x - 0.15}] -1.55 [expr {$x + $feed_x + 0.15}] 0
        via via1 m1 m2 [expr {$x + $feed_x}] -1.55
    }

    # inverter under the bit's units
    box values 0 0 0 0
    getcell lna_capbank_inv child 0 0 parent [expr {$left + $place}]um -3.4um
    rect m2 [expr {$input - 0.15}] -2.89 [expr {$input + 0.15}] -0.75
    via via1 m1 m2 $input -0.75
    rect m2 [expr {$output - 0.15}] -3.4 [expr {$output + 0.15}] -1.55
    via via1 m1 m2 $output -1.55
}

# supply rails; VSS also runs up the left side to the switches' rail
rect m1 1.9 -2.5 $width -2.2
rect m1 -1.6 -4.6 $width -4.25
rect m1 -1.6 -4.6 -1.2 [expr {$switch + 1.305}]
rect m1 -1.6 [expr {$switch + 0.935}] 0 [expr {$switch + 1.305}]

# ports, all on metal of this cell
rect m4 0 [expr {$mim + 0.29}] 1.0 [expr {$mim + 1.17}]
box values 0.5um [expr {$mim + 0.73}]um 0.5um [expr {$mim + 0.73}]um
label TOP c m4
box values 3.0um -2.35um 3.0um -2.35um
label VDD c m1
box values -1.4um 20um -1.4um 20um
label VSS c m1
set index 1
foreach name {TOP C0 C1 C2 C3 VDD VSS} {
    findlabel $name
    port make $index
    incr index
}

select top cell
gds write lna_capbank
quit -noprompt
