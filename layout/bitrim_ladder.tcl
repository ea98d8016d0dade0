load bitrim_ladder -force
units microns
snap internal

proc rect {x1 y1 x2 y2 layer} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc cut {draw} {
    units internal
    $draw
    units microns
}

proc place {name x y} {
    select cell $name
    move to ${x}um ${y}um
    set bounds [box values]
    select clear
    return $bounds
}

# CAPACITOR ARRAYS
# Bottom plates (Metal5) sit on y = 0 and are vss. Each array's top plate is joined along its
# lower edge by a TopMetal1 bus, which the via stacks below reach from Metal3.
set pitch 0.98
set busbottom -2.9
set bustop -0.9
set x 0
foreach {name side columns rows} {c1 28.73 4 2 c2 23.67 2 2 c3 27.5 1 1 c4 16.1 1 1} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $side l $side nx $columns ny $rows
    # Arrays of more than one row carry 0.3 um plate tabs beyond their edges.
    set tab [expr {$rows > 1 ? 0.3 : 0}]
    set bounds [place $name $x [expr {-$tab}]]
    set left($name) $x
    set right($name) [lindex $bounds 2]
    set top($name) [expr {[lindex $bounds 3] - $tab}]
    rect $x 0 $right($name) $top($name) metal5
    rect [expr {$x + 0.8}] $busbottom [expr {$right($name) - 0.8}] $bustop metal6
    # The bus keeps 1.64 um (TM1.b) below the plates and reaches them through tabs.
    if {$rows == 1} {
        set middle [expr {($x + $right($name)) / 2}]
        rect [expr {$middle - 1}] $busbottom [expr {$middle + 1}] 1.5 metal6
    } else {
        for {set j 0} {$j < $columns} {incr j} {
            set middle [expr {$x + ($side + 1.2) / 2 + $j * ($side + 1.8)}]
            rect [expr {$middle - 0.82}] $bustop [expr {$middle + 0.82}] -0.3 metal6
        }
    }
    set x [expr {$right($name) + 0.6}]
}

# RESISTOR COLUMNS
# 58 units of 0.5 um by 91.73 um lie on their sides in two columns of 29 under the
# capacitors, joined end to end by Metal1 straps. The chain climbs column a from its lower
# left end and comes down column b, so the sections of 2, 6 and 16 units end on the left
# edge of column a and the output on the lower right end of column b. The lowest unit sits
# more than the extraction's 8 um side halo above the buses, so the buses couple to none of
# the inner nodes and the extracted netlist stays sparse.
set length 91.73
set rows 29
set half [expr {$length / 2 + 0.28}]
set lowest 10.1
set columnleft(a) 8.0
set columnleft(b) [expr {$columnleft(a) + 2 * $half + 2.0}]
foreach column {a b} {
    set center [expr {$columnleft($column) + $half}]
    set columnright($column) [expr {$center + $half}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rhigh resistors_$column w 0.5 l $length bar 0 nx $rows m 1 guard 0 vias 0
    select cell resistors_$column
    rotate 90
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$center - $width / 2}]um [expr {$lowest + ($rows - 1) * $pitch / 2 - $height / 2}]um
    select clear
}

proc level {unit} {
    global lowest pitch
    return [expr {$lowest + $unit * $pitch}]
}

proc strap {x unit} {
    rect [expr {$x - 0.15}] [expr {[level $unit] - 0.23}] [expr {$x + 0.15}] [expr {[level [expr {$unit + 1}]] + 0.23}] metal1
}

for {set k 0} {$k < $rows - 1} {incr k} {
    if {$k % 2 == 0} {
        strap $columnright(a) $k
        strap $columnleft(b) $k
    } else {
        strap $columnleft(a) $k
        strap $columnright(b) $k
    }
}
set highest [level [expr {$rows - 1}]]
rect [expr {$columnright(a) - 0.15}] [expr {$highest - 0.15}] [expr {$columnleft(b) + 0.15}] [expr {$highest + 0.15}] metal1

# NODE WIRING
# Each node drops on Metal2 from the end pad of its unit to its Metal3 track, which runs to a
# via stack below the node's TopMetal1 bus. The taps of column a turn left onto drops that lie
# further out the higher the tap, so no drop crosses another. The n2 and n3 tracks pass below
# the stacks of the nodes before them.
proc stack {name x y} {
    global busbottom
    box 0um 0um 0um 0um
    magic::gencell sg13g2::via $name metalbot metal3 metaltop metal6 nxcuts 2 nycuts 2
    place $name [expr {$x - 1.05}] [expr {$y - 1.05}]
    rect [expr {$x - 1.05}] $y [expr {$x + 1.05}] [expr {$busbottom + 0.2}] metal6
}

proc drop {x unit xdown bottom} {
    set y [level $unit]
    rect [expr {$x - 0.15}] [expr {$y - 0.23}] [expr {$x + 0.15}] [expr {$y + 0.23}] metal1
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    cut sg13g2::via1_draw
    rect [expr {min($x, $xdown) - 0.18}] [expr {$y - 0.18}] [expr {max($x, $xdown) + 0.18}] [expr {$y + 0.18}] metal2
    rect [expr {$xdown - 0.18}] $bottom [expr {$xdown + 0.18}] [expr {$y + 0.18}] metal2
}

proc node {name x unit xdown track target} {
    drop $x $unit $xdown [expr {$track - 0.2}]
    box [expr {$xdown - 0.1}]um [expr {$track - 0.1}]um [expr {$xdown + 0.1}]um [expr {$track + 0.1}]um
    cut sg13g2::via2_draw
    rect [expr {$xdown - 0.2}] [expr {$track - 0.15}] $target [expr {$track + 0.15}] metal3
    if {$name ne ""} {
        box [expr {$xdown + 0.5}]um [expr {$track - 0.15}]um [expr {$xdown + 1.5}]um [expr {$track + 0.15}]um
        label $name c metal3
    }
}

set upper -4.2
set middle -5.8
set lower -7.4
node n1 $columnleft(a) 1 [expr {$columnleft(a) - 1}] $upper [expr {$left(c1) + 11}]
stack n1_stack [expr {$left(c1) + 11}] $upper
node n2 $columnleft(a) 7 [expr {$columnleft(a) - 2}] $middle [expr {$left(c2) + 3}]
stack n2_stack [expr {$left(c2) + 3}] $middle
node n3 $columnleft(a) 23 [expr {$columnleft(a) - 3}] $lower [expr {$left(c3) + 3}]
stack n3_stack [expr {$left(c3) + 3}] $lower
set edge [expr {$right(c4) + 1}]
node "" $columnright(b) 0 $columnright(b) $upper $edge
stack out_stack [expr {$left(c4) + 3}] $upper

# SUBSTRATE AND BOTTOM PLATES
# A tie strip left of the resistor row carries vss, and a stack beside it takes vss up to the
# bottom plate of c1. Metal5 fill joins the plates of every column and array.
rect -0.4 9 0.2 33 psd
rect -0.3 9.1 0.1 32.9 psc
rect -0.3 9.1 0.1 32.9 metal1
box 0um 0um 0um 0um
magic::gencell sg13g2::via vss_stack metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2
set bounds [place vss_stack -3.2 12]
rect [lindex $bounds 0] 12.3 0.1 12.7 metal1
rect [lindex $bounds 0] 12 0.1 [lindex $bounds 3] metal5
foreach {one two} {c1 c2 c2 c3 c3 c4} {
    rect $right($one) 0 $left($two) [expr {min($top($one), $top($two))}] metal5
}

# PORTS
drop $columnleft(a) 0 $columnleft(a) -7.4
box [expr {$columnleft(a) - 0.18}]um -7.4um [expr {$columnleft(a) + 0.18}]um -7.0um
label in s metal2
port make 1
box [expr {$edge - 0.6}]um [expr {$upper - 0.15}]um ${edge}um [expr {$upper + 0.15}]um
label out e metal3
port make 2
box [lindex $bounds 0]um 12.3um [expr {[lindex $bounds 0] + 0.6}]um 12.7um
label vss w metal1
port make 3

gds write bitrim_ladder.gds
quit -noprompt
