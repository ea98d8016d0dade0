load bitrim_driver -force
units microns
snap internal

# DEVICE SIZES
set up_width 7.0       ;# per finger: 56 um in all
set up_fingers 8
set down_width 5.5     ;# per finger: 11 um in all
set down_fingers 2

# The drain and source straps cross each column, so narrower fingers would crowd them.
foreach width [list $up_width $down_width] {
    if {$width < 1.1} {error "fingers narrower than 1.1 um leave no room for two straps"}
}

proc rect {x1 y1 x2 y2 layer} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc cut {draw x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    units internal
    $draw
    units microns
}

# PLACEMENT
# The channels' upper edges lie on y = 0, and both devices keep their first contact column
# at the same distance from the middle line x = 0, the pull-up to the left and the pull-down
# to the right. Column j counts outward from the middle, so even columns are sources and odd
# ones drains on both sides, whatever the finger counts.
set pitch 0.51           ;# contact columns at l = 0.13 um
set inner 1.8            ;# middle line to the first columns

# The guard ring's active starts 0.44 um beyond the channel, and Magic's bounding box of
# either device ends 0.61 um beyond that.
proc device {type name width fingers side} {
    global pitch inner
    box [expr {$side * 20}]um 0um [expr {$side * 20}]um 0um
    magic::gencell sg13g2::$type $name w $width l 0.13 nf $fingers guard 1 conn_gates 1
    select cell $name
    set bounds [box values]
    set middle [expr {$side * ($inner + $fingers * $pitch / 2.0)}]
    set left [expr {$middle - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    move to ${left}um [expr {-$width - 1.05}]um
    select clear
    set columns {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend columns [expr {$side * ($inner + $j * $pitch)}]
    }
    return $columns
}

set up [device sg13_lv_pmos pullup $up_width $up_fingers -1]
set down [device sg13_lv_nmos pulldown $down_width $down_fingers 1]

# INPUT
# One Metal2 line joins the upper gate strips across both guard rings. Metal2 along each
# lower gate strip, 0.15 um past its end columns, gives a single finger's lower gate pad the
# minimum Metal2 area.
rect -$inner 0.12 $inner 0.32 metal2
foreach columns [list $up $down] width [list $up_width $down_width] {
    set ends [lsort -real [list [lindex $columns 0] [lindex $columns end]]]
    rect [expr {[lindex $ends 0] - 0.15}] [expr {-$width - 0.32}] [expr {[lindex $ends 1] + 0.15}] [expr {-$width - 0.12}] metal2
}

# Via2 on every other column from the first one given, returning the last one's place
proc strap {columns first y} {
    for {set j $first} {$j < [llength $columns]} {incr j 2} {
        cut sg13g2::via2_draw [lindex $columns $j] $y
        set last [lindex $columns $j]
    }
    return $last
}

# OUTPUT
# Every drain column reaches one Metal3 strap at the upper end of the columns.
set up_drain [strap $up 1 -0.285]
set down_drain [strap $down 1 -0.285]
rect [expr {$up_drain - 0.145}] -0.435 [expr {$down_drain + 0.145}] -0.135 metal3

# SOURCES AND TIES
# Source columns reach a Metal3 strap at their lower end, which runs out past the guard ring.
# The pull-up's strap drops to the ring through a via stack there, so it is both the supply and
# the body tie. The pull-down's source is vrefl and its body vss, so its strap crosses the ring
# and the ring takes its own via stack, level with the channel's upper edge. Each stack's Metal1
# widens the ring outward only and its Metal2 is sized for the minimum area.
proc stack {x y} {
    rect [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] metal1
    rect [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] metal2
    cut sg13g2::via1_draw $x $y
}

proc rail {columns width side tied} {
    set y [expr {-$width + 0.285}]
    strap $columns 0 $y
    set ring [expr {[lindex $columns end] + $side * 0.58}]
    if {$tied} {
        stack $ring $y
        cut sg13g2::via2_draw $ring $y
    } else {
        stack $ring -0.6
    }
    set end [expr {$ring + $side * 0.8}]
    rect [expr {min([lindex $columns 0], $end)}] [expr {$y - 0.15}] [expr {max([lindex $columns 0], $end)}] [expr {$y + 0.15}] metal3
    return [list $end $y $ring]
}

set up_rail [rail $up $up_width -1 1]
set down_rail [rail $down $down_width 1 0]

# PORTS
proc port_label {name number layer x y} {
    box [expr {$x - 0.15}]um [expr {$y - 0.1}]um [expr {$x + 0.15}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $number
}

port_label vrail 1 metal3 [expr {[lindex $up_rail 0] + 0.15}] [lindex $up_rail 1]
port_label vrefl 2 metal3 [expr {[lindex $down_rail 0] - 0.15}] [lindex $down_rail 1]
port_label vss 3 metal2 [lindex $down_rail 2] -0.6
port_label in 4 metal2 0 0.22
port_label out 5 metal3 0 -0.285

gds write bitrim_driver.gds
quit -noprompt
