# Kash rectifier core, drawn with the kit's Magic device generators

set output build/layout/rectifier_core.gds

source layout/draw.tcl

# Devices, w per finger
set nfet [device nfet_01v8_lvt w 10 l 2 nf 6]
set pfet [device pfet_01v8_lvt w 5 l 0.35 nf 2]
set mim [device cap_mim_m3_1 w 30 l 30]

# One cell, p input on the left and n on the right, mirror-symmetric about x = 0.
# Its inputs enter at the bottom on metal4, lo leaves at the bottom and hi at
# the top, both on metal2 along the axis.
load rectifier_cell -quiet
set strip_pitch 2.29
set nmos_x 8.0
set pmos_x 4.5
set pmos_y 17.0

foreach side {-1 1} {
    set x [expr {$side * $nmos_x}]
    place $nfet $x 0

    # sources (outer and every second strip) on lo, drains on the input
    for {set k 0} {$k <= 6} {incr k} {
        set sx [expr {$x + $side * (-6.87 + $k * $strip_pitch)}]
        if {$k % 2 == 0} {
            rect via1 [expr {$sx - 0.13}] -3.0 [expr {$sx + 0.13}] -2.5
        } else {
            rect via1 [expr {$sx - 0.13}] 2.5 [expr {$sx + 0.13}] 3.0
        }
    }
    rect m2 [expr {min($x - 4.78, $x + 4.78)}] 2.5 [expr {max($x - 4.78, $x + 4.78)}] 3.0
    rect via2 [expr {$x - 0.5}] 2.5 [expr {$x + 0.5}] 3.0

    # p-well ring to the outer source strips
    foreach edge {-7.44 7.44} strip {-6.87 6.87} {
        set rx [expr {$x + $edge}]
        set sx [expr {$x + $strip}]
        rect m1 [expr {min($rx, $sx) - 0.15}] -0.5 [expr {max($rx, $sx) + 0.15}] 0.5
        rect mcon [expr {$rx - 0.085}] -0.4 [expr {$rx + 0.085}] 0.4
    }

    # gate strap along the top contacts
    rect m1 [expr {$x - 6.705}] 5.16 [expr {$x + 6.705}] 5.39

    # input rail
    set rail $x
    rect m3 [expr {$rail - 0.5}] -12 [expr {$rail + 0.5}] [expr {$pmos_y + 6.2}]
    rect via3 [expr {$rail - 0.5}] -12 [expr {$rail + 0.5}] -11
    rect m4 [expr {$rail - 0.5}] -12 [expr {$rail + 0.5}] -11

    # PMOS on this side, source strips to the rail, well tied to its gate
    set px [expr {$side * $pmos_x}]
    place $pfet $px $pmos_y
    foreach strip {-0.64 0.64} {
        set sx [expr {$px + $strip}]
        rect via1 [expr {$sx - 0.13}] [expr {$pmos_y - 1.75}] [expr {$sx + 0.13}] [expr {$pmos_y - 1.25}]
    }
    rect m2 [expr {min($rail, $px) - 0.9}] [expr {$pmos_y - 1.75}] [expr {max($rail, $px) + 0.9}] [expr {$pmos_y - 1.25}]
    rect via2 [expr {$rail - 0.5}] [expr {$pmos_y - 1.75}] [expr {$rail + 0.5}] [expr {$pmos_y - 1.25}]
    rect via1 [expr {$px - 0.13}] [expr {$pmos_y + 0.75}] [expr {$px + 0.13}] [expr {$pmos_y + 1.25}]
    rect m1 [expr {$px - 0.475}] [expr {$pmos_y + 2.705}] [expr {$px + 0.475}] [expr {$pmos_y + 4.1}]
    rect m1 [expr {$px - 0.475}] [expr {$pmos_y - 2.935}] [expr {$px + 0.475}] [expr {$pmos_y - 2.705}]
    rect li [expr {$px - 0.475}] [expr {$pmos_y + 3.2}] [expr {$px + 0.475}] [expr {$pmos_y + 3.46}]
    rect mcon [expr {$px - 0.3}] [expr {$pmos_y + 3.245}] [expr {$px + 0.3}] [expr {$pmos_y + 3.415}]
}

# Cross-coupled gates. Each input crosses on metal3 to the gates of the far
# side; the two crossings have equal lengths and sit 1.2 um apart.
foreach side {-1 1} near {7.0 8.2} far {4.4 5.6} {
    set rail [expr {-$side * $nmos_x}]
    set gx [expr {$side * 3.0}]
    rect m1 [expr {$gx - 0.5}] 5.16 [expr {$gx + 0.5}] 6.5
    rect via1 [expr {$gx - 0.5}] 6.0 [expr {$gx + 0.5}] 6.5
    rect m2 [expr {$gx - 0.5}] 6.0 [expr {$gx + 0.5}] [expr {$near + 0.6}]
    rect via2 [expr {$gx - 0.5}] $near [expr {$gx + 0.5}] [expr {$near + 0.6}]
    rect m3 [expr {min($rail, $gx) - 0.5}] $near [expr {max($rail, $gx) + 0.5}] [expr {$near + 0.6}]

    set px [expr {$side * $pmos_x}]
    set y [expr {$pmos_y + $far}]
    rect via1 [expr {$px - 0.3}] [expr {$pmos_y + 3.5}] [expr {$px + 0.3}] [expr {$pmos_y + 4.1}]
    rect m2 [expr {$px - 0.5}] [expr {$pmos_y + 3.5}] [expr {$px + 0.5}] [expr {$y + 0.6}]
    rect via2 [expr {$px - 0.5}] $y [expr {$px + 0.5}] [expr {$y + 0.6}]
    rect m3 [expr {min($rail, $px) - 0.5}] $y [expr {max($rail, $px) + 0.5}] [expr {$y + 0.6}]
}

# Source strap (lo) across both NMOS, out along the axis
rect m2 -15.07 -3.0 15.07 -2.5
rect m2 -0.3 -12 0.3 -2.5

# Drain strap (hi) across both PMOS, down to the deep n-well ring and out the top
rect m2 -4.8 [expr {$pmos_y + 0.75}] 4.8 [expr {$pmos_y + 1.25}]
rect m2 -0.3 7.9 0.3 24
rect li -0.3 7.9 0.3 8.4
rect mcon -0.2 7.95 0.2 8.25
rect m1 -0.3 7.9 0.3 8.65
rect via1 -0.3 8.3 0.3 8.65

# Deep n-well under the NMOS pair, ringed by n-well and tapped to hi
box -17.75um -8.1um 17.75um 8.1um
sky130::deep_nwell_draw

# Top level
load rectifier_core -quiet

# Capacitor arrays. Columns 0 to 4 run from the left edge to the centre and
# the right half mirrors the left. Rows 0 and 1 couple cell 1, rows 3 and 4
# cell 2; row 2 holds one more unit of each and three reservoir units.
# The generator brings each bottom plate up to metal4 in a strip along one
# side, so the reservoir units are turned 90 degrees to let their top plates
# join along the row.
set pitch 32.4
set middle [expr {2 * $pitch}]
set ring_x 20.5

proc column_x {column side} {
    global pitch
    expr {$side * (38.0 + (4 - $column) * $pitch)}
}

proc mirror {y} {
    global middle
    expr {2 * $middle - $y}
}

foreach side {-1 1} orient {0 h} mid_orient {90 90h} {
    for {set column 0} {$column < 5} {incr column} {
        set x [column_x $column $side]
        foreach row {0 1 3 4} {place $mim $x [expr {$row * $pitch}] $orient}
        if {$column < 2} {
            place $mim $x $middle $orient
        } else {
            place $mim $x $middle $mid_orient
        }

        # top plates of each column, on metal4 to the bus of its cell
        set lower [expr {$column == 0 ? $middle : $pitch}]
        set upper [expr {$column == 1 ? $middle : 3 * $pitch}]
        rect m4 [expr {$x - 4}] -22 [expr {$x + 4}] $lower
        rect m4 [expr {$x - 4}] $upper [expr {$x + 4}] [mirror -22]
    }

    # bottom plates on the link, metal3
    set outer [column_x 0 $side]
    set edge [expr {$outer + $side * 15.93}]
    set inner [expr {[column_x 4 $side] - $side * 15.93}]
    set split [expr {[column_x 1 $side] - $side * 15.93}]
    set bottom -15.2
    set top [expr {4 * $pitch + 15.2}]
    rect m3 [expr {min($edge, $inner)}] $bottom [expr {max($edge, $inner)}] [expr {$pitch + 15.2}]
    rect m3 [expr {min($edge, $inner)}] [expr {3 * $pitch - 15.2}] [expr {max($edge, $inner)}] $top
    rect m3 [expr {min($edge, $split)}] $bottom [expr {max($edge, $split)}] $top

    # reservoir: bottom plates to the substrate ring, top plates to vmid
    set reservoir [expr {[column_x 2 $side] + $side * 15.2}]
    set ring [expr {$side * $ring_x}]
    set reach [expr {$ring - $side * 0.5}]
    rect m3 [expr {min($reservoir, $reach)}] [expr {$middle - 15.93}] [expr {max($reservoir, $reach)}] [expr {$middle + 15.93}]
    rect m4 [expr {min([column_x 2 $side], 0)}] [expr {$middle - 3}] [expr {max([column_x 2 $side], 0)}] [expr {$middle + 3}]
    rect m2 [expr {$ring - 0.3}] [expr {$middle - 6}] [expr {$ring + 0.3}] [expr {$middle + 6}]
    rect via1 [expr {$ring - 0.3}] [expr {$middle - 6}] [expr {$ring + 0.3}] [expr {$middle - 0.5}]
    rect via2 [expr {$ring - 0.3}] [expr {$middle + 0.5}] [expr {$ring + 0.3}] [expr {$middle + 6}]

    # cell inputs, equal buses to both cells
    set rail [expr {$side * $nmos_x}]
    rect m4 [expr {min($outer, $rail) - 4}] -22 [expr {max($outer, $rail) + 4}] -18
    rect m4 [expr {min($outer, $rail) - 4}] [mirror -18] [expr {max($outer, $rail) + 4}] [mirror -22]
    rect m4 [expr {$rail - 0.5}] -22 [expr {$rail + 0.5}] -14
    rect m4 [expr {$rail - 0.5}] [mirror -14] [expr {$rail + 0.5}] [mirror -22]
}

# Cells, the upper one mirrored about the middle row
place rectifier_cell 0 -3
place rectifier_cell 0 [mirror -3] v

# Substrate ring on vss around both cells
set ring_top [mirror -19]
substrate_ring -$ring_x -19 $ring_x $ring_top

# cell 1 lo on vss
rect m2 -0.3 -19.5 0.3 -15
rect via1 -0.3 -19.3 0.3 -18.7

# vmid: cell 1 hi, cell 2 lo and the reservoir
set cell2_lo [mirror -15]
rect m2 -0.3 21 0.3 [expr {$middle - 4}]
rect via2 -0.3 [expr {$middle - 7.5}] 0.3 [expr {$middle - 6.5}]
rect m3 -0.5 [expr {$middle - 7.5}] 0.5 [expr {$middle - 4}]
rect via3 -0.5 [expr {$middle - 5}] 0.5 [expr {$middle - 4}]
rect m4 -0.5 [expr {$middle - 6}] 0.5 $cell2_lo
rect m2 -0.3 [expr {$cell2_lo - 1}] 0.3 $cell2_lo
rect via2 -0.3 [expr {$cell2_lo - 0.6}] 0.3 $cell2_lo
rect m3 -0.5 [expr {$cell2_lo - 2}] 0.5 $cell2_lo
rect via3 -0.5 [expr {$cell2_lo - 2}] 0.5 [expr {$cell2_lo - 1.4}]

# vout: cell 2 hi
rect m2 -0.3 [expr {$middle + 19}] 0.3 [mirror 21]
rect m2 -0.3 [expr {$middle + 19}] 14 [expr {$middle + 20}]

# Ports
pin rf_p m3 [expr {[column_x 0 -1] - 10}] [expr {3 * $pitch}]
pin rf_n m3 [expr {[column_x 0 1] + 10}] [expr {3 * $pitch}]
pin vmid m4 0 [expr {$middle + 24}]
pin vout m2 13 [expr {$middle + 19.5}]
pin vss m1 0 -19

# cell inputs, on their metal4 buses, for the well junctions beside the core
foreach side {-1 1} polarity {p n} {
    pin cell1_$polarity m4 [expr {$side * 30}] -20
    pin cell2_$polarity m4 [expr {$side * 30}] [mirror -20]
}

write_layout $output
