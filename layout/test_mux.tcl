# Kash test mux, drawn with the kit's Magic device generators

set output build/layout/test_mux.gds

source layout/draw.tcl

# A rectangle given by its distances from the axis, on the side of the leg.
# The vout leg is side -1 (left), the vmid leg side 1, its mirror image.
proc leg_rect {layer side a1 y1 a2 y2} {
    set x1 [expr {$side * $a1}]
    set x2 [expr {$side * $a2}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# Devices. The NMOS have no ring of their own, the block's substrate ring
# taps them. Each PMOS generator draws its own n-well with an n-tap ring.
set series [device nfet_01v8 w 0.42 l 4 guard 0]
set nswitch [device nfet_01v8 w 0.42 l 0.15 guard 0]
set pswitch [device pfet_01v8 w 0.42 l 0.15]

load test_mux -quiet

foreach side {-1 1} orient {0 h} input {vout vmid} select {sel_out sel_mid} {
    # Series NMOS outermost, so that it is the only device on the leg's input
    place $series [expr {$side * 9}] 0 $orient
    place $nswitch [expr {$side * 4}] 0 $orient
    place $pswitch [expr {$side * 4}] 4 $orient

    # Select inverter above the gate. Its PMOS well sits 1.9 um from the
    # transmission gate's well, which is on the inner node.
    place $pswitch [expr {$side * 4}] 8.5 $orient
    place $nswitch [expr {$side * 8}] 8.5 $orient

    # input
    leg_rect m1 $side 11.03 -0.21 12.2 0.21
    pin $input m1 [expr {$side * 12}] 0

    # inner node: series NMOS to both gate devices and the PMOS well tap
    leg_rect m1 $side 4.105 -0.21 6.97 0.21
    leg_rect m1 $side 5.4 -0.21 5.7 4.21
    leg_rect m1 $side 4.105 3.79 5.7 4.21
    leg_rect mcon $side 4.705 3.915 4.875 4.085

    # select: series and NMOS gates below, inverter gates above, joined on metal2
    leg_rect m1 $side 3.855 -0.6 10.98 -0.37
    leg_rect m1 $side 7.3 -1.0 7.7 -0.37
    leg_rect via1 $side 7.37 -0.9 7.63 -0.64
    leg_rect m1 $side 3.855 8.87 8.145 9.145
    leg_rect m1 $side 7.3 8.87 7.7 9.5
    leg_rect via1 $side 7.37 9.1 7.63 9.36
    leg_rect m2 $side 7.3 -1.0 7.7 9.5
    pin $select m2 [expr {$side * 7.5}] 4

    # inverted select, inverter drains to the PMOS gate
    leg_rect m1 $side 4.105 8.29 7.895 8.71
    leg_rect via1 $side 6.07 8.37 6.33 8.63
    leg_rect m2 $side 6.0 4.45 6.4 8.71
    leg_rect m2 $side 3.8 4.45 6.4 4.91
    leg_rect m1 $side 3.8 4.415 4.2 4.95
    leg_rect via1 $side 3.87 4.55 4.13 4.81

    # inverter PMOS well tap on vdd
    leg_rect mcon $side 3.125 8.415 3.295 8.585

    # inverter NMOS source out to the ring
    leg_rect m1 $side 8.105 8.29 13.5 8.71

    # Each short gate is wired at one contact. The metal1 of the other is
    # under the minimum area alone, so it is stretched away from the device.
    leg_rect m1 $side 3.855 0.37 4.145 0.75
    leg_rect m1 $side 3.855 3.2 4.145 3.585
    leg_rect m1 $side 3.855 7.7 4.145 8.085
    leg_rect m1 $side 7.855 7.75 8.145 8.13
}

# bufin on the axis, joining both legs' gate outputs
rect m1 -3.895 -0.21 3.895 0.21
rect m1 -3.895 3.79 3.895 4.21
rect m1 -0.15 -0.21 0.15 4.21
pin bufin m1 0 2

# vdd across both inverter PMOS sources and well taps
rect m1 -3.895 8.29 3.895 8.71
pin vdd m1 0 8.5

# Substrate ring on vss
set ring_x 13.5
set ring_bottom -2.5
set ring_top 11.5
substrate_ring -$ring_x $ring_bottom $ring_x $ring_top
pin vss m1 0 $ring_bottom

write_layout $output
