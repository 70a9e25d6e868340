box 0um 0um 0um 0um

set layout_folder [file dirname [file normalize [info script]]]
foreach block {kau_switch kau_driver kau_input kau_enable} {
    source [file join $layout_folder $block.tcl]
}

namespace eval kau_core {

variable root [file dirname $::layout_folder]
variable origin

# metals from low to high over the pad, cuts inset by margin
proc stack {low high x1 y1 x2 y2 {margin 0.12}} {
    set metals {m1 m2 m3 m4}
    set cuts {v1 v2 v3}
    set first [lsearch $metals $low]
    set last [lsearch $metals $high]
    for {set index $first} {$index <= $last} {incr index} {
        rect [lindex $metals $index] $x1 $y1 $x2 $y2
    }
    for {set index $first} {$index < $last} {incr index} {
        rect [lindex $cuts $index] [expr {$x1 + $margin}] [expr {$y1 + $margin}] \
            [expr {$x2 - $margin}] [expr {$y2 - $margin}]
    }
}

proc place {block x y} {
    variable origin
    box [um $x] [um $y] [um $x] [um $y]
    getcell $block
    identify [string map {kau_ x} $block]
    set origin($block) [list $x $y]
}

# a block's pin in the core's frame
proc at {block port} {
    variable origin
    lassign $origin($block) x y
    lassign $::pin($block.$port) x1 y1 x2 y2 layer
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] $layer]
}

proc size {block} {
    return $::pin($block.size)
}

proc middle {low high} {
    return [expr {($low + $high) / 2.0}]
}

# n-well band with an n+ tap up to metal1
proc well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
    set x1 [expr {$x1 + 0.8}]
    set y1 [expr {$y1 + 0.8}]
    set x2 [expr {$x2 - 0.8}]
    set y2 [expr {$y2 - 0.8}]
    rect nsd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect nsc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

proc terminal {name index x1 y1 x2 y2 layer} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
}

# spacing between blocks
variable channel 5.4
variable lane 6.0
variable ring 2.6
variable ring_gap 2.0
variable under 1.8

lassign [size kau_switch] switch_width switch_height
lassign [size kau_driver] driver_width driver_height
lassign [size kau_input] input_width input_height
lassign [size kau_enable] enable_width enable_height

# rows: the driver's gate output level with the switch's gate feed, the input
# beside the driver and the enable below the channel between them
lassign $::pin(kau_switch.gate) - gate_y1 - gate_y2
lassign $::pin(kau_driver.gate) - out_y1 - out_y2
set driver_y [expr {[middle $gate_y1 $gate_y2] - [middle $out_y1 $out_y2]}]
set enable_y [expr {$driver_y - $under - $enable_height}]
set switch_y [expr {max($ring + $ring_gap, $ring + $ring_gap - $enable_y)}]
set driver_y [expr {$driver_y + $switch_y}]
set enable_y [expr {$enable_y + $switch_y}]

set input_east $input_width
set driver_x [expr {$input_east + $channel}]
set driver_east [expr {$driver_x + $driver_width}]
set switch_x [expr {$driver_east + $lane + $ring + $ring_gap}]
set enable_x [expr {$input_east - $enable_width}]

# a block saved by path is renamed after its file in memory, so the cells are
# placed from their saved files
set folder [file join $root build layout]
addpath $folder

cellname create kau_core
load kau_core
box 0um 0um 0um 0um
place kau_switch $switch_x $switch_y
place kau_driver $driver_x $driver_y
place kau_input 0 $driver_y
place kau_enable $enable_x $enable_y

# n-well ring to vdd round the switch
set well_x1 [expr {$switch_x - $ring_gap - $ring}]
set well_y1 [expr {$switch_y - $ring_gap - $ring}]
set well_x2 [expr {$switch_x + $switch_width + $ring_gap + $ring}]
set well_y2 [expr {$switch_y + $switch_height + $ring_gap + $ring}]
well $well_x1 $well_y1 [expr {$well_x1 + $ring}] $well_y2
well [expr {$well_x2 - $ring}] $well_y1 $well_x2 $well_y2
well $well_x1 $well_y1 $well_x2 [expr {$well_y1 + $ring}]
well $well_x1 [expr {$well_y2 - $ring}] $well_x2 $well_y2

# channel between input and driver: vdd, squared and on columns
set vdd_x [list [expr {$input_east + 0.5}] [expr {$input_east + 1.3}]]
set squared_x [list [expr {$input_east + 2.0}] [expr {$input_east + 2.8}]]
set on_x [list [expr {$input_east + 3.6}] [expr {$input_east + 4.6}]]

# squared: input out to driver in
lassign [at kau_input out] x1 y1 x2 y2
lassign [at kau_driver in] dx1 dy1 dx2 dy2
lassign $squared_x cx1 cx2
rect m2 $x1 $y1 $cx2 $y2
rect m2 $cx1 [expr {$dy1 - 0.15}] $cx2 $y2
stack m2 m3 $cx1 [expr {[middle $dy1 $dy2] - 0.4}] $cx2 [expr {[middle $dy1 $dy2] + 0.4}]
rect m3 $cx1 $dy1 $dx2 $dy2

# on: enable to input and driver on one metal4 column
lassign $on_x cx1 cx2
lassign [at kau_enable on] x1 y1 x2 y2
set on_low [middle $y1 $y2]
rect m3 $x1 $y1 $cx2 $y2
stack m3 m4 $cx1 [expr {$on_low - 0.5}] $cx2 [expr {$on_low + 0.5}]
lassign [at kau_input on] x1 y1 x2 y2
rect m1 $x1 $y1 $cx2 $y2
stack m1 m4 $cx1 [expr {[middle $y1 $y2] - 0.5}] $cx2 [expr {[middle $y1 $y2] + 0.5}]
lassign [at kau_driver on] x1 y1 x2 y2
rect m4 $cx1 $y1 [expr {$x1 + 1.0}] $y2
rect m4 $cx1 [expr {$on_low - 0.5}] $cx2 $y2

# gate: driver output to the switch's feed, enable clamp down the lane
lassign [at kau_switch gate] sx1 sy1 sx2 sy2
lassign [at kau_driver gate] gx1 gy1 gx2 gy2
rect m3 $gx1 $sy1 $sx2 $sy2
rect m2 [expr {$driver_east + 0.2}] $sy1 $sx2 $sy2
rect v2 [expr {$driver_east + 0.32}] [expr {$sy1 + 0.12}] [expr {$driver_east + $lane - 0.12}] [expr {$sy2 - 0.12}]
lassign [at kau_enable gate] x1 y1 x2 y2
rect m2 $x1 $y1 [expr {$driver_east + 0.8}] $y2
rect m2 [expr {$driver_east + 0.3}] $y1 [expr {$driver_east + 0.8}] [expr {$sy1 + 0.5}]

# vss: the driver's rail down the lane and over to the switch's source plate,
# so that the gate discharge current stays in a short loop
lassign [at kau_driver vss] x1 y1 x2 y2
set column_x1 [expr {$driver_east + 1.3}]
set column_x2 [expr {$driver_east + 5.3}]
set route_y1 [expr {$switch_y + 10}]
set route_y2 [expr {$switch_y + 16}]
rect m1 $x2 $y1 $column_x2 $y2
stack m1 m3 $column_x1 $y1 $column_x2 $y2
stack m3 m4 $column_x1 $route_y1 $column_x2 $y2
rect m4 $column_x1 $route_y1 [expr {$switch_x + 10.6}] $route_y2
stack m3 m4 [expr {$switch_x + 5.6}] $route_y1 [expr {$switch_x + 10.6}] $route_y2

# vss: input rail to driver rail, enable rail up a strap to the input rail
lassign [at kau_input vss] x1 y1 x2 y2
rect m1 [expr {$x2 - 0.5}] $y1 [expr {$driver_x + 0.5}] $y2
set rail_top $y2
lassign [at kau_enable vss] x1 y1 x2 y2
rect m1 [expr {$x1 - 2.5}] $y1 [expr {$x1 + 0.5}] $y2
rect m1 [expr {$x1 - 2.5}] $y1 [expr {$x1 - 0.5}] [expr {$rail_top - 0.5}]

# vdd: driver rail to the ring, input rail to driver rail, enable rail up the channel
lassign [at kau_driver vdd] x1 y1 x2 y2
rect m1 [expr {$x2 - 0.5}] $y1 [expr {$well_x1 + 1.0}] $y2
set driver_vdd [list $y1 $y2]
lassign [at kau_input vdd] x1 y1 x2 y2
set bridge_y1 [expr {max($y1, [lindex $driver_vdd 0])}]
set bridge_y2 [expr {min($y2, [lindex $driver_vdd 1])}]
rect m1 [expr {$x2 - 0.5}] $bridge_y1 [expr {$driver_x + 0.5}] $bridge_y2
lassign $vdd_x cx1 cx2
lassign [at kau_enable vdd] x1 y1 x2 y2
rect m1 [expr {$x2 - 0.5}] $y1 $cx2 $y2
stack m1 m3 $cx1 $y1 $cx2 $y2
rect m3 $cx1 $y1 $cx2 $bridge_y2
stack m1 m3 $cx1 $bridge_y1 $cx2 $bridge_y2

# supply decoupling north of the input stage and driver
# each switch turn-on draws 8 to 10 pC from vdd in under 100 ps, about ten times what the
# 1 nH bond wire delivers, so 320 fingers (201 pF) sit directly across the supply
# 201 pF more in four rows of their own, each unit behind 6 ohm (1.5 ohm in all), damps the
# ring of the bank with the wire near 250 MHz
# the kit's model counts the resistor's body alone, and the 1.9 um of poly and the contact row
# at each head add about 4.5 ohm, so a drawn resistor is nearer 15 ohm than 6
variable finger {w 20 l 4}
variable direct_rows {70 85 85 80}
variable units 4
variable unit_fingers 80
variable damping {w 32.13 l 4}
variable row_gap 1.7
variable rail_gap 2.6
variable columns {20 60 100 140 180 220 260 300 340}
variable half_column 1.5

# the rings of the capacitors are tied to their outer strips
proc tie {name} {
    global dev
    lassign $dev($name,ring) x1 - x2 -
    lassign $dev($name,diff) low high
    set strips $dev($name,strips)
    rect li [expr {$x1 - 0.085}] $low [expr {[lindex $strips 0] + 0.085}] $high
    rect li [expr {[lindex $strips end] - 0.085}] $low [expr {$x2 + 0.085}] $high
}

# sources and drains to vss on metal2 to metal4, broken for the vdd columns
proc plates {name crossing} {
    global dev
    variable half_column
    combs $name 10
    set strips $dev($name,strips)
    lassign $dev($name,diff) low high
    set x1 [expr {[lindex $strips 0] - 0.16}]
    set x2 [expr {[lindex $strips end] + 0.16}]
    rect m2 $x1 $low $x2 $high
    foreach x $crossing {
        if {$x < $x2} {
            stack m2 m4 $x1 $low [expr {$x - $half_column - 0.5}] $high
            set x1 [expr {$x + $half_column + 0.5}]
        }
    }
    if {$x1 < $x2} {
        stack m2 m4 $x1 $low $x2 $high
    }
}

set rail_top [expr {$driver_y + max($driver_height, $input_height)}]
set row_y [expr {$rail_top + $rail_gap}]
set rows {}
set band_east 0
set index 0
foreach count $direct_rows {
    incr index
    mos xdecap$index nfet_01v8 0.265 $row_y s [dict merge $finger [list nf $count]]
    tie xdecap$index
    lappend rows xdecap$index
    set band_east [expr {max($band_east, [lindex $dev(xdecap$index,ring) 2] + 0.265)}]
    set row_y [expr {[lindex $dev(xdecap$index,ring) 3] + $row_gap}]
}
lassign $dev(xdecap1,ring) - first_y first_east -
lassign $dev([lindex $rows end],ring) - - - last_y

# vdd bands over the gate pads, the lowest tied down to the input's and driver's rails
# and the highest under the damping rows
# metal1 wider than 3 um needs 0.28 um to the strips' ends, where the kit's generator
# leaves 0.16 um, so the bands stay narrower and reach the rails in fingers
rect m1 0 [expr {$rail_top + 0.4}] [expr {$first_east + 0.265}] [expr {$first_y + 0.625}]
stack m1 m3 0 [expr {$rail_top + 0.6}] [expr {$first_east + 0.265}] [expr {$first_y + 0.3}]
for {set x 0.5} {$x < $first_east - 2} {set x [expr {$x + 5}]} {
    rect m1 $x [expr {$rail_top - 0.9}] [expr {$x + 2.5}] [expr {$rail_top + 0.5}]
}
foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
    set y1 [lindex $dev($lower,ring) 3]
    set y2 [lindex $dev($upper,ring) 1]
    rect m1 0 [expr {$y1 - 0.625}] $band_east [expr {$y2 + 0.625}]
    stack m1 m3 0 [expr {$y1 - 0.3}] $band_east [expr {$y2 + 0.3}]
}
set band_top [expr {$last_y + 1.4}]
rect m1 0 [expr {$last_y - 0.625}] $band_east $band_top
stack m1 m3 0 [expr {$last_y - 0.3}] $band_east $band_top

# vdd columns on metal3 between the bands
foreach x $columns {
    set y1 [expr {$x < $first_east ? $rail_top + 0.6 : [lindex $dev(xdecap1,ring) 3]}]
    rect m3 [expr {$x - $half_column}] $y1 [expr {$x + $half_column}] $band_top
}
foreach name $rows {
    plates $name $columns
}

# damping rows, each with its resistor at the west end, raised to the unit's middle
set unit_y [expr {$last_y + $row_gap}]
for {set unit 1} {$unit <= $units} {incr unit} {
    set name xdamp$unit
    set resistor xdamp_r$unit
    lassign [device $resistor res_generic_po 0.265 [expr {$unit_y + 0.265}] $damping] x1 y1 x2 y2
    mos $name nfet_01v8 [expr {$x2 + 0.265}] $unit_y s [dict merge $finger [list nf $unit_fingers]]
    lassign $dev($name,ring) - ring_y1 - ring_y2
    set lift [expr {($ring_y1 + $ring_y2 - $y1 - $y2) / 2}]
    select cell $resistor
    move n [um $lift]
    select clear
    set y1 [expr {$y1 + $lift}]
    set y2 [expr {$y2 + $lift}]
    tie $name
    gate $name
    plates $name {}

    # south head down from the vdd strap, north head across to the gate spine
    stack m1 m3 [expr {$x1 + 1}] [expr {$y1 + 0.95}] [expr {$x2 - 1}] [expr {$y1 + 2.825}]
    rect m1 [expr {$x2 - 1.5}] [expr {$y2 - 2.825}] [expr {$x2 + 0.38}] [expr {$y2 - 0.95}]
    set strap_top [expr {$y1 + 2.825}]
    set unit_y [expr {[lindex $dev($name,ring) 3] + $row_gap}]
}
set top [expr {[lindex $dev(xdamp$units,ring) 3] + 0.265}]

# vdd strap over the resistors, up from the highest band
foreach layer {m2 m3} {
    rect $layer [expr {$x1 + 1}] [expr {$band_top - 1}] [expr {$x2 - 1}] $strap_top
}

# vss: a metal4 plane over the band, dropped onto the switch's north source plate
lassign $::pin(kau_switch.vss) plate_x1
set drop_x1 [expr {$switch_x + $plate_x1 + 1}]
set drop_x2 [expr {$drop_x1 + 47}]
rect m4 0 [expr {$rail_top + 0.6}] [expr {$first_east + 0.265}] $top
rect m4 0 [expr {$well_y2 + 0.8}] $well_x2 $top
rect m4 $drop_x1 [expr {$switch_y + $switch_height - 16.5}] $drop_x2 [expr {$well_y2 + 0.8}]
stack m3 m4 $drop_x1 [expr {$switch_y + $switch_height - 16.5}] $drop_x2 [expr {$switch_y + $switch_height - 0.5}]

# ports
terminal rfin 1 {*}[at kau_input rfin]
terminal en 2 {*}[at kau_enable en]
terminal drain 3 {*}[at kau_switch drain]
terminal vdd 4 [expr {$input_east - 0.5}] $bridge_y1 [expr {$driver_x + 0.5}] $bridge_y2 m1
terminal vss 5 {*}[at kau_switch vss]
terminal vss_quiet 6 {*}[at kau_input vss_quiet]

# the generated capacitors and resistors are saved beside the blocks
set generated [lsearch -all -inline [cellname list children kau_core] sky130_fd_pr__*]
foreach cell [list kau_core {*}$generated] {
    cellname filepath $cell $folder
}
writeall force kau_core {*}$generated
}

quit -noprompt
