# Kash bias reference, drawn with the kit's Magic device generators

set output build/layout/bias_reference.gds

source layout/draw.tcl

# Devices. The core NMOS are four fingers of 5 um with the gate contacted on
# top only; every PMOS of the row is one 4 um half of its device.
set nfet [device nfet_01v8 w 5 l 1 nf 4 guard 0 botc 0]
set pfet [device pfet_01v8 w 4 l 2 nf 1 guard 0]
set kick_fet [device pfet_01v8 w 1 l 2 nf 1 guard 0]
set leak_fet [device nfet_01v8 w 1 l 0.15 nf 1 guard 0]
set mim [device cap_mim_m3_1 w 10 l 10]

# Four series strips of 22 um make the 88 um resistor, with a dummy strip on
# each side in the same generator cell.
set resistor [device res_xhigh_po_0p35 w 0.35 l 22 nx 6 guard 0]

load bias_reference -quiet

# Via1 with landing pads: metal1 past the cut at the ends, metal2 on all
# sides, so that a 0.23 um strip or gate pad still encloses it.
proc via1_at {x y {height 0.26}} {
    set half [expr {$height / 2}]
    set pad [expr {$half + 0.06}]
    rect m1 [expr {$x - 0.13}] [expr {$y - $pad}] [expr {$x + 0.13}] [expr {$y + $pad}]
    rect m2 [expr {$x - 0.16}] [expr {$y - $pad}] [expr {$x + 0.16}] [expr {$y + $pad}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Core array, 5 x 5 at a 7 um pitch: M1 in the centre, the eight M2 around
# it and a ring of dummies. Each row carries four metal2 tracks over the
# strips; offsets are from the cell origin, which sits 0.155 um above the
# middle of the strips because the gate is contacted on top only.
set pitch 7.0
set strip_pitch 1.29
set track_y [dict create ng 1.65 pg 0.45 src -0.75 vss -1.95]

# outer track ends, where each row meets its trunk or the vss bar
set trunk_x [dict create src 18.6 pg 19.8 ng 21.0]
set bar_x 17.5

for {set row 0} {$row < 5} {incr row} {
    set y [expr {($row - 2) * $pitch}]
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {($column - 2) * $pitch}]
        place $nfet $x $y

        if {$row == 2 && $column == 2} {
            set kind m1
        } elseif {$row == 0 || $row == 4 || $column == 0 || $column == 4} {
            set kind dummy
        } else {
            set kind m2
        }

        # gate strap over the four contacts
        rect m1 [expr {$x - 2.415}] [expr {$y + 2.505}] [expr {$x + 2.415}] [expr {$y + 2.735}]

        for {set strip 0} {$strip < 5} {incr strip} {
            set sx [expr {$x + ($strip - 2) * $strip_pitch}]
            set outer [expr {$strip % 2 == 0}]
            switch $kind {
                m2 {set net [expr {$outer ? "src" : "pg"}]}
                m1 {set net [expr {$outer ? "vss" : "ng"}]}
                dummy {set net vss}
            }
            via1_at $sx [expr {$y + [dict get $track_y $net]}] 0.4
        }

        if {$kind eq "dummy"} {
            # gate to the middle strip, so every terminal is on vss
            rect m1 [expr {$x - 0.115}] [expr {$y + 2.3}] [expr {$x + 0.115}] [expr {$y + 2.55}]
        } else {
            foreach gx {-0.645 0.645} {
                set gx [expr {$x + $gx}]
                via1_at $gx [expr {$y + 2.62}]
                rect m2 [expr {$gx - 0.13}] [expr {$y + 1.65}] [expr {$gx + 0.13}] [expr {$y + 2.75}]
            }
        }
    }

    # row tracks, each 0.5 um wide
    set nets [expr {($row == 0 || $row == 4) ? {vss} : {ng pg src vss}}]
    foreach net $nets {
        set ty [expr {$y + [dict get $track_y $net]}]
        set reach [expr {$net eq "vss" ? $bar_x + 0.2 : [dict get $trunk_x $net] + 0.3}]
        rect m2 -$reach [expr {$ty - 0.25}] $reach [expr {$ty + 0.25}]
        foreach side {-1 1} {
            if {$net eq "vss"} {
                via1_at [expr {$side * $bar_x}] $ty 0.4
            } else {
                via2_at [expr {$side * [dict get $trunk_x $net]}] $ty
            }
        }
    }
}

# vss bars down both sides of the array to the substrate ring
set ring_bottom -21.0
foreach side {-1 1} top {16 17} {
    set bx [expr {$side * $bar_x}]
    rect m1 [expr {$bx - 0.2}] [expr {$ring_bottom - 0.3}] [expr {$bx + 0.2}] $top
}

# The ring alone leaves the middle columns more than 15 um from a p-tap
# (LU.2), so two tap strips run up from its bottom side in the column gaps
# either side of M1.
foreach side {-1 1} {
    set tx [expr {$side * $pitch / 2}]
    rect psd [expr {$tx - 0.085}] $ring_bottom [expr {$tx + 0.085}] 17.0
    rect psc [expr {$tx - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$tx + 0.085}] 16.7
    rect li [expr {$tx - 0.085}] $ring_bottom [expr {$tx + 0.085}] 17.0
}

# PMOS row above the array, in one n-well. Each device is split in two and
# the halves are placed mirror-symmetric about the middle, so that all four
# share one centroid; the dummies at the ends are tied to vdd.
set row_y 22.0
set row_pitch 3.2
set order {dummy xsense xm5 xm3 xm4 xm4 xm3 xm5 xsense dummy}
set drain_net [dict create dummy vdd xsense kick xm5 ibias xm3 ng xm4 pg]
set row_track [dict create pg 1.6 ng 0.8 kick 0.0 ibias -0.8 vdd -1.6]

for {set k 0} {$k < 10} {incr k} {
    set x [expr {($k - 4.5) * $row_pitch}]
    set device [lindex $order $k]
    place $pfet $x $row_y

    via1_at [expr {$x - 1.145}] [expr {$row_y + [dict get $row_track vdd]}]
    via1_at [expr {$x + 1.145}] [expr {$row_y + [dict get $row_track [dict get $drain_net $device]]}]

    if {$device eq "dummy"} {
        rect m1 [expr {$x - 1.26}] [expr {$row_y + 1.9}] [expr {$x - 0.98}] [expr {$row_y + 2.435}]
    } else {
        via1_at $x [expr {$row_y + 2.32}]
        rect m2 [expr {$x - 0.13}] [expr {$row_y + 1.6}] [expr {$x + 0.13}] [expr {$row_y + 2.45}]
    }
}

# gate strap across the eight active halves
set strap_x [expr {3.5 * $row_pitch + 0.98}]
rect m1 -$strap_x [expr {$row_y + 2.205}] $strap_x [expr {$row_y + 2.435}]

# start-up PMOS at the right end of the row, centred on the vdd track
set kick_x 18.4
set kick_y [expr {$row_y - 1.6}]
place $kick_fet $kick_x $kick_y
via1_at [expr {$kick_x - 1.145}] $kick_y
via1_at [expr {$kick_x + 1.145}] $kick_y
via1_at $kick_x [expr {$kick_y + 0.82}]
rect m2 [expr {$kick_x - 0.13}] [expr {$kick_y + 0.69}] [expr {$kick_x + 0.13}] [expr {$row_y + 0.2}]

# row tracks, 0.4 um wide
set kick_end 23.7
foreach {net x1 x2} [list pg -20.1 11.5  ng -21.3 6.1  kick -10.2 $kick_end \
                          ibias -22.5 9.3  vdd -16.85 17.4] {
    set ty [expr {$row_y + [dict get $row_track $net]}]
    rect m2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
}

# xkick drain to the right ng trunk
rect m2 [expr {$kick_x + 1.015}] [expr {$kick_y - 0.2}] 21.3 [expr {$kick_y + 0.2}]
via2_at 21.0 $kick_y

# n-well with its tap ring on vdd
set well_left -16.7
set well_right 20.6
set well_bottom [expr {$row_y - 3.3}]
set well_top [expr {$row_y + 3.3}]
nwell_ring $well_left $well_bottom $well_right $well_top
via1_at $well_left [expr {$row_y + [dict get $row_track vdd]}]

# Trunks on metal3 beside the array. src and pg come in from both sides so
# that the rows see the same source and drain lines left and right; the left
# pg and ng trunks carry on up to the PMOS row, the right ng trunk to xkick.
set bus_y -19.0
foreach side {-1 1} {
    set x [expr {$side * [dict get $trunk_x src]}]
    rect m3 [expr {$x - 0.3}] [expr {$bus_y - 0.25}] [expr {$x + 0.3}] [expr {$pitch + [dict get $track_y src] + 0.25}]
    via2_at $x $bus_y

    set x [expr {$side * [dict get $trunk_x pg]}]
    set top [expr {$side < 0 ? $row_y + [dict get $row_track pg] : $pitch + [dict get $track_y pg]}]
    rect m3 [expr {$x - 0.3}] [expr {-$pitch + [dict get $track_y pg] - 0.25}] [expr {$x + 0.3}] [expr {$top + 0.25}]

    set x [expr {$side * [dict get $trunk_x ng]}]
    set top [expr {$side < 0 ? $row_y + [dict get $row_track ng] : $kick_y}]
    rect m3 [expr {$x - 0.3}] [expr {-$pitch + [dict get $track_y ng] - 0.25}] [expr {$x + 0.3}] [expr {$top + 0.25}]
}
via2_at -[dict get $trunk_x pg] [expr {$row_y + [dict get $row_track pg]}]
via2_at -[dict get $trunk_x ng] [expr {$row_y + [dict get $row_track ng]}]

# Resistor right of the array. Strips 1 to 4 run in series from src (strip 1,
# bottom) to vss (strip 4, bottom); strips 0 and 5 are the dummies.
set res_x 30.0
set res_y 0.0
set ring_right 38.5
proc strip_x {strip} {
    global res_x
    expr {$res_x + ($strip - 2.5) * 0.83}
}
set pad_top [expr {$res_y + 12.3}]
set pad_top_end [expr {$res_y + 13.05}]
set pad_bottom [expr {$res_y - 13.05}]
set pad_bottom_end [expr {$res_y - 12.3}]
place $resistor $res_x $res_y

# series links
foreach {first y1 y2} [list 1 $pad_top $pad_top_end  2 $pad_bottom $pad_bottom_end  3 $pad_top $pad_top_end] {
    rect m1 [expr {[strip_x $first] - 0.125}] $y1 [expr {[strip_x [expr {$first + 1}]] + 0.125}] $y2
}

# vss end and the right dummy to the substrate ring, the left dummy to the bar
rect m1 [expr {[strip_x 4] - 0.125}] $pad_bottom [expr {$ring_right + 0.3}] $pad_bottom_end
rect m1 [expr {[strip_x 5] - 0.125}] $pad_top [expr {$ring_right + 0.3}] $pad_top_end
foreach {y1 y2} [list $pad_top $pad_top_end $pad_bottom $pad_bottom_end] {
    rect m1 [expr {$bar_x - 0.2}] $y1 [expr {[strip_x 0] + 0.125}] $y2
}

# src: strip 1 down to the bus below the array, which joins both src trunks
set src_x [strip_x 1]
via1_at $src_x [expr {$res_y - 12.5}] 0.5
rect m2 [expr {$src_x - 0.13}] [expr {$bus_y - 0.25}] [expr {$src_x + 0.13}] [expr {$res_y - 12.25}]
rect m2 [expr {-[dict get $trunk_x src] - 0.3}] [expr {$bus_y - 0.25}] [expr {$src_x + 0.13}] [expr {$bus_y + 0.25}]

# Hold capacitor right of the PMOS row: top plate (kick) through metal4 from
# the end of the kick track, bottom plate to the substrate ring on metal3
set mim_x 30.5
set mim_y 21.0
place $mim $mim_x $mim_y

# The metal3 of the kick stack must keep 1.34 um from the MIM (capm.11),
# so the stack sits at the left end of the metal4 strap.
set stack_x 22.0
set kick_track [expr {$row_y + [dict get $row_track kick]}]
rect m3 [expr {$stack_x - 0.3}] [expr {$kick_track - 0.3}] [expr {$stack_x + 0.3}] [expr {$kick_track + 0.3}]
via2_at $stack_x $kick_track
rect via3 [expr {$stack_x - 0.2}] [expr {$kick_track - 0.2}] [expr {$stack_x + 0.2}] [expr {$kick_track + 0.2}]
rect m4 [expr {$stack_x - 0.3}] [expr {$kick_track - 0.5}] [expr {$mim_x - 5.0}] [expr {$kick_track + 0.5}]

rect m3 [expr {$mim_x + 5.9}] [expr {$mim_y - 2}] [expr {$ring_right + 0.3}] [expr {$mim_y + 2}]
rect via2 [expr {$ring_right - 0.2}] [expr {$mim_y - 1.8}] [expr {$ring_right + 0.2}] [expr {$mim_y + 1.8}]
rect via1 [expr {$ring_right - 0.13}] [expr {$mim_y - 1.8}] [expr {$ring_right + 0.13}] [expr {$mim_y + 1.8}]

# xleak below the kick stack, turned so that its source faces the vss bar;
# gate and source join on metal1 and run to the bar, the drain goes up to kick
set leak_x 23.2
set leak_y 16.6
place $leak_fet $leak_x $leak_y 180
set source_x [expr {$leak_x - 0.22}]
set drain_x [expr {$leak_x + 0.22}]

# the unused gate pad alone is under the minimum metal1 area, so widen it
rect m1 [expr {$leak_x - 0.3}] [expr {$leak_y + 0.66}] [expr {$leak_x + 0.3}] [expr {$leak_y + 0.89}]

rect m1 [expr {$source_x - 0.115}] [expr {$leak_y - 0.89}] [expr {$source_x + 0.115}] [expr {$leak_y + 0.5}]
rect m1 [expr {$bar_x - 0.2}] [expr {$leak_y - 0.2}] [expr {$source_x + 0.115}] [expr {$leak_y + 0.2}]
via1_at $drain_x $leak_y
rect m2 [expr {$drain_x - 0.13}] [expr {$leak_y - 0.13}] [expr {$drain_x + 0.13}] [expr {$kick_track + 0.2}]

# One substrate ring on vss around the block
set ring_left -23.5
set ring_top 28.0
substrate_ring $ring_left $ring_bottom $ring_right $ring_top

# Ports
pin vdd m1 0 $well_top
pin vss m1 0 $ring_bottom
pin ibias m2 -22.2 [expr {$row_y + [dict get $row_track ibias]}]

write_layout $output
