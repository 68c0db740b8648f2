# String diode layout

# Each gate's poly runs through all eight rows, so the poly contacts sit only
# at the bottom, in one Metal1 band with the n-tap ring and the K bus. Each
# drain is lifted to Metal5 by its own via stack, because Metal1 beside the
# gates for the whole finger width adds more pad capacitance than the stack.

set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout]
file mkdir $out

drc off
cellname rename (UNNAMED) diode_p
load diode_p
tech unlock *

# --- rules and sizes (um) ------------------------------------------------
# The device sizes come from the schematic: l is taken as drawn there, and
# the floor plan below stops if w, ng or m no longer fit it.
proc schparam {file key} {
    set f [open $file]; set text [read $f]; close $f
    if {![regexp -line "^$key=(\\S+)\$" $text -> v]} {error "$file gives no $key"}
    return [expr {[string map {u ""} $v] + 0}]
}
set sch [file join [file dirname $here] xschem diode_p.sch]
set L [schparam $sch l]                  ;# gate length
set W      2.5    ;# finger width
set nrow   8
set ncopy  5
if {[schparam $sch ng] != 2 || abs([schparam $sch w] - 2*$W) > 1e-6
    || [schparam $sch m] != $nrow*$ncopy} {
    error "xschem/diode_p.sch no longer gives 2 fingers of $W um in [expr {$nrow*$ncopy}] copies"
}
set cs     0.16   ;# Cont size (Cnt.a)
set csp    0.18   ;# Cont space (Cnt.b)
set ae     0.07   ;# Activ enclosure of Cont (Cnt.c)
set cg     0.11   ;# Cont on Activ to GatPoly (Cnt.f)
set dstrip [expr {$cs + 2*$cg}]          ;# 0.38 drain or shared source
set estrip [expr {$ae + $cs + $cg}]      ;# 0.34 end source
set rowgap 0.25   ;# row to row: 3.3 V gates over Activ (Gat.b1)
set pend   0.18   ;# GatPoly end cap (Gat.c)
set pcg    0.14   ;# Cont on GatPoly to Activ (Cnt.e)
set pe     0.07   ;# GatPoly enclosure of Cont (Cnt.d)
set ringw  [expr {$cs + 2*$ae}]          ;# 0.30 ring Activ
set ringx  0.21   ;# end source to ring (Act.b; pSD.c 0.18 + pSD.d1 0.03)
set ringt  0.43   ;# top row to ring (pSD.i1 0.40 + pSD.d1 0.03)
set ringb  0.44   ;# bottom row to ring (poly contact end 0.37 + Gat.d 0.07)
set wenc   0.62   ;# NWell enclosure of thick-oxide Activ (NW.c1, NW.e1)
set m1end  0.05   ;# Metal1 end cap over Cont (M1.c1)
set vh     0.10   ;# half a via area (0.19 cut + 0.005 border, V1.a..V4.a)

# A routing: the metal of the column strips over the drains (1 to 5), and
# the drain contacts a row (0: the whole strip). Magic's C-only extraction
# of A (to K and substrate, l 1.8 um): Metal1 over the whole drain 15.7 fF,
# two contacts and a stack to Metal2 11.3, Metal3 10.3, Metal4 9.8,
# Metal5 9.7. A Metal1 strip beside the gates the whole finger width costs
# more than the stacks.
set aroute 5
set ndc    2
set metals {m1 m2 m3 m4 m5}
set vias   {via1 via2 via3 via4}
set am     [lindex $metals [expr {$aroute - 1}]]

# The well's lower-left corner is the cell's origin: shift the array.
set ox [expr {$wenc + $ringw + $ringx}]
set oy [expr {$wenc + $ringw + $ringb}]

proc um {v} {return [format %.3fum $v]}
proc at {x1 y1 x2 y2} {
    global ox oy
    box values [um [expr {$x1 + $ox}]] [um [expr {$y1 + $oy}]] \
        [um [expr {$x2 + $ox}]] [um [expr {$y2 + $oy}]]
}
proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}
# a square centred at x y
proc sq {layer x y h} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}

# --- x positions along a row ---------------------------------------------
# gates: {x1 x2} each; drains and sources: contact centre x
set gates {}
set drains {}
set sources [list [expr {$ae + $cs/2.0}]]
set x $estrip
for {set k 0} {$k < $ncopy} {incr k} {
    lappend gates [list $x [expr {$x + $L}]]
    set x [expr {$x + $L}]
    lappend drains [expr {$x + $dstrip/2.0}]
    set x [expr {$x + $dstrip}]
    lappend gates [list $x [expr {$x + $L}]]
    set x [expr {$x + $L}]
    if {$k < $ncopy - 1} {
        lappend sources [expr {$x + $dstrip/2.0}]
        set x [expr {$x + $dstrip}]
    }
}
set rowlen [expr {$x + $estrip}]
lappend sources [expr {$rowlen - $ae - $cs/2.0}]
set pitch  [expr {$W + $rowgap}]
set toprow [expr {($nrow - 1)*$pitch + $W}]

# ring and well edges
set rx1 [expr {-$ringx - $ringw}]
set rx2 [expr {$rowlen + $ringx + $ringw}]
set ry1 [expr {-$ringb - $ringw}]
set ry2 [expr {$toprow + $ringt + $ringw}]
set wx1 [expr {$rx1 - $wenc}]
set wx2 [expr {$rx2 + $wenc}]
set wy1 [expr {$ry1 - $wenc}]
set wy2 [expr {$ry2 + $wenc}]

# --- n-well ---------------------------------------------------------------
rect nwell $wx1 $wy1 $wx2 $wy2

# --- rows of diffusion, gates through all rows ----------------------------
for {set r 0} {$r < $nrow} {incr r} {
    set y1 [expr {$r*$pitch}]
    rect hvpdiff 0 $y1 $rowlen [expr {$y1 + $W}]
}
set pcy1 [expr {-$pcg - $cs}]            ;# poly contact row
set pcy2 [expr {-$pcg}]
foreach g $gates {
    lassign $g gx1 gx2
    rect poly $gx1 [expr {$pcy1 - $pe}] $gx2 [expr {$toprow + $pend}]
    for {set r 0} {$r < $nrow} {incr r} {
        set y1 [expr {$r*$pitch}]
        rect hvpfet $gx1 $y1 $gx2 [expr {$y1 + $W}]
    }
}

# --- n-tap ring (hv n+ in the well) ---------------------------------------
rect hvnsd $rx1 $ry1 $rx2 [expr {$ry1 + $ringw}]
rect hvnsd $rx1 [expr {$ry2 - $ringw}] $rx2 $ry2
rect hvnsd $rx1 $ry1 [expr {$rx1 + $ringw}] $ry2
rect hvnsd [expr {$rx2 - $ringw}] $ry1 $rx2 $ry2

# --- K: Metal1 and contacts ---------------------------------------------------
# the bottom band holds the ring's contacts, the poly contacts and the
# source strips' ends
set kb1 [expr {$ry1 + $ae}]
rect m1 $rx1 $kb1 $rx2 $pcy2
# the sides of the ring
foreach cx [list [expr {$rx1 + $ringw/2.0}] [expr {$rx2 - $ringw/2.0}]] {
    rect m1 [expr {$cx - $cs/2.0}] $kb1 [expr {$cx + $cs/2.0}] [expr {$ry2 - $ae}]
}
# source strips from the top row's last contact down into the band
foreach sx $sources {
    rect m1 [expr {$sx - $cs/2.0}] $pcy2 [expr {$sx + $cs/2.0}] [expr {$toprow - $ae}]
}
for {set r 0} {$r < $nrow} {incr r} {
    set y1 [expr {$r*$pitch + $ae}]
    set y2 [expr {$r*$pitch + $W - $ae}]
    foreach sx $sources {
        rect hvpdc [expr {$sx - $cs/2.0}] $y1 [expr {$sx + $cs/2.0}] $y2
    }
}
foreach g $gates {
    lassign $g gx1 gx2
    rect pc [expr {$gx1 + $pe}] $pcy1 [expr {$gx2 - $pe}] $pcy2
}
set cb [expr {$ry1 + $ae}]
rect hvnsc [expr {$rx1 + $ae}] $cb [expr {$rx2 - $ae}] [expr {$cb + $cs}]
foreach cx [list [expr {$rx1 + $ringw/2.0}] [expr {$rx2 - $ringw/2.0}]] {
    rect hvnsc [expr {$cx - $cs/2.0}] $cb [expr {$cx + $cs/2.0}] [expr {$ry2 - $ae}]
}
# the top of the ring: whole under an A route above Metal1, else in pieces
# between the A strips
set ct [expr {$ry2 - $ae - $cs}]
set gapA 0.30                            ;# ring Metal1 to an A strip
set edges [list [expr {$rx1 + $ae}]]
if {$aroute == 1} {
    foreach dx $drains {
        lappend edges [expr {$dx - $cs/2.0 - $gapA}] [expr {$dx + $cs/2.0 + $gapA}]
    }
}
lappend edges [expr {$rx2 - $ae}]
foreach {a b} $edges {
    rect m1 $a [expr {$ct - $m1end}] $b [expr {$ct + $cs + $m1end}]
    rect hvnsc [expr {$a + $m1end}] $ct [expr {$b - $m1end}] [expr {$ct + $cs}]
}

# --- A: drain contacts, column strips, bus ------------------------------------
set bh 0.25                              ;# half the bus height
set vy [expr {$wy2 + $bh}]               ;# bus centre: the bus starts at the well's edge
set ph 0.15                              ;# half a Metal1 landing under via1
if {$aroute == 1} {
    # a Metal1 strip over each drain column, out of the well to via1
    foreach dx $drains {
        rect m1 [expr {$dx - $cs/2.0}] $ae [expr {$dx + $cs/2.0}] $vy
        sq m1 $dx $vy $ph
        for {set r 0} {$r < $nrow} {incr r} {
            rect hvpdc [expr {$dx - $cs/2.0}] [expr {$r*$pitch + $ae}] \
                [expr {$dx + $cs/2.0}] [expr {$r*$pitch + $W - $ae}]
        }
    }
    set busm m2
    foreach dx $drains {sq via1 $dx $vy $vh}
} else {
    # each drain: contacts, a Metal1 landing and a via stack up to the
    # column strip, which runs out of the well to the bus on its own metal
    if {$ndc == 0} {
        set ch [expr {$W - 2*$ae}]
    } else {
        set ch [expr {$ndc*$cs + ($ndc - 1)*$csp}]
    }
    set lh [expr {max($ch/2.0 + $m1end, 0.30)}]   ;# half the Metal1 landing (M1.d)
    set sw 0.10                                     ;# half a strip (M2.a .. M5.a)
    foreach dx $drains {
        for {set r 0} {$r < $nrow} {incr r} {
            set yc [expr {$r*$pitch + $W/2.0}]
            rect m1 [expr {$dx - 0.11}] [expr {$yc - $lh}] [expr {$dx + 0.11}] [expr {$yc + $lh}]
            rect hvpdc [expr {$dx - $cs/2.0}] [expr {$yc - $ch/2.0}] [expr {$dx + $cs/2.0}] [expr {$yc + $ch/2.0}]
            for {set k 1} {$k < $aroute} {incr k} {
                sq [lindex $vias [expr {$k - 1}]] $dx $yc $vh
                if {$k < $aroute - 1} {sq [lindex $metals $k] $dx $yc 0.19}
            }
        }
        set yb [expr {$W/2.0 - $vh - 0.05}]
        rect $am [expr {$dx - $sw}] $yb [expr {$dx + $sw}] $vy
    }
    set busm $am
}
set d0 [lindex $drains 0]
set dn [lindex $drains end]
rect $busm [expr {$d0 - $ph}] [expr {$vy - $bh}] [expr {$dn + $ph}] [expr {$vy + $bh}]

# --- port labels -------------------------------------------------------------
set mid [expr {($d0 + $dn)/2.0}]
at [expr {$mid - 0.4}] [expr {$vy - $bh}] [expr {$mid + 0.4}] [expr {$vy + $bh}]
label A c [string map {m metal} $busm]
port make 1
at $rx1 $kb1 $rx2 $pcy2
label K c metal1
port make 2

# --- report and write --------------------------------------------------------
puts [format "diode_p: well %.3f x %.3f um, area %.4f um2, perimeter %.3f um" \
    [expr {$wx2 - $wx1}] [expr {$wy2 - $wy1}] \
    [expr {($wx2 - $wx1)*($wy2 - $wy1)}] [expr {2*($wx2 - $wx1 + $wy2 - $wy1)}]]
puts [format "diode_p: A bus on %s, x %.3f to %.3f, y %.3f to %.3f; K band on metal1, x %.3f to %.3f, y %.3f to %.3f" \
    $busm [expr {$d0 - $ph + $ox}] [expr {$dn + $ph + $ox}] [expr {$vy - $bh + $oy}] [expr {$vy + $bh + $oy}] \
    [expr {$rx1 + $ox}] [expr {$rx2 + $ox}] [expr {$kb1 + $oy}] [expr {$pcy2 + $oy}]]
select top cell
puts "diode_p: bounding box [box values] um"
select clear
# save and write from inside the folder: "save PATH/NAME" renames the cell
# to PATH/NAME, and the GDS would carry that name
set cwd [pwd]
cd $out
save diode_p
gds write diode_p.gds
cd $cwd
puts "wrote [file join $out diode_p].mag and .gds"
quit -noprompt
