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
    identify $name
    select clear
}

# via1 on a source or drain strip centred at (x, y), widening the strip where the cut lands
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 42}] [expr {$x + 26}] [expr {$y + 42}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect metal2 [expr {$x - 42}] [expr {$y - 30}] [expr {$x + 42}] [expr {$y + 30}]
}

# via stack from metal lo up to metal hi, one via every 300 units upwards from (x, y)
proc stack {x y lo hi} {
    set via {_ via1 via2 via3 via4}
    for {set m $lo} {$m < $hi} {incr m} {
        set yy [expr {$y + 300 * ($m - $lo)}]
        rect metal$m [expr {$x - 120}] [expr {$yy - 120}] [expr {$x + 120}] [expr {$yy + 120}]
        set top [expr {$m + 1 < $hi ? $yy + 420 : $yy + 120}]
        rect metal[expr {$m + 1}] [expr {$x - 120}] [expr {$yy - 120}] [expr {$x + 120}] $top
        rect [lindex $via $m] [expr {$x - 80}] [expr {$yy - 80}] [expr {$x + 80}] [expr {$yy + 80}]
    }
}

proc mcon {x y} {
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

# ring of MV tap with contacts and local interconnect, drawn outside the box x1 y1 x2 y2
proc tapring {diff contact x1 y1 x2 y2} {
    set w 58
    rect $diff [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    rect $diff [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    rect $diff [expr {$x1 - $w}] $y1 $x1 $y2
    rect $diff $x2 $y1 [expr {$x2 + $w}] $y2
    rect locali [expr {$x1 - 46}] [expr {$y1 - 46}] [expr {$x2 + 46}] [expr {$y1 - 12}]
    rect locali [expr {$x1 - 46}] [expr {$y2 + 12}] [expr {$x2 + 46}] [expr {$y2 + 46}]
    rect locali [expr {$x1 - 46}] [expr {$y1 - 46}] [expr {$x1 - 12}] [expr {$y2 + 46}]
    rect locali [expr {$x2 + 12}] [expr {$y1 - 46}] [expr {$x2 + 46}] [expr {$y2 + 46}]
    rect $contact [expr {$x1 + 40}] [expr {$y1 - 46}] [expr {$x2 - 40}] [expr {$y1 - 12}]
    rect $contact [expr {$x1 + 40}] [expr {$y2 + 12}] [expr {$x2 - 40}] [expr {$y2 + 46}]
    rect $contact [expr {$x1 - 46}] [expr {$y1 + 40}] [expr {$x1 - 12}] [expr {$y2 - 40}]
    rect $contact [expr {$x2 + 12}] [expr {$y1 + 40}] [expr {$x2 + 46}] [expr {$y2 - 40}]
}

proc subring {x1 y1 x2 y2} {
    tapring mvpsubdiff mvpsubdiffcont $x1 $y1 $x2 $y2
}

# isolated p-well x1 y1 x2 y2 over deep n-well, with its n-well ring and a substrate ring outside
proc isowell {x1 y1 x2 y2} {
    rect pwell $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 320}] [expr {$y1 - 320}] [expr {$x2 + 320}] $y1
    rect nwell [expr {$x1 - 320}] $y2 [expr {$x2 + 320}] [expr {$y2 + 320}]
    rect nwell [expr {$x1 - 320}] $y1 $x1 $y2
    rect nwell $x2 $y1 [expr {$x2 + 320}] $y2
    rect dnwell [expr {$x1 - 220}] [expr {$y1 - 220}] [expr {$x2 + 220}] [expr {$y2 + 220}]
    tapring mvnsubdiff mvnsubdiffcont [expr {$x1 - 131}] [expr {$y1 - 131}] [expr {$x2 + 131}] [expr {$y2 + 131}]
    subring [expr {$x1 - 520}] [expr {$y1 - 520}] [expr {$x2 + 520}] [expr {$y2 + 520}]
}

# met3 drop from a via stack on met1 at (x, y) down to a met2 line at height line
proc drop {x y line} {
    stack $x $y 1 3
    rect metal3 [expr {$x - 120}] [expr {$line - 120}] [expr {$x + 120}] [expr {$y + 420}]
    stack $x $line 2 3
}

# MIM pair midpoint in the gap of a column: diodes, the node or phase plates tabbed in from both sides,
# and the two top plates joined on met4. lower and upper are the plate edges that face the gap.
# With flip set the lower member is turned over: its top plate goes to the node on met4 and its met3 bottom plate
# to the midpoint, so that the bottom plate's substrate capacitance sits on the midpoint instead of the pumped node.
proc midpoint {name cx lower upper {flip 0}} {
    set gm [expr {($lower + $upper) / 2 - 300}]
    device ${name}da diode_pd2nw_05v5 [expr {$cx - 2000}] $gm w 1 l 1
    device ${name}db diode_pd2nw_05v5 [expr {$cx + 2000}] $gm w 1 l 1
    if {$flip} {
        stack [expr {$cx - 3200}] $gm 1 4
        rect metal4 [expr {$cx - 3400}] [expr {$lower - 340}] [expr {$cx - 3000}] [expr {$gm + 720}]
        rect metal3 [expr {$cx - 120}] [expr {$lower - 40}] [expr {$cx + 120}] [expr {$gm + 300}]
    } else {
        stack [expr {$cx - 3200}] $gm 1 3
        rect metal3 [expr {$cx - 3400}] [expr {$lower - 40}] [expr {$cx - 3000}] [expr {$gm + 420}]
    }
    stack [expr {$cx + 3200}] $gm 1 3
    rect metal3 [expr {$cx + 3000}] [expr {$gm + 180}] [expr {$cx + 3400}] [expr {$upper + 40}]
    stack $cx $gm 1 4
    set strap [expr {$flip ? $gm + 480 : $lower - 340}]
    rect metal4 [expr {$cx - 300}] $strap [expr {$cx + 300}] [expr {$upper + 360}]
    rect metal1 [expr {$cx - 3200}] [expr {$gm - 45}] [expr {$cx - 2155}] [expr {$gm + 45}]
    rect metal1 [expr {$cx - 1900}] [expr {$gm - 45}] [expr {$cx + 1845}] [expr {$gm + 45}]
    rect metal1 [expr {$cx + 2100}] [expr {$gm - 45}] [expr {$cx + 3200}] [expr {$gm + 45}]
    mcon [expr {$cx - 2185}] $gm
    mcon [expr {$cx + 1815}] $gm
}

proc capacitor {name side x y {height {}}} {
    if {$height eq {}} {set height $side}
    device $name cap_mim_m3_1 $x $y w $side l $height lmax 50 wmax 50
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

# A and K are also brought up on met2 to the top edge
rect metal1 -1000 -620 -827 -564
via1 -970 -592
rect metal2 -1000 -622 -940 920
rect metal1 827 505 1000 551
via1 970 528
rect metal2 940 498 1000 920

# substrate ring, strapped on met1 along its lower side for the level above to tie to VSS
subring -1189 -926 1189 862
rect metal1 -1150 -990 1150 -920
foreach x {-1000 -700 -400 -100 200 500 800} {
    mcon $x -955
}
pin A metal1 -827 -620 725 -564
pin K metal1 -725 505 827 551
save macrodiode
gds write macrodiode.gds

# driver
# Both inverters have their gates joined between the rows, so the PMOS have their gate contacts below and the NMOS above.
# Strip k of a device with nf fingers sits at x + (k - nf/2) 158.
load driver -silent
set x1 0
set x2 1500
set yp 1600
device mp1 pfet_g5v0d10v5 $x1 $yp w 4 l 0.5 nf 2 guard 1 topc 0 botc 1
device mn1 nfet_g5v0d10v5 $x1 0 w 4 l 0.5 nf 1 guard 1 topc 1 botc 0
device mp2 pfet_g5v0d10v5 $x2 $yp w 5 l 0.5 nf 12 guard 1 topc 0 botc 1
device mn2 nfet_g5v0d10v5 $x2 0 w 5 l 0.5 nf 6 guard 1 topc 1 botc 0
rect nwell -387 838 2677 2362

# VDRV: PMOS sources and their tap rings
rect metal1 -400 2240 2700 2340
rect metal1 -400 2130 400 2340
foreach x {-158 158} {
    rect metal1 [expr {$x - 23}] 2036 [expr {$x + 23}] 2240
}
foreach k {0 2 4 6 8 10 12} {
    set x [expr {$x2 + ($k - 6) * 158}]
    rect metal1 [expr {$x - 23}] 2136 [expr {$x + 23}] 2240
}
mcon -217 2167
mcon 217 2167
foreach x {-900 -600 -300 0 300 600 900} {
    mcon [expr {$x2 + $x}] 2267
}

# VSS: NMOS sources and their tap rings
rect metal1 -400 -700 2700 -565
rect metal1 -190 -700 -56 -530
rect metal1 -102 -530 -56 -431
mcon -153 -562
foreach k {0 2 4 6} {
    set x [expr {$x2 + ($k - 3) * 158}]
    rect metal1 [expr {$x - 23}] -565 [expr {$x + 23}] -531
}
foreach x {-400 -100 100 400} {
    mcon [expr {$x2 + $x}] -662
}

# IN: first inverter gates, brought out to the left on met2
rect metal1 -125 1149 125 1195
rect metal1 -46 447 46 1149
rect metal1 -800 760 -46 840
stack -700 800 1 2
rect metal2 -1000 680 -700 920

# INB: first inverter drains onto the second inverter gates
via1 79 -31
via1 0 1636
rect metal2 53 -61 310 -1
rect metal2 -26 1606 310 1666
rect metal2 250 -61 310 1666
rect metal2 250 770 1160 830
rect metal1 [expr {$x2 - 441}] 501 [expr {$x2 + 441}] 547
rect metal1 [expr {$x2 - 915}] 1049 [expr {$x2 + 915}] 1095
rect metal1 [expr {$x2 - 441}] 547 [expr {$x2 + 441}] 1049
rect via1 1074 774 1126 826

# OUT: second inverter drains
foreach k {1 3 5 7 9 11} {
    via1 [expr {$x2 + ($k - 6) * 158}] 1636
}
foreach k {1 3 5} {
    via1 [expr {$x2 + ($k - 3) * 158}] -31
}
rect metal2 [expr {$x2 - 832}] 1606 [expr {$x2 + 1060}] 1666
rect metal2 [expr {$x2 - 358}] -61 [expr {$x2 + 1060}] -1
rect metal2 [expr {$x2 + 1000}] -61 [expr {$x2 + 1060}] 1666

pin VDRV metal1 -400 2240 2700 2340
pin VSS metal1 -400 -700 2700 -565
pin IN metal2 -1000 680 -580 920
pin OUT metal2 [expr {$x2 + 1000}] -61 [expr {$x2 + 1060}] 1666
save driver
gds write driver.gds

# dickson
# Column k holds node k: its pump capacitor pair, the lower member on Nk and the upper on the phase, with the two
# midpoint diodes between them. Macro-diode k sits below, between columns k-1 and k. The lower members of nodes 2 to 5
# are turned over (top plate on Nk), see midpoint. Node 6 has a third member, C6C, in the free space above C1, so its
# column's upper member ends on M6U instead of PH1.
load dickson -silent
set pitch 9000
set right 69000

foreach k {1 2 3 4 5 6 7} {
    place macrodiode d$k [expr {($k - 0.5) * $pitch}] 0
}

# capacitors: the lower row starts at y 2100, a 13 um gap for the midpoint diodes, then the upper row
set phase {_ _ PH1 PH2 PH1 PH2 PH1 _}
capacitor c1 25.5 $pitch 4650
foreach k {2 3 4 5 6 7} {
    set side [expr {$k == 7 ? 40 : 36}]
    set width [expr {$k == 6 ? 44 : $side}]
    set height [expr {$k == 6 ? 40 : $side}]
    set half [expr {$height * 100}]
    set cx [expr {$k * $pitch}]
    set name [expr {$k == 7 ? "cd" : "c$k"}]
    set lower [expr {2100 + $half}]

    # column 6 has its gap cut to the least that the midpoint cell needs
    set gap [expr {$k == 6 ? 1410 : 2680}]
    set upper [expr {$lower + 2 * $half + $gap}]
    capacitor ${name}a $width $cx $lower $height
    capacitor ${name}b $width $cx $upper $height
    set topa [expr {$lower + $half + 40}]
    set botb [expr {$upper - $half - 40}]
    midpoint $name $cx $topa $botb [expr {$k <= 5}]

    # phase buses above the upper row, PH1 on met3 and PH2 on met2
    if {$k < 7} {
        set top [expr {$botb + 2 * $half + 80}]
        if {$k == 6} {
            rect metal3 [expr {$cx - 400}] [expr {$top - 40}] [expr {$cx + 400}] 20170
            stack $cx 20050 3 4
        } elseif {[lindex $phase $k] eq "PH1"} {
            rect metal3 [expr {$cx - 400}] [expr {$top - 40}] [expr {$cx + 400}] 20800
        } else {
            rect metal3 [expr {$cx - 400}] [expr {$top - 40}] [expr {$cx + 400}] 19900
            stack $cx 19750 2 3
        }
    }
}
rect metal2 0 19600 57000 19900
rect metal3 0 20400 57000 20800

# C1: top plate on N1 from below, bottom plate up to PH2 along its right side, clear of C6C
stack $pitch 1300 2 4
rect metal4 [expr {$pitch - 300}] 1180 [expr {$pitch + 300}] 2300
rect metal3 10800 7200 11600 19900
stack 11200 19750 2 3

# C6C above C1: top plate on M6U, bottom plate up to PH1
# M6U runs on met4 between the upper row and the phase buses, to stay off both phases.
set cx 5320
capacitor c6c 50 $cx 12560 50
rect metal4 [expr {$cx - 300}] 17260 [expr {$cx + 300}] 20150
rect metal4 [expr {$cx - 300}] 19950 [expr {6 * $pitch + 120}] 20150
rect metal3 [expr {$cx + 2000}] 17560 [expr {$cx + 2800}] 20800

# its clamp diode from PH1 to M6U, kept clear of the PH2 bus
set xd [expr {$cx + 1200}]
device c6cd diode_pd2nw_05v5 $xd 19050 w 1 l 1
stack $cx 19050 1 4
stack [expr {$cx + 2400}] 19050 1 3
rect metal1 $cx 19005 [expr {$xd - 155}] 19095
rect metal1 [expr {$xd + 100}] 19005 [expr {$cx + 2400}] 19095
mcon [expr {$xd - 185}] 19050

# node routes above the macro-diodes, with the nodes that the stacking stage uses dropped to lines below them
foreach k {1 2 3 4 5 6 7} {
    set cx [expr {$k * $pitch}]
    set kx [expr {$cx - $pitch / 2 + 970}]
    rect metal2 [expr {$kx - 30}] 900 [expr {$kx + 30}] 1400
    if {$k < 7} {
        set ax [expr {$cx + $pitch / 2 - 970}]
        rect metal2 [expr {$ax - 30}] 900 [expr {$ax + 30}] 1400
        rect metal2 [expr {$kx - 30}] 1200 [expr {$ax + 30}] 1400
    } else {
        rect metal2 [expr {$kx - 30}] 1200 [expr {$cx + 200}] 1400
    }
}
# Nodes 2 to 5 reach the top plate of their turned-over lower member on met4, the others the bottom plate on met3.
foreach k {2 3 4 5} {
    set cx [expr {$k * $pitch}]
    stack $cx 1300 2 4
    rect metal4 [expr {$cx - 300}] 1480 [expr {$cx + 300}] 2400
}
foreach k {6 7} {
    set cx [expr {$k * $pitch}]
    rect metal3 [expr {$cx - 200}] 1180 [expr {$cx + 200}] 2100
    stack $cx 1300 2 3
}
foreach {k y} {2 -1300 3 -1700 4 -2100 6 -2500 7 -2900} {
    set cx [expr {$k * $pitch}]
    rect metal3 [expr {$cx - 200}] [expr {$y - 120}] [expr {$cx + 200}] 1420
    stack $cx $y 2 3
    rect metal2 [expr {$cx - 120}] [expr {$y - 100}] $right [expr {$y + 100}]
}

# VDD: first macro-diode, bus below the node lines, up the right side to the upper C_D member
rect metal2 3500 -3500 3560 -600
rect metal2 3500 -3500 68000 -3200
stack 67850 -3350 2 3
rect metal3 67700 -3500 68000 16600
rect metal3 67100 15000 67800 16000

pin VDD metal2 3500 -3500 68000 -3200
pin PH1 metal3 0 20400 57000 20800
pin PH2 metal2 0 19600 57000 19900
pin N1 metal2 [expr {$pitch - 3560}] 1200 [expr {$pitch + 3560}] 1400
pin N2 metal2 [expr {2 * $pitch}] -1400 $right -1200
pin N3 metal2 [expr {3 * $pitch}] -1800 $right -1600
pin N4 metal2 [expr {4 * $pitch}] -2200 $right -2000
pin N5 metal2 [expr {5 * $pitch - 3560}] 1200 [expr {5 * $pitch + 3560}] 1400
pin N6 metal2 [expr {6 * $pitch}] -2600 $right -2400
pin VD metal2 [expr {7 * $pitch}] -3000 $right -2800
save dickson
gds write dickson.gds

# stack
# Drawn in the slice's coordinates to the right of the Dickson chain, whose node lines it continues. From left to
# right: T1A and T1B in their own n-wells, D_S2 and D_S3, a free corridor for the pump's vertical VOUT and VD buses,
# T2A and T2B in an isolated p-well, and the Cr pair. Ce sits above T1B and D_S2, and T3 with its body switch sits
# in a second isolated p-well above T2.
load stack -silent
set yr 1000

# node lines, each as far as its last tap
foreach {y end} {-1300 87980 -1700 88840 -2100 87120 -2500 71620 -2900 86519} {
    rect metal2 68800 [expr {$y - 100}] $end [expr {$y + 100}]
}
rect metal2 67800 -3500 101200 -3200

# T1 half with nf fingers at x: its substrate ring, and the gate strap dropped to the node line at height line
proc t1half {name x nf line} {
    global yr
    set half [expr {79 * $nf}]
    device $name pfet_g5v0d10v5 $x $yr w 5 l 0.5 nf $nf guard 1 topc 0 botc 1
    subring [expr {$x - $half - 329}] [expr {$yr - 862}] [expr {$x + $half + 329}] [expr {$yr + 862}]
    rect metal1 [expr {$x - $half + 33}] [expr {$yr - 551}] [expr {$x + $half - 33}] [expr {$yr - 505}]
    rect metal1 [expr {$x - 46}] -300 [expr {$x + 46}] [expr {$yr - 505}]
    drop $x -300 $line
}

# T1A: gate on N6, source and n-well on VD, drain on VS1
set x 71500
t1half t1a $x 4 -2500
rect metal1 [expr {$x - 339}] [expr {$yr + 564}] [expr {$x + 620}] [expr {$yr + 700}]
foreach k {-316 0 316} {
    rect metal1 [expr {$x + $k - 23}] [expr {$yr + 536}] [expr {$x + $k + 23}] [expr {$yr + 564}]
}
mcon [expr {$x - 200}] [expr {$yr + 667}]
mcon [expr {$x + 200}] [expr {$yr + 667}]
drop [expr {$x + 500}] [expr {$yr + 632}] -2900
foreach k {-158 158} {
    via1 [expr {$x + $k}] [expr {$yr + 36}]
}
rect metal2 71300 [expr {$yr + 6}] 73500 [expr {$yr + 66}]

# T1B: gate on N4, source and n-well on VS1, drain on VP
set x 74000
t1half t1b $x 2 -2100
rect metal1 73400 [expr {$yr + 564}] [expr {$x + 300}] [expr {$yr + 700}]
foreach k {-158 158} {
    rect metal1 [expr {$x + $k - 23}] [expr {$yr + 536}] [expr {$x + $k + 23}] [expr {$yr + 564}]
}
mcon [expr {$x - 250}] [expr {$yr + 667}]
mcon [expr {$x + 250}] [expr {$yr + 667}]
rect metal2 73440 [expr {$yr + 6}] 73500 [expr {$yr + 632}]
via1 73470 [expr {$yr + 632}]
via1 $x [expr {$yr + 36}]
rect metal2 [expr {$x - 42}] [expr {$yr + 6}] [expr {$x + 42}] [expr {$yr + 216}]
stack $x [expr {$yr + 336}] 2 3
rect metal3 [expr {$x - 120}] [expr {$yr + 216}] [expr {$x + 120}] 3400
stack $x 2600 2 3

# D_S2 from VD to VS, D_S3 from VS to VOUT
place macrodiode ds2 77500 $yr
place macrodiode ds3 81000 $yr
stack 76530 1800 2 3
rect metal3 76410 -3020 76650 1920
stack 76530 -2900 2 3
rect metal2 78440 1900 78500 2400
rect metal2 80000 1900 80060 2400
rect metal2 78440 2200 80060 2400
rect metal2 81940 1900 82000 2400
rect metal2 81940 2200 82800 2400
stack 82800 2300 2 3

# Ce: top plate on VS, bottom plate on VP
# The met3 bottom plate carries the MIM's parasitic to the substrate. On VP, which T1 and T2 drive hard,
# it only costs drive charge. On VS it would load the stacked node and divide the step by Ce / (Ce + Cp).
capacitor ce 26 76500 6000
stack 79250 2300 2 4
rect metal4 78600 2480 79370 2720
rect metal4 78600 2480 78900 3700

# T2A and T2B in an isolated p-well on VREF, its deep n-well and n-well ring on VD
isowell 86559 189 88459 1811
mcon 86399 $yr
drop 86399 $yr -2900

# T2A from VP to VM, gate on N4; T2B from VM to VREF, gate on N2
device t2a nfet_g5v0d10v5 87000 $yr w 5 l 0.5 nf 2 guard 1 topc 0 botc 1
device t2b nfet_g5v0d10v5 87860 $yr w 5 l 0.5 nf 4 guard 1 topc 0 botc 1
rect metal1 86875 [expr {$yr - 547}] 87125 [expr {$yr - 501}]
rect metal1 86954 -800 87046 [expr {$yr - 501}]
drop 87000 -800 -2100
rect metal1 87577 [expr {$yr - 547}] 88143 [expr {$yr - 501}]
rect metal1 87814 -800 87906 [expr {$yr - 501}]
drop 87860 -800 -1300
rect metal1 86700 [expr {$yr + 564}] 89300 [expr {$yr + 700}]
foreach x {87544 87860 88176} {
    rect metal1 [expr {$x - 23}] [expr {$yr + 531}] [expr {$x + 23}] [expr {$yr + 564}]
}
foreach x {86800 87200 87500 88200} {
    mcon $x [expr {$yr + 662}]
}
foreach x {86842 87158 87702 88018} {
    via1 $x [expr {$yr - 200}]
}
rect metal2 86800 [expr {$yr - 230}] 88060 [expr {$yr - 170}]
via1 87000 [expr {$yr + 36}]
rect metal2 86970 [expr {$yr + 6}] 87030 2700
rect metal2 74000 2500 87030 2700

# T3 and its body switch in a second isolated p-well on PW3, above the first, its deep n-well and
# n-well ring on VD through a met3 strap down to T2's drop, which holds PW3's junction reversed
# T3 in the VREF well had its junction on N3 forward-biased in every non-overlap gap.
set yt 4400
isowell 86559 [expr {$yt - 811}] 88529 [expr {$yt + 811}]
mcon 86399 $yt
stack 86399 $yt 1 3
rect metal3 86279 $yr 86519 [expr {$yt + 420}]

# T3 from N3 to VREF, gate on N2; MB1 from PW3 to N3, gate on VREF; MB2 from PW3 to VREF, gate on N3
set xa 86921
set xt 87544
set xb 88167
device mb1 nfet_g5v0d10v5 $xa $yt w 2 l 0.5 nf 1 guard 1 topc 0 botc 1
device t3 nfet_g5v0d10v5 $xt $yt w 5 l 0.5 nf 2 guard 1 topc 0 botc 1
device mb2 nfet_g5v0d10v5 $xb $yt w 2 l 0.5 nf 1 guard 1 topc 1 botc 0

# PW3: the guard rings and both switch drains, on a met1 bar along the top
rect metal1 [expr {$xa - 102}] [expr {$yt + 564}] [expr {$xb + 203}] [expr {$yt + 700}]
rect metal1 [expr {$xa - 102}] [expr {$yt + 231}] [expr {$xa - 56}] [expr {$yt + 564}]
mcon [expr {$xa - 79}] [expr {$yt + 362}]
foreach x {-200 0 200} {
    mcon [expr {$xt + $x}] [expr {$yt + 662}]
}
rect metal1 [expr {$xb + 157}] [expr {$yt + 330}] [expr {$xb + 203}] [expr {$yt + 564}]
mcon [expr {$xb + 180}] [expr {$yt + 362}]
rect metal1 [expr {$xb + 56}] [expr {$yt - 391}] [expr {$xb + 102}] [expr {$yt - 231}]
mcon [expr {$xb + 79}] [expr {$yt - 362}]

# N3: T3 drain, MB1 source and MB2 gate on met2, down to the N3 line on met3
foreach x [list [expr {$xa + 79}] $xt] {
    via1 $x [expr {$yt + 100}]
}
via1 $xb [expr {$yt + 224}]
rect metal2 [expr {$xa + 37}] [expr {$yt + 70}] 88840 [expr {$yt + 130}]
rect metal2 [expr {$xb - 30}] [expr {$yt + 70}] [expr {$xb + 30}] [expr {$yt + 254}]
stack 88720 [expr {$yt + 100}] 2 3
rect metal3 88600 -1820 88840 [expr {$yt + 220}]
stack 88720 -1700 2 3

# VREF: T3 sources, MB2 source and MB1 gate on met2, down to the Cr tap on met3
foreach x [list $xa [expr {$xt - 158}] [expr {$xt + 158}] [expr {$xb - 79}]] {
    via1 $x [expr {$yt - 224}]
}
rect metal2 [expr {$xa - 42}] [expr {$yt - 254}] 89320 [expr {$yt - 194}]
stack 89200 [expr {$yt - 224}] 2 3
rect metal3 89080 [expr {$yr + 812}] 89320 [expr {$yt - 104}]

# N2: T3 gate, down through both wells
rect metal1 [expr {$xt - 125}] [expr {$yt - 547}] [expr {$xt + 125}] [expr {$yt - 501}]
rect metal1 [expr {$xt - 46}] [expr {$yt - 1500}] [expr {$xt + 46}] [expr {$yt - 501}]
drop $xt [expr {$yt - 1500}] -1300

# Cr pair: lower member on VREF, upper on VDD
stack 89200 [expr {$yr + 632}] 1 3
rect metal3 89080 [expr {$yr + 812}] 91100 [expr {$yr + 1052}]
capacitor cra 45 95700 1540
capacitor crb 45 95700 13220
midpoint cr 95700 6080 8680
stack 101050 -3350 2 3
rect metal3 100900 -3500 101200 13800
rect metal3 100300 12800 101000 13800

pin VDD metal2 67800 -3500 101200 -3200
pin VD metal2 68800 -3000 86519 -2800
pin NTOP metal2 68800 -2600 71620 -2400
pin NTAP metal2 68800 -2200 87120 -2000
pin NREF metal2 68800 -1800 88840 -1600
pin NLOW metal2 68800 -1400 87980 -1200
pin VOUT metal3 82680 2180 82920 2420
pin VS metal2 78440 2200 80060 2400
pin VP metal2 74000 2500 87030 2700
pin VREF metal3 89080 [expr {$yr + 812}] 91100 [expr {$yr + 1052}]
save stack
gds write stack.gds

# slice
load slice -silent
place dickson chain 0 0
place stack stage 0 0

# VSS bus below the Dickson chain, tied to every macro-diode ring
rect metal2 0 -4300 69000 -4000
foreach k {1 2 3 4 5 6 7} {
    set x [expr {($k - 0.5) * $pitch}]
    stack $x -4150 2 3
    rect metal3 [expr {$x - 120}] -4270 [expr {$x + 120}] -535
    stack $x -955 1 3
}

pin VDD metal2 3500 -3500 68000 -3200
pin VSS metal2 0 -4300 69000 -4000
pin PH1 metal3 0 20400 57000 20800
pin PH2 metal2 0 19600 57000 19900
pin VD metal2 68800 -3000 86519 -2800
pin VOUT metal3 82680 2180 82920 2420
save slice
gds write slice.gds

# pump
# Slices are stacked in a common-centroid column of weights 4 2 4 1 4 2 4, each with its two drivers on the left.
# The phase inputs and the supplies run as vertical met3 buses on the far left, VOUT and the two VD nets through the
# free corridor of every stacking stage.
load pump -silent
set rowpitch 26000
set rows {4a 2a 4b 1 4c 2b 4d}
set driverx -6000
set top [expr {[llength $rows] * $rowpitch}]
set bus {P1_1 -19000 P2_1 -18100 P1_2 -17200 P2_2 -16300 P1_4 -15400 P2_4 -14500}
foreach {name x} $bus {
    rect metal3 [expr {$x - 150}] -4500 [expr {$x + 150}] $top
}
rect metal3 -12500 -4500 -11500 $top
rect metal3 -11000 -4500 -10000 $top
rect metal3 -9500 -4500 -8500 $top
rect metal3 82400 -4500 83200 $top
rect metal3 83800 -4500 84400 $top
rect metal3 85000 [expr {$rowpitch - 3200}] 85600 [expr {5 * $rowpitch - 2600}]

foreach row $rows {
    set y [expr {[lsearch $rows $row] * $rowpitch}]
    set weight [string index $row 0]
    place slice s_$row 0 $y

    # drivers: PH2 below, PH1 above
    set y2 [expr {$y + 13500}]
    set y1 [expr {$y + 17500}]
    place driver d2_$row $driverx $y2
    place driver d1_$row $driverx $y1
    foreach yd [list $y1 $y2] phase {P1 P2} {
        set x [dict get $bus ${phase}_$weight]
        stack $x [expr {$yd + 800}] 2 3
        rect metal2 $x [expr {$yd + 680}] [expr {$driverx - 1000}] [expr {$yd + 920}]
        rect metal1 -9000 [expr {$yd + 2240}] [expr {$driverx - 400}] [expr {$yd + 2340}]
        stack -9000 [expr {$yd + 2290}] 1 3
        rect metal1 -10500 [expr {$yd - 700}] [expr {$driverx - 400}] [expr {$yd - 565}]
        stack -10500 [expr {$yd - 632}] 1 3
    }
    set out [expr {$driverx + 2500}]
    rect metal2 $out [expr {$y2 + 650}] -200 [expr {$y2 + 950}]
    rect metal2 -500 [expr {$y2 + 650}] -200 [expr {$y + 19900}]
    rect metal2 -500 [expr {$y + 19600}] 0 [expr {$y + 19900}]
    rect metal2 $out [expr {$y1 + 1000}] -900 [expr {$y1 + 1300}]
    stack -1050 [expr {$y1 + 1150}] 2 3
    rect metal3 -1200 [expr {$y1 + 1030}] -900 [expr {$y + 20800}]
    rect metal3 -1200 [expr {$y + 20400}] 0 [expr {$y + 20800}]

    # slice supplies
    rect metal2 -10500 [expr {$y - 4300}] 0 [expr {$y - 4000}]
    stack -10500 [expr {$y - 4150}] 2 3
    rect metal2 -12000 [expr {$y - 3500}] 3500 [expr {$y - 3200}]
    stack -12000 [expr {$y - 3350}] 2 3

    # VD of the weight-4 slices is the pump's, and the two weight-2 slices share theirs
    if {$weight == 4} {
        stack 84100 [expr {$y - 2900}] 2 3
    } elseif {$weight == 2} {
        stack 85300 [expr {$y - 2900}] 2 3
    }
}

# Probe labels on the inner nets of every slice, named as the schematic names them. They let a bench start
# the extracted pump near its working levels by .ic on the schematic's names, and they name the nets of our
# own extraction, which reads no schematic. Each sits on a small patch inside the net's own metal, at a point
# in slice coordinates. The VD nets of the weight-1 and weight-2 slices are named in the same way.
set probes {
    n1 metal2 9000 1300    n2 metal2 18000 1300    n3 metal2 27000 1300
    n4 metal2 36000 1300   n5 metal2 45000 1300    n6 metal2 54000 1300
    xchain_m2 metal4 18000 11000   xchain_m3 metal4 27000 11000   xchain_m4 metal4 36000 11000
    xchain_m5 metal4 45000 11000   xchain_m6 metal4 54000 10640   xchain_md metal4 63000 11440
    xchain_m6u metal4 30000 20050
    xchain_xd1_nw metal1 5430 300    xchain_xd2_nw metal1 14430 300   xchain_xd3_nw metal1 23430 300
    xchain_xd4_nw metal1 32430 300   xchain_xd5_nw metal1 41430 300   xchain_xd6_nw metal1 50430 300
    xchain_xd7_nw metal1 59430 300
    vs metal2 79250 2300   vp metal2 80000 2600   vref metal3 90000 1932
    xstack_mr metal4 95700 7380   xstack_vs1 metal2 72500 1036   xstack_vm metal2 87400 800
    xstack_pw3 metal1 87500 5032  xstack_xds2_nw metal1 78430 1300  xstack_xds3_nw metal1 81930 1300
}
foreach row $rows {
    set y0 [expr {[lsearch $rows $row] * $rowpitch}]
    set nets $probes
    if {$row in {1 2a}} {
        lappend nets vd_[string index $row 0] metal2 70000 -2900
    }
    foreach {net layer x y} $nets {
        set half [expr {$layer in {metal3 metal4} ? 30 : 20}]
        set y [expr {$y0 + $y}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        box values $x $y $x $y
        label [expr {[string match vd_* $net] ? $net : "xs_${row}_$net"}] c $layer
    }
}

foreach {name x} $bus {
    pin $name metal3 [expr {$x - 150}] -4500 [expr {$x + 150}] $top
}
pin VDD metal3 -12500 -4500 -11500 $top
pin VSS metal3 -11000 -4500 -10000 $top
pin VDRV metal3 -9500 -4500 -8500 $top
pin VD metal3 83800 -4500 84400 $top
pin VOUT metal3 82400 -4500 83200 $top
save pump
gds write pump.gds
