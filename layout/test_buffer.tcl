# Kash test buffer, drawn with the kit's Magic device generators

set output build/layout/test_buffer.gds

source layout/draw.tcl

# Vias, centred on (x, y)
proc via1 {x y {w 0.26} {h 0.32}} {
    rect via1 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Devices, w per finger
set pair [device pfet_01v8 w 15 l 4 guard 0]
set mirror [device nfet_01v8 w 4 l 15 guard 0]
set p_out [device pfet_01v8 w 14 l 2 nf 6 guard 0]
set n_out [device nfet_01v8 w 10 l 1 nf 4 guard 0]
set p_bias [device pfet_01v8 w 4 l 2 guard 0]
set n_bias [device nfet_01v8 w 4 l 4 guard 0 botc 0]
set n_enable [device nfet_01v8 w 1 l 0.5 guard 0]
set p_switch [device pfet_01v8 w 1 l 0.15 guard 0]
set n_switch [device nfet_01v8 w 1 l 0.15 guard 0]
set n_small [device nfet_01v8 w 0.42 l 0.15 guard 0]
set resistor [device res_high_po_0p35 l 40]

# Miller capacitor, one square plate
set cc_side 60
set mim [device cap_mim_m3_1 w $cc_side l $cc_side]

load test_buffer -quiet

# Input pair and NMOS mirror share one column of six fingers at 5.4 um,
# dummy, A, B, B, A, dummy, so that each device's two halves have a common
# centroid on the axis x = 0. A is xpin over xnm1, B is xpip over xnm2.
set fingers {-13.5 -8.1 -2.7 2.7 8.1 13.5}
set roles {dummy a b b a dummy}

# NMOS mirror, turned upright, drains up and sources down
foreach x $fingers role $roles {
    place $mirror $x 0 90
    rect m1 [expr {$x - 1}] -9.9 [expr {$x + 1}] -7.6
    if {$role eq "dummy"} {
        # gate to both strips, all on vss
        rect m1 [expr {$x - 2.39}] 7.3 [expr {$x - 1.8}] 7.76
        rect m1 [expr {$x + 1.8}] -7.76 [expr {$x + 2.39}] -7.3
        continue
    }
    via1 [expr {$x - 2.275}] 0
    via1 [expr {$x + 2.275}] 0
    via1 $x 7.645 0.32 0.26
}
rect m2 -10.7 -0.3 10.7 0.3

# mirror net up to the pair on metal3
foreach x {-8.1 8.1} {
    rect m2 [expr {$x - 0.4}] 7.4 [expr {$x + 0.4}] 7.9
    via2 $x 7.65
    via2 $x 0
    via2 $x 20.3
    rect m3 [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 20.6
}

# first net up the axis on metal3
rect m2 -3.1 7.4 3.1 7.9
via2 0 7.65
rect m3 -0.3 7.4 0.3 26.6

substrate_ring -17.3 -9.6 17.3 10.2

# Input pair in its own n-well on tail
foreach x $fingers role $roles {
    place $pair $x 23.3
    set left [expr {$x - 2.145}]
    set right [expr {$x + 2.145}]
    switch $role {
        dummy {
            # The well is tail, so gate, source and drain go to tail too and
            # LVS drops the dummy as shorted.
            foreach strip [list $left $right] {via1 $strip 17.4}
            if {$x < 0} {
                rect m1 [expr {$x - 2.26}] 30.7 [expr {$x - 1.9}] 31.235
            } else {
                rect m1 [expr {$x + 1.9}] 30.7 [expr {$x + 2.26}] 31.235
            }
        }
        a {
            # inn on the upper gate bus
            rect m1 [expr {$x - 0.2}] 31.0 [expr {$x + 0.2}] 33.5
            via1 $x 33.2 0.32 0.26
        }
        b {
            # inp on the lower gate bus
            rect m1 [expr {$x - 0.2}] 31.0 [expr {$x + 0.2}] 32.5
            via1 $x 32.2 0.32 0.26
        }
    }
}

# Sources outside and drains towards the axis. The halves left of the axis
# conduct to the right and their images to the left.
foreach strip {-10.245 -4.845 4.845 10.245} {via1 $strip 17.4}
rect m2 -17.6 17.0 17.6 17.8
foreach strip {-5.955 5.955} {via1 $strip 20.3}
rect m2 -8.5 20.0 8.5 20.6
foreach strip {-0.555 0.555} {via1 $strip 26.3}
rect m2 -0.85 26.0 0.85 26.6
via2 0 26.3

# gate buses, out to the right edge
rect m2 -3.1 31.9 28.5 32.5
rect m2 -8.5 32.9 28.5 33.5

# tail ring, tied to the source bus
nwell_ring -17.3 13.8 17.3 34.5
via1 -17.3 17.4
via1 17.3 17.4

# first channel to xn2, xnfirst and xrz
via2 0 11.6
rect m2 -36.8 11.3 0.3 11.9

# Output NMOS and the two pull-downs, left of the core
place $n_out -24 19.5
rect m1 -26.415 14.11 -21.585 14.34
via1 -24.645 14.225 0.32 0.26
rect m2 -24.845 11.3 -24.445 14.4
foreach strip {-26.58 -24.0 -21.42} {via1 $strip 15.5}
rect m2 -28.6 15.2 -19.4 15.8
via1 -28.3 15.5
via1 -19.7 15.5
foreach strip {-25.29 -22.71} {via1 $strip 23.5}
rect m2 -30.3 23.2 -22.4 23.8
via2 -30 23.5

# xnout and xnfirst, sources joined between them
place $n_switch -26 2
place $n_small -22 2
rect m1 -26.9 1.5 -26.105 2.5
via1 -26.7 2.0
rect m2 -30.3 1.7 -26.5 2.3
via2 -30 2.0
rect m1 -25.895 1.79 -22.105 2.21
rect m1 -24.2 -3.15 -23.8 2.21
rect m1 -21.895 1.79 -21.0 2.21
via1 -21.2 2.0
rect m2 -21.4 1.7 -21.0 11.9

# The gate contacts left unused get metal1 pads for minimum area.
rect m1 -26.145 2.66 -25.855 3.2
rect m1 -22.145 2.37 -21.855 2.9

# enb on both gates from below
rect m1 -26.145 0.0 -25.855 1.34
via1 -26.0 0.2
rect m1 -22.145 0.0 -21.855 1.6
via1 -22.0 0.2
rect m2 -26.3 0.0 -21.3 0.4
via2 -21.5 0.2
via3 -21.5 0.2
rect m3 -21.8 -0.1 -21.2 0.5

substrate_ring -28.3 -3.0 -19.7 26.0

# out line, xp2 to xn2, xnout and the capacitor
rect m3 -30.3 -2.0 -29.7 39.8
rect m3 -39.0 -2.0 -29.7 -1.2

# PMOS on vdd in one n-well across the top
place $p_out -24 45.3
rect m1 -30.705 37.865 -17.295 38.095
foreach strip {-28.58 -24.0 -19.42} {via1 $strip 39.5}
rect m2 -30.3 39.2 -19.1 39.8
via2 -30 39.5
foreach strip {-30.87 -26.29 -21.71 -17.13} {via1 $strip 51.0}
rect m2 -33.3 50.7 -16.9 51.3
via1 -33.0 51.0

# pb to xp2, xpb, xpt, xpoff and xnen
via1 -22.855 37.98 0.32 0.26
rect m2 -23.05 37.7 -12.8 38.26
rect m2 -13.2 37.7 -12.8 39.91
rect m2 -13.2 39.45 5.4 39.91

# xpb, a diode, and xpt beside it
place $p_bias -13 42
rect m1 -12.1 43.9 -11.74 44.435
via1 -13 39.68 0.32 0.26
via1 -14.145 43.0
rect m2 -14.345 42.8 -13.945 54.4
via1 -14.145 54.1
place $p_bias -9 42
via1 -9 39.68 0.32 0.26
via1 -7.855 43.0
rect m2 -8.055 42.8 -7.655 54.4
via1 -7.855 54.1

# tail, xpt drain to the pair's ring
via1 -10.145 41.0
via2 -10.145 41.0
rect m3 -10.345 34.3 -9.945 41.2
via2 -10.145 34.5
via1 -10.145 34.5

# xpoff
place $p_switch -5.5 42
rect m1 -6.5 41.5 -5.605 42.5
via1 -6.3 42.0
rect m2 -6.5 41.84 -6.1 54.4
via1 -6.3 54.1
via1 -5.28 42.0
rect m2 -5.48 39.45 -5.08 42.16
rect m1 -5.645 40.75 -5.355 41.295

# inverter PMOS
place $p_switch -3 42
rect m1 -3.9 41.5 -3.105 42.5
via1 -3.7 42.0
rect m2 -3.9 41.84 -3.5 54.4
via1 -3.7 54.1
rect m1 -2.895 41.5 -2.0 42.5
via1 -2.2 42.0
rect m2 -2.4 41.84 2.4 42.16
rect m1 -3.145 40.75 -2.855 41.295

nwell_ring -33.0 36.5 -1.0 54.1

# NMOS bias, inverter and enable beside it in their own substrate ring
place $n_small 3 42
rect m1 2.0 41.79 2.895 42.21
via1 2.2 42.0
via2 2.2 42.0
via3 2.2 42.0
rect m3 1.9 41.7 2.5 42.3
rect m1 3.105 41.79 3.7 42.21
rect m1 3.5 36.35 3.7 42.21
rect m1 2.855 40.9 3.145 41.63

place $n_enable 6 42
rect m1 5.0 41.5 5.72 42.5
via1 5.2 42.0
rect m2 5.0 39.45 5.4 42.16
rect m1 6.28 41.5 7.2 42.5
via1 7.0 42.0
rect m2 6.8 41.84 7.2 43.2

# xnc1, xnb and xnc2 on one ibias gate strap
foreach x {11.0 16.2 21.4} source {8.855 14.055 23.545} {
    place $n_bias $x 44
    rect m1 [expr {$source - 0.115}] 36.35 [expr {$source + 0.115}] 42.0
}
rect m1 9.02 46.005 23.38 46.235
rect m1 18.23 45.7 18.46 46.235
via1 16.2 46.12 0.32 0.26
rect m2 16.0 46.0 16.4 58.5

# sw
foreach strip {13.145 19.255} {via1 $strip 43.0}
rect m2 6.8 42.8 19.455 43.2

substrate_ring 1.0 36.5 25.5 54.1

# en on metal3, out at the top
foreach x {-5.5 -3.0 3.0 6.0} bottom {42.705 42.705 42.37 42.66} {
    rect m1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] 44.1
    via1 $x 43.9
    via2 $x 43.9
}
rect m3 -5.8 43.6 6.3 44.2
rect m3 -0.3 43.6 0.3 58.5

# enb on metal4, round the left of the core to xnout and xnfirst
rect m4 -32.3 41.8 2.4 42.2
rect m4 -32.3 0.0 -31.7 42.2
rect m4 -32.3 0.0 -21.3 0.4

# Compensation
# xrz stands between the capacitor and the output column, first at its lower
# end and zero at its upper end.
place $resistor -36.5 31.5
via1 -36.5 11.1
rect m2 -36.8 10.8 -36.2 11.9
via1 -36.5 53.2
via2 -36.5 53.2
via3 -36.5 53.2
rect m3 -36.8 52.9 -36.2 53.5

# The capacitor keeps its lower right corner beside the resistor and the out
# link at any size. It is turned so that the generator's bottom-plate strip
# faces away from the resistor. Its metal4 field is the top plate (zero),
# reached down its right edge, and its metal3 the bottom plate (out).
set cc_x [expr {-38.57 - $cc_side / 2.0 - 0.93}]
set cc_y [expr {-6.2 + $cc_side / 2.0 + 0.2}]
place $mim $cc_x $cc_y 180
rect m4 -39.6 -5.0 -39.0 53.6
rect m4 -39.6 52.8 -36.2 53.6

# Substrate ring on vss round everything, joined to the inner rings
substrate_ring -101.5 -12.5 28.0 57.5
rect m1 -1 -12.5 1 -9.6
rect m1 -24.2 -12.5 -23.8 -3.0
rect m1 12.8 54.1 13.2 57.5

# vdd out through the ring
via1 -20 54.1
rect m2 -20.3 53.9 -19.7 58.5

# Ports
pin vdd m2 -20 58.2
pin vss m1 -40 -12.5
pin inp m2 28.2 32.2
pin inn m2 28.2 33.2
pin out m3 -34 -1.6
pin ibias m2 16.2 58.2
pin en m3 0 58.2

write_layout $output
