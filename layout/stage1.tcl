# stage1 layout, both halves
#
# draw_half is run once per side. Its u runs from the outer edge (u = 0) to the axis (u = $half),
# and mirror turns u into x, so the p half lies left of x = 0 and the n half is its mirror image.

set half 116.8

set folder [file normalize build/layout]
gds readonly true
gds read $folder/npn13G2_nx10.gds
gds read $folder/npn13G2_nx2.gds
gds read $folder/npn13G2_nx1.gds
load stage1

proc mirror {u} {
    global side half
    return [expr {$side * ($u - $half)}]
}

proc rect {layer u1 y1 u2 y2} {
    set x1 [mirror $u1]
    set x2 [mirror $u2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# TopVia1 needs 0.42 um of TopMetal1 around it and TopVia2 0.5 um of both top metals,
# hence the wider insets above Metal5
proc stack {low high u1 y1 u2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $u1 $y1 $u2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 6 ? 0.55 : ($level == 5 ? 0.35 : 0.1)}]
        rect via$level [expr {$u1 + $inset}] [expr {$y1 + $inset}] [expr {$u2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Substrate tap of Activ and pSD under Metal1, with one row of Cont down its middle
proc tap {u1 y1 u2 y2} {
    rect metal1 $u1 $y1 $u2 $y2
    rect psd $u1 $y1 $u2 $y2
    if {$u2 - $u1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2}]
        rect psc [expr {$u1 + 0.17}] [expr {$middle - 0.08}] [expr {$u2 - 0.17}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($u1 + $u2) / 2}]
        rect psc [expr {$middle - 0.08}] [expr {$y1 + 0.17}] [expr {$middle + 0.08}] [expr {$y2 - 0.17}]
    }
}

# The sides stop short of the top and bottom, so no two Cont rows meet in a corner.
proc ring {u1 y1 u2 y2} {
    tap $u1 $y1 $u2 [expr {$y1 + 0.5}]
    tap $u1 [expr {$y2 - 0.5}] $u2 $y2
    tap $u1 [expr {$y1 + 0.5}] [expr {$u1 + 0.5}] [expr {$y2 - 0.5}]
    tap [expr {$u2 - 0.5}] [expr {$y1 + 0.5}] $u2 [expr {$y2 - 0.5}]
}

proc place {cell u y {orient 0}} {
    global side
    if {$side < 0} {
        set orient [expr {$orient == 0 ? "h" : "${orient}h"}]
    }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [mirror $u]um ${y}um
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

proc port_label {name layer u y index} {
    set x [mirror $u]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# devices
# Q1 is five Nx=2 at a pitch of 7.65 um, so that neighbours share a ring side. Q2 is centred over them.
set input npn13G2_nx2
set cascode npn13G2_nx10
set diode npn13G2_nx1
set q1 {35.0 42.65 50.3 57.95 65.6}
set rfeed [generate rppd {w 0.5 l 9.44 bar 0}]
set rcas [generate rppd {w 2 l 1 bar 0}]
set rdamp [generate rppd {w 60 l 0.5 bar 0}]
set cblock [generate cap_cmim {w 21.55 l 21.55}]
set ccas [generate cap_cmim {w 20 l 20}]
set cdec [generate cap_cmim {w 30 l 30}]

proc draw_half {} {
    global input cascode diode rfeed rcas rdamp cblock ccas cdec q1

    # Q1 row below, Q2 above, same orientation
    foreach u $q1 {
        place $input $u 20.0
    }
    place $cascode 42.9 28.2
    place $cblock 17.625 15.1
    place $rfeed 71.2 9.5
    place $ccas 50.5 46.5
    place $rcas 62.5 61.0
    place $rdamp 74.8 34.0 90
    place $cdec 93.4 17.5
    place $cdec 93.4 49.5

    # in: CBP top plate out to the edge on TopMetal2
    rect metal6 0.3 12.1 7.3 18.1
    stack 6 7 0.0 12.1 3.6 18.1

    # CBP tap ring
    # The substrate under the bottom plate is lossy at 24 GHz, so the plate gets a tap ring of its own.
    ring 4.75 2.225 30.5 27.975
    rect metal1 30.5 22.0 31.85 23.58

    # base: down from the CBP bottom plate, Q1 base bars widened on Metal1 and strapped on Metal2
    # The strap runs below the bars rather than over them, to keep it away from the emitter stacks.
    # It is 1.8 um wide to hold down the base resistance of the longer row. Metal3 on top would halve
    # that resistance, but its capacitance to vss and emit costs 0.07 dB of stage gain at slow_hot.
    # The stack stands 0.22 um off the ring's side and its Metal1 tie, as M1.e asks beside a line
    # wider than 0.3 um.
    rect metal5 28.8 17.6 33.8 21.8
    stack 1 5 30.72 17.6 33.8 21.78
    rect metal1 33.6 17.6 34.025 18.98
    foreach u $q1 {
        rect metal1 [expr {$u - 0.975}] 17.6 [expr {$u + 2.825}] 18.98
        rect via1 [expr {$u - 0.875}] 17.65 [expr {$u + 2.725}] 17.85
    }
    rect metal2 33.6 16.1 71.38 17.9
    rect metal2 71.02 14.3 71.38 17.9

    # emitter: Q1 emitter bars up to TopMetal2, and down to the bottom edge
    foreach u $q1 {
        stack 2 5 [expr {$u - 0.925}] 19.215 [expr {$u + 2.775}] 20.77
        rect via5 [expr {$u - 0.7}] 19.4 [expr {$u + 2.55}] 20.6
    }
    rect metal6 33.9 18.99 68.55 21.0
    rect metal7 33.9 0.0 68.55 21.0
    rect via6 34.0 19.05 68.45 20.95

    # mid: Q1 collector bars to the Q2 emitter on one Metal2 plate
    foreach u $q1 {
        rect metal1 [expr {$u - 0.925}] 21.02 [expr {$u + 2.775}] 22.0
        rect via1 [expr {$u - 0.8}] 21.1 [expr {$u + 2.65}] 21.9
    }
    rect metal2 34.075 21.02 68.375 22.8
    rect metal2 41.975 21.02 60.475 28.97

    # col: Q2 collector bar up to TopMetal2, out to the edge
    rect metal1 41.975 29.22 60.475 30.2
    rect via1 42.1 29.32 60.35 30.1
    stack 2 6 41.975 29.22 60.475 32.5
    rect metal7 0.0 29.22 60.475 33.5
    rect via6 42.1 29.3 60.35 32.4

    # clamp: collector and base on col
    # The TopMetal2 run to the diode lies over the gap between the decoupling caps, to keep its
    # capacitance low.
    place $diode 112.9 30.5
    rect metal7 58.5 32.5 113.9 34.5
    stack 1 6 111.9 32.5 113.9 34.5
    rect via6 111.95 32.55 113.85 34.45
    rect metal1 111.3 31.51 113.825 32.5
    rect metal1 111.3 29.24 111.7 32.5
    rect metal1 111.3 29.24 112.0 29.48

    # clamp crossover: emitter to the far diode's collector stack
    # The two crossing wires can't be mirror images on one layer, so the p half draws its own on
    # Metal3 and the n half on Metal4, over the same outline.
    set cross [expr {$::side > 0 ? 3 : 4}]
    stack 2 $cross 112.65 29.8 113.15 30.3
    rect metal$cross 112.65 29.8 113.15 31.1
    rect metal$cross 112.65 30.7 120.95 31.1
    rect metal$cross 120.45 30.7 120.95 33.0

    # cas: Q2 base bar widened on Metal1, out to the inner side, to CCP and RCP
    rect metal1 41.925 26.2 61.3 27.18
    rect metal1 60.9 25.9 63.5 28.4
    rect via1 61.0 26.0 63.4 28.3
    rect metal2 60.9 25.9 63.5 43.0
    rect metal2 61.7 43.0 63.3 60.5
    stack 2 6 61.5 38.0 63.5 43.0
    rect metal6 59.9 38.0 63.5 43.0

    # dcp: CCP bottom plate over to the inner head of RDP
    rect metal5 61.1 46.0 74.5 56.0
    stack 2 5 73.2 46.0 74.5 56.0

    # Q1 and Q2 ring taps
    # The kit's npn13G2 draws its substrate ring without a contact. The Q1 rings are left bare along
    # their base bars, to keep vss Metal1 off the base and out from under the emitter lead. The shared
    # sides between the Q1 rings stop short of the base strap and meet the top side, which carries
    # them to the outer taps.
    tap 31.85 23.08 70.6 23.58
    tap 31.85 22.0 32.35 23.08
    tap 70.1 16.87 70.6 23.08
    foreach u [lrange $q1 0 end-1] {
        tap [expr {$u + 4.5}] 18.2 [expr {$u + 5.0}] 23.08
    }
    tap 39.75 25.07 40.25 31.78
    tap 62.2 28.65 62.7 31.78

    # taps over to the RDP guard ring, the outer ones round the top of Q2
    rect metal1 39.75 23.58 40.25 25.07
    rect metal1 39.75 31.78 40.25 34.5
    rect metal1 39.75 34.0 73.56 34.5
    rect metal1 70.6 20.5 73.56 23.0
    rect metal1 62.7 29.0 73.56 31.0
    rect metal1 72.0 8.5 73.56 10.5

    # clamp ring taps, down to the vss plane
    tap 109.75 27.37 116.05 27.87
    tap 109.75 27.87 110.25 34.08
    tap 115.55 27.87 116.05 34.08
    stack 1 5 108.7 27.4 109.75 34.0

    # vss: RDP outer head and guard ring, down to the decoupling bottom plates
    rect metal1 75.3 5.0 76.1 63.0
    rect metal1 75.3 6.0 77.3 62.0
    stack 1 5 76.2 6.0 77.3 62.0
    rect metal5 77.3 6.0 77.8 62.0
    rect metal5 77.8 0.0 109.4 65.1
    rect metal5 109.4 0.0 $::half 26.0
    rect metal5 109.4 38.0 $::half 65.1
    rect metal1 63.9 60.0 73.64 62.0

    # vdd: decoupling top plates joined at the axis
    rect metal6 107.8 2.1 109.6 64.9
    rect metal6 109.6 2.1 $::half 26.0
    rect metal6 109.6 38.0 $::half 64.9

    # vbias rail along the bottom edge, clear of the emitter lead
    rect metal2 70.6 0.3 71.8 4.7
    stack 2 3 70.6 0.3 71.8 1.8
    rect metal3 70.6 0.3 $::half 1.8

    # vcas rail along the top edge
    rect metal2 61.9 61.6 63.1 65.7
    stack 2 3 61.9 64.2 63.1 65.7
    rect metal3 61.9 64.2 $::half 65.7
}

foreach side {1 -1} {
    draw_half
}

# vdd strap on the axis
# vss and vdd cross the axis above and below the clamp only, to keep both planes off col_p and col_n.
set side 1
stack 6 7 [expr {$half - 1.6}] 2.1 [expr {$half + 1.6}] 26.0
stack 6 7 [expr {$half - 1.6}] 38.0 [expr {$half + 1.6}] 64.9

# ports, in the schematic's order
port_label in_p metal7 1.0 15.0 1
port_label emit_p metal7 51.225 1.0 3
port_label col_p metal7 1.0 31.4 5
set side -1
port_label in_n metal7 1.0 15.0 2
port_label emit_n metal7 51.225 1.0 4
port_label col_n metal7 1.0 31.4 6
port_label vbias metal3 $half 1.0 7
port_label vcas metal3 $half 65.0 8
port_label vdd metal7 $half 64.6 9
port_label vss metal5 $half 0.5 10

select top cell
gds write $folder/stage1.gds
cd $folder
writeall force stage1 $rfeed $rcas $rdamp $cblock $ccas $cdec
quit -noprompt
