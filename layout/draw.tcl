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
