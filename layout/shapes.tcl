# Shapes shared by the layout scripts

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack from metal level `from` up to `to` over one box. Each via area is
# the box and each metal reaches 0.1 um beyond it on every side.
proc stack {from to x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] \
            [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}
