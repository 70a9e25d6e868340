box 0um 0um 0um 0um
source [file join [file dirname [file normalize [info script]]] procs.tcl]

# device parameters, w per finger
# the last stage is split into parallel devices, one above another
set driver_devices {
    xfinal_n     nfet_01v8        {w 5 l 0.15 nf 72 viagb 100}
    xfinal_p2    pfet_01v8        {w 5 l 0.15 nf 72 viagt 100}
    xfinal_p1    pfet_01v8        {w 5 l 0.15 nf 72 viagt 100}
    xstage4_n    nfet_01v8        {w 5 l 0.15 nf 24 viagb 100}
    xstage4_p    pfet_01v8        {w 5 l 0.15 nf 40 viagt 100}
    xstage3_n    nfet_01v8        {w 5 l 0.15 nf 8 viagb 100}
    xstage3_p    pfet_01v8        {w 5.5 l 0.15 nf 12 viagt 100}
    xstage2_n    nfet_01v8        {w 3 l 0.15 nf 4 viagb 100}
    xstage2_p    pfet_01v8        {w 4.5 l 0.15 nf 4 viagt 100}
    xstage1_n    nfet_01v8        {w 4 l 0.15 nf 1 viagb 100}
    xstage1_p    pfet_01v8        {w 6 l 0.15 nf 1 viagt 100}
    xschmitt_n1  nfet_01v8        {w 2 l 0.15 nf 2 viagb 100}
    xschmitt_n2  nfet_01v8        {w 2 l 0.15 nf 2 viagb 100}
    xschmitt_n3  nfet_01v8        {w 1 l 0.15 nf 2 viagb 100}
    xschmitt_p1  pfet_01v8_lvt    {w 2.4 l 0.35 nf 2 viagt 100}
    xschmitt_p2  pfet_01v8_lvt    {w 2.4 l 0.35 nf 2 viagt 100}
    xschmitt_p3  pfet_01v8_lvt    {w 1.2 l 0.35 nf 2 viagt 100}
    xsquare_n    nfet_01v8        {w 2 l 0.15 nf 2 viagb 100}
    xsquare_p    pfet_01v8        {w 4 l 0.15 nf 2 viagt 100}
    xsquare_b_n  nfet_01v8        {w 3 l 0.15 nf 2 viagb 100}
    xsquare_b_p  pfet_01v8        {w 3 l 0.15 nf 4 viagt 100}
    xramp_p      pfet_01v8        {w 4 l 0.15 nf 4 viagt 100}
    xramp_n      nfet_01v8        {w 4 l 0.15 nf 1 viagb 100}
    xramp_r      res_high_po_0p35 {w 0.35 l 0.7}
    xramp_c      cap_mim_m3_1     {w 5.5 l 5.5}
    xramp_s      pfet_01v8        {w 8 l 0.15 nf 4 viagt 100}
    xramp_f      pfet_01v8        {w 1 l 0.15 nf 1 viagt 100}
    xstart_n     nfet_01v8        {w 2 l 0.15 nf 1 viagb 100}
    xstart_p     pfet_01v8        {w 4 l 0.15 nf 2 viagt 100}
    xhigh_n      nfet_01v8        {w 1 l 0.15 nf 1 viagb 100}
    xhigh_p      pfet_01v8        {w 1 l 0.15 nf 1 viagt 100}
    xhigh_r      res_high_po_0p35 {w 0.35 l 19}
    xhigh_c      cap_mim_m3_1     {w 6 l 6}
    xlow_n       nfet_01v8        {w 1 l 0.15 nf 1 viagb 100}
    xlow_p       pfet_01v8        {w 1 l 0.15 nf 1 viagt 100}
    xlow_r       res_high_po_0p35 {w 0.35 l 19}
    xlow_c       cap_mim_m3_1     {w 6 l 6}
    xawake_n1    nfet_01v8        {w 1 l 0.15 nf 1 viagb 100}
    xawake_n2    nfet_01v8        {w 1 l 0.15 nf 1 viagb 100}
    xawake_p1    pfet_01v8        {w 2 l 0.15 nf 1 viagt 100}
    xawake_p2    pfet_01v8        {w 2 l 0.15 nf 1 viagt 100}
    xcharge_n1   nfet_01v8        {w 2 l 0.15 nf 1 viagb 100}
    xcharge_n2   nfet_01v8        {w 2 l 0.15 nf 1 viagb 100}
    xcharge_p1   pfet_01v8        {w 1 l 0.15 nf 1 viagt 100}
    xcharge_p2   pfet_01v8        {w 1 l 0.15 nf 1 viagt 100}
    xbias_r      res_high_po_0p35 {w 0.35 l 36}
    xbias_n      nfet_01v8        {w 4 l 0.5 nf 1 viagb 100}
    xmirror_n    nfet_01v8        {w 4 l 0.5 nf 1 viagb 100}
    xmirror_on   pfet_01v8        {w 4 l 0.15 nf 2 viagt 100}
    xmirror_p    pfet_01v8        {w 4 l 0.15 nf 2 viagt 100}
    xpump_on     pfet_01v8        {w 4 l 0.15 nf 2 viagt 100}
    xpump_p      pfet_01v8        {w 4 l 0.15 nf 2 viagt 100}
    xpump_n      nfet_01v8        {w 6 l 0.5 nf 1 viagb 100}
    xpump_sense  nfet_01v8        {w 6 l 0.15 nf 2 viagb 100}
    xpump_track  nfet_01v8        {w 0.6 l 1 nf 1 viagb 100}
    xpump_rest   nfet_01v8        {w 0.42 l 4 nf 1 viagb 100}
    xcontrol_c   cap_mim_m3_1     {w 12 l 12}
    xlate_n      nfet_01v8        {w 2 l 0.15 nf 1 viagb 100}
    xlate_p      pfet_01v8        {w 4 l 0.15 nf 1 viagt 100}
    xpulse_n1    nfet_01v8        {w 3 l 0.15 nf 2 viagb 100}
    xpulse_n2    nfet_01v8        {w 3 l 0.15 nf 2 viagb 100}
    xpulse_n3    nfet_01v8        {w 3 l 0.15 nf 2 viagb 100}
    xpulse_p1    pfet_01v8        {w 3 l 0.15 nf 2 viagt 100}
    xpulse_p2    pfet_01v8        {w 3 l 0.15 nf 2 viagt 100}
    xpulse_p3    pfet_01v8        {w 3 l 0.15 nf 2 viagt 100}
}

# floorplan
set rail 3.0
set ring_inset 2.8
set space 0.6
set height 27.6

# an nfet and a pfet sharing their west ring side, the gate column
proc pair {n p x {height 0.5}} {
    global dev parameters y0 y1
    mos $n [dict get $::types $n] $x $y0 s [dict get $parameters $n]
    mos $p [dict get $::types $p] $x $y1 n [dict get $parameters $p]
    foreach name [list $n $p] {
        gate $name
        combs $name $height
    }
    expr {max([lindex $dev($n,ring) 2], [lindex $dev($p,ring) 2])}
}

# bar a down to the vss rail or up to the vdd rail
proc supply {name} {
    global dev height
    lassign $dev($name,a) x1 y1 x2 y2
    if {$x2 - $x1 < 0.4} {
        set x1 [expr {$x1 - 0.08}]
        set x2 [expr {$x2 + 0.08}]
    }
    if {$dev($name,edge) eq "s"} {
        rect m2 $x1 0.3 $x2 $y2
        via v1 [expr {$x1 + 0.1}] 0.4 [expr {$x2 - 0.1}] 2.4
    } else {
        rect m2 $x1 $y1 $x2 [expr {$height - 0.3}]
        via v1 [expr {$x1 + 0.1}] [expr {$height - 2.4}] [expr {$x2 - 0.1}] [expr {$height - 0.4}]
    }
}

# gate columns on the west ring sides, single fingers joined by a tab
proc column {n p} {
    global dev pad_offset
    set x [lindex $dev($n,ring) 0]
    set low [expr {[lindex $dev($n,ring) 3] - $pad_offset}]
    set high [expr {[lindex $dev($p,ring) 1] + $pad_offset}]
    foreach {name y} [list $n $low $p $high] {
        if {$dev($name,nf) == 1} {
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {[lindex [fingers $name] 0] + 0.145}] [expr {$y + 0.115}]
        }
    }
    rect m1 [expr {$x - 0.115}] [expr {$low - 0.115}] [expr {$x + 0.115}] [expr {$high + 0.115}]
    return $x
}

# a stage output on metal2 across the channel, jogging to the next gate columns
proc output {n p targets} {
    global dev channel
    lassign $dev($n,b) nx1 ny1 nx2 ny2
    lassign $dev($p,b) px1 py1 px2 py2
    set x2 [expr {min($nx2, $px2)}]
    rect m2 [expr {$x2 - 0.4}] $ny1 $x2 $py2
    set far $x2
    foreach target $targets {
        set x [lindex $dev($target,ring) 0]
        via v1 [expr {$x - 0.13}] [expr {$channel - 0.13}] [expr {$x + 0.13}] [expr {$channel + 0.13}]
        set far [expr {max($far, $x + 0.16)}]
    }
    if {[llength $targets]} {
        rect m2 [expr {$x2 - 0.4}] [expr {$channel - 0.16}] $far [expr {$channel + 0.16}]
    }
    return $x2
}

# single devices on either rail, n and p sharing a slot with their own gates
proc single {name x} {
    global dev parameters y0 y1
    set params [dict get $parameters $name]
    set type [dict get $::types $name]
    if {[string match nfet* $type]} {
        mos $name $type $x $y0 s $params
    } else {
        mos $name $type $x $y1 n $params
    }
    gate $name
    combs $name
    lindex $dev($name,ring) 2
}

# a gate column from the device's channel-side pad to height y, landed on a track there
proc spur {name y {types {v1 v2}}} {
    global dev pad_offset
    lassign $dev($name,ring) rx1 ry1 rx2 ry2
    if {$dev($name,edge) eq "s"} {
        set pad [expr {$ry2 - $pad_offset}]
    } else {
        set pad [expr {$ry1 + $pad_offset}]
    }
    if {$dev($name,nf) == 1} {
        rect m1 [expr {$rx1 - 0.115}] [expr {$pad - 0.115}] [expr {[lindex [fingers $name] 0] + 0.145}] [expr {$pad + 0.115}]
    }
    rect m1 [expr {$rx1 - 0.115}] [expr {min($pad, $y) - 0.115}] [expr {$rx1 + 0.115}] [expr {max($pad, $y) + 0.115}]
    if {[llength $types]} {
        land $rx1 $y $types
    }
    return $rx1
}

# a metal2 drop from the east end of a bar to a track at height y
proc drop {name bar y {types {v2}}} {
    global dev
    lassign $dev($name,$bar) x1 y1 x2 y2
    set x [expr {$x2 - 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {min($y1, $y - 0.25)}] [expr {$x + 0.2}] [expr {max($y2, $y + 0.25)}]
    stack $types [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    return $x
}

proc track {layer y xa xb} {
    rect $layer [expr {min($xa, $xb) - 0.25}] [expr {$y - 0.2}] [expr {max($xa, $xb) + 0.25}] [expr {$y + 0.2}]
}

# a poly resistor laid east to west with its lower left corner at x y
proc resistor {name x y} {
    global parameters
    box [um [expr {$x + 0.265}]] [um [expr {$y + 0.265}]] [um [expr {$x + 0.265}]] [um [expr {$y + 0.265}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}[dict get $parameters $name]
    select cell $name
    clockwise 90
    lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
    select clear
    set middle [expr {$y1 + 1.005}]
    set ends {}
    foreach {a b} [list [expr {$x1 + 0.86}] [expr {$x1 + 2.965}] [expr {$x2 - 2.965}] [expr {$x2 - 0.86}]] {
        rect m1 $a [expr {$middle - 0.16}] $b [expr {$middle + 0.16}]
        set centre [on_grid [expr {($a + $b) / 2}]]
        via v1 [expr {$centre - 0.13}] [expr {$middle - 0.13}] [expr {$centre + 0.13}] [expr {$middle + 0.13}]
        lappend ends [list $centre $middle]
    }
    return $ends
}

# a metal2 riser from a resistor end to a track at height y
proc riser {end y {types {v2}}} {
    lassign $end x ye
    rect m2 [expr {$x - 0.2}] [expr {min($ye, $y) - 0.2}] [expr {$x + 0.2}] [expr {max($ye, $y) + 0.2}]
    stack $types [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    return $x
}

# a mim capacitor on the vss rail, its top plate tapped 1.85 um to the west on metal2 to metal4
proc capacitor {name x} {
    global parameters y0 space
    lassign [device $name cap_mim_m3_1 $x [expr {$y0 + $space}] [dict get $parameters $name]] c1 c2 c3 c4
    set middle [expr {($c2 + $c4) / 2}]
    set tap [expr {$c1 - 1.85}]
    rect m4 [expr {$tap - 0.3}] [expr {$middle - 0.4}] [expr {$c1 + 1.5}] [expr {$middle + 0.4}]
    stack {v2 v3} [expr {$tap - 0.25}] [expr {$middle - 0.25}] [expr {$tap + 0.25}] [expr {$middle + 0.25}]
    rect m3 [expr {$c1 + 0.5}] 0.4 [expr {$c1 + 1.5}] [expr {$c2 + 0.5}]
    stack {v1 v2} [expr {$c1 + 0.6}] 0.8 [expr {$c1 + 1.4}] 2.2
    list $tap $middle $c3 $c4
}

# a bar joined to a bar of the east neighbour through the gap between them
proc bridge {left lbar right rbar} {
    global dev
    lassign $dev($left,$lbar) a1 b1 a2 b2
    lassign $dev($right,$rbar) c1 d1 c2 d2
    set x [expr {([lindex $dev($left,ring) 2] + [lindex $dev($right,ring) 0]) / 2}]
    rect m2 $a1 $b1 [expr {$x + 0.15}] $b2
    rect m2 [expr {$x - 0.15}] $d1 $c2 $d2
    rect m2 [expr {$x - 0.15}] [expr {min($b1, $d1)}] [expr {$x + 0.15}] [expr {max($b2, $d2)}]
}

# two bars at the same height joined straight across
proc join_bars {first fbar second sbar} {
    global dev
    lassign $dev($first,$fbar) a1 b1 a2 b2
    lassign $dev($second,$sbar) c1 d1 c2 d2
    rect m2 [expr {$a2 - 0.1}] [expr {max($b1, $d1)}] [expr {$c1 + 0.1}] [expr {min($b2, $d2)}]
}

# a metal3 line landing on a gate column
proc land {x y {types {v1 v2}}} {
    stack $types [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    if {"v3" in $types} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

cellname create kau_driver
load kau_driver
foreach {name type params} $driver_devices {
    dict set parameters $name $params
    dict set types $name $type
}
set y0 $ring_inset
set y1 [expr {$height - $ring_inset}]
set channel [expr {$height / 2}]
set in_y [expr {$channel - 1.8}]
set late_y [expr {$channel - 0.8}]
set squared_y [expr {$channel + 4.3}]
set on_y [expr {$channel + 5.0}]

# schmitt trigger
set east [pair xschmitt_n1 xschmitt_p1 0.8]
set east [pair xschmitt_n2 xschmitt_p2 [expr {$east + $space}]]
set east [pair xschmitt_n3 xschmitt_p3 [expr {$east + $space}]]
bridge xschmitt_n1 b xschmitt_n2 a
join_bars xschmitt_n2 a xschmitt_n3 a
bridge xschmitt_p1 b xschmitt_p2 a
join_bars xschmitt_p2 a xschmitt_p3 a
set in_1 [column xschmitt_n1 xschmitt_p1]
set in_2 [column xschmitt_n2 xschmitt_p2]
column xschmitt_n3 xschmitt_p3

# the low-threshold pfets' last gate pad on the channel side stands alone, under the metal1 minimum area
foreach name {xschmitt_p1 xschmitt_p2 xschmitt_p3} {
    lone_pad [lindex [fingers $name] end] [expr {[lindex $dev($name,ring) 1] + $pad_offset}]
}

# the feedback devices' vdd and vss drops, in a gap of their own
set gap $east
lassign $dev(xschmitt_p3,b) x1 y1b x2 y2b
set middle [expr {($y1b + $y2b) / 2}]
rect m2 $x1 $y1b [expr {$gap + 0.75}] $y2b
via v2 [expr {$gap + 0.31}] [expr {$middle - 0.14}] [expr {$gap + 0.59}] [expr {$middle + 0.14}]
rect m3 [expr {$gap + 0.2}] 0.4 [expr {$gap + 0.7}] $y2b
stack {v1 v2} [expr {$gap + 0.31}] 0.8 [expr {$gap + 0.59}] 2.2
lassign $dev(xschmitt_n3,b) x1 y1b x2 y2b
set middle [expr {($y1b + $y2b) / 2}]
rect m2 $x1 $y1b [expr {$gap + 1.75}] $y2b
via v2 [expr {$gap + 1.31}] [expr {$middle - 0.14}] [expr {$gap + 1.59}] [expr {$middle + 0.14}]
rect m3 [expr {$gap + 1.2}] $y1b [expr {$gap + 1.7}] [expr {$height - 0.4}]
stack {v1 v2} [expr {$gap + 1.31}] [expr {$height - 2.2}] [expr {$gap + 1.59}] [expr {$height - 0.8}]

# squared and squared_b
set east [pair xsquare_n xsquare_p [expr {$gap + 2}]]
set east [pair xsquare_b_n xsquare_b_p [expr {$east + $space}]]
column xsquare_n xsquare_p
column xsquare_b_n xsquare_b_p
output xschmitt_n2 xschmitt_p2 {xschmitt_n3 xsquare_n}
set squared_x [output xsquare_n xsquare_p {xsquare_b_n}]

# started
set east [pair xstart_n xstart_p [expr {$east + $space}]]
column xstart_n xstart_p
set squared_b_x [output xsquare_b_n xsquare_b_p {xstart_n}]
set started_x [output xstart_n xstart_p {}]

# servo tracks, metal3 unless marked
set squared_b_y 11.5
set squared_track_y 12.3
set high_time_y 13.1
set low_time_y 13.9
set bias_n_y 14.7
set control_y 15.5
set gate_y 16.4
set high_head_y 16.4
set bias_p_y 17.3
set low_head_y 17.3
via v2 [expr {$squared_b_x - 0.34}] [expr {$squared_b_y - 0.14}] [expr {$squared_b_x - 0.06}] [expr {$squared_b_y + 0.14}]
via v2 [expr {$squared_x - 0.34}] [expr {$squared_track_y - 0.14}] [expr {$squared_x - 0.06}] [expr {$squared_track_y + 0.14}]

# timer and bias resistors laid flat under the timer capacitors
set zone [expr {$east + 1.0}]
set bias_ends [resistor xbias_r $zone 3.3]
set high_ends [resistor xhigh_r [expr {$zone + 3.5}] 5.6]
set low_ends [resistor xlow_r [expr {$zone + 18}] 7.9]
capacitor xhigh_c [expr {[lindex $high_ends 0 0] + 1.85}]
lassign [capacitor xlow_c [expr {[lindex $low_ends 0 0] + 1.85}]] low_tap low_middle
rect m2 [expr {$low_tap - 0.25}] $low_middle [expr {$low_tap + 0.25}] [lindex $low_ends 0 1]
set high_time_x [riser [lindex $high_ends 0] $high_time_y]
set high_head_x [riser [lindex $high_ends 1] $high_head_y {v2 v3}]
set low_time_x [riser [lindex $low_ends 0] $low_time_y]
set low_head_x [riser [lindex $low_ends 1] $low_head_y {v2 v3}]
set bias_n_x [riser [lindex $bias_ends 1] $bias_n_y]
lassign [lindex $bias_ends 0] x y
rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$height - 0.3}]
via v1 [expr {$x - 0.13}] [expr {$height - 2.4}] [expr {$x + 0.13}] [expr {$height - 0.4}]
set east [expr {$zone + 43.0}]

# carrier watch timers
set east [pair xhigh_n xhigh_p [expr {$east + $space}]]
set east [pair xlow_n xlow_p [expr {$east + $space}]]
land [column xhigh_n xhigh_p] $squared_b_y
set x [column xlow_n xlow_p]
land $x $squared_track_y
track m3 $squared_track_y $squared_x $x
track m3 $high_time_y $high_time_x [drop xhigh_n b $high_time_y]
track m4 $high_head_y $high_head_x [drop xhigh_p b $high_head_y {v2 v3}]
track m3 $low_time_y $low_time_x [drop xlow_n b $low_time_y]
track m4 $low_head_y $low_head_x [drop xlow_p b $low_head_y {v2 v3}]

# awake, a nor of the two timers
set east [pair xawake_n1 xawake_p1 [expr {$east + $space}]]
set east [pair xawake_n2 xawake_p2 [expr {$east + $space}]]
join_bars xawake_n1 b xawake_n2 b
bridge xawake_p1 b xawake_p2 a
set x [column xawake_n1 xawake_p1]
land $x $high_time_y
track m3 $high_time_y $high_time_x $x
set x [column xawake_n2 xawake_p2]
land $x $low_time_y
track m3 $low_time_y $low_time_x $x

# charge_b, a nand of awake and on
set east [pair xcharge_n2 xcharge_p2 [expr {$east + $space}]]
set east [pair xcharge_n1 xcharge_p1 [expr {$east + $space}]]
bridge xcharge_n2 b xcharge_n1 a
join_bars xcharge_p2 b xcharge_p1 b
column xcharge_n2 xcharge_p2
# a narrow landing keeps clear of the started track below
set x [column xcharge_n1 xcharge_p1]
stack {v1 v2 v3} [expr {$x - 0.16}] [expr {$on_y - 0.16}] [expr {$x + 0.16}] [expr {$on_y + 0.16}]
rect m3 [expr {$x - 0.45}] [expr {$on_y - 0.19}] [expr {$x + 0.45}] [expr {$on_y + 0.19}]
output xawake_n2 xawake_p2 {xcharge_n2}

# charge pump
set east [pair xpump_rest xpump_on [expr {$east + $space}]]
column xpump_rest xpump_on
output xcharge_n1 xcharge_p1 {xpump_rest}
set east [pair xpump_n xpump_p [expr {$east + $space}]]
set east [pair xpump_sense xmirror_p [expr {$east + $space}]]
bridge xpump_rest b xpump_n b
bridge xpump_on b xpump_p a
bridge xpump_n a xpump_sense b
set control_x [output xpump_n xpump_p {}]
via v2 [expr {$control_x - 0.34}] [expr {$control_y - 0.14}] [expr {$control_x - 0.06}] [expr {$control_y + 0.14}]
set bias_p_x [spur xpump_p $bias_p_y]
spur xpump_n $bias_n_y
set gate_x [spur xpump_sense $gate_y {v1 v2 v3}]
spur xmirror_p $bias_p_y
drop xmirror_p b $bias_p_y

# servo bias
set east [single xmirror_on [expr {$east + $space}]]
bridge xmirror_p a xmirror_on b
spur xmirror_on [expr {$rail - 0.1}] {}
set east [single xmirror_n [expr {$east + $space}]]
spur xmirror_n $bias_n_y
track m3 $bias_p_y $bias_p_x [drop xmirror_n b $bias_p_y]
set east [single xpump_track [expr {$east + $space}]]
spur xpump_track $gate_y {v1 v2 v3}
drop xpump_track b $control_y
set east [pair xbias_n xramp_s [expr {$east + $space}]]
spur xbias_n $bias_n_y
track m3 $bias_n_y $bias_n_x [drop xbias_n b $bias_n_y]
spur xramp_s $control_y

# ramp current, the servo's pfet and the always-on pfet
set east [single xramp_f [expr {$east + $space}]]
spur xramp_f [expr {$rail - 0.1}] {}
bridge xramp_s b xramp_f b

# ramp: resistor under the pfet, capacitor to the east
set east [pair xramp_n xramp_p [expr {$east + $space}]]
set ramp_gate [column xramp_n xramp_p]
bridge xramp_f b xramp_p a
land $ramp_gate $squared_b_y
track m3 $squared_b_y $squared_b_x $ramp_gate
set res_x [expr {$ramp_gate + 1.6}]
set res_y [expr {[lindex $dev(xramp_n,ring) 3] + $space}]
lassign [device xramp_r res_high_po_0p35 [expr {$res_x - 0.74}] $res_y [dict get $parameters xramp_r]] r1 r2 r3 r4
set res_top [expr {$r4 - $margin}]
set ramp_y [expr {$res_y + 2.6}]
rect m1 [expr {$res_x - 0.16}] [expr {$res_y + 0.595}] [expr {$res_x + 0.16}] [expr {$res_y + 2.7}]
via v1 [expr {$res_x - 0.13}] [expr {$res_y + 1}] [expr {$res_x + 0.13}] [expr {$res_y + 2.3}]
rect m2 [expr {$res_x - 0.2}] [lindex $dev(xramp_n,b) 1] [expr {$res_x + 0.2}] [expr {$ramp_y + 0.2}]
lassign $dev(xramp_n,b) x1 y1b x2 y2b
rect m2 $x1 $y1b [expr {$res_x + 0.2}] $y2b
rect m1 [expr {$res_x - 0.16}] [expr {$res_top - 2.7}] [expr {$res_x + 0.16}] [expr {$res_top - 0.595}]
via v1 [expr {$res_x - 0.13}] [expr {$res_top - 2.3}] [expr {$res_x + 0.13}] [expr {$res_top - 1}]
rect m2 [expr {$res_x - 0.2}] [expr {$res_top - 2.33}] [expr {$res_x + 0.2}] [lindex $dev(xramp_p,b) 3]

# the bottom plates keep 1.34 um from unrelated metal3, hence the taps 1.6 um out to the west
lassign [capacitor xramp_c [expr {$east + 2.4}]] tap cap_middle c3
rect m2 [expr {$tap - 0.25}] [expr {min($cap_middle, $ramp_y) - 0.3}] [expr {$tap + 0.25}] [expr {max($cap_middle, $ramp_y) + 0.3}]
lassign [capacitor xcontrol_c [expr {$c3 + 4.0}]] tap cap_middle c3
rect m3 [expr {$tap - 0.25}] $cap_middle [expr {$tap + 0.25}] $control_y
track m3 $control_y $control_x $tap

# late, on metal3 to the nand
set east [pair xlate_n xlate_p [expr {$c3 + 0.8}]]
set late_gate [column xlate_n xlate_p]
rect m2 [expr {$res_x - 0.2}] [expr {$ramp_y - 0.2}] [expr {$late_gate + 0.16}] [expr {$ramp_y + 0.2}]
via v1 [expr {$late_gate - 0.13}] [expr {$ramp_y - 0.13}] [expr {$late_gate + 0.13}] [expr {$ramp_y + 0.13}]
set late_x [output xlate_n xlate_p {}]

# three-input nand
set east [pair xpulse_n1 xpulse_p1 [expr {$east + $space}]]
set east [pair xpulse_n2 xpulse_p2 [expr {$east + $space}]]
set east [pair xpulse_n3 xpulse_p3 [expr {$east + $space}]]
bridge xpulse_n1 a xpulse_n2 b
bridge xpulse_n2 a xpulse_n3 b
join_bars xpulse_p1 b xpulse_p2 b
join_bars xpulse_p2 b xpulse_p3 b
set squared_gate [column xpulse_n1 xpulse_p1]
set late_gate [column xpulse_n2 xpulse_p2]
set on_gate [column xpulse_n3 xpulse_p3]
via v2 [expr {$started_x - 0.34}] [expr {$squared_y - 0.14}] [expr {$started_x - 0.06}] [expr {$squared_y + 0.14}]
rect m3 [expr {$started_x - 0.4}] [expr {$squared_y - 0.2}] [expr {$squared_gate + 0.16}] [expr {$squared_y + 0.2}]
land $squared_gate $squared_y
via v2 [expr {$late_x - 0.34}] [expr {$late_y - 0.14}] [expr {$late_x - 0.06}] [expr {$late_y + 0.14}]
rect m3 [expr {$late_x - 0.4}] [expr {$late_y - 0.2}] [expr {$late_gate + 0.16}] [expr {$late_y + 0.2}]
land $late_gate $late_y

# taper
set east [pair xstage1_n xstage1_p [expr {$east + $space}]]
set east [pair xstage2_n xstage2_p [expr {$east + $space}]]
set east [pair xstage3_n xstage3_p [expr {$east + $space}] 1.0]
set east [pair xstage4_n xstage4_p [expr {$east + $space}] 1.0]
foreach stage {1 2 3 4} {column xstage${stage}_n xstage${stage}_p}
output xpulse_n1 xpulse_p1 {xstage1_n}
output xstage1_n xstage1_p {xstage2_n}
output xstage2_n xstage2_p {xstage3_n}
output xstage3_n xstage3_p {xstage4_n}

# last stage, pfets stacked under the vdd rail and the nfet on the vss rail
set west [expr {$east + 2.5}]
mos xfinal_p1 pfet_01v8 $west $y1 n [dict get $parameters xfinal_p1]
mos xfinal_p2 pfet_01v8 $west [expr {[lindex $dev(xfinal_p1,ring) 1] - 0.5}] n [dict get $parameters xfinal_p2]
set ring_east [lindex $dev(xfinal_p1,ring) 2]
set strips $dev(xfinal_p1,strips)
set pitch [expr {[lindex $strips 1] - [lindex $strips 0]}]
set n_west [expr {$ring_east - 2 * $strip_offset - [dict get $parameters xfinal_n nf] * $pitch}]
mos xfinal_n nfet_01v8 $n_west $y0 s [dict get $parameters xfinal_n]
foreach name {xfinal_n xfinal_p2 xfinal_p1} {
    gate $name
    combs $name 2.0
}
set width [expr {$ring_east + $margin + 0.3}]

# stage4 output: gate bus west of the last stage
set bus1 [expr {$west - 1.4}]
set bus2 [expr {$west - 0.6}]
set bus [expr {($bus1 + $bus2) / 2}]
foreach name {xfinal_n xfinal_p2 xfinal_p1} {
    lassign $dev($name,ring) rx1 ry1 rx2 ry2
    foreach row [list [expr {$ry1 + $pad_offset}] [expr {$ry2 - $pad_offset}]] {
        rect m1 $bus1 [expr {$row - 0.115}] $rx1 [expr {$row + 0.115}]
        via v1 [expr {$bus - 0.13}] [expr {$row - 0.13}] [expr {$bus + 0.13}] [expr {$row + 0.13}]
    }
}
rect m2 $bus1 [expr {$y0 + 0.3}] $bus2 [expr {$y1 - 0.3}]
foreach name {xstage4_n xstage4_p} {
    lassign $dev($name,b) x1 y1b x2 y2b
    rect m2 $x1 $y1b $bus2 $y2b
}

# supplies: rail plates, the lower pfet's ring and bar a, metal3 straps for the top cell
foreach name {xschmitt_n1 xschmitt_p1 xsquare_n xsquare_p xsquare_b_n xsquare_b_p xramp_n
        xstart_n xstart_p xhigh_n xhigh_p xlow_n xlow_p xawake_n1 xawake_n2 xawake_p1 xcharge_n2
        xcharge_p1 xcharge_p2 xpump_rest xpump_on xpump_sense xmirror_on xmirror_n xpump_track xbias_n
        xramp_s xramp_f xlate_n xlate_p xpulse_n3 xpulse_p1 xpulse_p2 xpulse_p3 xstage1_n xstage1_p xstage2_n xstage2_p
        xstage3_n xstage3_p xstage4_n xstage4_p xfinal_n xfinal_p1} {
    supply $name
}
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

set output1 [expr {$ring_east - 4.6}]
lassign $dev(xfinal_p2,ring) qx1 qy1 qx2 qy2
lassign $dev(xfinal_p2,a) ax1 ay1 ax2 ay2
rect m1 [expr {$qx1 + 0.4}] [expr {$qy2 - 0.16}] [expr {$qx2 - 0.4}] [expr {$qy2 + 0.16}]
rect m2 $ax1 $ay1 $ax2 [expr {$qy2 + 0.19}]
via v1 [expr {$ax1 + 0.1}] [expr {$qy2 - 0.13}] [expr {$ax2 - 0.1}] [expr {$qy2 + 0.13}]
rect m3 [expr {$west + 0.5}] $ay1 [expr {$output1 - 0.5}] $ay2
via v2 [expr {$west + 0.6}] [expr {$ay1 + 0.05}] [expr {$output1 - 0.6}] [expr {$ay2 - 0.05}]
rect m3 [expr {$west + 0.5}] $ay1 [expr {$west + 3.5}] $height
lassign $dev(xfinal_p1,a) ax1 ay1 ax2 ay2
via v2 [expr {$west + 0.6}] [expr {$ay1 + 0.05}] [expr {$west + 3.4}] [expr {$height - 0.4}]
lassign $dev(xfinal_n,a) ax1 ay1 ax2 ay2
rect m3 [expr {$n_west + 0.5}] 0 [expr {$n_west + 3.5}] $ay2
via v2 [expr {$n_west + 0.6}] 0.4 [expr {$n_west + 3.4}] [expr {$ay2 - 0.05}]

# gate: bar b of each last-stage device on metal3, into a strap on the east edge
# the strap is 5.2 um of metal3 under as much metal4, for edges of about 100 mA into the 4 pF switch gate:
# some 42 mA rms against 77 mA for each layer by the kit's rms current density, and 4 mV of drop at the peak
foreach {name start} [list xfinal_n [expr {$n_west + 4}] xfinal_p2 [expr {$west + 0.5}] xfinal_p1 [expr {$west + 4}]] {
    lassign $dev($name,b) bx1 by1 bx2 by2
    rect m3 $start $by1 $output1 $by2
    via v2 [expr {$start + 0.1}] [expr {$by1 + 0.05}] [expr {$bx2 - 0.1}] [expr {$by2 - 0.05}]
}
set strap [list $output1 [lindex $dev(xfinal_n,b) 1] $width [lindex $dev(xfinal_p1,b) 3]]
rect m4 {*}$strap
track m4 $gate_y $gate_x $output1
lassign $strap sx1 sy1 sx2 sy2
via v3 [expr {$sx1 + 0.2}] [expr {$sy1 + 0.2}] [expr {$sx2 - 0.2}] [expr {$sy2 - 0.2}]

# wells of the pfet row and of the last stage
set low $y1
foreach {name type params} $driver_devices {
    if {[string match pfet_01v8* $type] && ![string match xfinal* $name] && $name ne "xramp_s"} {
        set low [expr {min($low, [lindex $dev($name,ring) 1])}]
    }
}
rect nwell [expr {0.8 - $margin}] [expr {$low - $margin}] [expr {[lindex $dev(xstage4_p,ring) 2] + $margin}] [expr {$y1 + $margin}]
lassign $dev(xramp_s,ring) x1 y1b x2 y2b
rect nwell [expr {$x1 - $margin}] [expr {$y1b - $margin}] [expr {$x2 + $margin}] [expr {$y2b + $margin}]
rect nwell [expr {$west - $margin}] [expr {$qy1 - $margin}] [expr {$ring_east + $margin}] [expr {$y1 + $margin}]

# ports
pin kau_driver in m3 0 [expr {$in_y - 0.25}] [expr {$in_2 + 0.165}] [expr {$in_y + 0.25}]
land $in_1 $in_y
land $in_2 $in_y
pin kau_driver gate m3 {*}$strap
pin kau_driver on m4 0 [expr {$on_y - 0.25}] [expr {$on_gate + 0.165}] [expr {$on_y + 0.25}]
land $on_gate $on_y {v1 v2 v3}
pin kau_driver vdd m1 0 [expr {$height - $rail}] $width $height
pin kau_driver vss m1 0 0 $width $rail
set pin(kau_driver.size) [list [on_grid $width] [on_grid $height]]

save_cell kau_driver
