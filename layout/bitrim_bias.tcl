load bitrim_bias -force
units microns
snap internal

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

# Magic places no second copy of a generated cell exactly on the first, so each device is
# generated at its own place before it is moved into line.
proc device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

proc stack {name bottom top x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top nxcuts 2 nycuts 2
    select cell $name
    set bounds [box values]
    move to [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2}]um \
        [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2}]um
    select clear
}

# Metal2 from a device column to a Metal3 track, with the via on the track
proc drop {x from track} {
    rect [expr {$x - 0.1}] [expr {min($from, $track - 0.15)}] [expr {$x + 0.1}] [expr {max($from, $track + 0.15)}] metal2
    cut sg13g2::via2_draw $x $track
}

# TRACKS
set deg -2.6
set vbp 2.55
set vbn 3.25
set sense 3.95

# 1:8 ARRAY
# Eleven 1u / 4u units at a 5.2 um pitch: dummy, M1A-D, M2, M1E-H, dummy. Each unit has its
# drain column at x + 0.15, its source column at x + 4.53 and its gate strip on top.
set pitch 5.2
set roles {dummy loop loop loop loop diode loop loop loop loop dummy}
for {set k 0} {$k < 11} {incr k} {
    set x [expr {$k * $pitch}]
    device sg13_lv_nmos unit$k $x 0 w 1 l 4 nf 1 guard 0 botc 0 viagate 0
    set drain [expr {$x + 0.15}]
    set source [expr {$x + 4.53}]
    switch [lindex $roles $k] {
        loop {
            drop $drain 1.15 $vbp
            drop $source 0.21 $deg
        }
        diode {
            drop $drain 1.15 $vbn
            rect [expr {$source - 0.15}] -1.5 [expr {$source + 0.15}] 0.3 metal1
        }
        dummy {
            rect [expr {$drain - 0.15}] -1.5 [expr {$drain + 0.15}] 0.3 metal1
            rect [expr {$source - 0.15}] -1.5 [expr {$source + 0.15}] 0.3 metal1
            rect [expr {$x + 4.2}] 1.0 [expr {$x + 4.68}] 1.48 metal1
        }
    }
}

# Gate bus over the nine matched units, taken up to vbn above M2
rect [expr {$pitch + 0.36}] 1.32 [expr {9 * $pitch + 4.32}] 1.48 metal1
set gate [expr {5 * $pitch + 2.34}]
rect [expr {$gate - 0.3}] 1.25 [expr {$gate + 0.3}] 1.75 metal1
cut sg13g2::via1_draw $gate 1.5
drop $gate 1.5 $vbn

# START-UP SINK
# M6 leaks sense to vss; its gate and source sit on the tie strip. Its narrow contacts get
# pads of their own to reach the minimum metal areas.
device sg13_lv_nmos m6 57.5 0.4 w 0.3 l 8 nf 1 guard 0 botc 0 viagate 0
rect 57.5 0.2 57.8 0.835 metal1
drop 57.65 0.59 $sense
rect 65.88 -1.5 66.18 0.835 metal1
rect 65.93 0.2 66.13 0.95 metal2
rect 65.6 0.6 66.18 1.18 metal1

# SUBSTRATE TIE
rect -0.5 -1.7 67.0 -0.8 psd
rect -0.4 -1.6 66.9 -0.9 psc
rect -0.4 -1.6 66.9 -0.9 metal1

# MIRROR AND START-UP PMOS
# Gate strips face down to the tracks, sources face up to the well tie.
set row 5.0
device sg13_lv_pmos m3 2.0 $row w 3 l 2 nf 1 guard 0 topc 0 botc 1 viagate 0
device sg13_lv_pmos m4 11.0 $row w 3 l 2 nf 1 guard 0 topc 0 botc 1 viagate 0
device sg13_lv_pmos m5 20.5 $row w 1 l 2 nf 1 guard 0 topc 0 botc 1 viagate 0
device sg13_lv_pmos m7 25.0 $row w 0.3 l 4 nf 1 guard 0 topc 0 botc 1 viagate 0

set top [expr {$row + 1.34}]
foreach {x track} {2.46 2.55 11.46 3.25 20.96 3.95} {
    drop $x $top $track
}
drop 25.46 [expr {$row + 0.5}] $vbn
rect 25.31 [expr {$row + 0.415}] 25.61 [expr {$row + 0.95}] metal1
rect 29.74 [expr {$row + 0.3}] 29.94 [expr {$row + 1.05}] metal2

foreach x {4.84 13.84 23.34} {
    rect [expr {$x - 0.15}] [expr {$row + 1.2}] [expr {$x + 0.15}] 9.5 metal1
}
rect 29.69 [expr {$row + 0.415}] 29.99 9.5 metal1

foreach {x track} {3.65 2.55 12.65 2.55 22.2 2.55 26.9 3.95} {
    rect [expr {$x - 0.2}] [expr {$row - 0.25}] [expr {$x + 0.2}] [expr {$row + 0.23}] metal1
    cut sg13g2::via1_draw $x [expr {$row - 0.1}]
    drop $x [expr {$row - 0.1}] $track
}

# WELL AND TIE
rect 0.5 4.4 31.5 10.5 nwell
rect 1.0 9.0 31.0 10.0 nsd
rect 1.1 9.1 30.9 9.9 nsc
rect 1.1 9.1 30.9 9.9 metal1

# TRACK METAL
rect 2.2 [expr {$vbp - 0.15}] 47.2 [expr {$vbp + 0.15}] metal3
rect 11.2 [expr {$vbn - 0.15}] 28.6 [expr {$vbn + 0.15}] metal3
rect 20.7 [expr {$sense - 0.15}] 67.8 [expr {$sense + 0.15}] metal3
rect 9.4 [expr {$deg - 0.15}] 84.6 [expr {$deg + 0.15}] metal3

# RESISTOR
# Twelve units in series, strapped alternately at the top and the bottom. Both ends lie at
# the bottom: deg at the first unit, vss at the last.
device rhigh r1 84.0 -4.0 w 0.5 l 14.04 bar 0 nx 12 m 1 guard 0 vias 0
set first 84.45
set bottom -3.67
set upper 10.93
for {set k 0} {$k < 11} {incr k} {
    set x [expr {$first + $k * 0.98}]
    set y [expr {$k % 2 == 0 ? $upper : $bottom}]
    rect [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.98 + 0.23}] [expr {$y + 0.15}] metal1
}
rect [expr {$first - 0.23}] [expr {$bottom - 0.15}] [expr {$first + 0.23}] [expr {$bottom + 0.3}] metal1
cut sg13g2::via1_draw $first [expr {$bottom + 0.1}]
drop $first [expr {$bottom + 0.1}] $deg
set last [expr {$first + 11 * 0.98}]
rect [expr {$last - 0.23}] -5.2 [expr {$last + 0.23}] [expr {$bottom + 0.15}] metal1
rect 66.4 -5.2 [expr {$last + 0.23}] -4.8 metal1
rect 66.4 -5.2 66.9 -0.9 metal1

# START-UP CAPACITOR
# Bottom plate on vss through a stack below the cell, top plate on sense from the track.
device cap_cmim c1 69.0 -1.9 w 12 l 12
stack vss_stack metal1 metal5 74.0 -5.0
rect 73.3 -5.6 74.7 -1.0 metal5
stack sense_stack metal3 metal6 67.3 $sense
rect 67.3 [expr {$sense - 1.05}] 71.0 [expr {$sense + 1.05}] metal6

# PORTS
box 1.5um 9.2um 2.5um 9.8um
label vdda c metal1
port make 1
box 0um -1.5um 1um -1.0um
label vss c metal1
port make 2
box 2.5um [expr {$vbp - 0.15}]um 3.5um [expr {$vbp + 0.15}]um
label vbp c metal3
port make 3

# Inner nets named for the benches' probes
box 11.5um [expr {$vbn - 0.15}]um 12.0um [expr {$vbn + 0.15}]um
label vbn c metal3
box 10.0um [expr {$deg - 0.15}]um 10.5um [expr {$deg + 0.15}]um
label deg c metal3
box 21.0um [expr {$sense - 0.15}]um 21.5um [expr {$sense + 0.15}]um
label sense c metal3

gds write bitrim_bias.gds
quit -noprompt
