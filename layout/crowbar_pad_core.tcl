# crowbar-pad core

set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout]
cd $out
addpath $out

source [file join $here shapes.tcl]
open_cell crowbar_pad_core

# Place a cell by its lower-left corner, or a leaf by its own origin.
proc place {cell name x y {flip ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip eq "origin"} {
        getcell $cell child 0 0
    } else {
        getcell $cell
        if {$flip ne ""} {$flip}
    }
    identify $name
    select clear
}

# place the cells
# The clamp fills x 0 to 89 and y 0 to 33.88, and the trigger is mirrored
# so that its straps face the clamp. The string sits in a row above the
# clamp, with Dp2 flipped so that its A bus meets Dp1's K strap below the
# row and its K strap meets Dp3's A bus above it. Dn is flipped above Dp1,
# so that its K bus faces Dp1's A bus across the pad plate.
set row 37.0
set diode_pitch 30.32
set diode_height 27.81
set dn_y 66.0
source [file join $out diode_n.geometry.tcl]
place clamp xclamp 0 0
place trigger xtrigger 97 0 sideways
place diode_p xdp1 0 $row origin
place diode_p xdp2 $diode_pitch $row origin
select cell xdp2
upsidedown
select clear
place diode_p xdp3 [expr {2*$diode_pitch}] $row origin
place diode_n xdn 0 $dn_y origin
select cell xdn
upsidedown
select clear

# Each diode_p's K band sits 1.6 to 3.6 um up its cell, with its via rows
# at 2.0. Dn's buses come from its own script, so that they follow its w.
proc flipped {y height base} {return [expr {$base + $height - $y}]}
set k_band_row 2.0
lassign $dn_k_bus dn_k_x1 dn_k_y1 dn_k_x2 dn_k_y2
lassign $dn_a_strap dn_a_x1 dn_a_y1 dn_a_x2 dn_a_y2

# pad: TopMetal2 pin over one TopMetal1 plate that holds Dp1's A bus and
# Dn's K bus, joined by a TopVia2 array of four rows of 12
# The plate starts more than 5 um right of the VSS link to keep its
# sidewall load low. The array stops short of the plate's left end, where
# the collector labels sit on TopMetal1 alone.
set plate_bottom [expr {$row + 25.29}]
set plate_top [flipped $dn_k_y1 $dn_height $dn_y]
set plate_x1 3.0
set plate_x2 28.6
set array_x1 [expr {$plate_x2 - [via_span 6 12] - 0.04}]
rect m6 $plate_x1 $plate_bottom $plate_x2 $plate_top
stack 6 7 $array_x1 $plate_bottom $plate_x2 $plate_top
pin PAD m7 $array_x1 $plate_bottom $plate_x2 $plate_top
mark dp1_a m6 3.6 [expr {$plate_bottom + 1.0}] 4.6 [expr {$plate_bottom + 1.2}]
mark dn_k m6 3.6 [expr {$plate_top - 1.2}] 4.6 [expr {$plate_top - 1.0}]

# W1: Dp1's K strap to Dp2's A bus, a TopMetal1 bridge along the row's
# bottom edge. It keeps to the strap's height, because the clamp's VDD bus
# lies below it and W1's coupling to VDD loads the pad.
rect m6 1.34 $row [expr {$diode_pitch + 26.74}] [expr {$row + 2.3}]
pin W1 m6 29.0 $row 33.8 [expr {$row + 2.3}]
mark dp1_k m1 14.0 [expr {$row + $k_band_row - 0.1}] 16.0 [expr {$row + $k_band_row + 0.1}]
mark dp2_a m6 44.0 [expr {$row + 1.0}] 46.0 [expr {$row + 1.2}]

# W2: Dp2's K strap to Dp3's A bus, a TopMetal1 bridge along the row's
# top edge, kept to the strap's height away from the VDD tie above the row
set row_top [expr {$row + $diode_height}]
rect m6 [expr {$diode_pitch + 1.34}] [expr {$row_top - 2.3}] [expr {2*$diode_pitch + 26.74}] $row_top
pin W2 m6 59.4 [expr {$row_top - 2.3}] 64.1 $row_top
set dp2_k_row [flipped $k_band_row $diode_height $row]
mark dp2_k m1 44.0 [expr {$dp2_k_row - 0.1}] 46.0 [expr {$dp2_k_row + 0.1}]
mark dp3_a m6 74.0 [expr {$row_top - 1.7}] 76.0 [expr {$row_top - 1.5}]

# VDD: a TopMetal1 strip right of the clamp that takes Dp3's K strap, both
# drain buses of the clamp and the trigger's VDD column
rect m6 91.0 0.0 95.0 [expr {$row_top + 2.2}]
rect m6 [expr {2*$diode_pitch + 1.34}] $row 95.0 [expr {$row + 2.3}]
rect m6 88.0 0.0 91.0 4.43
rect m6 88.0 29.45 91.0 33.88
rect m6 95.0 40.0 98.0 45.0
pin VDD m6 91.0 10.0 95.0 20.0
mark dp3_k m1 74.0 [expr {$row + $k_band_row - 0.1}] 76.0 [expr {$row + $k_band_row + 0.1}]
mark clamp_drain_upper m4 44.0 31.2 46.0 31.6
mark clamp_drain_lower m4 44.0 2.3 46.0 2.7

# VSS: a TopMetal1 strip left of the clamp that takes both source buses
# and Dn's A strap, and the trigger's VSS on Metal5 from the lower source bus
set dn_strap_bottom [flipped $dn_a_y2 $dn_height $dn_y]
set dn_strap_top [flipped $dn_a_y1 $dn_height $dn_y]
rect m6 -4.64 6.07 -0.64 50.0
rect m6 -0.64 6.07 1.0 10.5
rect m6 -0.64 23.38 1.0 27.81
rect m5 87.0 6.5 98.0 9.5
pin VSS m6 -4.64 40.0 -0.64 50.0
mark clamp_source_upper m4 44.0 25.7 46.0 26.1
mark clamp_source_lower m4 44.0 7.8 46.0 8.2

# Run the link to Dn's A strap up the strip's outer edge, only as wide as
# the rule asks, which keeps it more than 5 um from the pad plate.
set link_x2 [expr {-4.64 + $stress_current*$top_metal1_width_per_ampere}]
rect m6 -4.64 50.0 $link_x2 $dn_strap_top
rect m6 $link_x2 $dn_strap_bottom $dn_a_x1 $dn_strap_top
set dn_a_row [flipped $dn_a_row $dn_height $dn_y]
mark dn_a m1 14.0 [expr {$dn_a_row - 0.1}] 16.0 [expr {$dn_a_row + 0.1}]

# tie the string's substrate rings to VSS at Dp1's left side
rect m1 -4.3 45.0 0.35 47.0
stack 1 6 -4.3 45.0 -1.0 47.0

# Tie Dn's collector ring to VDD on Metal2 from the ring's far corner,
# which keeps the tie away from the pad plate and the W2 bridge, and
# bring it down to the VDD strip right of the string.
lassign $dn_ring dn_ring_x1 dn_ring_y1 dn_ring_x2 dn_ring_y2
set tie_x [expr {$dn_ring_x2 - 0.35}]
set tie_y [expr {[flipped $dn_ring_y1 $dn_height $dn_y] - 0.65}]
rect via1 [expr {$tie_x - 0.2}] $tie_y [expr {$tie_x + 0.2}] [expr {$tie_y + 0.6}]
rect m2 [expr {$tie_x - 0.25}] [expr {$tie_y - 0.05}] 92.0 [expr {$tie_y + 0.65}]
rect m2 91.3 [expr {$row_top + 0.5}] 92.0 [expr {$tie_y + 0.65}]
stack 2 6 91.3 [expr {$row_top + 0.5}] 94.7 [expr {$row_top + 1.9}]

# GATE: the trigger's output strip to both gate plates of the clamp, which
# are joined over the array on Metal5
stack 2 5 0.2 15.0 0.8 18.0
stack 2 5 88.2 15.0 88.8 18.0
rect m5 0.1 14.9 88.9 18.1
rect m3 88.1 15.0 98.0 18.0
pin GATE m5 40.0 14.9 50.0 18.1

# save the core and its cells, then write the whole hierarchy
select top cell
puts "crowbar_pad_core: bounding box [box values] um"
save crowbar_pad_core
gds write crowbar_pad_core.raw.gds
puts "wrote [file join $out crowbar_pad_core].mag and crowbar_pad_core.raw.gds"
quit -noprompt
