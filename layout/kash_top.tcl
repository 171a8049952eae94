# Kash IP as one hard block: the drawn blocks and the routed sequencer, joined by straps

set output build/layout/kash_top.gds
set abstract build/layout/kash_top
set sequencer_gds build/flow/results/sky130hd/kash_sequencer/base/6_final.gds

source layout/draw.tcl

# Every block is read as it was written, and goes out to the GDS unchanged
gds readonly true
gds noduplicates true
gds read $sequencer_gds

# Sequencer pins, size and rails in um. The sequencer is read first,
# because its die box is a property that a later change of Magic's grid
# would leave unscaled.
load kash_sequencer -quiet
set unit [cif scale out]
set die [property FIXED_BBOX]
set sequencer_width [expr {([lindex $die 2] - [lindex $die 0]) * $unit}]
set sequencer_height [expr {([lindex $die 3] - [lindex $die 1]) * $unit}]
set pins [dict create]
box 0 0 0 0
set index [port first]
while {$index >= 0} {
    set name [port $index name]
    findlabel $name
    set corners [lmap value [box values] {expr {$value * $unit}}]
    select area
    set layer [lindex [what -list] 1 0 1]
    select clear
    dict set pins $name [list $layer {*}$corners]
    set index [port $index next]
}

foreach block {rectifier_core test_buffer bias_reference load_bank test_mux} {
    gds read build/layout/$block.gds
}

# Floorplan. The core sits at the origin, and the test path in a strip
# above it: buffer, mux with the reference over it, bank and sequencer.
# vout leaves the core on metal2 in the gap right of its cells, and vmid
# on metal4 along its axis, both straight up to the mux.
set core_top 151.6
set core_edge 183.53
set strip 158.0
set mux_x 9.5
set mux_y [expr {$strip + 2.5}]
set bank_x 87.5
set bank_y [expr {$strip + 8.8}]
set buffer_x -36.5
set buffer_y [expr {$strip + 12.8}]
set reference_x 20.0
set reference_y [expr {$strip + 51.3}]
set vout_x 19.0

# Sequencer strap tracks, 1 um apart, in a bus below it, channels on its
# left and right and a row above it
set pitch 1.0
set testers [dict create clk {test_clk input} rst_n {test_rst_n input} start {test_start input} \
                         strobe {test_strobe output} done {test_done output}]
set bank_pins [dict create sel_075 [list 146.7 [expr {$bank_y + 2.77}]] \
                           sel_150 [list 146.7 [expr {$bank_y + 0.27}]] \
                           sel_300 [list 146.7 [expr {$bank_y - 4.73}]]]
set mux_pins [dict create sel_out [expr {$mux_x + 7.5}] sel_mid [expr {$mux_x - 7.5}]]

proc side_of {corners} {
    global sequencer_width sequencer_height
    lassign $corners x1 y1 x2 y2
    if {$x1 <= 0.01} {return left}
    if {$x2 >= $sequencer_width - 0.01} {return right}
    if {$y2 >= $sequencer_height - 0.01} {return top}
    return bottom
}

set signals {}
foreach name [dict keys $pins] {
    if {$name ni {VDD VSS}} {lappend signals $name}
}
set counts [dict create bus 0 left 0 right 0 top 0]
set track [dict create]
foreach name $signals {
    set side [side_of [lrange [dict get $pins $name] 1 end]]
    dict set track $name side $side
    if {[dict exists $testers $name]} {
        set needs [dict get {left {left} right {} top {} bottom {bus}} $side]
    } elseif {$name eq "buf_en"} {
        set needs [dict get {left {left top} right {right top} top {top} bottom {bus left top}} $side]
    } else {
        set needs [dict get {left {left bus} right {right bus} top {top left bus} bottom {bus}} $side]
    }
    foreach channel $needs {
        dict set track $name $channel [dict get $counts $channel]
        dict incr counts $channel
    }
}

set bus_base [expr {$strip + 18.6}]
set sequencer_x [expr {$core_edge - $sequencer_width}]
set sequencer_y [expr {$bus_base + [dict get $counts bus] * $pitch + 1.0}]
set sequencer_right [expr {$sequencer_x + $sequencer_width}]
set sequencer_top [expr {$sequencer_y + $sequencer_height}]
set top_base [expr {$sequencer_top + 2.0}]

# The vdd_test trunk on metal4 passes over the reference, and over the
# sequencer's VSS drop, which must stay below it.
lassign [dict get $pins VSS] layer x1 y1 x2 y2
set trunk_y [expr {max($reference_y + 29.9, $sequencer_y + $y2 + 1.6)}]

# Outer ring, 2.5 um clear of the core and 1 um of the channels
set ring_left [expr {-$core_edge - 2.5}]
set ring_right [expr {max($core_edge + 2.5, $sequencer_right + 2.0 + [dict get $counts right] * $pitch)}]
set ring_bottom -24.5
set ring_top [expr {max($sequencer_top + 2.0, $top_base + [dict get $counts top] * $pitch)}]
set edge_left [expr {$ring_left - 0.3}]
set edge_right [expr {$ring_right + 0.3}]
set edge_bottom [expr {$ring_bottom - 0.3}]
set edge_top [expr {$ring_top + 0.3}]

proc channel {name kind} {
    global track pitch sequencer_x sequencer_right bus_base top_base
    set slot [dict get $track $name $kind]
    switch $kind {
        left {return [expr {$sequencer_x - 7.0 - $slot * $pitch}]}
        right {return [expr {$sequencer_right + 2.0 + $slot * $pitch}]}
        bus {return [expr {$bus_base + $slot * $pitch}]}
        top {return [expr {$top_base + $slot * $pitch}]}
    }
}

load kash_top -quiet

# Blocks
place rectifier_core 0 0
place test_mux $mux_x $mux_y h
place load_bank $bank_x $bank_y 90
place test_buffer $buffer_x $buffer_y
place bias_reference $reference_x $reference_y
place kash_sequencer $sequencer_x $sequencer_y

# Substrate ring on vss round the whole IP, tied to every block's ring
substrate_ring $ring_left $ring_bottom $ring_right $ring_top
foreach x {-10 10} {vstrap m1 $x $ring_bottom -19 0.6}
vstrap m1 $mux_x [expr {$core_top - 3.0}] $strip 0.6
hstrap m1 [expr {$mux_x + 13.5}] [expr {$bank_x - 56.0}] [expr {$strip + 8.0}] 0.6
hstrap m1 $ring_left [expr {$buffer_x - 101.5}] [expr {$strip + 35.0}] 0.6
hstrap m1 [expr {$buffer_x + 28.0}] [expr {$reference_x - 23.5}] [expr {$strip + 60.0}] 0.6

# vout: from the core's strap out of the bottom edge, and up past the
# core's cells to the mux and the bank
set junction [expr {$core_top + 2.9}]
hstrap m2 13.5 $vout_x 84.3 1.0
vstrap m2 $vout_x [expr {$edge_bottom + 0.3}] $junction 0.6
hstrap m2 $vout_x [expr {$bank_x - 57.2}] $junction 0.6
vstrap m2 [expr {$mux_x + 11.615}] $junction $mux_y 0.6
via_stack [expr {$mux_x + 11.615}] $mux_y 1 2
vstrap m2 [expr {$bank_x - 57.2}] $junction [expr {$bank_y + 3.75}] 0.6

# vmid: the core's metal4 axis extended to the mux, where it drops to metal1
vstrap m4 0 140.0 $mux_y 1.0
hstrap m4 0 [expr {$mux_x - 11.615}] $mux_y 0.6
via_stack [expr {$mux_x - 11.615}] $mux_y 1 4

# bufin: mux axis to the buffer's input, up the gap beside the reference
set bufin_x [expr {$buffer_x + 30.5}]
set bufin_y [expr {$strip + 17.0}]
via_stack $mux_x [expr {$mux_y + 4.0}] 1 2
vstrap m2 $mux_x [expr {$mux_y + 4.0}] $bufin_y 0.4
via_stack $mux_x $bufin_y 2 3
hstrap m3 $mux_x $bufin_x $bufin_y
via_stack $bufin_x $bufin_y 2 3
vstrap m2 $bufin_x $bufin_y [expr {$buffer_y + 32.2}] 0.4
hstrap m2 [expr {$buffer_x + 28.3}] $bufin_x [expr {$buffer_y + 32.2}] 0.6

# test_out: the buffer's inn to its out, and along below the buffer to the left edge
set out_x [expr {$buffer_x + 29.5}]
set out_y [expr {$strip - 3.0}]
via_stack [expr {$buffer_x + 28.2}] [expr {$buffer_y + 33.2}] 2 3
hstrap m3 [expr {$buffer_x + 28.2}] $out_x [expr {$buffer_y + 33.2}] 0.5
vstrap m3 $out_x $out_y [expr {$buffer_y + 33.2}] 0.4
hstrap m3 [expr {$edge_left + 0.3}] $out_x $out_y 0.6
vstrap m3 [expr {$buffer_x - 33.5}] $out_y [expr {$buffer_y - 1.6}] 0.4

# ibias: the reference's track over to the buffer's pin
set ibias_y [expr {$reference_y + 21.2}]
hstrap m2 [expr {$buffer_x + 16.2}] [expr {$reference_x - 22.3}] $ibias_y 0.4
vstrap m2 [expr {$buffer_x + 16.2}] [expr {$buffer_y + 58.2}] $ibias_y 0.4

# vdd_test: a metal4 trunk over the reference, with drops to each block
set trunk_end [expr {$sequencer_x - 2.0}]
hstrap m4 [expr {$buffer_x - 20.0}] $trunk_end $trunk_y 1.6
vstrap m2 [expr {$buffer_x - 20.0}] [expr {$buffer_y + 58.2}] $trunk_y 0.6
via_stack [expr {$buffer_x - 20.0}] $trunk_y 2 4
set reference_tap [expr {$reference_x + 6.4}]
via_stack $reference_tap [expr {$reference_y + 25.3}] 1 4
vstrap m4 $reference_tap [expr {$reference_y + 25.3}] $trunk_y 0.6
set riser 90.0
via_stack [expr {$mux_x - 2.5}] [expr {$mux_y + 8.5}] 1 4
vstrap m4 [expr {$mux_x - 2.5}] [expr {$mux_y + 8.5}] [expr {$strip + 17.5}] 0.6
hstrap m4 [expr {$mux_x - 2.5}] $riser [expr {$strip + 17.5}] 0.6
vstrap m4 $riser [expr {$strip + 17.5}] $trunk_y 0.6
vstrap m4 40.0 $trunk_y [expr {$edge_top - 0.8}] 1.6

# Sequencer rails, each by a metal5 stub off the left end of its stripe.
# VDD rises to the trunk and VSS drops to the bank's ring.
foreach {rail x} [list VDD [expr {$sequencer_x - 2.0}] VSS [expr {$sequencer_x - 4.5}]] {
    lassign [dict get $pins $rail] layer x1 y1 x2 y2
    if {$layer ne "metal5" || $x2 - $x1 < $y2 - $y1} {
        error "the sequencer's $rail pin is not a metal5 stripe along x"
    }
    set y [expr {$sequencer_y + ($y1 + $y2) / 2.0}]
    rect m5 [expr {$x - 0.8}] [expr {$sequencer_y + $y1}] [expr {$sequencer_x + $x1 + 0.5}] [expr {$sequencer_y + $y2}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    set rails($rail) [list $x $y]
}
lassign $rails(VDD) x y
vstrap m4 $x $y $trunk_y 1.0
lassign $rails(VSS) x y
set bank_ring [expr {$bank_y + 8.5}]
vstrap m4 $x $y $bank_ring 1.0
via_stack $x $bank_ring 1 4

# Sequencer signals. Every run along x is on metal3 and every run along y
# on metal2, and each strap has its own track in every channel, so straps
# can cross but never touch.
proc run {points} {
    set previous {}
    foreach point $points {
        if {$previous ne {}} {
            lassign $previous x1 y1
            lassign $point x2 y2
            if {abs($y2 - $y1) < 1e-6} {
                hstrap m3 $x1 $x2 $y1
            } else {
                vstrap m2 $x1 $y1 $y2
            }
        }
        set previous $point
    }
    foreach point [lrange $points 1 end-1] {via_stack {*}$point 2 3}
}

# Bank straps drop on their own columns right of the bank, clear of any
# pin on the sequencer's bottom edge
set bank_columns {}
set column 148.0
foreach name {sel_075 sel_150 sel_300} {
    while {1} {
        set clear 1
        foreach other $signals {
            lassign [dict get $pins $other] layer x1 y1 x2 y2
            set x [expr {$sequencer_x + ($x1 + $x2) / 2.0}]
            if {[dict get $track $other side] eq "bottom" && abs($x - $column) < 1.0} {set clear 0}
        }
        if {$clear} break
        set column [expr {$column + $pitch}]
    }
    dict set bank_columns $name $column
    set column [expr {$column + $pitch}]
}

set inner_top [expr {$edge_top - 0.15}]
set inner_right [expr {$edge_right - 0.15}]

foreach name $signals {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    set side [dict get $track $name side]
    set metal [dict get {metal2 m2 metal3 m3} $layer]

    # The pin shape is on the pin datatype only, so it is drawn again as metal.
    rect $metal [expr {$sequencer_x + $x1}] [expr {$sequencer_y + $y1}] \
        [expr {$sequencer_x + $x2}] [expr {$sequencer_y + $y2}]

    # Each strap starts half its width off the die, so that it ends at the
    # edge. A pin on the other metal than its first run gets a short stub
    # of its own metal and a via.
    set x [expr {$sequencer_x + ($x1 + $x2) / 2.0}]
    set y [expr {$sequencer_y + ($y1 + $y2) / 2.0}]
    set away [expr {($side in {left right}) == ($metal eq "m3") ? 0.15 : 1.0}]
    switch $side {
        left {set points [list [list [expr {$sequencer_x - $away}] $y]]}
        right {set points [list [list [expr {$sequencer_right + $away}] $y]]}
        top {set points [list [list $x [expr {$sequencer_top + $away}]]]}
        bottom {set points [list [list $x [expr {$sequencer_y - $away}]]]}
    }
    if {$away > 0.15} {
        lassign [lindex $points 0] stub_x stub_y
        switch $side {
            left - right {hstrap $metal [expr {$side eq "left" ? $sequencer_x - 0.15 : $sequencer_right + 0.15}] $stub_x $y}
            top - bottom {vstrap $metal $x [expr {$side eq "bottom" ? $sequencer_y - 0.15 : $sequencer_top + 0.15}] $stub_y}
        }
        via_stack $stub_x $stub_y 2 3
    }

    if {[dict exists $testers $name]} {
        switch $side {
            left {
                set column [channel $name left]
                lappend points [list $column $y] [list $column $inner_top]
                set label [list m2 $column $inner_top]
            }
            right {
                lappend points [list $inner_right $y]
                set label [list m3 $inner_right $y]
            }
            top {
                lappend points [list $x $inner_top]
                set label [list m2 $x $inner_top]
            }
            bottom {
                set row [channel $name bus]
                lappend points [list $x $row] [list $inner_right $row]
                set label [list m3 $inner_right $row]
            }
        }
        run $points
        lassign [dict get $testers $name] port direction
        pin $port {*}$label
        port class $direction
        continue
    }

    # buf_en runs along the top row to the buffer's en
    if {$name eq "buf_en"} {
        set row [channel $name top]
        switch $side {
            left - right {
                set column [channel $name $side]
                lappend points [list $column $y] [list $column $row]
            }
            top {
                lappend points [list $x $row]
            }
            bottom {
                set bus [channel $name bus]
                set column [channel $name left]
                lappend points [list $x $bus] [list $column $bus] [list $column $row]
            }
        }
        set en_y [expr {$buffer_y + 58.1}]
        lappend points [list $buffer_x $row] [list $buffer_x $en_y]
        run $points
        via_stack $buffer_x $en_y 2 3
        continue
    }

    # Selects run along the bus below the sequencer
    set row [channel $name bus]
    switch $side {
        left - right {
            set column [channel $name $side]
            lappend points [list $column $y] [list $column $row]
        }
        top {
            set top_row [channel $name top]
            set column [channel $name left]
            lappend points [list $x $top_row] [list $column $top_row] [list $column $row]
        }
        bottom {
            lappend points [list $x $row]
        }
    }
    if {[dict exists $mux_pins $name]} {
        set target [dict get $mux_pins $name]
        lappend points [list $target $row] [list $target [expr {$mux_y + 9.3}]]
        run $points
    } else {
        lassign [dict get $bank_pins $name] target_x target_y
        set drop [dict get $bank_columns $name]
        lappend points [list $drop $row] [list $drop $target_y]
        run $points
        hstrap m2 $target_x $drop $target_y 0.4
    }
}

# Ports at the edge of the IP
rect m3 $edge_left 95.2 [expr {-$core_edge + 0.5}] 99.2
rect m3 [expr {$core_edge - 0.5}] 95.2 $edge_right 99.2
foreach {name layer x y direction} [list \
        rf_p m3 [expr {$edge_left + 0.5}] 97.2 input \
        rf_n m3 [expr {$edge_right - 0.5}] 97.2 input \
        vout m2 $vout_x [expr {$edge_bottom + 0.15}] output \
        test_out m3 [expr {$edge_left + 0.3}] $out_y output \
        vdd_test m4 40.0 [expr {$edge_top - 0.5}] inout \
        vss m1 0 $ring_bottom inout] {
    pin $name $layer $x $y
    port class $direction
}
foreach {name use} {vdd_test power vss ground} {
    findlabel $name
    port use $use
}

lef write $abstract -hide
write_layout $output
