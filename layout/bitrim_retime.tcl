load bitrim_retime -force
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

# ROWS
# Every slot holds one PMOS above the channel and one NMOS below it, both with their active's
# left edge at the slot's x. The PMOS actives start at y = 0 and the NMOS actives end at
# y = nrow, so both gate contacts face the channel. Within a slot the left contact column is
# at x + 0.15 and the right one at x + 0.66, and these two x carry the slot's Metal2 lines
# through the channel. Every left column is a supply or joins the slot to its left, so only
# right columns and gates enter the channel.
set pitch 1.4
set nrow -5.4

proc slot {k} {
    global pitch
    return [expr {$k * $pitch}]
}

proc left {k} {return [expr {[slot $k] + 0.15}]}
proc right {k} {return [expr {[slot $k] + 0.66}]}

# Magic places no second copy of a generated cell exactly on the first, so each device is
# generated at its own place before it is moved into line.
proc device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# The PMOS cell's bounding box reaches 0.31 um left of its active and 0.37 um below it.
proc pmos {name k width} {
    global ptop
    set ptop($k) $width
    device sg13_lv_pmos $name [expr {[slot $k] - 0.31}] -0.37 w $width l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
}

proc nmos {name k width {fingers 1}} {
    global nrow nbottom
    set nbottom($k) [expr {$nrow - $width}]
    device sg13_lv_nmos $name [slot $k] [expr {$nrow - $width - 0.18}] w $width l 0.13 nf $fingers guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 conn_gates 1
}

# DEVICES
# Master, clock buffer, slave and output stages from left to right. The clock buffer sits
# between the two latches, so both take the same clock edges from the middle of the cell. Each
# keeper sits beside the input stage that drives the node it holds.
pmos m5 0 0.8             ;# master input
nmos m8 0 0.5
pmos m6 1 0.8             ;# master input, clocked
nmos m7 1 0.5
pmos m12 2 0.5            ;# master keeper, clocked
nmos m13 2 0.3
pmos m11 3 0.5            ;# master keeper
nmos m14 3 0.3
pmos m9 4 0.8             ;# master inverter
nmos m10 4 0.5
pmos m1 5 1.0             ;# clkn
nmos m2 5 0.5
pmos m3 6 1.0             ;# clkp
nmos m4 6 0.5
pmos m15 7 3.8            ;# slave input, drives the qb stage
nmos m18 7 1.1
pmos m16 8 3.8            ;# slave input, clocked
nmos m17 8 1.1
pmos m22 9 0.5            ;# slave keeper, clocked
nmos m23 9 0.3
pmos m21 10 0.5           ;# slave keeper
nmos m24 10 0.3
pmos m19 11 0.5           ;# slave inverter
nmos m20 11 0.3
pmos m25 12 0.5           ;# q
nmos m26 12 0.3
pmos m27 13 6.0           ;# qb pull-up
nmos m28 13 5.5 2         ;# qb pull-down, two 5.5 um fingers

# CHANNEL TRACKS
# Six Metal3 levels, each shared by nets whose spans do not overlap.
set levels {-1.1 -1.8 -2.5 -3.2 -3.9 -4.6}
proc level {n} {
    global levels
    return [lindex $levels [expr {$n - 1}]]
}

proc track {y x1 x2} {
    rect [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}] metal3
}

proc line {x y1 y2} {
    rect [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}] metal2
}

# GATES
# A gate contact is taken out sideways in Metal1 to one of its slot's two lines, and into the
# channel through Via1.
proc pgate {k x} {
    set a [slot $k]
    rect [expr {min($x - 0.15, $a + 0.275)}] -0.57 [expr {max($x + 0.15, $a + 0.535)}] -0.14 metal1
    cut sg13g2::via1_draw $x -0.42
    return -0.42
}

proc ngate {k x} {
    global nrow
    set a [slot $k]
    rect [expr {min($x - 0.15, $a + 0.275)}] [expr {$nrow + 0.14}] [expr {max($x + 0.15, $a + 0.535)}] [expr {$nrow + 0.57}] metal1
    cut sg13g2::via1_draw $x [expr {$nrow + 0.42}]
    return [expr {$nrow + 0.42}]
}

# A gate shared by the slot's two devices, with vias to the tracks given
proc shared {k x args} {
    line $x [pgate $k $x] [ngate $k $x]
    foreach y $args {cut sg13g2::via2_draw $x $y}
}

# A PMOS gate down to one track and the NMOS gate up to another
proc split {k px ptrack nx ntrack} {
    line $px [pgate $k $px] [expr {$ptrack - 0.15}]
    cut sg13g2::via2_draw $px $ptrack
    line $nx [ngate $k $nx] [expr {$ntrack + 0.15}]
    cut sg13g2::via2_draw $nx $ntrack
}

# A right column joining both drains, with vias to the tracks given. The NMOS column of a
# 0.3 um device is lengthened to the minimum Metal1 area.
proc drain {k args} {
    global nrow
    set x [right $k]
    cut sg13g2::via1_draw $x 0.25
    cut sg13g2::via1_draw $x [expr {$nrow - 0.15}]
    rect [expr {$x - 0.15}] [expr {$nrow - 0.45}] [expr {$x + 0.15}] [expr {$nrow - 0.07}] metal1
    line $x 0.25 [expr {$nrow - 0.15}]
    foreach y $args {cut sg13g2::via2_draw $x $y}
}

# SERIES JOINTS
# Metal1 from a slot's right column to the next slot's left column, in the gap between the
# devices. The NMOS strip fits the 0.21 um columns of the 0.3 um devices.
proc joint {k} {
    global nrow
    set x1 [expr {[slot $k] + 0.51}]
    set x2 [expr {[slot [expr {$k + 1}]] + 0.3}]
    rect $x1 0.07 $x2 0.25 metal1
    rect $x1 [expr {$nrow - 0.25}] $x2 [expr {$nrow - 0.07}] metal1
}

foreach k {0 1 2 7 8 9} {joint $k}

# MASTER
shared 0 [left 0] [level 4]                        ;# d
split 1 [left 1] [level 2] [left 1] [level 3]      ;# clkn above, clkp below
drain 1 [level 5]                                  ;# master_b
split 2 [left 2] [level 3] [right 2] [level 2]     ;# clkp above, clkn below
shared 3 [left 3] [level 4]                        ;# master
shared 4 [left 4] [level 5]                        ;# master_b
drain 4 [level 4]                                  ;# master

# CLOCK BUFFER
# clkn reaches the master on level 2 and the slave on level 4, clkp the master on level 3
# and the slave on level 2.
shared 5 [left 5] [level 1]                        ;# clk
drain 5 [level 2] [level 4]                        ;# clkn
shared 6 [left 6] [level 4]                        ;# clkn
drain 6 [level 3] [level 2]                        ;# clkp

# SLAVE
shared 7 [left 7] [level 5]                        ;# master_b
split 8 [left 8] [level 2] [left 8] [level 4]      ;# clkp above, clkn below
drain 8 [level 5]                                  ;# slave
split 9 [left 9] [level 4] [right 9] [level 2]     ;# clkn above, clkp below
shared 10 [left 10] [level 1]                      ;# slave_b
shared 11 [left 11] [level 5]                      ;# slave
drain 11 [level 1]                                 ;# slave_b

# OUTPUTS
shared 12 [left 12] [level 1]                      ;# slave_b
drain 12 [level 3]                                 ;# q
shared 13 [left 13] [level 5]                      ;# slave
drain 13 [level 6]                                 ;# qb

# TRACK METAL
set west -0.6
set east [expr {[slot 13] + 1.9}]
track [level 1] $west [left 5]                     ;# clk
track [level 1] [left 10] [left 12]                ;# slave_b
track [level 2] [left 1] [right 5]                 ;# clkn to the master
track [level 2] [right 6] [right 9]                ;# clkp to the slave
track [level 3] [left 1] [right 6]                 ;# clkp to the master
track [level 3] [right 12] $east                   ;# q
track [level 4] $west [left 0]                     ;# d
track [level 4] [left 3] [right 4]                 ;# master
track [level 4] [right 5] [left 9]                 ;# clkn to the slave
track [level 5] [right 1] [left 7]                 ;# master_b
track [level 5] [right 8] [left 13]                ;# slave

# qb runs to the cell's edge on the driver's side on its own level, so its capacitance is
# extracted with the cell.
track [level 6] [right 13] $east

# SUPPLIES AND TIES
# Sources rise to the well tie above the PMOS row and drop to the substrate tie below the
# NMOS row, both strips as long as the cell.
set welltie 0
set subtie 0
foreach k [array names ptop] {
    set welltie [expr {max($welltie, $ptop($k) + 0.7)}]
    set subtie [expr {min($subtie, $nbottom($k) - 1.7)}]
}

proc pground {k x} {
    global welltie ptop
    rect [expr {$x - 0.15}] [expr {$ptop($k) - 0.2}] [expr {$x + 0.15}] [expr {$welltie + 0.5}] metal1
}

proc nground {k x} {
    global subtie nbottom
    rect [expr {$x - 0.15}] [expr {$subtie + 0.5}] [expr {$x + 0.15}] [expr {$nbottom($k) + 0.2}] metal1
}

foreach k {0 4 5 6 7 11 12 13} {
    pground $k [left $k]
    nground $k [left $k]
}
foreach k {3 10} {
    pground $k [right $k]
    nground $k [right $k]
}
nground 13 [expr {[slot 13] + 1.17}]

rect [expr {$west - 0.3}] -0.31 [expr {[slot 13] + 1.6}] [expr {$welltie + 1.3}] nwell
rect $west $welltie [expr {[slot 13] + 1.3}] [expr {$welltie + 1.0}] nsd
rect [expr {$west + 0.1}] [expr {$welltie + 0.1}] [expr {[slot 13] + 1.2}] [expr {$welltie + 0.9}] nsc
rect [expr {$west + 0.1}] [expr {$welltie + 0.1}] [expr {[slot 13] + 1.2}] [expr {$welltie + 0.9}] metal1

rect $west $subtie [expr {[slot 13] + 1.6}] [expr {$subtie + 1.0}] psd
rect [expr {$west + 0.1}] [expr {$subtie + 0.1}] [expr {[slot 13] + 1.5}] [expr {$subtie + 0.9}] psc
rect [expr {$west + 0.1}] [expr {$subtie + 0.1}] [expr {[slot 13] + 1.5}] [expr {$subtie + 0.9}] metal1

# PORTS
proc port_label {name number layer x y} {
    box [expr {$x - 0.15}]um [expr {$y - 0.1}]um [expr {$x + 0.15}]um [expr {$y + 0.1}]um
    label $name c $layer
    if {$number > 0} {port make $number}
}

port_label vddd 1 metal1 0 [expr {$welltie + 0.5}]
port_label vss 2 metal1 0 [expr {$subtie + 0.5}]
port_label clk 3 metal3 $west [level 1]
port_label d 4 metal3 $west [level 4]
port_label q 5 metal3 $east [level 3]
port_label qb 6 metal3 $east [level 6]

# Latch nodes that the benches start from, which Magic would otherwise rename
port_label master 0 metal3 [expr {[left 3] + 0.5}] [level 4]
port_label master_b 0 metal3 [expr {[right 1] + 0.5}] [level 5]
port_label slave 0 metal3 [expr {[right 8] + 0.5}] [level 5]
port_label slave_b 0 metal3 [expr {[left 10] + 0.5}] [level 1]

gds write bitrim_retime.gds
quit -noprompt
