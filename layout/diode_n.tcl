# Pad-to-VSS diode layout

# Each island is D G S G D, so every finger keeps its own drain as the
# schematic's ad and pd assume, and each gate's poly runs through all rows.

set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout]
file mkdir $out

drc off
cellname rename (UNNAMED) diode_n
load diode_n
tech unlock *

# --- rules and sizes (um) ------------------------------------------------
# The device sizes come from the schematic: l is taken as drawn there, and
# the floor plan below stops if w, ng or m no longer fit it.
proc schparam {file key} {
    set f [open $file]; set text [read $f]; close $f
    if {![regexp -line "^$key=(\\S+)\$" $text -> v]} {error "$file gives no $key"}
    return [expr {[string map {u ""} $v] + 0}]
}
set sch [file join [file dirname $here] xschem diode_n.sch]
set L [schparam $sch l]                  ;# gate length
set W      0.9    ;# finger width
set nrow   6
set nisl   2      ;# islands a row, two fingers each
if {[schparam $sch ng] != 1 || abs([schparam $sch w] - $W) > 1e-6
    || [schparam $sch m] != 2*$nrow*$nisl} {
    error "xschem/diode_n.sch no longer gives one finger of $W um in [expr {2*$nrow*$nisl}] copies"
}
set cs     0.16   ;# Cont size (Cnt.a)
set csp    0.18   ;# Cont space (Cnt.b)
set ae     0.07   ;# Activ enclosure of Cont (Cnt.c)
set cg     0.11   ;# Cont on Activ to GatPoly (Cnt.f)
set sstrip [expr {$cs + 2*$cg}]          ;# 0.38 shared source
set dstrip [expr {$ae + $cs + $cg}]      ;# 0.34 end drain
set islgap 0.21   ;# island to island (Act.b)
set rowgap 0.25   ;# row to row: 3.3 V gates over Activ (Gat.b1)
set pend   0.18   ;# GatPoly end cap (Gat.c)
set pcg    0.14   ;# Cont on GatPoly to Activ (Cnt.e)
set pe     0.07   ;# GatPoly enclosure of Cont (Cnt.d)
set ringw  [expr {$cs + 2*$ae}]          ;# 0.30 ring Activ
set ringx  0.21   ;# end drain to ring (Act.b; pSD.d 0.18 + the ring's 0.03 pSD)
set ringt  0.43   ;# top row to ring (pSD.j1 0.40 + 0.03)
set ringb  0.44   ;# bottom row to ring (poly contact end 0.37 + Gat.d 0.07)
set m1end  0.05   ;# Metal1 end cap over Cont (M1.c1)
set vh     0.10   ;# half a via area (0.19 cut + 0.005 border)

# K routing: the metal of the column strips over the drains (1 to 5).
# Magic's C-only extraction of K: Metal1 4.38 fF, Metal2 4.23, Metal3 4.22,
# Metal4 4.33, Metal5 4.48.
set kroute 3
set metals {m1 m2 m3 m4 m5}
set vias   {via1 via2 via3 via4}
set km     [lindex $metals [expr {$kroute - 1}]]

# The ring's lower-left corner sits 0.27 um in from the cell's origin,
# which leaves room for the thick-oxide marker and pSD around it.
set margin 0.27
set ox [expr {$margin + $ringw + $ringx}]
set oy [expr {$margin + $ringw + $ringb}]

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
proc sq {layer x y h} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}

# --- x positions ------------------------------------------------------------
# islands: {x1 x2}; gates: {x1 x2}; sources: contact centre x;
# dcols: drain columns, each a list of the contact centres it joins
set iw [expr {2*$dstrip + 2*$L + $sstrip}]
set islands {}
set gates {}
set sources {}
set dcontacts {}
for {set i 0} {$i < $nisl} {incr i} {
    set x0 [expr {$i*($iw + $islgap)}]
    lappend islands [list $x0 [expr {$x0 + $iw}]]
    set g1 [expr {$x0 + $dstrip}]
    set g2 [expr {$g1 + $L + $sstrip}]
    lappend gates [list $g1 [expr {$g1 + $L}]] [list $g2 [expr {$g2 + $L}]]
    lappend sources [expr {$g1 + $L + $sstrip/2.0}]
    lappend dcontacts [expr {$x0 + $ae + $cs/2.0}] [expr {$x0 + $iw - $ae - $cs/2.0}]
}
set rowlen [expr {$nisl*$iw + ($nisl - 1)*$islgap}]
# facing drains of neighbouring islands share one column
set dcols [list [list [lindex $dcontacts 0]]]
for {set i 1} {$i < [llength $dcontacts] - 1} {incr i 2} {
    lappend dcols [list [lindex $dcontacts $i] [lindex $dcontacts [expr {$i + 1}]]]
}
lappend dcols [list [lindex $dcontacts end]]
set pitch  [expr {$W + $rowgap}]
set toprow [expr {($nrow - 1)*$pitch + $W}]

# ring edges
set rx1 [expr {-$ringx - $ringw}]
set rx2 [expr {$rowlen + $ringx + $ringw}]
set ry1 [expr {-$ringb - $ringw}]
set ry2 [expr {$toprow + $ringt + $ringw}]

# --- diffusion and gates ----------------------------------------------------
for {set r 0} {$r < $nrow} {incr r} {
    set y1 [expr {$r*$pitch}]
    foreach isl $islands {
        lassign $isl x1 x2
        rect hvndiff $x1 $y1 $x2 [expr {$y1 + $W}]
    }
}
set pcy1 [expr {-$pcg - $cs}]            ;# poly contact row
set pcy2 [expr {-$pcg}]
foreach g $gates {
    lassign $g gx1 gx2
    rect poly $gx1 [expr {$pcy1 - $pe}] $gx2 [expr {$toprow + $pend}]
    for {set r 0} {$r < $nrow} {incr r} {
        set y1 [expr {$r*$pitch}]
        rect hvnfet $gx1 $y1 $gx2 [expr {$y1 + $W}]
    }
}

# --- p-tap ring (hv p+ on the substrate) -----------------------------------
rect hvpsd $rx1 $ry1 $rx2 [expr {$ry1 + $ringw}]
rect hvpsd $rx1 [expr {$ry2 - $ringw}] $rx2 $ry2
rect hvpsd $rx1 $ry1 [expr {$rx1 + $ringw}] $ry2
rect hvpsd [expr {$rx2 - $ringw}] $ry1 $rx2 $ry2

# --- A: Metal1 and contacts ---------------------------------------------------
set kb1 [expr {$ry1 + $ae}]
rect m1 $rx1 $kb1 $rx2 $pcy2
foreach cx [list [expr {$rx1 + $ringw/2.0}] [expr {$rx2 - $ringw/2.0}]] {
    rect m1 [expr {$cx - $cs/2.0}] $kb1 [expr {$cx + $cs/2.0}] [expr {$ry2 - $ae}]
}
foreach sx $sources {
    rect m1 [expr {$sx - $cs/2.0}] $pcy2 [expr {$sx + $cs/2.0}] [expr {$toprow - $ae}]
    for {set r 0} {$r < $nrow} {incr r} {
        rect hvndc [expr {$sx - $cs/2.0}] [expr {$r*$pitch + $ae}] \
            [expr {$sx + $cs/2.0}] [expr {$r*$pitch + $W - $ae}]
    }
}
foreach g $gates {
    lassign $g gx1 gx2
    rect pc [expr {$gx1 + $pe}] $pcy1 [expr {$gx2 - $pe}] $pcy2
}
set cb [expr {$ry1 + $ae}]
rect hvpsc [expr {$rx1 + $ae}] $cb [expr {$rx2 - $ae}] [expr {$cb + $cs}]
foreach cx [list [expr {$rx1 + $ringw/2.0}] [expr {$rx2 - $ringw/2.0}]] {
    rect hvpsc [expr {$cx - $cs/2.0}] $cb [expr {$cx + $cs/2.0}] [expr {$ry2 - $ae}]
}
# the top of the ring: whole under a K route above Metal1, else in pieces
set ct [expr {$ry2 - $ae - $cs}]
set gapK 0.30
set edges [list [expr {$rx1 + $ae}]]
if {$kroute == 1} {
    foreach col $dcols {
        lappend edges [expr {[lindex $col 0] - $cs/2.0 - $gapK}] [expr {[lindex $col end] + $cs/2.0 + $gapK}]
    }
}
lappend edges [expr {$rx2 - $ae}]
foreach {a b} $edges {
    rect m1 $a [expr {$ct - $m1end}] $b [expr {$ct + $cs + $m1end}]
    rect hvpsc [expr {$a + $m1end}] $ct [expr {$b - $m1end}] [expr {$ct + $cs}]
}

# --- K: drain contacts, column strips, bus ------------------------------------
set ch [expr {$W - 2*$ae}]               ;# drain contact column: two cuts
set vy [expr {$ry2 + 0.60}]              ;# bus centre, above the ring
set bh 0.25                              ;# half the bus height
set ph 0.15                              ;# half a Metal1 landing under via1
set colx {}
foreach col $dcols {
    set cx [expr {([lindex $col 0] + [lindex $col end])/2.0}]
    lappend colx $cx
    set lx1 [expr {[lindex $col 0] - $cs/2.0}]
    set lx2 [expr {[lindex $col end] + $cs/2.0}]
    if {[llength $col] == 1} {
        set lx1 [expr {$cx - 0.11}]
        set lx2 [expr {$cx + 0.11}]
    }
    for {set r 0} {$r < $nrow} {incr r} {
        set yc [expr {$r*$pitch + $W/2.0}]
        foreach dx $col {
            rect hvndc [expr {$dx - $cs/2.0}] [expr {$yc - $ch/2.0}] [expr {$dx + $cs/2.0}] [expr {$yc + $ch/2.0}]
        }
        if {$kroute == 1} {
            # Metal1 over the contacts; the column strip joins them
            rect m1 $lx1 [expr {$yc - $ch/2.0}] $lx2 [expr {$yc + $ch/2.0}]
        } else {
            rect m1 $lx1 [expr {$yc - $ch/2.0}] $lx2 [expr {$yc + $ch/2.0}]
            for {set k 1} {$k < $kroute} {incr k} {
                sq [lindex $vias [expr {$k - 1}]] $cx $yc $vh
                if {$k < $kroute - 1} {sq [lindex $metals $k] $cx $yc 0.19}
            }
        }
    }
    if {$kroute == 1} {
        set sw [expr {$cs/2.0}]
        rect m1 [expr {$cx - $sw}] [expr {$W/2.0 - $ch/2.0}] [expr {$cx + $sw}] $vy
        sq m1 $cx $vy $ph
    } else {
        set yb [expr {$W/2.0 - $vh - 0.05}]
        rect $km [expr {$cx - 0.10}] $yb [expr {$cx + 0.10}] $vy
    }
}
set c0 [lindex $colx 0]
set cn [lindex $colx end]
if {$kroute == 1} {
    set busm m2
    foreach cx $colx {sq via1 $cx $vy $vh}
} else {
    set busm $km
}
rect $busm [expr {$c0 - $ph}] [expr {$vy - $bh}] [expr {$cn + $ph}] [expr {$vy + $bh}]

# --- port labels -------------------------------------------------------------
set mid [expr {($c0 + $cn)/2.0}]
at [expr {$mid - 0.4}] [expr {$vy - $bh}] [expr {$mid + 0.4}] [expr {$vy + $bh}]
label K c [string map {m metal} $busm]
port make 1
at $rx1 $kb1 $rx2 $pcy2
label A c metal1
port make 2

# --- report and write --------------------------------------------------------
puts [format "diode_n: ring %.3f x %.3f um (outer edges)" [expr {$rx2 - $rx1}] [expr {$ry2 - $ry1}]]
puts [format "diode_n: K bus on %s, x %.3f to %.3f, y %.3f to %.3f; A band on metal1, x %.3f to %.3f, y %.3f to %.3f" \
    $busm [expr {$c0 - $ph + $ox}] [expr {$cn + $ph + $ox}] [expr {$vy - $bh + $oy}] [expr {$vy + $bh + $oy}] \
    [expr {$rx1 + $ox}] [expr {$rx2 + $ox}] [expr {$kb1 + $oy}] [expr {$pcy2 + $oy}]]
select top cell
puts "diode_n: bounding box of the drawn layers [box values] um"
select clear
# save and write from inside the folder: "save PATH/NAME" renames the cell
# to PATH/NAME, and the GDS would carry that name
set cwd [pwd]
cd $out
save diode_n
gds write diode_n.gds
cd $cwd
puts "wrote [file join $out diode_n].mag and .gds"
quit -noprompt
