# crowbar-pad core

set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout]
cd $out
addpath $out

drc off
cellname rename (UNNAMED) crowbar_pad_core
load crowbar_pad_core
tech unlock *
units microns

source [file join $here shapes.tcl]

proc place {cell name x y {flip ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$flip ne ""} {$flip}
    identify $name
    select clear
}

# place the cells
# The clamp's origin is its centre, so it sits at (44.5, 16.94) to fill
# x 0 to 89 and y 0 to 33.88. Dp2 is flipped so that its A faces Dp1's K
# below the row and its K faces Dp3's A above it. The trigger is mirrored
# so that its GATE strip faces the clamp.
place clamp xclamp 0 0
place diode_n xdn 0.5 55.5
place diode_p xdp1 8 40
place diode_p xdp2 34.16 40 upsidedown
place diode_p xdp3 60.32 40
place trigger xtrigger 97 0 sideways

# pad: Dn's K and Dp1's A meet on Metal5, then a stack to TopMetal2
stack 3 5 1.8 65.2 4.8 66.2
rect m3 1.7 64.2 4.9 66.3
rect m5 1.5 66.0 25.0 68.0
rect m5 15.0 64.4 25.0 68.0
rect m5 8.0 68.0 16.0 74.0
rect m6 8.0 68.0 16.0 74.0
rect m7 8.0 68.0 16.0 74.0
rect via5 9.0 69.0 15.0 73.0
rect via6 9.5 69.5 14.5 72.5
pin PAD m7 8.0 68.0 16.0 74.0

# W1: Dp1's K band down to Metal3 below the row, up to Dp2's A
rect m1 15.0 38.0 25.0 41.2
stack 1 3 15.5 38.3 24.5 38.9
rect m3 15.0 37.5 50.0 39.5
rect m5 45.0 37.8 50.0 40.5
stack 3 5 45.5 38.3 49.5 39.0
pin W1 m3 30.0 37.5 34.0 39.5

# W2: Dp2's K band up to Metal3 above the row, up to Dp3's A
rect m1 45.0 63.8 55.0 67.9
stack 1 3 45.5 67.1 54.5 67.7
rect m3 45.0 66.5 75.0 68.5
rect m5 70.0 64.5 75.0 68.5
stack 3 5 70.5 67.3 74.5 68.0
pin W2 m3 58.0 66.5 62.0 68.5

# VDD: both drain buses of the clamp, Dp3's K and the trigger's top bus on
# a Metal4 strip
rect m4 91.0 0.0 94.0 83.0
rect m4 91.0 80.9 100.0 82.9
rect m4 87.0 0.1 94.0 4.9
rect m4 87.0 29.0 94.0 33.8
rect m1 83.0 40.69 93.5 41.22
stack 1 4 91.5 40.85 93.5 41.05
pin VDD m4 91.0 10.0 94.0 20.0

# VSS: both source buses of the clamp and Dn's A on a Metal3 strip, and
# the trigger's bottom bus on Metal5 under the clamp
rect m3 -6.0 0.1 -3.0 57.0
stack 3 5 -5.5 0.2 -3.5 0.8
rect m5 -6.0 0.1 96.5 2.9
rect m5 96.0 0.1 101.0 0.9
rect m3 -6.0 5.6 1.5 10.9
rect m3 -6.0 23.0 1.5 28.3
rect m1 -6.0 55.6 1.0 56.05
stack 1 3 -5.5 55.73 -3.5 55.93
pin VSS m3 -6.0 40.0 -3.0 50.0

# GATE: the trigger's output strip to both gate plates of the clamp, which
# are joined over the array on Metal5
stack 2 5 0.2 15.0 0.8 18.0
stack 2 5 88.2 15.0 88.8 18.0
rect m5 0.1 14.9 88.9 18.1
rect m3 88.1 15.0 98.0 18.0
pin GATE m5 40.0 14.9 50.0 18.1

# save the core and its cells, then write the whole hierarchy
select top cell
save crowbar_pad_core
gds write crowbar_pad_core.raw.gds
puts "wrote [file join $out crowbar_pad_core].mag and crowbar_pad_core.raw.gds"
quit -noprompt
