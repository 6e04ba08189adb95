snap internal
set out build/layout
file mkdir $out

# SIZES
# The schematic script gives every size, so the drawing and the schematic cannot drift apart.
foreach {name value} [exec python3 cells/sar_dac.py --sizes] { set $name $value }
set pitch_x 7.2
set pitch_y 5.6
set track_pitch 0.35
set track_width 0.14
set track_start -5.7    ;# column centre to the first track, so the last of 13 clears the dac_top strips

cd $out

# DRAWING HELPERS
proc grid {value} { return [expr {int(round($value * 200))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square via1 $x $y 0.26; square m1 $x $y 0.32; rect m2 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}] }
proc via2 {x y} { square via2 $x $y 0.32; square m2 $x $y 0.38; square m3 $x $y 0.38 }
proc via3 {x y} { square via3 $x $y 0.4; square m3 $x $y 0.5; square m4 $x $y 0.5 }

proc tag {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# UNIT CELLS FROM THE KIT GENERATOR
proc draw_mim {name width {length ""}} {
    if {$length eq ""} { set length $width }
    cellname create $name
    load $name
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $width
    dict set parameters l $length
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    save $name
}

set cell_of [dict create half sar_dac_half trim sar_dac_trim trim_half sar_dac_trim_half bridge sar_dac_bridge]
foreach kind {half trim trim_half} {
    draw_mim [dict get $cell_of $kind] [set ${kind}_side]
}
draw_mim sar_dac_bridge $bridge_width $bridge_length

# The generator centres its bounding box on the origin. The top plate (met4) sits 0.73 um left
# of centre whatever the size, and the bottom plate comes up to met4 in a strip on the right.
# Width runs along x and length along y.
set plate_x -0.73
proc plate_half {side} { return [expr {$side / 2.0 - 0.195}] }
proc strip_x {side} { return [expr {($side + 1.86) / 2.0 - 0.26}] }
proc strip_half {side} { return [expr {($side + 0.4) / 2.0 - 0.06}] }
proc bottom_via_x {side} { return [expr {$side / 2.0 - 0.28}] }

# PLACEMENT
# The array is 15 by 15 slots around (0, 0). The 9 by 9 core holds the LSB segment with its dummy
# and the trim units, all in pairs mirrored through the centre, and a grounded half at the centre.
# The next two rings hold the 31 MSB units and the sample-only unit as mirrored pairs of halves,
# and the bridge, which stands upright across both rings at the top of column 0. Half-size
# grounded dummies fill the outer ring and the rest of the MSB rings: the slots mirrored from the
# bridge, two corners of the inner MSB ring, and all but three slots of each outer MSB row. The
# outer row slots beside the bridge are dummies, because a plate there faces either the bridge's
# top plate or its bottom strip, which moved its wiring to dac_top by about 0.1 fF.
array set slot {}
array set slot_kind {}
proc put {i j group kind} {
    global slot slot_kind
    set slot($i,$j) $group
    set slot_kind($i,$j) $kind
}

put 0 5 bridge bridge
put 0 6 bridge none
for {set i -7} {$i <= 7} {incr i} {
    for {set j -7} {$j <= 7} {incr j} {
        set ring [expr {max(abs($i), abs($j))}]
        set outer_row [expr {abs($j) == 6 && (abs($i) >= 4 || abs($i) == 1) && "$i,$j" ni {4,6 -4,-6}}]
        if {$ring == 7 || $outer_row || "$i,$j" in {0,0 0,-5 0,-6 5,-5 -5,5 -3,6 3,-6 4,5 -4,-5}} { put $i $j dummy half }
    }
}

set pairs {}
for {set i -6} {$i <= 6} {incr i} {
    for {set j -6} {$j <= 6} {incr j} {
        if {max(abs($i), abs($j)) >= 5 && ![info exists slot($i,$j)] && ($i > 0 || ($i == 0 && $j > 0))} {
            lappend pairs [list [expr {$i * $i + $j * $j}] $i $j]
        }
    }
}
# The sample-only unit takes the two inner corners, where a bottom plate meets both the bus and
# the side strip and carries more wiring than the others.
set pairs [lsort -integer -index 0 $pairs]
set corner [lsearch -exact $pairs {50 5 5}]
set pairs [concat [lreplace $pairs $corner $corner] [list [lindex $pairs $corner]]]
if {[llength $pairs] != 32} { error "[llength $pairs] MSB pairs instead of 32" }
set unary 0
foreach pair $pairs {
    lassign $pair distance i j
    set group [expr {$unary < 31 ? "bm$unary" : "bsmp"}]
    put $i $j $group half
    put [expr {-$i}] [expr {-$j}] $group half
    incr unary
}

# Each core slot's bottom plate leaves on a met2 track beside the tracks of the slots above and below it
# in its column, all the way down out of the array. Beside a trim track that is out (on dac_lsb), any
# other plate's track couples to dac_lsb, by about 4.6 fF for each such neighbour, and skews its weight.
# So the trim units stand in columns of their own. bt3 fills column 0 between the bridge and the grounded
# centre, and the smaller trim bits stand in column 4 above row 0, between a dummy in place of an MSB unit
# and the LSB dummy (on VSS). The trim tracks of column 4 still couple to each other, which makes the
# trim code's steps uneven (see the design notes).
set trim_slots {{0 1 bt3} {0 2 bt3} {0 3 bt3} {0 4 bt3} {4 1 bt2} {4 2 bt2} {4 3 bt1} {4 4 bt0} {4 0 lsb_dummy}}
foreach entry $trim_slots {
    lassign $entry i j group
    set kind [expr {$group eq "bt0" ? "trim_half" : ($group eq "lsb_dummy" ? "half" : "trim")}]
    put $i $j $group $kind
    put [expr {-$i}] [expr {-$j}] $group $kind
}
set core {}
for {set i 0} {$i <= 4} {incr i} {
    for {set j -4} {$j <= 4} {incr j} {
        if {($i > 0 || $j > 0) && ![info exists slot($i,$j)]} {
            lappend core [list [expr {$i * $i + $j * $j}] $i $j]
        }
    }
}
set groups {}
foreach count {1 2 4 8 16} group {bl0 bl1 bl2 bl3 bl4} {
    lappend groups {*}[lrepeat $count $group]
}
if {[llength $groups] != [llength $core]} { error "[llength $groups] core groups for [llength $core] pairs" }
foreach pair [lsort -integer -index 0 $core] group $groups {
    lassign $pair distance i j
    put $i $j $group half
    put [expr {-$i}] [expr {-$j}] $group half
}

proc side_at {key} {
    global slot_kind
    upvar #0 $slot_kind($key)_side side
    return $side
}

# CENTROID CHECK
# Offsets are taken from the centroid of every unary, LSB and trim capacitor, weighted by the kit's
# nominal capacitance, and rounded to the 5 nm grid. The plate offset is the same in every cell.
proc weight {side} { return [expr {2.0 * $side * $side + 0.76 * $side}] }
proc centroid {groups} {
    global slot pitch_x pitch_y
    set x 0.0
    set y 0.0
    set total 0.0
    foreach key [array names slot] {
        if {$slot($key) ni $groups} continue
        lassign [split $key ,] i j
        set w [weight [side_at $key]]
        set x [expr {$x + $w * $i * [grid $pitch_x]}]
        set y [expr {$y + $w * $j * [grid $pitch_y]}]
        set total [expr {$total + $w}]
    }
    return [list [expr {$x / $total}] [expr {$y / $total}]]
}
set bits {bl4 bl3 bl2 bl1 bl0 bt3 bt2 bt1 bt0}
set unary_groups {bsmp}
for {set k 0} {$k < 31} {incr k} { lappend unary_groups bm$k }
lassign [centroid [concat $unary_groups $bits]] array_x array_y
proc report {name groups} {
    global array_x array_y
    lassign [centroid $groups] x y
    puts [format "CENTROID %-8s dx %.3f dy %.3f um" $name [expr {round($x - $array_x) * 0.005}] [expr {round($y - $array_y) * 0.005}]]
}
for {set level 1} {$level <= 31} {incr level} {
    report level$level [lrange $unary_groups 1 $level]
}
report bsmp bsmp
foreach bit $bits { report $bit $bit }

# TOP CELL
cellname create sar_dac
load sar_dac
# The bridge stands upright, because its 10 um length fits within two row pitches but not within
# one column pitch, and it sits on the upper dac_top bus, which meets its top plate without a stub.
# Its bottom plate faces dac_lsb, so its parasitic to substrate only adds to Cx, which the sizing
# rule and the trim absorb.
set bridge_x 0.0
set bridge_y [expr {4.5 * $pitch_y + 0.65 + [plate_half $bridge_length]}]   ;# top plate 0.4 um above the shield
set instance 0
foreach key [lsort [array names slot]] {
    if {$slot_kind($key) eq "none"} continue
    lassign [split $key ,] i j
    set x [expr {$i * $pitch_x}]
    set y [expr {$slot($key) eq "bridge" ? $bridge_y : $j * $pitch_y}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell [dict get $cell_of $slot_kind($key)] child 0 0
    identify c[incr instance]_$slot($key)
}

# DUMMIES AND VSS GRID
# Each dummy has its top plate joined to its own bottom strip, so LVS drops it as shorted.
set edge_y [expr {7.5 * $pitch_y}]
set edge_left [expr {-7 * $pitch_x + $plate_x}]
set edge_right [expr {7 * $pitch_x + $plate_x}]
set grid_width 0.6
foreach key [array names slot] {
    if {$slot($key) ne "dummy"} continue
    lassign [split $key ,] i j
    set x [expr {$i * $pitch_x}]
    set y [expr {$j * $pitch_y}]
    rect m4 [expr {$x + $plate_x}] [expr {$y - 0.5}] [expr {$x + [strip_x [side_at $key]] + 0.24}] [expr {$y + 0.5}]
    if {abs($j) == 7} {
        vline m4 [expr {$x + $plate_x}] $y [expr {$j > 0 ? $edge_y : -$edge_y}] $grid_width
    }
}
foreach sign {-1 1} {
    hline m4 $edge_left $edge_right [expr {$sign * $edge_y}] $grid_width
}
foreach x [list $edge_left $edge_right] {
    vline m4 $x [expr {-$edge_y}] $edge_y $grid_width
}

# DAC_TOP
# A bus runs between the two MSB rings above and below the core. The rows above and below reach it
# with short stubs, and the side columns with a strip over their plates. A bottom plate gains about
# 0.07 fF from met4 crossing one of its edges and 0.11 fF from the bus along one edge, so a row
# plate (bus and one stub) and a side plate (strip over both edges) carry nearly the same wiring.
set top_y [expr {5.5 * $pitch_y}]
set top_left [expr {-6 * $pitch_x + $plate_x}]
set top_right [expr {6 * $pitch_x + $plate_x}]
foreach key [array names slot] {
    lassign [split $key ,] i j
    if {abs($j) in {5 6} && abs($i) <= 5 && $slot($key) ni {dummy bridge}} {
        vline m4 [expr {$i * $pitch_x + $plate_x}] [expr {$j * $pitch_y}] [expr {$j > 0 ? $top_y : -$top_y}] 0.5
    }
}
foreach sign {-1 1} {
    vline m4 [expr {$sign * 6 * $pitch_x + $plate_x}] [expr {-$top_y}] $top_y 0.5
}
# The inner side strips stop short of the dummy corners, past the last plate by as much as the
# strip reaches beyond any other plate.
foreach sign {-1 1} {
    vline m4 [expr {$sign * 5 * $pitch_x + $plate_x}] [expr {-$sign * (4 * $pitch_y + 2.1)}] [expr {$sign * $top_y}] 0.5
}
# The upper bus ends on the bridge's top plate from the left. On the right it stops short of the
# bridge's bottom strip, and the shield's ground goes up through the opening.
set ground_x 4.4
hline m4 $top_left [expr {$bridge_x + $plate_x}] $top_y 0.5
hline m4 [expr {$ground_x + 0.95}] $top_right $top_y 0.5
hline m4 $top_left $top_right [expr {-$top_y}] 0.5

# SHIELD
# A grounded met4 ring lies between the core and the MSB rings. Its only opening is below the
# bridge's bottom strip, where dac_lsb comes out to the bridge.
set shield_x [expr {4.5 * $pitch_x}]
set shield_y [expr {4.5 * $pitch_y}]
set shield_width 0.5
set lsb_x 3.4
set gap_left [expr {$bridge_x + [strip_x $bridge_width] - 0.24 - 0.3}]
set gap_right [expr {$lsb_x + 0.2 + 0.3}]
hline m4 [expr {-$shield_x}] [expr {$gap_left - 0.25}] $shield_y $shield_width
hline m4 [expr {$gap_right + 0.25}] $shield_x $shield_y $shield_width
hline m4 [expr {-$shield_x}] $shield_x [expr {-$shield_y}] $shield_width
foreach sign {-1 1} {
    vline m4 [expr {$sign * $shield_x}] [expr {-$shield_y}] $shield_y $shield_width
}
vline m4 $ground_x $shield_y $edge_y 0.4

# DAC_LSB
# Core rows share buses in the row gaps, and two spines in column gaps join the buses.
set spine_x [expr {3.5 * $pitch_x}]
set core_left [expr {-4 * $pitch_x + $plate_x - 0.3}]
set core_right [expr {4 * $pitch_x + $plate_x + 0.3}]
set bus_gap {-4 -3.5 -3 -2.5 -2 -2.5 -1 -0.5 0 -0.5 1 1.5 2 1.5 3 3.5 4 3.5}
set bus_rows {-3.5 -2.5 -0.5 1.5 3.5}
foreach row $bus_rows {
    hline m4 $core_left $core_right [expr {$row * $pitch_y}] 0.5
}
foreach sign {-1 1} {
    vline m4 [expr {$sign * $spine_x}] [expr {-3.5 * $pitch_y}] [expr {3.5 * $pitch_y}] 0.5
}
# dac_lsb rises in the gap right of column 0 and turns onto the bridge's bottom strip.
set turn_y [expr {$bridge_y - [strip_half $bridge_length] + 0.5}]
vline m4 $lsb_x [expr {3.5 * $pitch_y}] $turn_y 0.4
hline m4 [expr {$bridge_x + [strip_x $bridge_width]}] $lsb_x $turn_y 0.4
foreach key [array names slot] {
    lassign [split $key ,] i j
    if {max(abs($i), abs($j)) > 4 || $slot($key) eq "dummy"} continue
    set gap [dict get $bus_gap $j]
    set side [side_at $key]
    set x [expr {$i * $pitch_x + $plate_x}]
    set y [expr {$j * $pitch_y}]
    set edge [expr {$gap > $j ? $y + [plate_half $side] : $y - [plate_half $side]}]
    vline m4 $x $edge [expr {$gap * $pitch_y}] 0.6
}

# BOTTOM PLATES
# Every bottom plate drops through via2 to its own met2 track, which runs down out of the array.
# Higher rows take tracks further left, so no jog crosses a track. Every net drawn in more than
# one piece meets its own met1 bus below the array.
set zone_top [expr {-$edge_y - 3.0}]
set bus_nets {vss bl4 bl3 bl2 bl1 bl0 bt3 bt2 bt1 bt0 bsmp}
for {set k 30} {$k >= 0} {incr k -1} { lappend bus_nets bm$k }
set bus_pitch 0.8
set index 0
foreach net $bus_nets {
    set bus_y($net) [expr {$zone_top - $index * $bus_pitch}]
    set bus_from($net) 1e9
    set bus_to($net) -1e9
    set bus_vias($net) {}
    incr index
}
set zone_bottom [expr {$zone_top - $index * $bus_pitch}]
set ends {}

proc to_bus {net x} {
    global bus_y bus_from bus_to bus_vias
    via1 $x $bus_y($net)
    lappend bus_vias($net) $x
    set bus_from($net) [expr {min($bus_from($net), $x)}]
    set bus_to($net) [expr {max($bus_to($net), $x)}]
}

for {set i -6} {$i <= 6} {incr i} {
    for {set j 6} {$j >= -6} {incr j -1} {
        set content $slot($i,$j)
        if {$content eq "bridge"} continue
        set net [expr {$content in {dummy lsb_dummy} ? "vss" : $content}]
        set side [side_at $i,$j]
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        set track [expr {$x + $track_start + (6 - $j) * $track_pitch}]
        set via [expr {$x + [bottom_via_x $side]}]
        via2 $via $y
        hline m2 $track $via $y $track_width
        if {[info exists bus_y($net)]} {
            vline m2 $track $y $bus_y($net) $track_width
            to_bus $net $track
        } else {
            vline m2 $track $y $zone_bottom $track_width
            lappend ends $net $track
        }
    }
}

# DAC_LSB EXIT
# dac_lsb leaves from the bridge's bottom plate on met1, under the bottom plates of column 0, and
# comes up to met2 only below the array.
set exit_x 0.88
set exit_via [expr {$bridge_x + [bottom_via_x $bridge_width]}]
via2 $exit_via $bridge_y
hline m2 $exit_x $exit_via $bridge_y 0.46
via1 $exit_x $bridge_y
vline m1 $exit_x $bridge_y [expr {$zone_top + 0.8}] 0.2
via1 $exit_x [expr {$zone_top + 0.8}]
vline m2 $exit_x [expr {$zone_top + 0.8}] $zone_bottom $track_width
lappend ends lsb $exit_x

# VSS GRID TO THE BUS
# The via stack is staggered so that no two cuts sit on top of each other.
foreach x [list $edge_left $edge_right] {
    vline m4 $x [expr {-$edge_y}] [expr {$bus_y(vss) + 1.2}] $grid_width
    via3 $x [expr {$bus_y(vss) + 1.2}]
    vline m3 $x [expr {$bus_y(vss) + 1.2}] [expr {$bus_y(vss) + 0.6}] 0.5
    via2 $x [expr {$bus_y(vss) + 0.6}]
    vline m2 $x [expr {$bus_y(vss) + 0.6}] $bus_y(vss) 0.38
    to_bus vss $x
}

# Neighbouring tracks of one net meet their bus through one met2 pad, to keep met2 spacing.
foreach net $bus_nets {
    set previous ""
    foreach x [lsort -real $bus_vias($net)] {
        if {$previous ne "" && $x - $previous < 0.5} {
            rect m2 [expr {$previous - 0.13}] [expr {$bus_y($net) - 0.23}] [expr {$x + 0.13}] [expr {$bus_y($net) + 0.23}]
        }
        set previous $x
    }
}

foreach net $bus_nets {
    set bus_from($net) [expr {$bus_from($net) - 0.6}]
    hline m1 $bus_from($net) $bus_to($net) $bus_y($net) 0.32
}

# PORTS
tag top m4 $top_left $top_y
foreach {net x} $ends {
    tag $net m2 $x $zone_bottom
}
foreach net $bus_nets {
    tag $net m1 $bus_from($net) $bus_y($net)
}
set order [list top lsb]
for {set k 30} {$k >= 0} {incr k -1} { lappend order bm$k }
lappend order bsmp bl4 bl3 bl2 bl1 bl0 bt3 bt2 bt1 bt0 vss
set number 0
foreach net $order {
    select clear
    findlabel $net
    port make [incr number]
}
select clear

# SAVE
select top cell
save sar_dac
gds write sar_dac.gds

# BRIDGE ALONE
# The coupling bench subtracts this extraction, so that the bridge's own plate fringe is not
# counted as coupling from dac_lsb to dac_top.
draw_mim bridge_alone $bridge_width $bridge_length
square m4 $plate_x 0 0.4
tag top m4 $plate_x 0
square m4 [strip_x $bridge_width] 0 0.4
tag lsb m4 [strip_x $bridge_width] 0
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o bridge_alone.spice
quit -noprompt
