box 0um 0um 0um 0um
source [file join [file dirname [file normalize [info script]]] procs.tcl]

# device parameters, w per finger
set enable_devices {
    xmpull1 nfet_01v8 {w 0.42 l 8 nf 1}
    xmpull2 nfet_01v8 {w 0.42 l 8 nf 1}
    xmpull3 nfet_01v8 {w 0.42 l 8 nf 1}
    xmpull4 nfet_01v8 {w 0.42 l 8 nf 1 viagb 100}
    xmn1    nfet_01v8 {w 1 l 0.15 nf 1 viagb 100}
    xmp1    pfet_01v8 {w 2 l 0.15 nf 1 viagt 100}
    xmn2    nfet_01v8 {w 3 l 0.15 nf 1 viagb 100}
    xmp2    pfet_01v8 {w 3 l 0.15 nf 2 viagt 100}
    xmn3    nfet_01v8 {w 3 l 0.15 nf 1 viagb 100}
    xmp3    pfet_01v8 {w 3 l 0.15 nf 2 viagt 100}
    xmclamp nfet_01v8 {w 5 l 0.15 nf 8 viagb 100}
}

# floorplan
set rail 1.6
set ring_inset 1.4
set space 0.6
set height 14

cellname create kau_enable
load kau_enable
foreach {name type params} $enable_devices {dict set parameters $name $params}
set y0 $ring_inset
set y1 [expr {$height - $ring_inset}]

# pull-down stack, en at the top, vss at the bottom
set x 0.8
set y $y0
foreach name {xmpull4 xmpull3 xmpull2 xmpull1} {
    mos $name nfet_01v8 $x $y s [dict get $parameters $name]
    gate $name
    set y [expr {[lindex $dev($name,ring) 3] + $space}]
}
set pull_middle [expr {([lindex $dev(xmpull1,ring) 0] + [lindex $dev(xmpull1,ring) 2]) / 2}]

# links run over the ring sides, clear of the wide gate pads
proc link {side lower upper} {
    global dev
    set index [expr {$side eq "w" ? 0 : 2}]
    set strip [lindex $dev($lower,strips) [expr {$side eq "w" ? 0 : "end"}]]
    set ring [lindex $dev($lower,ring) $index]
    lassign $dev($lower,diff) a1 a2
    if {$upper eq ""} {
        set b1 0.3
        set b2 $a2
    } else {
        lassign $dev($upper,diff) b1 b2
    }
    rect m1 $strip $a1 $ring $a2
    rect m1 $strip $b1 $ring $b2
    rect m1 [expr {$ring - 0.115}] [expr {min($a1, $b1)}] [expr {$ring + 0.115}] [expr {max($a2, $b2)}]
}
link w xmpull4 ""
link e xmpull4 xmpull3
link w xmpull3 xmpull2
link e xmpull2 xmpull1

# pull-down gates to vdd
foreach name {xmpull4 xmpull3 xmpull2 xmpull1} {
    set pad [expr {[lindex $dev($name,ring) 3] - $pad_offset}]
    rect m1 [expr {$pull_middle - 0.2}] [expr {$pad - 0.16}] [expr {$pull_middle + 0.2}] [expr {$pad + 0.16}]
    via v1 [expr {$pull_middle - 0.13}] [expr {$pad - 0.13}] [expr {$pull_middle + 0.13}] [expr {$pad + 0.13}]
}
set pad [expr {[lindex $dev(xmpull4,ring) 3] - $pad_offset}]
rect m2 [expr {$pull_middle - 0.2}] [expr {$pad - 0.16}] [expr {$pull_middle + 0.2}] [expr {$height - 0.3}]
via v1 [expr {$pull_middle - 0.13}] [expr {$height - 1.1}] [expr {$pull_middle + 0.13}] [expr {$height - 0.4}]

# inverters and clamp
set x [expr {[lindex $dev(xmpull1,ring) 2] + 1.3}]
foreach {n p} {xmn1 xmp1 xmn2 xmp2 xmn3 xmp3} {
    mos $n nfet_01v8 $x $y0 s [dict get $parameters $n]
    mos $p pfet_01v8 $x $y1 n [dict get $parameters $p]
    set x [expr {max([lindex $dev($n,ring) 2], [lindex $dev($p,ring) 2]) + $space}]
}
set x [expr {$x - $space + 1.3}]
mos xmclamp nfet_01v8 $x $y0 s [dict get $parameters xmclamp]
foreach name {xmn1 xmp1 xmn2 xmp2 xmn3 xmp3} {
    gate $name
    combs $name
}
gate xmclamp
combs xmclamp 1.0
set width [expr {[lindex $dev(xmclamp,ring) 2] + $margin + 0.5}]
lassign $dev(xmp1,ring) px1 py1
lassign $dev(xmp3,ring) qx1 qy1 qx2 qy2
rect nwell [expr {$px1 - $margin}] [expr {$qy1 - $margin}] [expr {$qx2 + $margin}] [expr {$qy2 + $margin}]

# rails
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height
foreach name {xmn1 xmn2 xmn3 xmclamp} {
    lassign $dev($name,a) x1 y1 x2 y2
    rect m2 $x1 0.3 $x2 $y2
    via v1 [expr {$x1 + 0.1}] 0.4 [expr {$x2 - 0.1}] 1.1
}
foreach name {xmp1 xmp2 xmp3} {
    lassign $dev($name,a) x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 [expr {$height - 0.3}]
    via v1 [expr {$x1 + 0.1}] [expr {$height - 1.1}] [expr {$x2 - 0.1}] [expr {$height - 0.4}]
}

# gate columns on the west ring sides, single fingers joined by a tab
proc column_to {n p top} {
    global dev pad_offset
    set x [lindex $dev($n,ring) 0]
    set low [expr {[lindex $dev($n,ring) 3] - $pad_offset}]
    set high [expr {[lindex $dev($p,ring) 1] + $pad_offset}]
    foreach {name y} [list $n $low $p $high] {
        if {$dev($name,nf) == 1} {
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {[lindex [fingers $name] 0] + 0.145}] [expr {$y + 0.115}]
        }
    }
    rect m1 [expr {$x - 0.115}] [expr {$low - 0.115}] [expr {$x + 0.115}] [expr {max($high + 0.115, $top)}]
}

# stage outputs on metal2 across the channel, each jogging to the next gate
set jog [expr {($y0 + $y1) / 2 + 0.3}]
proc output_jog {n p next} {
    global dev jog
    lassign $dev($n,b) nx1 ny1 nx2 ny2
    lassign $dev($p,b) px1 py1 px2 py2
    set x2 [expr {min($nx2, $px2)}]
    rect m2 [expr {$x2 - 0.4}] $ny1 $x2 $py2
    set gate [lindex $dev($next,ring) 0]
    rect m2 [expr {$x2 - 0.4}] [expr {$jog - 0.16}] [expr {$gate + 0.16}] [expr {$jog + 0.16}]
    via v1 [expr {$gate - 0.13}] [expr {$jog - 0.13}] [expr {$gate + 0.13}] [expr {$jog + 0.13}]
    return $x2
}

# en: top of the stack to the first buffer
set en_y [expr {([lindex $dev(xmpull1,ring) 1] + [lindex $dev(xmpull1,ring) 3]) / 2}]
set en_strip [lindex $dev(xmpull1,strips) 0]
rect m1 [expr {$en_strip - 0.14}] [lindex $dev(xmpull1,diff) 0] [expr {$en_strip + 0.14}] [lindex $dev(xmpull1,diff) 1]
stack {v1 v2} [expr {$en_strip - 0.14}] [expr {$en_y - 0.14}] [expr {$en_strip + 0.14}] [expr {$en_y + 0.14}]
set en_gate [lindex $dev(xmn1,ring) 0]
column_to xmn1 xmp1 [expr {$en_y + 0.3}]
stack {v1 v2} [expr {$en_gate - 0.14}] [expr {$en_y - 0.14}] [expr {$en_gate + 0.14}] [expr {$en_y + 0.14}]
rect m3 0 [expr {$en_y - 0.25}] [expr {$en_gate + 0.165}] [expr {$en_y + 0.25}]

# enb, on, onb
column_to xmn2 xmp2 0
column_to xmn3 xmp3 0
output_jog xmn1 xmp1 xmn2
set on_x [output_jog xmn2 xmp2 xmn3]
output_jog xmn3 xmp3 xmclamp
set on_y [expr {$jog - 0.8}]
via v2 [expr {$on_x - 0.34}] [expr {$on_y - 0.14}] [expr {$on_x - 0.06}] [expr {$on_y + 0.14}]
rect m3 [expr {$on_x - 0.4}] [expr {$on_y - 0.25}] $width [expr {$on_y + 0.25}]

# ports
pin kau_enable en m3 0 [expr {$en_y - 0.25}] 1 [expr {$en_y + 0.25}]
pin kau_enable on m3 [expr {$width - 1}] [expr {$on_y - 0.25}] $width [expr {$on_y + 0.25}]
lassign $dev(xmclamp,b) gx1 gy1 gx2 gy2
rect m2 $gx1 $gy1 $width $gy2
pin kau_enable gate m2 [expr {$width - 1}] $gy1 $width $gy2
pin kau_enable vdd m1 0 [expr {$height - $rail}] $width $height
pin kau_enable vss m1 0 0 $width $rail
set pin(kau_enable.size) [list [on_grid $width] [on_grid $height]]

save_cell kau_enable
