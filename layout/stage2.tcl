# Stage 2 core, drawn as the p half left of the axis (um) and mirrored

set axis 73.5

gds readonly true
gds read [file normalize build/layout/npn13G2_nx7.gds]
load stage2 -silent
cellname delete (UNNAMED)

proc mirror {x1 x2} {
    global axis
    return [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]]
}

# Vias are drawn inside their box, since Magic puts cuts on a grid as close as 5 nm to the edge of
# the via area. TopVia1 is set in by 0.32 for TV1.d, and Via1 to Via4 by 0.05 for the endcap rules.
proc single {layers x1 y1 x2 y2} {
    foreach layer $layers {
        switch -glob $layer {
            via5 {set inset 0.32}
            via[1-4] {set inset 0.05}
            default {set inset 0}
        }
        box [expr {$x1 + $inset}]um [expr {$y1 + $inset}]um [expr {$x2 - $inset}]um [expr {$y2 - $inset}]um
        paint $layer
    }
}

# both halves
proc rect {layers x1 y1 x2 y2} {
    lassign [mirror $x1 $x2] m1 m2
    single $layers $x1 $y1 $x2 $y2
    single $layers $m1 $y1 $m2 $y2
}

# gencell device per half, lower left of its bounding box at x y
proc device {name generator parameters x y} {
    global axis
    foreach side {p n} {
        box 0 0 0 0
        magic::gencell $generator $name$side {*}$parameters
        select cell $name$side
        if {$side eq "n"} {
            set width [expr {[lindex [box values] 2] - [lindex [box values] 0]}]
            set x [expr {2 * $axis - $x - $width}]
        }
        move to ${x}um ${y}um
        select clear
    }
}

# npn by its first emitter, symmetric about x + 5.55
proc npn {name x y} {
    global axis
    box 0 0 0 0
    getcell npn13G2_nx7 child 0 0 parent ${x}um ${y}um
    identify ${name}p
    box 0 0 0 0
    getcell npn13G2_nx7 child 0 0 parent [expr {2 * $axis - $x - 11.1}]um ${y}um
    identify ${name}n
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

proc pins {name layer x1 y1 x2 y2} {
    lassign [mirror $x1 $x2] m1 m2
    pin ${name}_p $layer $x1 $y1 $x2 $y2
    pin ${name}_n $layer $m1 $y1 $m2 $y2
}

# substrate contact over an npn ring, both halves
# Magic fills a whole contact area with cuts, so the contact sits 0.07 inside the ring's Activ.
proc tap {x1 y1 x2 y2 inset} {
    rect {psd m1} $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + $inset}] [expr {$x2 - 0.07}] [expr {$y2 - $inset}]
}

# closed tap ring, both halves; the sides' Cont stops short of the top and bottom rows
proc ring {x1 y1 x2 y2} {
    tap $x1 $y1 $x2 [expr {$y1 + 0.5}] 0.07
    tap $x1 [expr {$y2 - 0.5}] $x2 $y2 0.07
    foreach x [list $x1 [expr {$x2 - 0.5}]] {
        tap $x [expr {$y1 + 0.5}] [expr {$x + 0.5}] [expr {$y2 - 0.5}] 0.3
    }
}

set m1to5 {m1 m2 m3 m4 m5 via1 via2 via3 via4}
set m2to6 {m2 m3 m4 m5 m6 via2 via3 via4 via5}

# devices
set xq 42.55
set q3y 0.9
set q4y [expr {$q3y + 7.11}]
npn Q3 $xq $q3y
npn Q4 $xq $q4y
device RE sg13g2::rppd {w 6 l 1.35 bar 0} [expr {$xq + 1.53}] [expr {$q3y - 7.4}]
device RF sg13g2::rppd {w 0.5 l 13.52 bar 0} 12.02 -1.87
device RC sg13g2::rppd {w 2 l 1 bar 0} 30.72 19.72
device RD sg13g2::rppd {w 60 l 0.5 bar 0} [expr {$axis - 63.04}] 32.6
device CB sg13g2::cap_cmim {w 20 l 20} 14.6 -6.0
device CO sg13g2::cap_cmim {w 8 l 8} 59.5 2.6
device CC sg13g2::cap_cmim {w 20 l 20} 36.9 12.6
foreach {name x} {CD1 9.1 CD2 41.3 CD3 74.5 CD4 106.7} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 30 l 30
    select cell $name
    move to ${x}um 37um
    select clear
}

# substrate rings contacted
set x1 [expr {$xq - 3.15}]
set x2 [expr {$xq + 14.25}]
tap $x1 [expr {$q3y - 3.13}] $x2 [expr {$q3y - 2.63}] 0.07
tap $x1 [expr {$q4y + 3.08}] $x2 [expr {$q4y + 3.58}] 0.07
foreach y [list $q3y $q4y] {
    tap [expr {$x2 - 0.5}] [expr {$y - 3.13}] $x2 [expr {$y + 3.58}] 0.68
}

# The left sides stop short of the base and cascode leads, which cross them on Metal1.
tap $x1 [expr {$q3y + 0.6}] [expr {$x1 + 0.5}] [expr {$q3y + 3.58}] 0.68
tap $x1 [expr {$q4y - 0.01}] [expr {$x1 + 0.5}] [expr {$q4y + 3.58}] 0.68

# The rings between Q3 and Q4 are tapped only at their ends, clear of the Metal2 link above them.
foreach y [list [expr {$q3y + 3.08}] [expr {$q4y - 3.13}]] {
    tap $x1 $y [expr {$xq - 1.3}] [expr {$y + 0.5}] 0.07
    tap [expr {$xq + 12.4}] $y $x2 [expr {$y + 0.5}] 0.07
}
rect m1 $x1 [expr {$q3y + 3.08}] [expr {$xq - 1.3}] [expr {$q4y - 2.63}]
rect m1 [expr {$xq + 12.4}] [expr {$q3y + 3.08}] $x2 [expr {$q4y - 2.63}]

# ring taps tied to the vss plane through a spine on the axis
rect {m1 m2 via1} 39.5 [expr {$q3y + 3.55}] 40.3 [expr {$q4y - 3.1}]
rect m2 39.5 [expr {$q3y + 3.55}] 40.3 [expr {$q4y + 0.6}]
rect {m1 m2 via1} 39.5 [expr {$q4y - 0.01}] 40.3 [expr {$q4y + 0.6}]
rect {m1 m2 via1} $x2 [expr {$q3y - 3.13}] [expr {$x2 + 0.8}] [expr {$q3y - 2.13}]
single m2 $x2 [expr {$q3y - 3.13}] [expr {2 * $axis - $x2}] [expr {$q3y - 2.13}]
single m2 [expr {$axis - 0.5}] [expr {$q3y - 3.13}] [expr {$axis + 0.5}] 32.0
single {m2 m3 m4 m5 via2 via3 via4} [expr {$axis - 1.0}] 32.0 [expr {$axis + 1.0}] 37.0

# emitter lead to the degeneration resistor
rect m2 [expr {$xq + 2.62}] [expr {$q3y - 4.545}] [expr {$xq + 8.48}] [expr {$q3y - 0.7}]

# in-side plate ring
# The bottom plate still lies over substrate, so a contacted tap ring runs under its margin. The ring
# is tied on Metal1 to the Q3 ring's bottom tap, which reaches the vss plane. The block sits 0.5 higher
# than before, so the ring's Activ stays 0.55 clear of the bottom edge where the agc abuts.
ring 14.65 -5.95 35.75 15.15
rect m1 35.75 -5.95 39.9 -5.45
rect m1 39.4 -5.95 39.9 [expr {$q3y - 3.13}]

# base bar, fed at both ends from the DC block
# A via cut is about 9 ohm, so the top plate reaches Metal1 through wide stacks. The one beside the
# Q3 ring has about 50 cuts a level, and the one at the far end about 20, over a Metal5 strap that clears
# the emitter lead. The bar ends 0.22 um short of the ring's right side (M1.e).
rect $m1to5 36.1 [expr {$q3y - 3.4}] 39.2 [expr {$q3y + 0.6}]
rect m1 39.2 [expr {$q3y - 2.1}] 41.4 [expr {$q3y + 0.4}]
rect m1 41.4 [expr {$q3y - 2.1}] [expr {$xq + 13.53}] [expr {$q3y - 1.02}]
rect $m1to5 [expr {$xq + 8.95}] [expr {$q3y - 2.1}] [expr {$xq + 13.53}] [expr {$q3y - 1.2}]
rect m5 39.2 [expr {$q3y - 2.4}] [expr {$xq + 13.53}] [expr {$q3y - 1.2}]

# DC block turned over: top plate on the base, bottom plate on in
# The Metal5 bottom plate then shields the base from the lossy substrate. The base path stays as short as
# before, since the TopMetal1 strap lands on the stack that the plate used to touch. A ring around the
# old plate would have pushed that stack into the Q3 ring and lengthened the base.
rect {m6 via5} 36.1 [expr {$q3y - 3.4}] 39.2 [expr {$q3y + 0.6}]
rect m6 34.5 [expr {$q3y - 3.4}] 36.1 [expr {$q3y + 0.6}]

# base feed from RF up to the top plate, clear of the bottom plate on Metal5
rect {m2 m3 m4 m5 via2 via3 via4} 13.1 [expr {$q3y - 2.1}] 14.3 [expr {$q3y - 0.7}]
rect {m5 m6 via5} 12.3 [expr {$q3y - 2.5}] 14.35 [expr {$q3y - 0.5}]
rect m6 14.35 [expr {$q3y - 2.5}] 15.6 [expr {$q3y - 0.5}]

# Q3 collector to Q4 emitter
rect m1 [expr {$xq - 0.925}] [expr {$q3y + 1.02}] [expr {$xq + 12.025}] [expr {$q3y + 2.3}]
rect {m1 m2 via1} [expr {$xq - 0.8}] [expr {$q3y + 1.7}] [expr {$xq + 11.9}] [expr {$q3y + 2.3}]
rect m2 [expr {$xq - 0.925}] [expr {$q3y + 1.7}] [expr {$xq + 12.025}] [expr {$q4y + 0.77}]

# cascode base bar, fed like the base from the decoupling capacitor; its stack stands 0.22 um off the
# Q4 ring's left side, as M1.e asks beside a line wider than 0.3 um
rect $m1to5 36.65 [expr {$q4y - 3.0}] 39.18 [expr {$q4y + 4.0}]
rect {m5 m6 via5} 37.2 [expr {$q4y - 3.0}] 39.2 [expr {$q4y + 4.0}]
rect m6 37.2 [expr {$q4y + 4.0}] 39.2 15.0
rect m1 39.18 [expr {$q4y - 2.41}] 41.4 [expr {$q4y - 0.21}]
rect m1 41.4 [expr {$q4y - 2.11}] [expr {$xq + 12.075}] [expr {$q4y - 1.02}]

# cascode base feed
rect $m2to6 32.7 19.1 34.7 21.1
rect m6 32.7 19.1 38.3 21.1

# collector to the output capacitor and the col port on the axis side
rect m1 [expr {$xq - 0.925}] [expr {$q4y + 1.02}] [expr {$xq + 12.025}] [expr {$q4y + 2.3}]
rect {m1 m2 m3 via1 via2} [expr {$xq - 0.8}] [expr {$q4y + 1.7}] [expr {$xq + 11.9}] [expr {$q4y + 2.3}]
rect {m2 m3} [expr {$xq - 0.8}] [expr {$q4y + 1.7}] 59.0 [expr {$q4y + 2.9}]
rect {m2 m3 m4 m5 m6 via2 via3 via4 via5} 57.0 [expr {$q4y + 1.7}] 59.0 [expr {$q4y + 3.7}]
rect m6 57.0 8.0 61.0 [expr {$q4y + 3.7}]
rect {m7 via6} 57.0 8.0 59.0 [expr {$q4y + 3.7}]
rect m7 57.0 -6.5 59.0 8.0
pins col m7 57.0 -6.5 59.0 -4.5

# output from the capacitor's bottom plate to the outer edge
rect m5 66.3 11.0 68.7 15.0
rect {m5 m6 m7 via5 via6} 66.3 12.8 68.7 15.0
rect m7 66.3 12.8 68.7 28.8
rect m7 0 26.8 68.7 28.8
pins out m7 0 26.8 2.8 28.8

# input down to the DC block's bottom plate, with the TopMetal1 pad 1.7 clear of the top plate
rect m7 0 8.2 13.7 11.2
rect {m5 m6 m7 via5 via6} 11.0 8.2 13.7 11.2
rect m5 13.7 8.2 14.8 11.2
pins in m7 0 8.2 2.8 11.2

# bias feeds to the buses on the axis
rect m2 13.04 [expr {$q3y + 12.2}] 13.54 26.2
rect {m2 m3 via2} 13.04 25.0 13.54 26.2
rect m3 13.04 25.0 $axis 26.2
rect m2 32.5 22.2 33.0 30.7
rect {m2 m3 via2} 32.5 29.5 33.0 30.7
rect m3 32.5 29.5 $axis 30.7
set stack {m3 m4 m5 m6 m7 via3 via4 via5 via6}
single $stack [expr {$axis - 1.2}] 24.4 [expr {$axis + 1.2}] 26.8
pin vbias m7 [expr {$axis - 1.2}] 24.4 [expr {$axis + 1.2}] 26.8
single $stack [expr {$axis - 1.2}] 29.0 [expr {$axis + 1.2}] 31.4
pin vcas m7 [expr {$axis - 1.2}] 29.0 [expr {$axis + 1.2}] 31.4

# damping resistor, dcp below and vss above
set rd0 [expr {$axis - 63.04 + 1.09}]
set rd1 [expr {$axis - 63.04 + 60.95}]
rect m2 $rd0 31.3 $rd1 33.99
rect {m2 m3 m4 m5 via2 via3 via4} $rd0 31.3 71.2 32.3
rect m2 $rd0 34.61 $rd1 37.4
rect {m1 m2 via1} $rd0 35.3 $rd1 35.8
rect {m2 m3 m4 m5 via2 via3 via4} $rd0 36.2 $rd1 37.4

# supply decoupling, vss plane below and vdd straps above
single m5 40.3 37.0 41.3 68.2
single m5 72.5 37.0 74.5 68.2
single m5 105.7 37.0 106.7 68.2
single m6 39.5 50.0 42.1 55.0
single m6 71.7 50.0 75.3 55.0
single m6 104.9 50.0 107.5 55.0
pin vdd m7 [expr {$axis - 1.2}] 51.3 [expr {$axis + 1.2}] 53.7
single {m6 m7 via6} [expr {$axis - 1.2}] 51.3 [expr {$axis + 1.2}] 53.7
single m5 [expr {$axis - 2.0}] 68.2 [expr {$axis + 2.0}] 72.6
single {m5 m6 m7 via5 via6} [expr {$axis - 1.5}] 69.8 [expr {$axis + 1.5}] 72.6
pin vss m7 [expr {$axis - 1.5}] 69.8 [expr {$axis + 1.5}] 72.6

# emitter pins on the far end of the degeneration resistors
pins emit m2 [expr {$xq + 2.62}] [expr {$q3y - 6.375}] [expr {$xq + 8.48}] [expr {$q3y - 6.005}]

gds write build/layout/stage2.gds
cd build/layout
writeall force
quit -noprompt
