# stage1 layout, both halves
#
# draw_half is run once per side. Its u runs from the outer edge (u = 0) to the axis (u = $half),
# and mirror turns u into x, so the p half lies left of x = 0 and the n half is its mirror image.

set half 101.0

set folder [file normalize build/layout]
gds readonly true
gds read $folder/npn13G2_nx10.gds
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
set npn npn13G2_nx10
set diode npn13G2_nx1
set rfeed [generate rppd {w 0.5 l 9.44 bar 0}]
set rcas [generate rppd {w 2 l 1 bar 0}]
set rdamp [generate rppd {w 60 l 0.5 bar 0}]
set cblock [generate cap_cmim {w 21.55 l 21.55}]
set ccas [generate cap_cmim {w 20 l 20}]
set cdec [generate cap_cmim {w 30 l 30}]

proc draw_half {} {
    global npn diode rfeed rcas rdamp cblock ccas cdec

    # Q1 below, Q2 above, same orientation
    place $npn 35.0 20.0
    place $npn 35.0 28.2
    place $cblock 17.625 15.1
    place $rfeed 55.4 9.5
    place $ccas 42.6 46.5
    place $rcas 54.6 61.0
    place $rdamp 59.0 34.0 90
    place $cdec 77.6 17.5
    place $cdec 77.6 49.5

    # in: CBP top plate out to the edge on TopMetal2
    rect metal6 0.3 12.1 7.3 18.1
    stack 6 7 0.0 12.1 3.6 18.1

    # CBP tap ring
    # The substrate under the bottom plate is lossy at 24 GHz, so the plate gets a tap ring of its own.
    ring 4.75 2.225 30.5 27.975
    rect metal1 30.5 22.0 31.85 23.58

    # base: down from the CBP bottom plate, Q1 base bar widened on Metal1 and strapped on Metal2
    # The strap runs below the bar rather than over it, to keep it away from the emitter stack.
    rect metal5 28.8 17.6 33.8 21.8
    stack 1 5 30.7 17.6 33.8 21.8
    rect metal1 33.6 17.6 52.625 18.98
    rect metal2 33.6 16.6 55.58 17.9
    rect via1 33.7 17.65 52.525 17.85
    rect metal2 55.22 14.3 55.58 17.9

    # emitter: Q1 emitter bar up to TopMetal2, and down to the bottom edge
    stack 2 5 34.075 19.215 52.575 20.77
    rect metal6 33.9 18.99 52.7 21.0
    rect via5 34.3 19.4 52.3 20.6
    rect metal7 33.9 0.0 52.7 21.0
    rect via6 34.0 19.05 52.6 20.95

    # mid: Q1 collector bar to the Q2 emitter on one Metal2 plate
    rect metal1 34.075 21.02 52.575 22.0
    rect via1 34.2 21.1 52.45 21.9
    rect metal2 34.075 21.02 52.575 28.97

    # col: Q2 collector bar up to TopMetal2, out to the edge
    rect metal1 34.075 29.22 52.575 30.2
    rect via1 34.2 29.32 52.45 30.1
    stack 2 6 34.075 29.22 52.575 32.5
    rect metal7 0.0 29.22 52.575 33.5
    rect via6 34.2 29.3 52.45 32.4

    # clamp: collector and base on col
    # The TopMetal2 run to the diode lies over the gap between the decoupling caps, to keep its
    # capacitance low.
    place $diode 97.1 30.5
    rect metal7 50.6 32.5 98.1 34.5
    stack 1 6 96.1 32.5 98.1 34.5
    rect via6 96.15 32.55 98.05 34.45
    rect metal1 95.5 31.51 98.025 32.5
    rect metal1 95.5 29.24 95.9 32.5
    rect metal1 95.5 29.24 96.2 29.48

    # clamp crossover: emitter to the far diode's collector stack
    # The two crossing wires can't be mirror images on one layer, so the p half draws its own on
    # Metal3 and the n half on Metal4, over the same outline.
    set cross [expr {$::side > 0 ? 3 : 4}]
    stack 2 $cross 96.85 29.8 97.35 30.3
    rect metal$cross 96.85 29.8 97.35 31.1
    rect metal$cross 96.85 30.7 105.15 31.1
    rect metal$cross 104.65 30.7 105.15 33.0

    # cas: Q2 base bar widened on Metal1, out to the inner side, to CCP and RCP
    rect metal1 34.025 26.2 53.4 27.18
    rect metal1 53.0 25.9 55.6 28.4
    rect via1 53.1 26.0 55.5 28.3
    rect metal2 53.0 25.9 55.6 43.0
    rect metal2 53.8 43.0 55.4 60.5
    stack 2 6 53.6 38.0 55.6 43.0
    rect metal6 52.0 38.0 55.6 43.0

    # dcp: CCP bottom plate over to the inner head of RDP
    rect metal5 53.2 46.0 58.7 56.0
    stack 2 5 57.4 46.0 58.7 56.0

    # Q1 and Q2 ring taps
    # The kit's npn13G2 draws its substrate ring without a contact. The Q1 ring is left bare along
    # its base bar, to keep vss Metal1 off the base and out from under the emitter lead.
    tap 31.85 22.0 32.35 23.58
    tap 54.3 16.87 54.8 23.58
    tap 31.85 25.07 32.35 31.78
    tap 54.3 28.65 54.8 31.78

    # taps over to the RDP guard ring, the outer ones round the top of Q2
    rect metal1 31.85 23.58 32.35 25.07
    rect metal1 31.85 31.78 32.35 34.5
    rect metal1 31.85 34.0 57.76 34.5
    rect metal1 54.8 20.5 57.76 23.0
    rect metal1 54.8 29.0 57.76 31.0
    rect metal1 56.2 8.5 57.76 10.5

    # clamp ring taps, down to the vss plane
    tap 93.95 27.37 100.25 27.87
    tap 93.95 27.87 94.45 34.08
    tap 99.75 27.87 100.25 34.08
    stack 1 5 92.9 27.4 93.95 34.0

    # vss: RDP outer head and guard ring, down to the decoupling bottom plates
    rect metal1 59.5 5.0 60.3 63.0
    rect metal1 59.5 6.0 61.5 62.0
    stack 1 5 60.4 6.0 61.5 62.0
    rect metal5 61.5 6.0 62.0 62.0
    rect metal5 62.0 0.0 93.6 65.1
    rect metal5 93.6 0.0 $::half 26.0
    rect metal5 93.6 38.0 $::half 65.1
    rect metal1 56.0 60.0 57.84 62.0

    # vdd: decoupling top plates joined at the axis
    rect metal6 92.0 2.1 93.8 64.9
    rect metal6 93.8 2.1 $::half 26.0
    rect metal6 93.8 38.0 $::half 64.9

    # vbias rail along the bottom edge, clear of the emitter lead
    rect metal2 54.8 0.3 56.0 4.7
    stack 2 3 54.8 0.3 56.0 1.8
    rect metal3 54.8 0.3 $::half 1.8

    # vcas rail along the top edge
    rect metal2 54.0 61.6 55.2 65.7
    stack 2 3 54.0 64.2 55.2 65.7
    rect metal3 54.0 64.2 $::half 65.7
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
port_label emit_p metal7 43.3 1.0 3
port_label col_p metal7 1.0 31.4 5
set side -1
port_label in_n metal7 1.0 15.0 2
port_label emit_n metal7 43.3 1.0 4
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
