box 0um 0um 0um 0um
source [file join [file dirname [file normalize [info script]]] procs.tcl]

namespace eval kau_switch {

variable root [file dirname [file dirname [file normalize [info script]]]]

# cut area inset by margin inside both metals
proc via {type x1 y1 x2 y2 {margin 0.1}} {
    set metals [dict get {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4}} $type]
    foreach layer $metals {rect $layer $x1 $y1 $x2 $y2}
    rect $type [expr {$x1 + $margin}] [expr {$y1 + $margin}] \
        [expr {$x2 - $margin}] [expr {$y2 - $margin}]
}

# thick-oxide p+ tap up to metal1
proc tap {x1 y1 x2 y2} {
    rect mvpsd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2}]
        rect mvpsc [expr {$x1 + 0.3}] [expr {$middle - 0.1}] [expr {$x2 - 0.3}] [expr {$middle + 0.1}]
        rect mcon [expr {$x1 + 0.3}] [expr {$middle - 0.1}] [expr {$x2 - 0.3}] [expr {$middle + 0.1}]
    } else {
        set middle [expr {($x1 + $x2) / 2}]
        rect mvpsc [expr {$middle - 0.1}] [expr {$y1 + 0.3}] [expr {$middle + 0.1}] [expr {$y2 - 0.3}]
        rect mcon [expr {$middle - 0.1}] [expr {$y1 + 0.3}] [expr {$middle + 0.1}] [expr {$y2 - 0.3}]
    }
    rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# strips on metal1, stacked to the plates over their own half only
# the narrow strips and the missing opposite halves keep the drain to source
# wiring capacitance down, since all of it adds to the class-E shunt
proc strip {x y toward} {
    variable finger
    variable plate_gap
    set half [expr {$finger / 2}]
    set near [expr {$y + $toward * ($plate_gap + 0.1)}]
    set far [expr {$y + $toward * ($half - 0.3)}]
    set y1 [expr {min($near, $far)}]
    set y2 [expr {max($near, $far)}]
    rect m1 [expr {$x - 0.14}] [expr {$y - $half}] [expr {$x + 0.14}] [expr {$y + $half}]
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    rect m3 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    rect v1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
    rect v2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
}

proc pin {port layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $port center $layer
    port make $index
    set ::pin(kau_switch.$port) [list {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}] $layer]
}

# offsets of the kit's generator for a group of twelve 25 um fingers
variable finger 25.0
variable group_half_width 4.885
variable group_half_height 12.94
variable strip_first -4.74
variable strip_pitch 0.79
variable pad_inner 12.66

# ring, straps and plates
variable ring 1.2
variable bar 2.4
variable outer_strap 2.4
variable middle_strap 2.9
variable feed 6.0
variable group_pitch 11.37
variable plate_gap 0.5

# columns across the die, west to east
variable west_bar 2.2
variable first_group 11.2
variable east_bar 51.8
variable mim_x 70.8
variable width 88.7

# rows, placed about the middle of the shared strap
variable middle 32.12
variable row_offset [expr {($middle_strap / 2) + $pad_inner}]
variable rows [list [expr {$middle - $row_offset}] [expr {$middle + $row_offset}]]
variable mim_offset 15.85

# capacitor units, trimmed below 30 um for the drain wiring that extraction finds
# offsets from a unit's centre: metal3 edge and top plate's metal4 east edge
variable mim_size 27.4
variable mim_half_width [expr {$mim_size / 2 + 0.93}]
variable mim_half_height [expr {$mim_size / 2 + 0.2}]
variable mim_top_east [expr {$mim_size / 2 - 0.925}]
variable height 64.24

cellname create kau_switch
load kau_switch
box 0um 0um 0um 0um

# switch groups, two rows of four facing the drain plate
set groups {}
for {set column 0} {$column < 4} {incr column} {
    foreach row $rows {
        lappend groups [list [expr {$first_group + $column * $group_pitch}] $row]
    }
}
set index 0
foreach group $groups {
    lassign $group x y
    incr index
    box [um [expr {$x - $group_half_width}]] [um [expr {$y - $group_half_height}]] \
        [um [expr {$x - $group_half_width}]] [um [expr {$y - $group_half_height}]]
    if {$index == 1} {
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xm1 \
            w $finger l 0.5 nf 12 guard 0 topc 1 botc 1
        set group_cell [instance list celldef xm1]
    } else {
        getcell $group_cell
        identify xm$index
    }
}

# shunt capacitor units on the drain plate, east of the groups
set index 0
foreach y [list [expr {$middle - $mim_offset}] [expr {$middle + $mim_offset}]] {
    incr index
    set x1 [expr {$mim_x - $mim_half_width}]
    set y1 [expr {$y - $mim_half_height}]
    box [um $x1] [um $y1] [um $x1] [um $y1]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcsh$index w $mim_size l $mim_size
}

# source and drain strips, drains toward the middle
foreach group $groups {
    lassign $group x y
    set inward [expr {$y < $middle ? 1 : -1}]
    for {set index 0} {$index <= 12} {incr index} {
        strip [expr {$x + $strip_first + $index * $strip_pitch}] $y \
            [expr {$index % 2 ? $inward : -$inward}]
    }
}

# tap columns on both sides of every group, to the source plates
set half [expr {$finger / 2}]
foreach row $rows {
    set outward [expr {$row < $middle ? -1 : 1}]
    for {set column 0} {$column <= 4} {incr column} {
        set tx [expr {$first_group + ($column - 0.5) * $group_pitch}]
        tap [expr {$tx - 0.3}] [expr {$row - $half + 0.1}] [expr {$tx + 0.3}] [expr {$row + $half - 0.1}]
        strip $tx $row $outward
    }
}

# gate bus: straps over the pads, bars at both ends, feed at the west middle
set strap_x1 $west_bar
set strap_x2 [expr {$east_bar + $bar}]
set low_row [lindex $rows 0]
set high_row [lindex $rows 1]
set straps [list \
    [list [expr {$low_row - $pad_inner - $outer_strap}] [expr {$low_row - $pad_inner}]] \
    [list [expr {$low_row + $pad_inner}] [expr {$high_row - $pad_inner}]] \
    [list [expr {$high_row + $pad_inner}] [expr {$high_row + $pad_inner + $outer_strap}]]]
foreach strap $straps {
    lassign $strap y1 y2
    via v1 $strap_x1 $y1 $strap_x2 $y2
}
set bus_y1 [lindex $straps 0 0]
set bus_y2 [lindex $straps 2 1]
via v1 $west_bar $bus_y1 [expr {$west_bar + $bar}] $bus_y2
via v2 $west_bar $bus_y1 [expr {$west_bar + $bar}] $bus_y2
via v1 $east_bar $bus_y1 [expr {$east_bar + $bar}] $bus_y2
via v2 0 [expr {$middle - $feed / 2}] [expr {$west_bar + $bar}] [expr {$middle + $feed / 2}]

# plates: sources outward, drains in the middle, drain up to metal4 and the capacitors
set plate_x1 [expr {$west_bar + $bar + $plate_gap}]
set mim_west [expr {$mim_x - $mim_half_width}]
set mim_east [expr {$mim_x + $mim_half_width}]
set drain_y1 [expr {$low_row + $plate_gap}]
set drain_y2 [expr {$high_row - $plate_gap}]
rect m3 $plate_x1 0 $mim_east [expr {$low_row - $plate_gap}]
rect m3 $plate_x1 [expr {$high_row + $plate_gap}] $mim_east $height
# the drain plates keep more than capm.11's 1.34 um from the capacitors' top plates
set drain_x2 [expr {$mim_west - 1.27}]
lassign [lindex $straps 1] middle_y1 middle_y2
via v3 $plate_x1 $drain_y1 $drain_x2 [expr {$middle_y1 - 0.4}]
via v3 $plate_x1 [expr {$middle_y2 + 0.4}] $drain_x2 $drain_y2
rect m4 $plate_x1 $drain_y1 [expr {$mim_x + $mim_top_east}] $drain_y2

# the middle strap carries half the gate current, so it gets metal3 as well,
# between the two drain plates
via v2 $strap_x1 $middle_y1 $drain_x2 $middle_y2

# guard ring round the switch and its shunt, tied to the source plates
tap 0.1 0.1 [expr {$width - 0.1}] [expr {$ring - 0.1}]
tap 0.1 [expr {$height - $ring + 0.1}] [expr {$width - 0.1}] [expr {$height - 0.1}]
tap 0.1 0.1 [expr {$ring - 0.1}] [expr {$height - 0.1}]
tap [expr {$width - $ring + 0.1}] 0.1 [expr {$width - 0.1}] [expr {$height - 0.1}]
foreach y [list 0 [expr {$height - $ring}]] {
    via v1 $plate_x1 $y $mim_east [expr {$y + $ring}]
    via v2 $plate_x1 $y $mim_east [expr {$y + $ring}]
}

# ports
pin drain m4 [expr {$mim_x + $mim_top_east - 5}] $drain_y1 [expr {$mim_x + $mim_top_east}] $drain_y2 1
pin gate m2 0 [expr {$middle - $feed / 2}] $west_bar [expr {$middle + $feed / 2}] 2
pin vss m3 $plate_x1 0 $mim_east $ring 3
set ::pin(kau_switch.size) [list $width $height]

# save the cell and its generated devices
set folder [file join $root build layout]
file mkdir $folder
set cells [concat kau_switch [cellname list children kau_switch]]
foreach cell $cells {cellname filepath $cell $folder}
writeall force {*}$cells
}
