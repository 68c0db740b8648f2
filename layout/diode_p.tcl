# String diode layout

set here [file dirname [file normalize [info script]]]
source [file join $here shapes.tcl]
set out [file join [file dirname $here] build layout]
file mkdir $out
open_cell diode_p

# read the device from the schematic
set schematic [file join [file dirname $here] xschem diode_p.sch]
set length [schematic_param $schematic l]
set fingers [expr {int([schematic_param $schematic ng])}]
set finger_width [expr {[schematic_param $schematic w] / $fingers}]
set copies [expr {int([schematic_param $schematic m])}]
set copies_per_row 5
if {$fingers != 2 || $copies % $copies_per_row} {
    error "$schematic: the layout draws copies of 2 fingers in rows of $copies_per_row"
}
set rows [expr {$copies / $copies_per_row}]

# size the rows
# Each copy is S G D G S with its own sources, and an n-tap stripe runs
# between neighbouring copies so that every anode lies near a tap.
set source_strip [expr {$activ_contact_enclosure + $contact_size + $contact_to_gate}]
set drain_strip [expr {$contact_size + 2*$contact_to_gate}]
set tap_width [expr {$contact_size + 2*$activ_contact_enclosure}]
set copy_width [expr {2*($source_strip + $length) + $drain_strip}]
set tap_column [expr {2*$activ_space + $tap_width}]
set copy_pitch [expr {$copy_width + $tap_column}]
set row_length [expr {$copies_per_row*$copy_pitch - $tap_column}]
set row_pitch [expr {$finger_width + $thick_gate_space}]
set array_top [expr {($rows - 1)*$row_pitch + $finger_width}]
set anode_to_tap [expr {$source_strip + $length + $drain_strip/2.0 + $activ_space}]

# place the n-tap ring, whose bottom side is the K band
set band_width 2.0
set stack_margin 0.1                  ;# metal beyond a stack's via area
set poly_contact_top [expr {-$poly_contact_to_activ}]
set poly_contact_bottom [expr {$poly_contact_top - $contact_size}]
set band_top [expr {$poly_contact_bottom - $poly_contact_enclosure - $gate_to_activ}]
set ring_x1 [expr {-$activ_space - $tap_width}]
set ring_x2 [expr {$row_length + $activ_space + $tap_width}]
set ring_y1 [expr {$poly_contact_top - $band_width}]
set ring_y2 [expr {$array_top + $psd_thick_pfet_gate_enclosure + $psd_to_n_activ_in_nwell + $tap_width}]
set well_x1 [expr {$ring_x1 - $nwell_thick_tie_enclosure}]
set well_x2 [expr {$ring_x2 + $nwell_thick_tie_enclosure}]
set well_y1 [expr {$ring_y1 - $nwell_thick_tie_enclosure}]
set well_y2 [expr {$ring_y2 + $nwell_thick_tie_enclosure}]

# place the substrate ring
# It is drawn with two contact columns, which keep it low in resistance
# for the current it collects from the well's vertical PNP.
set guard_width 0.70
set guard_x1 [expr {$well_x1 - $nwell_to_substrate_tie - $guard_width}]
set guard_x2 [expr {$well_x2 + $nwell_to_substrate_tie + $guard_width}]
set guard_y1 [expr {$well_y1 - $nwell_to_substrate_tie - $guard_width}]
set guard_y2 [expr {$well_y2 + $nwell_to_substrate_tie + $guard_width}]

# size the A strips and bus
set drain_current [expr {$stress_current / $copies}]
set drain_cuts [expr {int(ceil($drain_current/$via_cut_current - 1e-6))}]
set top_margin [expr {$top_via1_top_metal1_enclosure - $top_via1_cut_border}]
set stack_half [expr {[via_span 5 $drain_cuts]/2.0 + $top_margin}]
set strip_half [expr {max($top_metal1_width, \
    $rows*$drain_current*$top_metal1_width_per_ampere)/2.0}]
set bus_width [expr {$stress_current*$top_metal1_width_per_ampere}]
set strip_y1 [expr {$finger_width/2.0 - $stack_half}]
set bus_y1 [expr {$array_top - $finger_width/2.0 + $stack_half}]
set bus_y2 [expr {$bus_y1 + $bus_width}]

# size the K strap below the A strips
set cuts_needed [expr {int(ceil($stress_current/$via_cut_current - 1e-6))}]
set strap_rows [expr {int(ceil(double($cuts_needed) / [cuts_along 5 [expr {$ring_x2 - $ring_x1 - 2*$stack_margin}]]))}]
set strap_width [expr {max($bus_width, [via_span 5 $strap_rows] + 2*$top_margin)}]
set strap_y2 [expr {$strip_y1 - $top_metal1_space}]
set strap_y1 [expr {$strap_y2 - $strap_width}]

# lay the cell out from its lower-left corner
set origin_x [expr {-$guard_x1}]
set origin_y [expr {-min($guard_y1, $strap_y1)}]

# draw the n-well
rect nwell $well_x1 $well_y1 $well_x2 $well_y2

# draw the rows, with each gate through all of them
set gates {}
set drains {}
for {set copy 0} {$copy < $copies_per_row} {incr copy} {
    set x [expr {$copy*$copy_pitch}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row*$row_pitch}]
        rect hvpdiff $x $y [expr {$x + $copy_width}] [expr {$y + $finger_width}]
    }
    set gate [expr {$x + $source_strip}]
    lappend gates $gate [expr {$gate + $length + $drain_strip}]
    lappend drains [expr {$gate + $length + $drain_strip/2.0}]
}
foreach gate $gates {
    rect poly $gate [expr {$poly_contact_bottom - $poly_contact_enclosure}] \
        [expr {$gate + $length}] [expr {$array_top + $gate_end_cap}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row*$row_pitch}]
        rect hvpfet $gate $y [expr {$gate + $length}] [expr {$y + $finger_width}]
    }
    rect pc [expr {$gate + $poly_contact_enclosure}] $poly_contact_bottom \
        [expr {$gate + $length - $poly_contact_enclosure}] $poly_contact_top
}

# draw the n-tap ring and stripes
rect hvnsd $ring_x1 $ring_y1 $ring_x2 $band_top
rect hvnsd $ring_x1 [expr {$ring_y2 - $tap_width}] $ring_x2 $ring_y2
set stripes [list [expr {$ring_x1 + $tap_width/2.0}] [expr {$ring_x2 - $tap_width/2.0}]]
for {set copy 1} {$copy < $copies_per_row} {incr copy} {
    lappend stripes [expr {$copy*$copy_pitch - $tap_column/2.0}]
}
foreach x $stripes {
    rect hvnsd [expr {$x - $tap_width/2.0}] $ring_y1 [expr {$x + $tap_width/2.0}] $ring_y2
}
set inset $activ_contact_enclosure
rect hvnsc [expr {$ring_x1 + $inset}] [expr {$ring_y1 + $inset}] \
    [expr {$ring_x2 - $inset}] [expr {$band_top - $inset}]
rect hvnsc [expr {$ring_x1 + $inset}] [expr {$ring_y2 - $tap_width + $inset}] \
    [expr {$ring_x2 - $inset}] [expr {$ring_y2 - $inset}]
foreach x $stripes {
    rect hvnsc [expr {$x - $contact_size/2.0}] 0 [expr {$x + $contact_size/2.0}] $array_top
}
rect m1 $ring_x1 [expr {$ring_y2 - $tap_width}] $ring_x2 $ring_y2

# contact the sources
for {set copy 0} {$copy < $copies_per_row} {incr copy} {
    set x1 [expr {$copy*$copy_pitch + $inset}]
    set x2 [expr {$copy*$copy_pitch + $copy_width - $inset - $contact_size}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row*$row_pitch}]
        foreach x [list $x1 $x2] {
            rect hvpdc $x [expr {$y + $inset}] [expr {$x + $contact_size}] \
                [expr {$y + $finger_width - $inset}]
        }
    }
}

# strap each stripe and its sources on Metal1 and Metal2
# A column collects a copy's current along its height (half a copy at the
# ends) and takes it down to the band. Metal2 stops where Metal1 alone
# carries what is left, because it couples to the A stacks beside it. The
# via arrays stop short of the band's, so that Magic cuts the two arrays
# apart.
set copy_current [expr {$stress_current / $copies_per_row}]
set columns [list $ring_x1 [expr {$inset + $contact_size}] [expr {$copy_current/2.0}]]
for {set copy 1} {$copy < $copies_per_row} {incr copy} {
    set x [expr {$copy*$copy_pitch}]
    lappend columns [expr {$x - $tap_column - $inset - $contact_size}] [expr {$x + $inset + $contact_size}] $copy_current
}
lappend columns [expr {$row_length - $inset - $contact_size}] $ring_x2 [expr {$copy_current/2.0}]
foreach {x1 x2 current} $columns {
    set metal1_share [expr {($x2 - $x1)/$metal1_width_per_ampere/$current}]
    set metal2_top [expr {$ring_y2 - ($ring_y2 - $ring_y1)*$metal1_share}]
    rect m1 $x1 $ring_y1 $x2 $ring_y2
    rect m2 $x1 $ring_y1 $x2 $metal2_top
    stack 1 2 [expr {$x1 + $stack_margin}] $stack_margin [expr {$x2 - $stack_margin}] [expr {$metal2_top - $stack_margin}]
}

# lift the K band to the strap
# The via rows sit along the band's far edge, because the band's upper
# metals add pad capacitance near the A stacks. Metal5 reaches down to the
# strap's TopVia1.
set band_rows [expr {max(2, int(ceil(double($cuts_needed) / [cuts_along 1 [expr {$ring_x2 - $ring_x1 - 2*$stack_margin}]])))}]
set band_via_y2 [expr {$ring_y1 + $stack_margin + [via_span 1 $band_rows]}]
rect m1 $ring_x1 $ring_y1 $ring_x2 $poly_contact_top
stack 1 5 [expr {$ring_x1 + $stack_margin}] [expr {$ring_y1 + $stack_margin}] [expr {$ring_x2 - $stack_margin}] $band_via_y2
stack 5 6 [expr {$ring_x1 + $stack_margin}] [expr {$strap_y1 + $top_margin}] \
    [expr {$ring_x2 - $stack_margin}] [expr {$strap_y2 - $top_margin}]
rect m5 $ring_x1 [expr {$strap_y1 + $top_margin - $stack_margin}] $ring_x2 [expr {$band_via_y2 + $stack_margin}]

# lift each drain to the A strips and bus
set half [expr {($drain_cuts*$contact_size + ($drain_cuts - 1)*$contact_space)/2.0}]
foreach x $drains {
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row*$row_pitch + $finger_width/2.0}]
        rect hvpdc [expr {$x - $contact_size/2.0}] [expr {$y - $half}] [expr {$x + $contact_size/2.0}] [expr {$y + $half}]
        via_column 1 6 $x $y $drain_cuts
    }
    rect m6 [expr {$x - $strip_half}] $strip_y1 [expr {$x + $strip_half}] $bus_y2
}
set bus_x1 [expr {[lindex $drains 0] - $strip_half}]
set bus_x2 [expr {[lindex $drains end] + $strip_half}]
rect m6 $bus_x1 $bus_y1 $bus_x2 $bus_y2

# draw the p+ substrate ring, which the core ties to VSS
tap_ring psd psc $guard_x1 $guard_y1 $guard_x2 $guard_y2 $guard_width

# label the ports
set strap_x1 [expr {$ring_x1 + $stack_margin - $top_margin}]
set strap_x2 [expr {$ring_x2 - $stack_margin + $top_margin}]
pin A m6 $bus_x1 $bus_y1 $bus_x2 $bus_y2
pin K m6 $strap_x1 $strap_y1 $strap_x2 $strap_y2

# report the cell
set well_width [expr {$well_x2 - $well_x1}]
set well_height [expr {$well_y2 - $well_y1}]
select top cell
puts "diode_p: cell [box values] um, $rows rows of $copies_per_row copies, l $length um, fingers $finger_width um"
puts [format "diode_p: n-well %.3f x %.3f um, area %.4f um2, perimeter %.3f um" $well_width $well_height \
    [expr {$well_width*$well_height}] [expr {2*($well_width + $well_height)}]]
puts "diode_p: A bus on TopMetal1 [cell_box $bus_x1 $bus_y1 $bus_x2 $bus_y2]"
puts "diode_p: K strap on TopMetal1 [cell_box $strap_x1 $strap_y1 $strap_x2 $strap_y2]"
puts "diode_p: n-tap ring outer edge [cell_box $ring_x1 $ring_y1 $ring_x2 $ring_y2], band Metal1 $band_width um"
puts "diode_p: substrate ring Metal1 [cell_box $guard_x1 $guard_y1 $guard_x2 $guard_y2], $guard_width um wide"
puts [format "diode_p: farthest anode point %.3f um from an n-tap; %d cuts a drain" $anode_to_tap $drain_cuts]
select clear

# Save and write from inside the folder, because "save PATH/NAME" renames
# the cell to PATH/NAME and the GDS would carry that name.
set cwd [pwd]
cd $out
save diode_p
gds write diode_p.gds
cd $cwd
puts "wrote [file join $out diode_p].mag and .gds"
quit -noprompt
