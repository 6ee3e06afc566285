# numtune_macro: the three leaf cells, the top-level passives and the routes between them
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via region on pads of both metals, which Magic fills with cuts
proc via {cut x1 y1 x2 y2} {
    lassign [dict get {via1 {m1 0.1 m2 0.1} via2 {m2 0.1 m3 0.1} via3 {m3 0.1 m4 0.1} via4 {m4 0.1 m5 0.2}} $cut] \
        lower low upper up
    rect $lower [expr {$x1 - $low}] [expr {$y1 - $low}] [expr {$x2 + $low}] [expr {$y2 + $low}]
    rect $upper [expr {$x1 - $up}] [expr {$y1 - $up}] [expr {$x2 + $up}] [expr {$y2 + $up}]
    rect $cut $x1 $y1 $x2 $y2
}

# Vias stacked on one region, from metal LOW up to metal HIGH
proc stack {low high x1 y1 x2 y2} {
    for {set m $low} {$m < $high} {incr m} {
        via via$m $x1 $y1 $x2 $y2
    }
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

# A generated device has its origin at its centre, so it is placed by its centre, and a leaf cell by
# its own origin
proc place {def x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Leaf cells from make layout
foreach cell {lna_core lna_bias lna_capbank} {
    gds read $cell.gds
}

load numtune_macro -silent
set mim27 [generate sky130_fd_pr__cap_mim_m3_1 w 27 l 27]
set mim17 [generate sky130_fd_pr__cap_mim_m3_1 w 17 l 17]
set mim30 [generate sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set rq [generate sky130_fd_pr__res_high_po_2p85 w 2.85 l 3 guard 0]
set rfeed [generate sky130_fd_pr__res_generic_po w 4 l 2.4 guard 0]
set rsup [generate sky130_fd_pr__res_generic_po w 4 l 0.7 lmin 0.7 guard 0]
set rb [generate sky130_fd_pr__res_high_po_0p69 w 0.69 l 32.25 nx 4 guard 0]
set esd_vss [generate sky130_fd_pr__diode_pw2nd_05v5 w 3.74 l 3.74]
set esd_vdd [generate sky130_fd_pr__diode_pd2nw_05v5 w 3.74 l 3.74]
load numtune_macro -silent

# The core is turned over, so that its source strip faces the top edge, where SRC is
place lna_core 75 178 v
place lna_capbank 3.03 60.2
place lna_bias 73.5 15

# Cdc, two units with their bottom plates abutted and toward RFIN
place $mim27 53.57 191.2 h
place $mim27 24.71 191.2 h

# G: Cdc's top plates on metal 5 into the core's gate pad
rect m5 12.2 178.2 73 182
via via4 12.6 178.6 38.3 181.6
via via4 41.4 178.6 67.2 181.6

# G: the bank's TOP strap up to the gate pad
rect m4 69.5 174.1 71.43 175.0
rect m4 69.5 174.1 70.5 176.5

# RB, four legs in series with both ends at the top, between the bank and the bias block
# RB sits under the core's corner, because the bank reaches past its old place.
place $rb 72.89 145.195
rect m1 70.84 127.02 72.6 129.125
rect m1 72.01 161.265 73.77 163.37
rect m1 73.18 127.02 74.94 129.125

# RB's gate end, up beside the core onto the TOP strap
rect m1 70.84 161.265 71.43 163.37
rect m1 70.99 161.265 71.29 175.0
stack 1 4 70.94 174.3 71.34 174.8

# REP from the bias block, up between the bank and RB to the core's REP strap
rect m3 70.2 104.7 74.0 105.3
rect m3 70.2 104.7 70.8 172.6
via via3 70.25 172.05 70.75 172.55
rect m4 70.1 172.0 71.8 172.6

# RB's REP end, across to that line on metal 3
stack 1 3 74.45 162.55 74.85 162.95
rect m3 70.2 162.45 74.95 163.05

# RFIN
rect m4 0 185 10.78 195
rect m5 0 185 4 195
via via4 0.4 185.4 3.6 194.6

# ESD diodes at RFIN, the one to VSS above the pin and the one to VDD below it in its own well,
# each with its centre stacked up to metal 4 and joined to the pin there
place $esd_vss 4 200
place $esd_vdd 4 180.8
stack 1 4 2.6 198.6 5.4 201.4
stack 1 4 2.6 179.4 5.4 182.2
rect m4 2.5 179.3 5.5 201.5

# The well's tap ring is only 0.17 um wide, so a wider strip of local interconnect takes the
# contacts that bring VDD out on metal 3, down the left edge to the bottom strap
rect li 1.45 179.2 1.79 182.4
rect mcon 1.50 179.3 1.67 182.3
stack 1 3 1.40 179.4 1.70 182.2
rect m3 0.2 177.5 1.80 182.3
rect m3 0.2 8 2.6 170.4

# Past the bank's top MIM the line narrows to keep its spacing to the plates
rect m3 0.2 170.0 0.6 177.9
via via3 0.3 8.4 2.5 10.6

# S: a wide metal 5 strap to the top edge
rect m5 85 175.6 101 205.5

# VSS beside SRC, from the core's ring
stack 1 4 108.35 189.0 108.85 189.9
via via4 108.0 188.9 109.2 190.1
rect m5 104 188.5 112 205.5

# D: out of the core to Co, Rq and the DRN strap
rect m5 105 167.1 156.5 169.1
rect m5 148.5 167.1 153.0 176.5
rect m5 148.5 176.5 166.0 194.0
rect m5 153 194.0 161 205.5
place $mim17 157.93 185.2
via via4 149.3 177.3 165.1 193.1
place $rq 154.325 165.88
stack 1 5 153.2 167.5 155.4 169.2

# RFOUT from Co's bottom plate along the top
rect m4 166.86 193.8 167.34 198.5
rect m4 166.86 194.5 381 198.5
rect m5 377 194.5 381 198.5
via via4 377.4 194.9 380.6 198.1

# VDDRF: Rq, Rfeed and Crf
place $rfeed 159.5 163.85
rect m2 153.5 163.0 172.0 164.0
via via1 153.5 163.05 155.2 163.95
rect m2 158.0 163.0 161.0 167.0
via via1 158.0 165.3 161.0 166.9
stack 2 5 168.6 162.6 171.4 164.4
rect m5 168 161 307.44 191.4
rect m5 170 191.4 178 205.5
for {set k 0} {$k < 4} {incr k} {
    set x [expr {180 + 31.86 * $k}]
    place $mim30 [expr {$x + 15.93}] 176.2
    via via4 [expr {$x + 0.8}] 161.8 [expr {$x + 29.6}] 190.6
}

# VSS under the core and Crf, with the core's ring tied down
# The line keeps 1.34 um from the core's MIM (capm.11), so it runs below the middle of the channel.
rect m3 180 159.4 307.44 161
rect m3 99.7 159.4 250.5 160.2
rect m3 99.7 159.4 100.3 165.0
stack 1 3 99.8 164.5 100.2 164.9

# VCAS from the bias block's right edge to the core's strap
rect m1 243.4 90.55 245.9 90.85
stack 1 3 245.3 90.5 245.7 90.9
rect m3 245.3 90.5 245.7 158.6
via via2 245.3 158.1 245.7 158.5
rect m2 110.7 158.0 245.8 158.6
rect m2 110.7 158.0 111.3 166.7
stack 2 4 110.8 166.1 111.2 166.6

# IREF down to the bottom edge
rect m1 243.4 97.15 244.7 97.45
via via1 244.15 97.17 244.45 97.43
rect m2 244.1 0 244.5 97.6

# VSS spine from the bottom strap up to the channel under the core
rect m5 246.5 0 250.5 152
rect m4 246.5 147.6 250.5 152.0
via via4 246.9 148.0 250.1 151.6
via via3 247.3 148.0 249.7 151.6
rect m3 247 147.6 250 160.2

# VDD along the channel to the bias block and Rfeed
rect m4 157 156.2 257 157.6
rect m1 176.5 155.1 180.5 157.5
stack 1 4 177.0 156.4 180.0 157.4
rect m1 159.0 156.3 160.2 160.6
stack 1 4 159.1 156.4 160.1 157.4
rect m5 253 140 257 157.6
rect m4 253 155.0 257 157.6
via via4 253.4 155.4 256.6 157.2

# Supply decoupling: 14 units on a 4 by 4 grid, bottom plates joined on metal 3
# Rsup takes the last place of the first row, and the last place of the top row stays empty.
rect m3 253 16 380.44 140
for {set slot 0} {$slot < 16} {incr slot} {
    if {$slot in {3 15}} continue
    set x [expr {253 + 31.86 * ($slot % 4)}]
    set y [expr {16 + 31.2 * ($slot / 4)}]
    place $mim30 [expr {$x + 15.93}] [expr {$y + 15.2}]
    via via4 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 29.6}] [expr {$y + 29.6}]
}
place $rsup 362 26.5
stack 1 3 360.3 27.1 363.7 28.8
rect m1 360.5 3 363.5 24.1
stack 1 5 360.6 1.8 363.4 4.8
rect m5 253 8 381 140
via via4 253.4 8.4 380.6 11.6

# Bottom straps: VSS on metal 5, VDD on metal 4
rect m5 0 0 381 6
rect m4 0 7 381 12

# Bank supplies
via via1 44.7 55.645 45.3 55.905
rect m2 44.7 2.5 45.3 56.0
stack 2 5 44.4 1.8 45.6 3.8
via via1 49.7 57.72 50.3 57.98
rect m2 49.7 9.0 50.3 58.08
stack 2 4 49.7 9.2 50.3 9.8

# Bias block VSS
rect m1 155 1.5 162 15.4
stack 1 5 155.5 1.8 161.5 4.8

# Cap codes: from each inverter's input down to the bottom edge on metal 3
# Each line steps over at 30 um to its pin, which stays where it was before the bank's pitch grew.
foreach {input pin} {1.2 1.2 6.525 6.225 15.425 14.525 33.225 31.125} {
    set x [expr {3.03 + $input}]
    set edge [expr {3.03 + $pin}]
    via via2 [expr {$x - 0.15}] 58.2 [expr {$x + 0.15}] 58.6
    rect m3 [expr {$x - 0.2}] 29.8 [expr {$x + 0.2}] 58.7
    rect m3 [expr {min($x, $edge) - 0.2}] 29.8 [expr {max($x, $edge) + 0.2}] 30.2
    rect m3 [expr {$edge - 0.2}] 0 [expr {$edge + 0.2}] 30.2
}

# Bias codes straight down
foreach x {3.3 2.8 2.3 1.8} {
    set x [expr {73.5 + $x}]
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 15.3
}

# Ports, in the schematic's order
set index 1
foreach {name class use layer x1 y1 x2 y2} {
    RFIN input analog m5 0 185 4 195
    RFOUT output analog m5 377 194.5 381 198.5
    SRC inout analog m5 85 204.5 101 205.5
    DRN inout analog m5 153 204.5 161 205.5
    VDDRF inout analog m5 170 204.5 178 205.5
    VDD inout power m5 377 8 381 140
    VSS inout ground m5 0 0 381 6
    IREF input analog m2 244.1 0 244.5 1
    B0 input signal m2 76.67 0 76.93 1
    B1 input signal m2 76.17 0 76.43 1
    B2 input signal m2 75.67 0 75.93 1
    B3 input signal m2 75.17 0 75.43 1
    C0 input signal m3 4.03 0 4.43 1
    C1 input signal m3 9.055 0 9.455 1
    C2 input signal m3 17.355 0 17.755 1
    C3 input signal m3 33.955 0 34.355 1
} {
    label_port $name $layer $x1 $y1 $x2 $y2
    port make $index
    port class $class
    port use $use
    incr index
}

# The second VSS strap, beside SRC for the degeneration coil
label_port VSS m5 104 204.5 112 205.5
port make 7
port class inout
port use ground

# Magic leaves the core's metal 1 resistor out of the LEF's obstructions, so the LEF hides the
# whole area but the pins
select top cell
gds write numtune_macro
lef write numtune_macro -hide
quit -noprompt
