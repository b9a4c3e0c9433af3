# cicada-lift pump layout, run from the worktree root in batch Magic
set out [file normalize build/layout]
file mkdir $out
foreach f [glob -nocomplain $out/*.mag $out/*.gds] {file delete $f}
cd $out
snap internal

# Coordinates are Magic internal units of 5 nm, so 200 units are 1 um.

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A generated device lands with the low corner of its FIXED_BBOX on the box, so it is moved to put its origin on (x, y).
proc device {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
    select cell $name
    set bbox [cellname property [instance list celldef] FIXED_BBOX]
    box values 0 0 0 0
    move to [expr {$x + [lindex $bbox 0]}] [expr {$y + [lindex $bbox 1]}]
    select clear
}

proc place {cell name x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    select cell [lindex [select list] 0]
    identify $name
    select clear
}

# ring of MV substrate tap with contacts and local interconnect, drawn outside the box x1 y1 x2 y2
proc subring {x1 y1 x2 y2} {
    set w 58
    rect mvpsubdiff [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    rect mvpsubdiff [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    rect mvpsubdiff [expr {$x1 - $w}] $y1 $x1 $y2
    rect mvpsubdiff $x2 $y1 [expr {$x2 + $w}] $y2
    rect locali [expr {$x1 - 46}] [expr {$y1 - 46}] [expr {$x2 + 46}] [expr {$y1 - 12}]
    rect locali [expr {$x1 - 46}] [expr {$y2 + 12}] [expr {$x2 + 46}] [expr {$y2 + 46}]
    rect locali [expr {$x1 - 46}] [expr {$y1 - 46}] [expr {$x1 - 12}] [expr {$y2 + 46}]
    rect locali [expr {$x2 + 12}] [expr {$y1 - 46}] [expr {$x2 + 46}] [expr {$y2 + 46}]
    rect mvpsubdiffcont [expr {$x1 + 40}] [expr {$y1 - 46}] [expr {$x2 - 40}] [expr {$y1 - 12}]
    rect mvpsubdiffcont [expr {$x1 + 40}] [expr {$y2 + 12}] [expr {$x2 - 40}] [expr {$y2 + 46}]
    rect mvpsubdiffcont [expr {$x1 - 46}] [expr {$y1 + 40}] [expr {$x1 - 12}] [expr {$y2 - 40}]
    rect mvpsubdiffcont [expr {$x2 + 12}] [expr {$y1 + 40}] [expr {$x2 + 46}] [expr {$y2 - 40}]
}

# macrodiode
load macrodiode -silent
device main pfet_g5v0d10v5 0 0 w 5 l 0.5 nf 4 guard 1 topc 1 botc 0
device wa pfet_g5v0d10v5 781 300 w 2 l 0.5 nf 1 guard 1 topc 1 botc 0
device wk pfet_g5v0d10v5 -781 -364 w 2 l 0.5 nf 1 guard 1 topc 0 botc 1
rect nwell -1089 -826 1089 762

# K: main gates and drains, the A-side well switch gate, the K-side well switch source
rect metal1 -725 505 827 551
rect metal1 -181 464 -135 505
rect metal1 135 464 181 505
rect metal1 -725 -128 -679 505

# A: main sources, the A-side well switch source, the K-side well switch gate
rect metal1 -827 -620 725 -564
foreach x {-339 -23 293} {
    rect metal1 $x -564 [expr {$x + 46}] -536
}
rect metal1 679 -564 725 64

# NW: both well switch drains onto their tap rings
rect metal1 837 250 1023 350
rect viali 977 283 1011 317
rect metal1 -1023 -414 -837 -314
rect viali -1011 -381 -977 -347
rect locali 433 300 585 334
rect locali -585 -300 -433 -266

subring -1189 -926 1189 862
pin A metal1 -827 -620 725 -564
pin K metal1 -725 505 827 551
save macrodiode
gds write macrodiode.gds
quit -noprompt
