set output [lindex $argv end]
set pitch 7.0
set nodes {S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13A S13B S13C S14 S15A S15B S15C}
set offsets {-2.0 -1.2 -0.4 0.4 1.2 2.0}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    port make
    select clear
}

# One unit of 4.03 um, drawn as the kit's cap_cmim: Metal5 bottom plate, MIM,
# TopVia1 field and TopMetal1 top plate.
proc unit {x y} {
    square m5 $x $y 2.615
    square mimcap $x $y 2.015
    square mimcc $x $y 1.815
    square m6 $x $y 1.815
}

# Bottom-plate tap in the plate's lower margin, outside the MIM, down to Metal3.
proc tap {x y} {
    set yt [expr {$y - 2.315}]
    square m4 $x $yt 0.225
    square via4 $x $yt 0.1
    square via3 $x $yt 0.1
}

proc center {index} {
    global pitch
    return [expr {$index * $pitch}]
}

# CDAC side and node of a core site. Twins share a pair of columns and every
# other pair is mirrored, so a column of A borders only its twin column of B
# and both CDACs have one centroid. A 4-unit slot takes the four mirror images
# of one site, so its centroid is the array centre too. A bank keeps to its
# own two columns, so the long wires beside a node belong to its own bank and
# add nothing to the bank's capacitance against CH.
proc site {column row} {
    set core [expr {$column - 1}]
    set pair [expr {$core / 2}]
    set first [expr {$core % 2 == 0}]
    if {$pair % 2 == 0} {set side [expr {$first ? "A" : "B"}]} else {set side [expr {$first ? "B" : "A"}]}
    set line [expr {$row - 2}]
    set i [expr {min($pair, 7 - $pair)}]
    set j [expr {min($line, 7 - $line)}]
    set quadrant [expr {($pair >= 4) + 2 * ($line >= 4)}]
    set slot [expr {4 * $i + ($j - $i + 4) % 4}]
    set suffix ""
    if {$slot == 13 || $slot == 15} {
        set suffix [lindex {A B C A} $quadrant]
    }
    return [list $side S$slot$suffix]
}

load cdac_array
drc off
box values 0 0 0 0

# UNITS
for {set column 0} {$column < 18} {incr column} {
    for {set row 0} {$row < 12} {incr row} {
        unit [center $column] [center $row]
    }
}

# SHIELD GRID
# Metal5 strips between every pair of plates, with a Metal3 wall under each
# vertical strip that separates the node wires of neighbouring columns.
set low [expr {-0.5 * $pitch - 0.3}]
set high [expr {11.5 * $pitch + 0.3}]
for {set index -1} {$index < 18} {incr index} {
    set x [expr {[center $index] + 0.5 * $pitch}]
    rect m5 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    rect m3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    for {set row -1} {$row < 12} {incr row} {
        set y [expr {[center $row] + 0.5 * $pitch}]
        square m4 $x $y 0.3
        square via3 $x $y 0.1
        square via4 $x $y 0.1
    }
}
set left [expr {-0.5 * $pitch - 0.3}]
set right [expr {17.5 * $pitch + 0.3}]
for {set row -1} {$row < 12} {incr row} {
    set y [expr {[center $row] + 0.5 * $pitch}]
    rect m5 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
}

# DUMMY RING
# Bottom plates tied to the grid, top plates joined in a TopMetal1 ring.
for {set column 0} {$column < 18} {incr column} {
    foreach row {0 11} {
        set x [center $column]
        set y [center $row]
        rect m5 [expr {$x - 3.2}] [expr {$y - 0.5}] [expr {$x - 2.6}] [expr {$y + 0.5}]
    }
}
foreach column {0 17} {
    for {set row 1} {$row < 11} {incr row} {
        set x [center $column]
        set y [center $row]
        rect m5 [expr {$x - 3.2}] [expr {$y - 0.5}] [expr {$x - 2.6}] [expr {$y + 0.5}]
    }
}
set far [center 17]
set top [center 11]
set outlet [expr {[center 16] + 2.5}]
rect m6 -0.82 -0.82 [expr {$far + 0.82}] 0.82
rect m6 -0.82 [expr {$top - 0.82}] [expr {$far + 0.82}] [expr {$top + 0.82}]
rect m6 -0.82 -0.82 0.82 [expr {$top + 0.82}]
rect m6 [expr {$far - 0.82}] -0.82 [expr {$far + 0.82}] [expr {$top + 0.82}]
rect m6 -7.0 -0.82 -1.8 0.82
rect m5 -7.0 -0.5 -3.2 0.5
square via5 -6.0 0.0 0.31

# Substrate tie
square ptap -5.0 0.0 0.5
square ptapc -5.0 0.0 0.2
square m1 -5.0 0.0 0.3
foreach layer {m2 m3 m4} {square $layer -5.0 0.0 0.3}
foreach via {via1 via2 via3 via4} {square $via -5.0 0.0 0.1}

# HISTORY CAPACITOR
# Rows 1 and 10: top plates strapped to VREF on TopMetal1 and carried out on
# TopMetal2, bottom plates on a Metal4 strap to the CHB spine.
set spine [expr {$far + 4.9}]
set rail [expr {$far + 6.0}]
foreach row {1 10} {
    set y [center $row]
    rect m6 [expr {[center 1] - 1.815}] [expr {$y - 0.82}] [expr {$outlet + 1.0}] [expr {$y + 0.82}]
    square m6 $outlet $y 1.0
    square via6 $outlet $y 0.95
    rect m7 [expr {$outlet - 1.0}] [expr {$y - 1.0}] [expr {$rail + 1.0}] [expr {$y + 1.0}]
    for {set column 1} {$column < 17} {incr column} {
        set x [center $column]
        square via4 $x [expr {$y - 2.315}] 0.1
    }
    rect m4 [expr {[center 1] - 0.3}] [expr {$y - 2.54}] [expr {$spine + 0.3}] [expr {$y - 2.09}]
}
set bottom [expr {[center 1] - 2.54}]
set upper [expr {[center 10] - 2.09}]
rect m4 [expr {$spine - 0.3}] $bottom [expr {$spine + 0.3}] $upper
rect m7 [expr {$rail - 1.0}] [expr {[center 1] - 1.0}] [expr {$rail + 1.0}] [expr {[center 10] + 1.0}]

# Trim capacitor
set trim_x [expr {$far + 12.0}]
set trim_y [expr {5.5 * $pitch}]
square m5 $trim_x $trim_y 3.675
square mimcap $trim_x $trim_y 3.075
square mimcc $trim_x $trim_y 2.875
square m6 $trim_x $trim_y 2.875
rect m6 [expr {$rail - 1.1}] [expr {$trim_y - 1.0}] [expr {$trim_x - 2.75}] [expr {$trim_y + 1.0}]
square via6 $rail $trim_y 0.95
set tab [expr {$trim_x - 3.375}]
rect m4 [expr {$spine - 0.3}] [expr {$trim_y - 0.225}] [expr {$tab + 0.225}] [expr {$trim_y + 0.225}]
square via4 $tab $trim_y 0.1

# CDAC UNITS AND NODE WIRES
# A nodes leave downwards to their buses, B nodes upwards.
array set extent {}
for {set column 1} {$column < 17} {incr column} {
    set lanes {}
    for {set row 2} {$row < 10} {incr row} {
        lassign [site $column $row] side node
        set net $side$node
        if {[lsearch $lanes $net] < 0} {lappend lanes $net}
        set x [expr {[center $column] + [lindex $offsets [lsearch $lanes $net]]}]
        tap $x [center $row]
        set y [expr {[center $row] - 2.315}]
        set key $column,$net
        if {![info exists extent($key)]} {set extent($key) [list $x $y $y]}
        lassign $extent($key) x ymin ymax
        set extent($key) [list $x [expr {min($ymin, $y)}] [expr {max($ymax, $y)}]]
        set sides($column) $side
    }
}

# Top plates: a TopMetal1 strap a column, tapped to its TopMetal2 collector
set collector(A) [expr {4.5 * $pitch}]
set collector(B) [expr {6.5 * $pitch}]
for {set column 1} {$column < 17} {incr column} {
    set x [center $column]
    rect m6 [expr {$x - 0.82}] [expr {[center 2] - 1.815}] [expr {$x + 0.82}] [expr {[center 9] + 1.815}]
    set y $collector($sides($column))
    set gap [expr {0.5 * $pitch - 1.815}]
    rect m6 [expr {$x - 1.0}] [expr {$y - $gap}] [expr {$x + 1.0}] [expr {$y + $gap}]
    square via6 $x $y 0.95
}
foreach side {A B} {
    set y $collector($side)
    rect m7 -8.0 [expr {$y - 1.0}] [expr {[center 16] + 1.0}] [expr {$y + 1.0}]
}

# Node buses below (A) and above (B) the ring, a group a bank
# The groups are 1.6 um apart, because a bus beside another bank's bus adds
# to both banks.
set offset 5.0
foreach node $nodes {
    if {$node in {S4 S8 S12}} {set offset [expr {$offset + 1.6}]}
    set bus(A$node) [expr {-$offset}]
    set bus(B$node) [expr {[center 11] + $offset}]
    set offset [expr {$offset + 0.8}]
}
array set reach {}
foreach key [array names extent] {
    lassign [split $key ,] column net
    lassign $extent($key) x ymin ymax
    set y $bus($net)
    if {[string index $net 0] eq "A"} {
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$ymax + 0.25}]
    } else {
        rect m3 [expr {$x - 0.15}] [expr {$ymin - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    square via3 $x $y 0.1
    if {![info exists reach($net)] || $reach($net) < $x} {set reach($net) $x}
}
foreach net [array names bus] {
    set y $bus($net)
    rect m4 -8.0 [expr {$y - 0.2}] [expr {$reach($net) + 0.3}] [expr {$y + 0.2}]
}

# PORTS
foreach side {A B} {
    set y $collector($side)
    pin T$side m7 -8.0 [expr {$y - 1.0}] -6.0 [expr {$y + 1.0}]
}
pin CHB m4 [expr {$spine - 0.3}] [expr {[center 5] - 0.3}] [expr {$spine + 0.3}] [expr {[center 5] + 0.3}]
pin VREF m7 [expr {$rail - 1.0}] [expr {[center 5] - 1.0}] [expr {$rail + 1.0}] [expr {[center 5] + 1.0}]
pin VSS m5 $left $low [expr {$left + 0.6}] [expr {$low + 0.6}]
foreach side {A B} {
    foreach node $nodes {
        set y $bus($side$node)
        pin ${side}$node m4 -8.0 [expr {$y - 0.2}] -7.0 [expr {$y + 0.2}]
    }
}

gds write $output
quit -noprompt
