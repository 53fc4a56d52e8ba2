# agc: three sg13_hv_pmos segments from col_p to col_n in one 16-finger row per half, gate feeds on the axis

units microns
snap internal
drc off
file mkdir build/layout
cd build/layout

# Remove the last build's agc.mag first, or load reads it and the new drawing is painted over the old.
file delete -force agc.mag
load agc -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# place a generated cell with its bounding box centred on (x, y)
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc via {name bottom top x y} {
    box 0 0 0 0
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top nxcuts 1 nycuts 1
    place $name $x $y
}

# geometry
set centre 8.5
set pitch 0.78
set stripe0 -6.24
set gate0 -5.85
set upper_bar {1.3 1.8}
set lower_bar {-1.8 -1.3}
set band {3.7 4.2}
set edge 15.5
set cross 0.8
set resistor_y -17.8

# Stripes and gates are counted from the axis outwards. Segment gates, outer to inner: g1 3 fingers,
# g2 4, g3 9. The inner segment takes the upper lane, so the lanes nest and never cross a stub.
set groups {{1 13 15 -5.9} {2 9 12 -5.2} {3 0 8 -4.5}}

# one row per half
# The right row is the left one flipped, with col_p and col_n exchanged.
foreach side {-1 1} name {row_p row_n} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_pmos $name w 5 l 0.4 nf 16 guard 1 gbc 0 topc 1 botc 1 \
        full_metal 0 viasrc 0 viadrn 0 viagate 0 doports 0
    place $name [expr {$side * $centre}] 0
    if {$side > 0} {
        select cell $name
        sideways
        select clear
    }
    flatten -doinplace $name
}

# source and drain bars
# Even stripes go to the outer edge of their own half on the upper bar, odd stripes to the axis on the lower bar.
# Each stripe keeps its contacts and Metal1 only on the half under its own bar, so neighbouring stripes of
# col_p and col_n never face each other on Metal1: full stripes put 12 fF between the two nodes.
foreach side {-1 1} {
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {$side * ($centre + $stripe0 + $pitch * $k)}]
        if {$k % 2} {
            set bar $lower_bar
            set bare {-0.3 2.5}
        } else {
            set bar $upper_bar
            set bare {-2.5 0.3}
        }
        rect hvpdiff [expr {$x - 0.12}] [lindex $bare 0] [expr {$x + 0.12}] [lindex $bare 1]
        box [expr {$x - 0.13}]um [lindex $bare 0]um [expr {$x + 0.13}]um [lindex $bare 1]um
        erase m1
        set y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set far [expr {$side * $edge}]
    set inner [expr {$side * ($centre + $stripe0 - 0.13)}]
    rect metal2 [expr {min($far, $inner)}] [lindex $upper_bar 0] [expr {max($far, $inner)}] [lindex $upper_bar 1]
    set outer [expr {$side * ($centre + $stripe0 + $pitch * 15 + 0.13)}]
    set axis [expr {$side * ($cross - 0.15)}]
    rect metal2 [expr {min($outer, $axis)}] [lindex $lower_bar 0] [expr {max($outer, $axis)}] [lindex $lower_bar 1]
}

# crossover
# Each lower bar climbs at the axis and runs over the other half to the far edge. Both runs change layer
# halfway along their whole length, climbs included, col_n from Metal3 to Metal4 and col_p the other way,
# so each carries the same length of either metal.
set lower_y [expr {([lindex $lower_bar 0] + [lindex $lower_bar 1]) / 2.0}]
set upper_y [expr {([lindex $upper_bar 0] + [lindex $upper_bar 1]) / 2.0}]
set band_y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
set middle [expr {($edge - $cross - ($upper_y - $lower_y)) / 2.0}]
via cross_n metal2 metal3 -$cross $lower_y
via cross_p metal2 metal4 $cross $lower_y
rect metal3 [expr {-$cross - 0.15}] $lower_y [expr {-$cross + 0.15}] [lindex $band 1]
rect metal4 [expr {$cross - 0.15}] $lower_y [expr {$cross + 0.15}] [lindex $band 1]
rect metal3 [expr {-$cross - 0.15}] [lindex $band 0] $middle [lindex $band 1]
rect metal4 -$middle [lindex $band 0] [expr {$cross + 0.15}] [lindex $band 1]
via swap_n metal3 metal4 $middle $band_y
via swap_p metal3 metal4 -$middle $band_y
rect metal4 $middle [lindex $band 0] [expr {$edge + 0.15}] [lindex $band 1]
rect metal3 [expr {-$edge - 0.15}] [lindex $band 0] -$middle [lindex $band 1]
rect metal4 [expr {$edge - 0.15}] $upper_y [expr {$edge + 0.15}] [lindex $band 1]
rect metal3 [expr {-$edge - 0.15}] $upper_y [expr {-$edge + 0.15}] [lindex $band 1]

# TopMetal2 ports
via edge_p metal2 metal7 -$edge $upper_y
via edge_n metal2 metal7 $edge $upper_y
rect metal7 [expr {-$edge - 1}] -1 [expr {-$edge + 1}] [lindex $band 1]
rect metal7 [expr {$edge - 1}] -1 [expr {$edge + 1}] [lindex $band 1]
label_at col_p metal7 -$edge $upper_y
label_at col_n metal7 $edge $upper_y

# gate groups, stubs and lanes
foreach group $groups {
    lassign $group index first last lane
    foreach side {-1 1} {
        set x1 [expr {$side * ($centre + $gate0 + $pitch * $first) - 0.18 * $side}]
        set x2 [expr {$side * ($centre + $gate0 + $pitch * $last) + 0.18 * $side}]
        rect metal1 [expr {min($x1, $x2)}] -2.8 [expr {max($x1, $x2)}] -2.64
        rect metal1 [expr {min($x1, $x2)}] 2.64 [expr {max($x1, $x2)}] 2.8
        set x [expr {$side * ($centre + $gate0 + $pitch * ($first + $last) / 2.0)}]
        rect metal1 [expr {$x - 0.15}] -3.855 [expr {$x + 0.15}] -2.64
        via stub${index}_$side metal1 metal2 $x -3.75
        rect metal2 [expr {$x - 0.15}] [expr {$lane - 0.145}] [expr {$x + 0.15}] -3.75
        via lane${index}_$side metal2 metal3 $x $lane
    }
    set reach [expr {$centre + $gate0 + $pitch * ($first + $last) / 2.0 + 0.2}]
    rect metal3 -$reach [expr {$lane - 0.15}] $reach [expr {$lane + 0.15}]
}

# gate feeds, 10.4 k each
box 0 0 0 0
magic::gencell sg13g2::rppd feeds w 0.5 l 20 nx 3 bar 0 doports 0
place feeds 0 $resistor_y
foreach group $groups x {-0.98 0 0.98} {
    lassign $group index first last lane
    set head [expr {$resistor_y + 10.28}]
    set foot [expr {$resistor_y - 10.28}]
    rect metal2 [expr {$x - 0.18}] $head [expr {$x + 0.18}] $lane
    via feed$index metal2 metal3 $x $lane
    rect metal2 [expr {$x - 0.18}] [expr {$resistor_y - 11.5}] [expr {$x + 0.18}] $foot
    label_at step${index}_n metal2 $x [expr {$resistor_y - 11.3}]
}

# n-well ties of both rows joined over the axis
rect metal1 -2.1 3.01 2.1 3.41
label_at vdd metal1 0 3.2

# substrate ring of the gate feeds
rect metal1 -1.87 [expr {$resistor_y - 0.5}] -1.71 [expr {$resistor_y + 0.5}]
label_at vss metal1 -1.79 $resistor_y

select top cell
writeall force
gds write agc.gds
quit -noprompt
