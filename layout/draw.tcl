# Drawing procedures shared by the block scripts; sizes in um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name $orient child 0 0
}

proc device {type args} {
    magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Tap rings: the kit's guard ring with contacted local interconnect and
# metal1 over its four sides
proc ring_metal {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect li [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
        rect m1 [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
        if {$b == $d} {
            rect mcon [expr {$a + 1}] [expr {$b - 0.1}] [expr {$c - 1}] [expr {$d + 0.1}]
        } else {
            rect mcon [expr {$a - 0.1}] [expr {$b + 1}] [expr {$c + 0.1}] [expr {$d - 1}]
        }
    }
}

proc substrate_ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::subconn_guard_draw
    ring_metal $x1 $y1 $x2 $y2
}

proc nwell_ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::nwell_draw
    ring_metal $x1 $y1 $x2 $y2
}

proc write_layout {output} {
    file mkdir [file dirname $output]
    gds write $output
    quit -noprompt
}

# Straps between blocks: horizontal and vertical runs of a given width
proc hstrap {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vstrap {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias from metal low to metal high at (x, y), with pads on every metal but
# metal1, which is always a block's own wire
proc via_stack {x y low high} {
    set cut {1 0.26 2 0.4 3 0.4}
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {[dict get $cut $level] / 2.0}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set pad [expr {$half + 0.1}]
        foreach metal [list $level [expr {$level + 1}]] {
            if {$metal > 1} {
                rect m$metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            }
        }
    }
}
