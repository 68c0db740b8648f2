# Rail clamp layout

proc set_box {x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc paint_box {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

proc label_pin {name layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

proc draw_clamp {} {
    set fingers 160
    set finger_width 10
    set pitch 0.51

    # set bus and ring sizes in um
    set gate_row 1.0
    set gate_strap 1.0
    set tap_width 1.0
    set source_bus 5.0
    set drain_bus 5.0
    set gap 0.3
    set bus_gap 0.5
    set gate_pin 1.0
    set pin_strip 0.5
    set inset 0.1

    file mkdir build/layout
    cellname create clamp
    load clamp
    units microns

    # center the finger array on the origin
    puts "clamp: generating $fingers fingers of $finger_width um"
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos clamp_array \
        w $finger_width l 0.13 nf $fingers m 1 \
        guard 0 gate_ring 0 conn_gates 1 topc 1 botc 1 \
        viasrc 100 viadrn 100 viagate 0 doports 0
    select cell clamp_array
    set bounds [box values]
    move e [expr {-([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
    move n [expr {-([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
    select clear

    # Stripe k is centered at first + k pitch. The generator puts its drain
    # on the even stripes, which are used as source here so that the outer
    # stripes face the tap ring.
    set first [expr {-$fingers * $pitch / 2.0}]
    set half [expr {$finger_width / 2.0}]

    # measure edges outwards from the array
    set stripe_edge [expr {-$first + 0.15}]
    set strap_in [expr {$stripe_edge + 0.25}]
    set strap_out [expr {$strap_in + $gate_strap}]
    set tap_in [expr {$strap_out + $gap}]
    set tap_out [expr {$tap_in + $tap_width}]
    set pin_out [expr {$tap_out + $gate_pin}]
    set row_in [expr {$half + 0.14}]
    set row_out [expr {$row_in + $gate_row}]
    set source_in [expr {$row_out + $gap}]
    set source_out [expr {$source_in + $source_bus}]
    set drain_in [expr {$source_out + $bus_gap}]
    set drain_out [expr {$drain_in + $drain_bus}]
    set stripe_start [expr {$half - $inset}]
    set gate_pin_half [expr {$half - 1.0}]
    set via_edge [expr {$tap_out - $inset}]

    puts "clamp: drawing buses, tap ring and gate straps"
    foreach side {1 -1} {
        # widen the gate row
        paint_box m1 -$strap_out [expr {$side * $row_in}] $strap_out [expr {$side * $row_out}]

        # draw the source bus over the tap
        set source_via_in [expr {$side * ($source_in + $inset)}]
        set source_via_out [expr {$side * ($source_out - $pin_strip)}]
        foreach layer {psd m1 m3 m4} {
            paint_box $layer -$tap_out [expr {$side * $source_in}] $tap_out [expr {$side * $source_out}]
        }

        # Keep contacts and vias inside their metal, because Magic cuts
        # them right up to the edge of the area painted.
        paint_box psc -$via_edge $source_via_in $via_edge [expr {$side * ($source_out - $inset)}]
        paint_box via3 -$via_edge $source_via_in $via_edge $source_via_out

        # draw the drain bus
        foreach layer {m1 m2 m3 m4} {
            paint_box $layer -$tap_out [expr {$side * $drain_in}] $tap_out [expr {$side * $drain_out}]
        }
        foreach layer {via1 via2 via3} {
            paint_box $layer -$via_edge [expr {$side * ($drain_in + $inset)}] \
                $via_edge [expr {$side * ($drain_out - $pin_strip)}]
        }

        # run the stripes out to their buses
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$first + $k * $pitch}]
            set left [expr {$x - 0.1}]
            set right [expr {$x + 0.1}]
            if {$k % 2 == 0} {
                paint_box m2 $left [expr {$side * $stripe_start}] $right [expr {$side * $source_out}]
                paint_box via1 $left $source_via_in $right $source_via_out
                paint_box via2 $left $source_via_in $right $source_via_out
            } else {
                paint_box m2 $left [expr {$side * $stripe_start}] $right [expr {$side * ($drain_in + $inset)}]
            }
        }

        # join the gate rows at the ends and bring out the pin
        set inner [expr {$side * $strap_in}]
        set outer [expr {$side * $strap_out}]
        paint_box m1 $inner -$row_out $outer $row_out
        paint_box via1 [expr {$inner + $side * $inset}] -$gate_pin_half \
            [expr {$outer - $side * $inset}] $gate_pin_half
        paint_box m2 $inner -$gate_pin_half [expr {$side * $pin_out}] $gate_pin_half

        # Close the tap ring at the sides, with its contacts kept apart from
        # the bus contacts. Magic cuts each contact rectangle on its own, so
        # abutting rectangles give cuts closer than Cnt.b allows.
        paint_box psd [expr {$side * $tap_in}] -$source_out [expr {$side * $tap_out}] $source_out
        paint_box m1 [expr {$side * $tap_in}] -$source_out [expr {$side * $tap_out}] $source_out
        paint_box psc [expr {$side * ($tap_in + $inset)}] -[expr {$source_in - 0.4}] \
            [expr {$side * ($tap_out - $inset)}] [expr {$source_in - 0.4}]
    }

    # label the pins on the via-free edge strips
    foreach side {1 -1} {
        label_pin D m2 -$tap_out [expr {$side * ($drain_out - $pin_strip)}] \
            $tap_out [expr {$side * $drain_out}]
        label_pin S m3 -$tap_out [expr {$side * ($source_out - $pin_strip)}] \
            $tap_out [expr {$side * $source_out}]
        label_pin G m2 [expr {$side * $tap_out}] -$gate_pin_half \
            [expr {$side * $pin_out}] $gate_pin_half
    }

    select top cell
    puts "clamp: bounding box [box values] um"

    # Set the paths and write the cells, because saving to a path renames
    # the cell after that path and the GDS would then carry the path.
    set array [instance list celldef clamp_array]
    cellname filepath clamp build/layout
    cellname filepath $array build/layout
    writeall force clamp $array
    gds write build/layout/clamp.gds
}

if {[catch draw_clamp message]} {
    puts stderr "clamp: $message"
    exit 1
}
puts "clamp: wrote build/layout/clamp.mag and build/layout/clamp.gds"
quit -noprompt
