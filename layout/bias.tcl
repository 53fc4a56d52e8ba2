# bias cell: reference, cascode and copy legs over their decoupling capacitors (um)

units microns
snap internal
drc off

set folder [file normalize build/layout]
gds readonly true
gds read $folder/npn13G2_nx1.gds
file delete -force $folder/bias.mag
load bias -silent
cellname delete (UNNAMED)

set width 102.0
set height 134.0

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# TopVia1 needs 0.42 um of TopMetal1 around it and TopVia2 0.5 um of both top metals
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 6 ? 0.55 : ($level == 5 ? 0.35 : 0.05)}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# via stack at one point, 0.4 um square up to Metal5 and 2.2 um square from the level under TopVia1
proc pad {low high x y} {
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level >= 6 || ($level == 5 && $high > 5) ? 1.1 : 0.2}]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {$level == 6 ? 1.05 : ($level == 5 ? 0.75 : 0.15)}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Manhattan path through the listed points
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# substrate tap of pSD and Metal1 with Cont inset from its ends
proc tap {x1 y1 x2 y2 {inset 0.07}} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + $inset}] [expr {$y1 + 0.07}] [expr {$x2 - $inset}] [expr {$y2 - 0.07}]
    } else {
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + $inset}] [expr {$x2 - 0.07}] [expr {$y2 - $inset}]
    }
}

# the sides stop short of the top and bottom, so no two Cont rows meet in a corner
proc ring {x1 y1 x2 y2 {side 0.5}} {
    tap $x1 $y1 $x2 [expr {$y1 + $side}]
    tap $x1 [expr {$y2 - $side}] $x2 $y2
    tap $x1 [expr {$y1 + $side}] [expr {$x1 + $side}] [expr {$y2 - $side}] 0.3
    tap [expr {$x2 - $side}] [expr {$y1 + $side}] $x2 [expr {$y2 - $side}] 0.3
}

proc put {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# gencell also places an instance, which is dropped: only its cell is kept
proc generate {gencell params} {
    box 0 0 0 0
    magic::gencell sg13g2::$gencell probe {*}$params
    set cell [instance list celldef probe]
    select cell probe
    delete
    return $cell
}

# The generator's snake leaves 0.13 um of bare field between the last finger and its head, so the
# resistor extracts as an open. The gap is filled with poly inside the generated cell.
# The snake is drawn without its guard ring: the ring leaves a pSD hole between the heads that the
# EXTBlock of extblock.py runs into (EXTB.c). The taps around the snakes are drawn here instead.
proc snake {fingers length} {
    set cell [generate rppd [list w 0.5 l $length nx $fingers snake 1 bar 0 guard 0]]
    load $cell
    set x [expr {($fingers - 1) * 0.49}]
    set y [expr {-$length / 2.0}]
    if {$fingers % 2} {
        rect poly [expr {$x - 0.25}] [expr {-$y + 0.2}] [expr {$x + 0.25}] [expr {-$y + 0.33}]
    } else {
        rect poly [expr {$x - 0.25}] [expr {$y - 0.015}] [expr {$x + 0.25}] [expr {$y + 0.115}]
    }
    load bias
    return $cell
}

# MOS with its gates joined on Metal2 bars above and below the channel. The stripes reach Metal2
# over their middle 40% only, which keeps them clear of the gate bars.
proc mos {type w l nf} {
    generate $type [list w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 viagate 100 viasrc 40 viadrn 40]
}

proc stripe {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# Metal3 bar at height yb over every other stripe from the first, out to x1 and x2
proc bar {x l nf first yb {x1 {}} {x2 {}}} {
    set left [stripe $x $l $nf $first]
    set right $left
    for {set k $first} {$k <= $nf} {incr k 2} {
        set xs [stripe $x $l $nf $k]
        rect metal2 [expr {$xs - 0.175}] [expr {$yb - 0.2}] [expr {$xs + 0.175}] [expr {$yb + 0.2}]
        rect via2 [expr {$xs - 0.125}] [expr {$yb - 0.125}] [expr {$xs + 0.125}] [expr {$yb + 0.125}]
        set right $xs
    }
    if {$x1 ne {}} { set left [expr {min($left, $x1)}] }
    if {$x2 ne {}} { set right [expr {max($right, $x2)}] }
    rect metal3 [expr {$left - 0.2}] [expr {$yb - 0.2}] [expr {$right + 0.2}] [expr {$yb + 0.2}]
}

# npn13G2 by its emitter: collector and base bars widened on Metal1 and strapped on Metal2,
# the substrate ring contacted all round. The base strap stops 0.24 um short of the cell's emitter
# Metal2, the space that Mn.e asks beside a line wider than 0.39 um.
proc npn {x y} {
    put npn13G2_nx1 $x $y
    rect metal1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 1.7}]
    rect via1 [expr {$x - 0.8}] [expr {$y + 1.12}] [expr {$x + 0.8}] [expr {$y + 1.6}]
    rect metal2 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 1.7}]
    rect metal1 [expr {$x - 0.975}] [expr {$y - 1.9}] [expr {$x + 0.975}] [expr {$y - 1.02}]
    rect via1 [expr {$x - 0.8}] [expr {$y - 1.8}] [expr {$x + 0.8}] [expr {$y - 1.12}]
    rect metal2 [expr {$x - 0.925}] [expr {$y - 1.9}] [expr {$x + 1.67}] [expr {$y - 1.025}]
    ring [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x + 3.15}] [expr {$y + 3.58}]
}

# devices
# Magic extracts a snake's l along its centre line, bends included, so the finger lengths are trimmed
# until the extracted l meets the schematic: 96.84, 463.92, 194.32 and 58.0 um.
set cap [generate cap_cmim {w 30 l 30}]
set feed [snake 4 23.75]
set zero [snake 16 28.52]
set pull [snake 8 23.82]
set deg [snake 2 28.56]
set emitter [generate rppd {w 40 l 0.56 bar 0}]
# The generator draws Rref2e 0.86 um wide, the nearest width on its grid, which is 0.35% below the
# schematic's resistance and sets stage 2 about 0.25% lower.
set emitter2 [generate rppd {w 0.857 l 1.37 bar 0}]
set rcas [generate rppd {w 2 l 7.68 bar 0}]
set diode [mos sg13_hv_pmos 4 0.5 1]
set mirror [mos sg13_hv_pmos 4 0.5 4]
set cascode [mos sg13_hv_pmos 10 0.5 16]
set copy_a [mos sg13_hv_pmos 6 1 8]
set copy_b [mos sg13_hv_pmos 7.2 1 8]
set buffer [mos sg13_hv_nmos 8 1 1]
set mcx [mos sg13_hv_nmos 5 0.5 8]

# capacitors: decoupling along the bottom edge, the Miller pair above with the zero resistors between
foreach x {17.6 51.0 84.4} {
    put $cap $x 17.6
}
put $cap 17.6 51.4
put $cap 84.4 51.4
put $zero 42.0 51.4 180
put $zero 60.0 51.4 180

# references side by side: Qref, Qcas, Qref2, Qcopy over their equal feeds, emitter resistors at the ends
set qy 101.0
foreach x {40.2 47.4 54.6 61.8} {
    npn $x $qy
    put $feed $x 84.0 180
}
put $emitter 34.9 94.0 90
put $emitter 67.1 94.0 90
put $emitter2 54.6 107.2

# loop resistors: both degeneration resistors beside Rpull, Rpull2 on the far side
put $deg 15.5 86.0 180
put $deg 19.5 86.0 180
put $pull 27.0 84.5 180
put $pull 75.0 84.5 180
# Rcpd, the ncol pull-down that holds Qcas under its vce_max with the reference absent, as Rpull
put $pull 93.0 84.5 180

# buffers and cascodes
set ny 113.0
put $buffer 42.0 $ny
put $buffer 45.5 $ny
put $mcx 51.7 $ny
put $mcx 60.7 $ny

# PMOS mirrors, each pair on one n-well
put $mirror 35.3 122.36
put $diode 40.06 122.36
put $copy_a 54.0 123.36
put $copy_b 67.6 123.96
put $mirror 81.3 122.36
put $diode 86.06 122.36

# iref clamp on the free left side
put $mirror 7.0 112.0

# vcas generator
put $cascode 84.0 109.0
put $rcas 96.5 109.0

# vss: outer ring, wide strap along the bottom and the plane under the decoupling capacitors
ring 0 0 $width $height
stack 1 5 0.5 0.5 [expr {$width - 0.5}] 1.7
rect metal5 1.3 0.5 100.7 33.2
stack 1 5 0 0.5 1.3 [expr {$height - 0.5}]
stack 1 5 [expr {$width - 1.3}] 0.5 $width [expr {$height - 0.5}]
stack 1 5 1.3 [expr {$height - 1.7}] [expr {$width - 1.3}] [expr {$height - 0.5}]

# tap rings round the Miller capacitors, whose bottom plates lie over the substrate
ring 1.3 34.0 33.6 67.8
ring 68.4 34.0 [expr {$width - 1.3}] 67.8

# zero resistor taps, down to the plane
tap 34.0 35.3 68.0 35.8
tap 34.0 66.9 68.0 67.4
tap 50.75 35.8 51.25 66.9 0.3
rect metal1 50.75 67.4 51.25 69.2
rect metal5 33.6 33.2 68.4 36.0
stack 1 5 34.0 35.3 68.0 35.8

# vss bar across the reference block
# The stacks leave gaps where bref and bref2 climb on Metal4.
tap 1.5 69.2 100.5 69.7
rect metal5 1.3 68.8 100.7 70.4
foreach {x1 x2} {1.3 42.4 43.6 52.0 53.3 100.7} {
    stack 1 5 $x1 69.2 $x2 69.7
}

# taps between the feeds, joined to the npn rings above
foreach x {37.25 43.8 51.0 58.2 64.75} {
    tap [expr {$x - 0.25}] 69.7 [expr {$x + 0.25}] 96.9 0.3
    rect metal1 [expr {$x - 0.25}] 96.9 [expr {$x + 0.25}] 98.37
    stack 1 5 [expr {$x - 0.25}] 72.0 [expr {$x + 0.25}] 95.3
}

# bridges between neighbouring npn rings
foreach x {43.8 51.0 58.2} {
    rect metal1 [expr {$x - 0.9}] 97.87 [expr {$x + 0.9}] 98.37
}

# taps round the loop resistors
foreach x {13.45 17.5 21.75 31.95 70.25 79.75} {
    tap [expr {$x - 0.25}] 69.7 [expr {$x + 0.25}] 101.5 0.3
}
tap 13.2 101.5 32.2 102.0
tap 70.0 101.3 80.0 101.8
foreach x {88.25 97.75} {
    tap [expr {$x - 0.25}] 69.7 [expr {$x + 0.25}] 101.3 0.3
}
tap 88.0 101.3 98.0 101.8
rect metal1 98.0 108.5 100.5 109.5

# emitter resistors: one head strapped to its ring and the vss bar, the other widened for the emitter
rect metal1 33.55 74.3 34.5 113.7
rect metal2 33.6 74.3 34.565 113.7
stack 2 5 33.6 74.3 34.5 76.5
rect metal5 33.55 70.0 34.5 76.5
rect metal2 35.235 74.3 35.9 113.7
rect metal1 67.7 74.3 68.45 113.7
rect metal2 67.435 74.3 68.4 113.7
stack 2 5 67.5 74.3 68.4 76.5
rect metal5 67.7 70.0 68.45 76.5
rect metal2 66.1 74.3 66.765 113.7

# emitters
rect metal2 35.235 100.215 39.4 101.77
rect metal2 62.7 100.215 66.765 101.77
rect metal2 48.3 100.215 50.55 101.77
stack 1 2 50.05 100.215 50.55 101.77
pad 2 3 54.6 100.99
wire metal3 0.4 {54.6 100.99 54.6 106.235}
pad 2 3 54.6 106.235
rect metal1 54.2 107.9 55.0 108.9
rect metal1 53.5 104.3 53.9 105.7

# NMOS rings down to the npn rings
foreach x {40.9 44.5 48.2 63.2} y {108.4 108.4 109.95 109.95} {
    rect metal1 [expr {$x - 0.2}] 104.3 [expr {$x + 0.2}] $y
}

# bases: feeds up to the base straps
foreach x {40.2 47.4 54.6 61.8} {
    rect metal2 [expr {$x + 1.27}] 95.85 [expr {$x + 1.67}] 99.975
}

# vbias: three feeds, Rpull, Mout, Cbias and the pin
foreach x {38.73 45.93 60.33} {
    pad 2 3 $x 96.035
}
wire metal3 0.4 {38.73 96.035 60.33 96.035}
pad 3 4 38.73 96.035
wire metal4 0.4 {38.73 96.035 16.0 96.035}
wire metal4 0.4 {16.0 96.035 7.0 96.035 7.0 109.92}
rect metal2 5.0 109.635 9.0 109.925
pad 2 4 7.0 109.78
wire metal4 0.4 {30.43 96.035 30.43 96.575}
pad 2 4 30.43 96.575
wire metal4 0.4 {32.6 96.035 32.6 122.76}
pad 3 4 32.6 122.76
pad 4 7 16.0 96.035
rect metal7 14.9 0 17.1 96.035
rect via6 14.95 16.55 17.05 18.65

# bref and bref2: zero resistors up to the bases
pad 2 4 49.35 65.82
wire metal4 0.4 {49.35 65.82 49.35 68.0 43.0 68.0 43.0 97.2 41.67 97.2}
pad 2 4 41.67 97.2
pad 2 4 52.65 65.82
wire metal4 0.4 {52.65 65.82 52.65 97.2 56.07 97.2}
pad 2 4 56.07 97.2

# nz and nz2 on Metal5 to the Miller bottom plates
pad 2 5 34.65 65.82
rect metal5 32.9 65.6 34.85 66.0
pad 2 5 67.35 65.82
rect metal5 67.15 65.6 69.1 66.0

# vbias2: Rref2 head down and round to Rpull2, Mout2 and Cbias2
wire metal2 0.36 {53.13 96.035 53.13 71.0}
pad 2 3 53.13 71.0
wire metal3 0.4 {53.13 71.0 78.43 71.0 78.43 96.575}
pad 2 4 78.43 96.575
wire metal4 0.4 {78.43 96.575 78.43 122.76}
pad 3 4 78.43 122.76
wire metal4 0.4 {78.43 96.575 86.0 96.575}
pad 4 7 86.0 96.575
rect metal7 84.9 0 87.1 96.575
rect via6 84.95 16.55 87.05 18.65

# loop resistor heads on vss
foreach {x y} {23.57 96.575 71.57 96.575 89.57 96.575 19.01 100.445 15.01 100.445} {
    wire metal1 0.4 [list $x $y $x 101.7]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
}

# MOS bars: sources at y - 0.4, drains at y + 0.4
bar 42.0 1 1 0 112.6 39.6
bar 42.0 1 1 1 113.4 {} 43.8
bar 45.5 1 1 0 112.6 43.75
bar 45.5 1 1 1 113.4 {} 47.0
bar 51.7 0.5 8 0 112.6 {} 56.5
bar 51.7 0.5 8 1 113.4 {} 57.0
bar 60.7 0.5 8 0 112.6 {} 65.3
bar 60.7 0.5 8 1 113.4
bar 35.3 0.5 4 0 121.96 {} 37.72
bar 35.3 0.5 4 1 122.76 32.6
bar 40.06 0.5 1 0 121.96 38.96
bar 40.06 0.5 1 1 122.76 {} 41.6
bar 54.0 1 8 0 122.96 47.82
bar 54.0 1 8 1 123.76 {} 60.7
bar 67.6 1 8 0 123.56 61.42
bar 67.6 1 8 1 124.36 {} 74.6
bar 81.3 0.5 4 0 121.96 {} 83.72
bar 81.3 0.5 4 1 122.76 78.43
bar 86.06 0.5 1 0 121.96 84.96
bar 86.06 0.5 1 1 122.76 {} 87.6
bar 84.0 0.5 16 0 108.6 {} 91.7
bar 7.0 0.5 4 0 111.6 {} 9.42
bar 7.0 0.5 4 1 112.4 0.3
bar 84.0 0.5 16 1 109.4 75.6

# PMOS sources on their n-well rings
foreach {x y} {37.72 121.96 38.96 121.96 47.82 122.96 61.42 123.56 83.72 121.96 84.96 121.96 91.7 108.6 9.42 111.6} {
    pad 1 3 $x $y
}

# iref: Qref collector, Mbuf gate, Cmiller and the pin on the left edge
wire metal2 0.4 {40.2 102.35 40.2 105.5 42.0 105.5 42.0 108.8}
pad 2 6 41.5 105.5
rect metal6 26.0 104.4 42.6 106.6
rect metal6 8.32 104.4 27.0 106.6
wire metal3 0.4 {9.42 111.6 9.42 105.5}
pad 3 6 9.42 105.5
rect metal6 25.0 64.0 27.0 106.6
rect metal6 0 50.4 3.0 52.4

# pgate and pgate2: buffer drains to the mirror gates
foreach {xd xg xr x1 x2} {43.8 38.5 41.6 36.5 40.06 47.0 83.8 87.6 82.5 86.06} {
    pad 3 4 $xd 113.4
    wire metal4 0.4 [list $xd 113.4 $xd 119.2]
    pad 3 4 $xd 119.2
    wire metal3 0.4 [list $xr 122.76 $xr 119.2 $xg 119.2 $xd 119.2]
    pad 2 3 $xg 119.2
    wire metal2 0.29 [list $xg 119.2 $xg 120.14]
    rect metal2 $x1 119.995 $x2 120.285
}

# nsrc and nsrc2: buffer sources to Rdeg and Rdeg2
pad 2 3 19.99 100.445
wire metal3 0.4 {19.99 100.445 19.99 103.0 39.6 103.0}
pad 3 4 39.6 103.0
wire metal4 0.4 {39.6 103.0 39.6 112.6}
pad 3 4 39.6 112.6
pad 2 3 15.99 100.445
wire metal3 0.4 {15.99 100.445 15.99 104.0 43.75 104.0}
pad 3 4 43.75 104.0
wire metal4 0.4 {43.75 104.0 43.75 112.6}
pad 3 4 43.75 112.6

# cref2 and ccopy: collectors up to the cascode sources
wire metal2 0.4 {54.6 102.35 56.5 102.35 56.5 112.6}
pad 2 3 56.5 112.6
wire metal2 0.4 {61.8 102.35 65.3 102.35 65.3 112.6}
pad 2 3 65.3 112.6

# ncol: Qcas collector to the Mcas diode
wire metal2 0.4 {47.4 102.35 47.4 106.5}
pad 2 4 47.4 106.5
wire metal4 0.4 {47.4 106.5 75.6 106.5 75.6 109.4}
pad 3 4 75.6 109.4
wire metal2 0.29 {84.44 103.78 84.44 102.2}
pad 2 3 84.44 102.2
wire metal3 0.4 {84.44 102.2 75.6 102.2 75.6 109.4}
pad 2 3 96.43 96.575
wire metal3 0.4 {96.43 96.575 96.43 102.2 84.44 102.2}

# ncopy: Mcx drain to the Mpa diode and the Mpb gate
pad 3 4 60.7 113.4
wire metal4 0.4 {60.7 113.4 60.7 123.76}
pad 3 4 60.7 123.76
rect metal2 58.9 119.995 62.6 120.285
pad 2 4 60.7 120.14

# iref2: Mpb and Mcx2 drains, Mbuf2 gate and Cmiller2
pad 3 4 74.6 124.36
wire metal4 0.4 {74.6 124.36 74.6 118.1}
pad 3 6 74.6 118.1
rect metal6 73.6 64.0 75.6 119.2
wire metal3 0.4 {74.6 118.1 45.5 118.1}
pad 3 4 57.0 113.4
wire metal4 0.4 {57.0 113.4 57.0 118.1}
pad 3 4 57.0 118.1
wire metal2 0.29 {45.5 117.22 45.5 118.1}
pad 2 3 45.5 118.1

# vcas: Mcx gates, Ccas and the pin, over to Mcas and Rcas
rect metal2 55.2 115.575 57.2 115.865
wire metal2 0.29 {56.2 115.72 56.2 116.8}
pad 2 7 56.2 116.8
rect metal7 55.1 0 57.3 116.8
rect via6 55.15 16.55 57.25 18.65
rect metal7 55.1 115.7 93.6 117.9
pad 3 7 92.5 116.8
wire metal3 0.4 {92.5 116.8 92.5 108.6 91.7 108.6}
wire metal3 0.4 {92.5 108.6 93.5 108.6 93.5 104.92 96.5 104.92}
pad 2 3 96.5 104.92

# vdd strap along the top edge, fed from every n-well ring and Rcas
stack 1 2 2.0 129.3 100.0 131.0
foreach {x y} {35.3 124.95 40.06 124.95 54.0 126.95 67.6 128.15 81.3 124.95 86.06 124.95} {
    rect metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 129.5
}
wire metal2 0.4 {96.5 113.08 96.5 129.5}

# pins, in the schematic's order
foreach {name layer x y} {iref metal6 0.5 51.4 vbias metal7 16.0 1.0 vcas metal7 56.2 1.0 \
        vdd metal2 50.0 130.1 vss metal5 30.0 1.0 vbias2 metal7 86.0 1.0} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

select top cell
gds write $folder/bias.gds
cd $folder
writeall force
quit -noprompt
