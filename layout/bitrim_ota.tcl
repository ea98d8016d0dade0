load bitrim_ota -force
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
    box ${x}um ${y}um ${x}um ${y}um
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

# A gate strip taken through Via1 to a track
proc gate {x strip track} {
    if {$track < $strip} {
        rect [expr {$x - 0.2}] [expr {$strip - 0.3}] [expr {$x + 0.2}] [expr {$strip + 0.08}] metal1
        set y [expr {$strip - 0.1}]
    } else {
        rect [expr {$x - 0.2}] [expr {$strip - 0.08}] [expr {$x + 0.2}] [expr {$strip + 0.5}] metal1
        set y [expr {$strip + 0.3}]
    }
    cut sg13g2::via1_draw $x $y
    drop $x $y $track
}

proc track {name y x1 x2} {
    global $name
    set $name $y
    rect $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] metal3
}

# Series rhigh units strapped alternately at the top and the bottom, starting at the top
# of the first unit. Returns the bar positions.
proc resistor {name x y length units} {
    device rhigh $name $x $y w 0.5 l $length bar 0 nx $units m 1 guard 0 vias 0
    set lower [expr {$y + 0.33}]
    set upper [expr {$y + $length + 0.89}]
    for {set k 0} {$k < $units - 1} {incr k} {
        set xk [expr {$x + 0.45 + $k * 0.98}]
        set pad [expr {$k % 2 == 0 ? $lower : $upper}]
        rect [expr {$xk - 0.23}] [expr {$pad - 0.15}] [expr {$xk + 1.21}] [expr {$pad + 0.15}] metal1
    }
    return [list $lower $upper]
}

# A resistor end taken up through Via1 to a track
proc tap {x pad track} {
    rect [expr {$x - 0.23}] [expr {$pad - 0.15}] [expr {$x + 0.23}] [expr {$pad + 0.3}] metal1
    cut sg13g2::via1_draw $x [expr {$pad + 0.1}]
    drop $x [expr {$pad + 0.1}] $track
}

# MIDDLE TRACKS
# Between the PMOS row above and the NMOS array below. PMOS drains and gates come down,
# NMOS drains and gates come up, and no two columns that share a span share an x.
track vbn 3.5 -3.2 101.15
track vcn 4.2 -27.7 67.5
track fold2 4.9 17.3 81.3
track fold1 5.6 9.0 72.3
track stage1 6.3 49.7 103.6
track load 7.0 27.0 61.2
track inp 7.7 -1.0 21.2
track inn 8.4 -1.0 24.1
track vbp 9.1 -1.0 7.45

# NMOS ARRAY
# Eleven 2u / 8u units at a 9 um pitch: dummy, M3A, M4A, M8, M4B, M15, M3B, M9, M3C, M4C,
# dummy. M3 and M4 share the centroid of M15, and M8 and M9 mirror each other about it.
# A unit's drain column is at x + 0.15, its gate via at x + 4.34 and its source at x + 8.53.
set units {
    dummy {} {} {}
    M3A fold1 vbn vss
    M4A fold2 vbn vss
    M8 load vcn fold1
    M4B fold2 vbn vss
    M15 vbn vbn vss
    M3B fold1 vbn vss
    M9 stage1 vcn fold2
    M3C fold1 vbn vss
    M4C fold2 vbn vss
    dummy {} {} {}
}
set k 0
foreach {role drain gatenet source} $units {
    set x [expr {9.0 * $k}]
    device sg13_lv_nmos unit$k $x 0 w 2 l 8 nf 1 guard 0 botc 0 viagate 0
    if {$role eq "dummy"} {
        rect $x -1.2 [expr {$x + 0.3}] 0.3 metal1
        rect [expr {$x + 8.38}] -1.2 [expr {$x + 8.68}] 0.3 metal1
        rect [expr {$x + 8.1}] 2.0 [expr {$x + 8.68}] 2.48 metal1
    } else {
        drop [expr {$x + 0.15}] 2.15 [set $drain]
        gate [expr {$x + 4.34}] 2.4 [set $gatenet]
        if {$source eq "vss"} {
            rect [expr {$x + 8.38}] -1.2 [expr {$x + 8.68}] 0.3 metal1
        } else {
            drop [expr {$x + 8.53}] 2.15 [set $source]
        }
    }
    incr k
}

rect -0.3 -1.3 99.0 -0.5 psd
rect -0.2 -1.2 98.9 -0.6 psc
rect -0.2 -1.2 98.9 -0.6 metal1

# PMOS ROW
# Gate strips face down to the middle tracks. Sources rise to the well tie or to the upper
# tracks. The pair is an ABBA row with a dummy at each end.
set row 10.0
set strip 10.15
track tail 13.2 0.36 24.79
track upper1 13.9 32.81 44.39
track upper2 14.6 51.09 57.01
set high [expr {$row + 2.34}]
set low [expr {$row + 1.34}]

proc supply {x from} {
    rect [expr {$x - 0.15}] $from [expr {$x + 0.15}] 19.5 metal1
}

device sg13_lv_pmos m5 0.0 $row w 4 l 2 nf 1 guard 0 topc 0 botc 1 viagate 0
drop 0.46 $low $tail
supply 2.84 [expr {$row + 1.2}]
gate 1.65 $strip $vbp

device sg13_lv_pmos m14 3.4 $row w 3 l 6.5 nf 1 guard 0 topc 0 botc 1 viagate 0
drop 3.86 [expr {$row + 0.4}] $vcn
supply 10.74 [expr {$row + 1.2}]
gate 7.3 $strip $vbp

set pair {dummy 11.2 M1A 14.1 M2A 17.0 M2B 19.9 M1B 22.8 dummy 25.7}
foreach {role x} $pair {
    device sg13_lv_pmos [string tolower $role]_$x $x $row w 2 l 1 nf 1 guard 0 topc 0 botc 1 viagate 0
    set drain [expr {$x + 0.46}]
    set source [expr {$x + 1.84}]
    switch $role {
        dummy {
            supply $drain [expr {$row + 2.2}]
            supply $source [expr {$row + 2.2}]
            rect [expr {$x + 1.5}] [expr {$row + 0.07}] [expr {$x + 1.99}] [expr {$row + 0.6}] metal1
        }
        M1A - M1B {
            drop $drain [expr {$row + 0.4}] $fold1
            drop $source $high $tail
            gate [expr {$x + 1.15}] $strip $inn
        }
        M2A - M2B {
            drop $drain [expr {$row + 0.4}] $fold2
            drop $source $high $tail
            gate [expr {$x + 1.15}] $strip $inp
        }
    }
}

# Self-cascode loads, mirrored about the middle of the pair of stacks
device sg13_lv_pmos m10 32.5 $row w 2 l 8 nf 1 guard 0 topc 0 botc 1 viagate 0
drop 32.96 $high $upper1
supply 41.34 [expr {$row + 2.2}]
gate 37.15 $strip $load

device sg13_lv_pmos m12 42.4 $row w 8 l 1 nf 1 guard 0 topc 0 botc 1 viagate 0
drop 42.86 [expr {$row + 0.4}] $load
drop 44.24 $high $upper1
gate 43.55 $strip $load

device sg13_lv_pmos m13 49.4 $row w 8 l 1 nf 1 guard 0 topc 0 botc 1 viagate 0
drop 49.86 [expr {$row + 0.4}] $stage1
drop 51.24 $high $upper2
gate 50.55 $strip $load

device sg13_lv_pmos m11 56.4 $row w 2 l 8 nf 1 guard 0 topc 0 botc 1 viagate 0
drop 56.86 $high $upper2
supply 65.24 [expr {$row + 2.2}]
gate 61.05 $strip $load

# WELL AND TIE
# The tie runs on to the second stage's well.
rect -0.6 9.6 66.3 20.4 nwell
rect 66.3 18.0 102.6 20.4 nwell
rect -0.2 19.0 102.2 20.0 nsd
rect -0.1 19.1 102.1 19.9 nsc
rect -0.1 19.1 102.1 19.9 metal1

# SECOND STAGE
# M7 stands at the right end of the tracks, its gate strip under stage1, sources rising
# to the tie and its drain column dropping to the out bus. M6 sits beside the Miller
# capacitor, its drain up to the out bus and its gate strip up to a vbn column.
device sg13_lv_pmos m7 96.7 4.5 w 13 l 2 nf 2 guard 0 topc 0 botc 1 viagate 0 conn_gates 1
supply 97.16 17.0
supply 101.92 17.0
gate 98.35 4.65 $stage1

set out -9.3
rect 2.9 -9.6 105.73 -9.0 metal3
drop 99.54 5.5 $out

device sg13_lv_nmos m6 97.0 -26.9 w 16.5 l 8 nf 1 guard 0 botc 0 viagate 0
drop 105.53 -10.5 $out
gate 101.0 -10.0 $vbn

# Tie column beside M6, joined to the array's tie and to the source of M6
rect 95.6 -27.0 96.4 -0.9 psd
rect 95.7 -26.9 96.3 -0.6 psc
rect 95.7 -26.9 96.3 -0.6 metal1
rect 96.0 -19.0 97.3 -18.0 metal1

# NULLING RESISTOR
# Seven units from stage1 at the top of the first to zero at the foot of the last.
set ends [resistor r2 103.0 -3.24 21.35 7]
tap 103.45 [lindex $ends 1] $stage1
set last [expr {103.45 + 6 * 0.98}]
rect [expr {$last - 0.23}] -4.9 [expr {$last + 0.23}] [expr {[lindex $ends 0] + 0.15}] metal1
stack zero_stack metal1 metal6 $last -4.5

# MILLER CAPACITOR
# Four units in a row under the array. Bottom plates (out) join in Metal5 and reach the out
# bus through stacks, top plates (zero) join in TopMetal1 and run to the resistor's foot.
set pitch 23.27
for {set j 0} {$j < 4} {incr j} {
    set x [expr {3.0 + $j * $pitch}]
    device cap_cmim c1_$j $x -33.1 w 21.47 l 21.47
    set middle [expr {$x + 11.335}]
    stack out_stack$j metal3 metal5 $middle $out
    rect [expr {$middle - 0.8}] -10.6 [expr {$middle + 0.8}] -8.5 metal5
    if {$j < 3} {
        rect [expr {$x + 22.67}] -33.1 [expr {$x + $pitch}] -10.43 metal5
        rect [expr {$x + 21.8}] -23.27 [expr {$x + $pitch + 0.9}] -20.27 metal6
    }
}
rect 94.5 -23.27 110.38 -20.27 metal6
rect [expr {$last - 1.05}] -23.27 [expr {$last + 1.05}] -3.45 metal6

# CASCODE BIAS RESISTOR
# 26 units left of the rows, from vcn at the top of the first to vbn at the top of the last.
set ends [resistor r1 -28.0 -32.82 33.93 26]
tap -27.55 [lindex $ends 1] $vcn
tap [expr {-27.55 + 25 * 0.98}] [lindex $ends 1] $vbn

# PORTS
box 0um 19.2um 1um 19.8um
label vdda c metal1
port make 1
box 0.6um -1.1um 1.4um -0.7um
label vss c metal1
port make 2
foreach {name number} {vbp 3 inp 4 inn 5} {
    box -1.0um [expr {[set $name] - 0.15}]um -0.4um [expr {[set $name] + 0.15}]um
    label $name c metal3
    port make $number
}
box 96.0um -9.6um 97.0um -9.0um
label out c metal3
port make 6

# Inner nets named for the benches' probes
foreach {name x} {tail 1.0 upper1 33.5 upper2 51.5 fold1 10.0 fold2 18.0 load 28.0 stage1 50.0 vcn 5.0 vbn 5.0} {
    box ${x}um [expr {[set $name] - 0.15}]um [expr {$x + 0.5}]um [expr {[set $name] + 0.15}]um
    label $name c metal3
}
box [expr {$last - 0.23}]um -4.0um [expr {$last + 0.23}]um -3.6um
label zero c metal1

gds write bitrim_ota.gds
quit -noprompt
