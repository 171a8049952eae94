# Kash load bank, drawn with the kit's Magic device generators

set output build/layout/load_bank.gds

source layout/draw.tcl

set length 101.71
set pitch 2.5
set strap 53.5
set switch_y 55.5
set ring_x 8.5
set ring_bottom -56.0
set ring_top 58.0

load load_bank -quiet

proc column_x {column} {
    global pitch
    expr {($column - 2.5) * $pitch}
}

# One segment, bottom head to top head. The heads are wired from their
# midpoints, l/2 + 1 um from the centre, so a segment of another length
# still reaches the straps.
proc segment {x length} {
    global strap
    place [device res_xhigh_po_0p35 l $length guard 0] $x 0
    set head [expr {$length / 2 + 1}]
    rect m1 [expr {$x - 0.125}] $head [expr {$x + 0.125}] [expr {$strap + 0.3}]
    rect m1 [expr {$x - 0.125}] [expr {-$strap - 0.3}] [expr {$x + 0.125}] [expr {-$head}]
}

# Row of six in one orientation, current upward in every segment:
# a dummy, xseg1 to xseg4, a dummy
for {set column 0} {$column < 6} {incr column} {
    segment [column_x $column] $length
}

# Each segment's top returns down the gap on its right to the next one's
# bottom, so the string reads tap_075, tap_150 and tap_225 at the tops.
for {set column 1} {$column < 4} {incr column} {
    set x [column_x $column]
    set gap [expr {$x + $pitch / 2}]
    rect m1 [expr {$x - 0.125}] $strap [expr {$gap + 0.15}] [expr {$strap + 0.3}]
    rect m1 [expr {$gap - 0.15}] [expr {-$strap - 0.3}] [expr {$gap + 0.15}] [expr {$strap + 0.3}]
    rect m1 [expr {$gap - 0.15}] [expr {-$strap - 0.3}] [expr {$x + $pitch + 0.125}] [expr {-$strap}]
}

# Tap switches, turned so that the drain faces its tap below and the source
# the ring above, each over the top of its own segment
set switch [device nfet_01v8 w 1 l 0.5 guard 0]
foreach column {1 2 4} select {sel_075 sel_150 sel_300} {
    set x [column_x $column]
    place $switch $x $switch_y 90
    rect m1 [expr {$x - 0.125}] $strap [expr {$x + 0.125}] [expr {$switch_y - 0.28}]
    rect m1 [expr {$x - 0.125}] [expr {$switch_y + 0.28}] [expr {$x + 0.125}] $ring_top

    # gate out through the ring on metal2
    rect m1 [expr {$x + 0.66}] [expr {$switch_y - 0.23}] [expr {$x + 1.2}] [expr {$switch_y + 0.23}]
    rect via1 [expr {$x + 0.85}] [expr {$switch_y - 0.13}] [expr {$x + 1.11}] [expr {$switch_y + 0.13}]
    rect m2 [expr {$x + 0.78}] [expr {$switch_y - 0.2}] [expr {$x + 1.18}] [expr {$ring_top + 1.5}]
    pin $select m2 [expr {$x + 0.98}] [expr {$ring_top + 1.2}]
}

# Taps named in the top cell, so that a bench can check them on any layout
foreach column {1 2 3 4} tap {tap_075 tap_150 tap_225 tap_300} {
    set x [column_x $column]
    set y [expr {$strap + 0.15}]
    box ${x}um ${y}um ${x}um ${y}um
    label $tap c m1
}

# Dummies with both heads on the ring
foreach column {0 5} {
    set x [column_x $column]
    rect m1 [expr {$x - 0.125}] $strap [expr {$x + 0.125}] $ring_top
    rect m1 [expr {$x - 0.125}] $ring_bottom [expr {$x + 0.125}] [expr {-$strap}]
}

# vout at the bottom of xseg1, out through the ring on metal2
set x [column_x 1]
rect m1 [expr {$x - 0.2}] [expr {-$strap - 1.3}] [expr {$x + 0.2}] [expr {-$strap}]
rect via1 [expr {$x - 0.13}] [expr {-$strap - 1.2}] [expr {$x + 0.13}] [expr {-$strap - 0.94}]
rect m2 [expr {$x - 0.2}] [expr {$ring_bottom - 1.5}] [expr {$x + 0.2}] [expr {-$strap - 0.9}]
pin vout m2 $x [expr {$ring_bottom - 1.2}]

# Substrate ring on vss
substrate_ring -$ring_x $ring_bottom $ring_x $ring_top
pin vss m1 0 $ring_bottom

write_layout $output
