# Pad-to-VSS diode layout

set here [file dirname [file normalize [info script]]]
source [file join $here shapes.tcl]
set out [file join [file dirname $here] build layout]
file mkdir $out
open_cell diode_n

# read the device from the schematic
set schematic [file join [file dirname $here] xschem diode_n.sch]
set length [schematic_param $schematic l]
set fingers [expr {int([schematic_param $schematic ng])}]
set finger_width [schematic_param $schematic w]
set copies [expr {int([schematic_param $schematic m])}]
if {$fingers != 1 || $copies % 2} {
    error "$schematic: the layout draws single fingers in pairs"
}
set islands [expr {$copies / 2}]

# size the row
# One row of islands D G S G D keeps each finger's own drain, as the
# schematic's ad and pd assume. A row this long gives the K bus over the
# drains and the A strap below them room for their TopVia1 cuts in two rows.
set drain_strip [expr {$activ_contact_enclosure + $contact_size + $contact_to_gate}]
set source_strip [expr {$contact_size + 2*$contact_to_gate}]
set tap_width [expr {$contact_size + 2*$activ_contact_enclosure}]
set island_width [expr {2*($drain_strip + $length) + $source_strip}]
set island_pitch [expr {$island_width + $activ_space}]
set row_length [expr {$islands*$island_pitch - $activ_space}]
set row_middle [expr {$finger_width/2.0}]

# size the K bus over the row
# The bus starts above the poly contacts, off the A band's Metal1, which
# saves pad capacitance.
set finger_current [expr {$stress_current / $copies}]
set drain_cuts [expr {int(ceil($finger_current/$via_cut_current - 1e-6))}]
set cuts_needed [expr {int(ceil($stress_current/$via_cut_current - 1e-6))}]
set top_margin [expr {$top_via1_top_metal1_enclosure - $top_via1_cut_border}]
set bus_rows [expr {int(ceil(double($cuts_needed) / [cuts_along 5 $row_length]))}]
set bus_width [expr {max($stress_current*$top_metal1_width_per_ampere, \
    [via_span 5 $bus_rows] + 2*$top_margin)}]
set bus_y1 [expr {max($row_middle - $bus_width/2.0, -$poly_contact_to_activ)}]
set bus_y2 [expr {$bus_y1 + $bus_width}]

# place the p-tap frame, whose bottom side is the A band and whose top
# side clears the K bus
set band_width 2.0
set stack_margin 0.1                  ;# metal beyond a stack's via area
set poly_contact_top [expr {-$poly_contact_to_activ}]
set poly_contact_bottom [expr {$poly_contact_top - $contact_size}]
set band_top [expr {$poly_contact_bottom - $poly_contact_enclosure - $gate_to_activ}]
set top_gap [expr {max($psd_to_thick_nfet_gate + $psd_enclosure_in_pwell, $bus_y2 - $finger_width)}]
set frame_x1 [expr {-$activ_space - $tap_width}]
set frame_x2 [expr {$row_length + $activ_space + $tap_width}]
set frame_y1 [expr {$poly_contact_top - $band_width}]
set frame_y2 [expr {$finger_width + $top_gap + $tap_width}]

# place the collector ring and the reach of the frame's straps
# It is drawn with two contact columns, which keep it low in resistance
# for the current it collects from the substrate.
set guard_width 0.70
set collector_gap [expr {$nwell_to_thick_substrate_tie + $nwell_tie_enclosure}]
set strap_reach [expr {$collector_gap - $metal1_wide_space}]
set band_y1 [expr {$frame_y1 - $strap_reach}]
set guard_x1 [expr {$frame_x1 - $collector_gap - $guard_width}]
set guard_x2 [expr {$frame_x2 + $collector_gap + $guard_width}]
set guard_y1 [expr {$frame_y1 - $collector_gap - $guard_width}]
set guard_y2 [expr {$frame_y2 + $collector_gap + $guard_width}]
set well_x1 [expr {$guard_x1 - $nwell_tie_enclosure}]
set well_x2 [expr {$guard_x2 + $nwell_tie_enclosure}]
set well_y1 [expr {$guard_y1 - $nwell_tie_enclosure}]
set well_y2 [expr {$guard_y2 + $nwell_tie_enclosure}]

# size the A strap below the K bus
# The strap sits 7 um below the bus, past the collector ring. At the
# TopMetal1 space the two would face each other along the whole row, and
# that sidewall loads the pad.
set strap_gap 7.0
set strap_rows [expr {int(ceil(double($cuts_needed) / [cuts_along 5 [expr {$frame_x2 - $frame_x1 - 2*$stack_margin}]]))}]
set strap_width [expr {max($stress_current*$top_metal1_width_per_ampere, \
    [via_span 5 $strap_rows] + 2*$top_margin)}]
set strap_y2 [expr {$bus_y1 - $strap_gap}]
set strap_y1 [expr {$strap_y2 - $strap_width}]

# lay the cell out from its lower-left corner
set origin_x [expr {-$well_x1}]
set origin_y [expr {-min($well_y1, $strap_y1)}]

# draw the islands and gates
set gates {}
set sources {}
set drains {}
for {set island 0} {$island < $islands} {incr island} {
    set x [expr {$island*$island_pitch}]
    rect hvndiff $x 0 [expr {$x + $island_width}] $finger_width
    set gate [expr {$x + $drain_strip}]
    lappend gates $gate [expr {$gate + $length + $source_strip}]
    lappend sources [expr {$gate + $length + $source_strip/2.0}]
    lappend drains [expr {$x + $activ_contact_enclosure + $contact_size/2.0}] \
        [expr {$x + $island_width - $activ_contact_enclosure - $contact_size/2.0}]
}
foreach gate $gates {
    rect poly $gate [expr {$poly_contact_bottom - $poly_contact_enclosure}] \
        [expr {$gate + $length}] [expr {$finger_width + $gate_end_cap}]
    rect hvnfet $gate 0 [expr {$gate + $length}] $finger_width
    rect pc [expr {$gate + $poly_contact_enclosure}] $poly_contact_bottom \
        [expr {$gate + $length - $poly_contact_enclosure}] $poly_contact_top
}

# draw the p-tap frame
# The side contacts stop a contact space short of the band's and the top's,
# so that Magic cuts each area alone.
set inset $activ_contact_enclosure
rect hvpsd $frame_x1 $frame_y1 $frame_x2 $band_top
rect hvpsd $frame_x1 [expr {$frame_y2 - $tap_width}] $frame_x2 $frame_y2
rect hvpsd $frame_x1 $frame_y1 [expr {$frame_x1 + $tap_width}] $frame_y2
rect hvpsd [expr {$frame_x2 - $tap_width}] $frame_y1 $frame_x2 $frame_y2
rect hvpsc [expr {$frame_x1 + $inset}] [expr {$frame_y1 + $inset}] \
    [expr {$frame_x2 - $inset}] [expr {$band_top - $inset}]
rect hvpsc [expr {$frame_x1 + $inset}] [expr {$frame_y2 - $tap_width + $inset}] \
    [expr {$frame_x2 - $inset}] [expr {$frame_y2 - $inset}]
foreach x [list [expr {$frame_x1 + $inset}] [expr {$frame_x2 - $inset - $contact_size}]] {
    rect hvpsc $x [expr {$band_top - $inset + $contact_space}] [expr {$x + $contact_size}] \
        [expr {$frame_y2 - $tap_width + $inset - $contact_space}]
}

# join the sources and gates to the band
# The band's Metal1 stops at the poly contacts' lower edge and reaches up
# only under each island's gates and source, which keeps it off the drain
# landings.
foreach x $sources {
    rect hvndc [expr {$x - $contact_size/2.0}] $inset [expr {$x + $contact_size/2.0}] [expr {$finger_width - $inset}]
    rect m1 [expr {$x - $contact_size/2.0}] $poly_contact_top [expr {$x + $contact_size/2.0}] [expr {$finger_width - $inset}]
}
rect m1 $frame_x1 $band_y1 $frame_x2 $poly_contact_bottom
foreach {left right} $gates {
    rect m1 [expr {$left + $poly_contact_enclosure}] $poly_contact_bottom \
        [expr {$right + $length - $poly_contact_enclosure}] $poly_contact_top
}

# lift the band to the A strap
# The band's Metal1 reaches out over the collector gap, where its Via1
# rows lie. Only Metal2 leaves them, and the stack to TopMetal1 stands
# under the strap, so that no A metal above Metal1 comes near the K bus.
set band_rows [expr {max(2, int(ceil(double($cuts_needed) / [cuts_along 1 [expr {$frame_x2 - $frame_x1 - 2*$stack_margin}]])))}]
set band_via_y2 [expr {$band_y1 + $stack_margin + [via_span 1 $band_rows]}]
stack 1 2 [expr {$frame_x1 + $stack_margin}] [expr {$band_y1 + $stack_margin}] [expr {$frame_x2 - $stack_margin}] $band_via_y2
stack 2 6 [expr {$frame_x1 + $stack_margin}] [expr {$strap_y1 + $top_margin}] \
    [expr {$frame_x2 - $stack_margin}] [expr {$strap_y2 - $top_margin}]
rect m2 $frame_x1 [expr {$strap_y1 + $top_margin - $stack_margin}] $frame_x2 [expr {$band_via_y2 + $stack_margin}]

# strap the frame's top and sides down to the band
# Metal1 alone, because upper metal here would sit beside the K bus and
# drain stacks, and the band's Via1 rows must stay the only group that
# feeds the Metal2 sheet.
set side_x1 [expr {$frame_x1 - $strap_reach}]
set side_x2 [expr {$frame_x2 + $strap_reach}]
set top_y2 [expr {$frame_y2 + $strap_reach}]
rect m1 $side_x1 [expr {$frame_y2 - $tap_width}] $side_x2 $top_y2
foreach {x1 x2} [list $side_x1 [expr {$frame_x1 + $tap_width}] [expr {$frame_x2 - $tap_width}] $side_x2] {
    rect m1 $x1 $frame_y1 $x2 $top_y2
}

# lift each drain to the K bar and bus
set half [expr {($finger_width - 2*$inset)/2.0}]
foreach x $drains {
    rect hvndc [expr {$x - $contact_size/2.0}] [expr {$row_middle - $half}] [expr {$x + $contact_size/2.0}] [expr {$row_middle + $half}]
    via_column 1 5 $x $row_middle $drain_cuts
}
stack 5 6 0 [expr {$bus_y1 + $top_margin}] $row_length [expr {$bus_y2 - $top_margin}]

# draw the n-well collector ring, which the core ties to VDD
foreach {x1 y1 x2 y2} [list \
    $well_x1 $well_y1 $well_x2 [expr {$guard_y1 + $guard_width + $nwell_tie_enclosure}] \
    $well_x1 [expr {$guard_y2 - $guard_width - $nwell_tie_enclosure}] $well_x2 $well_y2 \
    $well_x1 $well_y1 [expr {$guard_x1 + $guard_width + $nwell_tie_enclosure}] $well_y2 \
    [expr {$guard_x2 - $guard_width - $nwell_tie_enclosure}] $well_y1 $well_x2 $well_y2] {
    rect nwell $x1 $y1 $x2 $y2
}
tap_ring nsd nsc $guard_x1 $guard_y1 $guard_x2 $guard_y2 $guard_width

# label the ports
set bus_x1 [expr {-$top_margin}]
set bus_x2 [expr {$row_length + $top_margin}]
set strap_x1 [expr {$frame_x1 + $stack_margin - $top_margin}]
set strap_x2 [expr {$frame_x2 - $stack_margin + $top_margin}]
pin K m6 $bus_x1 $bus_y1 $bus_x2 $bus_y2
pin A m6 $strap_x1 $strap_y1 $strap_x2 $strap_y2

# report the cell
select top cell
puts "diode_n: cell [box values] um, one row of $islands islands, l $length um, fingers $finger_width um"
puts "diode_n: K bus on TopMetal1 [cell_box $bus_x1 $bus_y1 $bus_x2 $bus_y2], $bus_rows TopVia1 rows"
puts "diode_n: A strap on TopMetal1 [cell_box $strap_x1 $strap_y1 $strap_x2 $strap_y2], $strap_rows TopVia1 rows"
puts "diode_n: p-tap frame outer edge [cell_box $frame_x1 $frame_y1 $frame_x2 $frame_y2], A straps to [cell_box $side_x1 $frame_y1 $side_x2 $top_y2]"
puts "diode_n: collector ring Metal1 [cell_box $guard_x1 $guard_y1 $guard_x2 $guard_y2], n-well [cell_box $well_x1 $well_y1 $well_x2 $well_y2]"
puts [format "diode_n: n+ to the collector well %.3f um; %d cuts a drain" \
    [expr {$activ_space + $tap_width + $nwell_to_thick_substrate_tie}] $drain_cuts]

# write the buses for the core, which places Dn by them
set bounds [box values]
set handle [open [file join $out diode_n.geometry.tcl] w]
puts $handle "# diode_n buses in its own coordinates (um), written by layout/diode_n.tcl"
puts $handle "set dn_height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]"
puts $handle "set dn_k_bus {[cell_box $bus_x1 $bus_y1 $bus_x2 $bus_y2]}"
puts $handle "set dn_a_strap {[cell_box $strap_x1 $strap_y1 $strap_x2 $strap_y2]}"
puts $handle "set dn_ring {[cell_box $guard_x1 $guard_y1 $guard_x2 $guard_y2]}"
puts $handle "set dn_a_row [expr {($band_y1 + $stack_margin + $band_via_y2)/2.0 + $origin_y}]"
close $handle
select clear

# Save and write from inside the folder, because "save PATH/NAME" renames
# the cell to PATH/NAME and the GDS would carry that name.
set cwd [pwd]
cd $out
save diode_n
gds write diode_n.gds
cd $cwd
puts "wrote [file join $out diode_n].mag and .gds"
quit -noprompt
