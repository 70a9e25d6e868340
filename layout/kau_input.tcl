box 0um 0um 0um 0um
source [file join [file dirname [file normalize [info script]]] procs.tcl]

# device parameters, w per finger
set input_devices {
    xcc1      cap_mim_m3_1     {w 25 l 25}
    xcc2      cap_mim_m3_1     {w 25 l 25}
    xrf       res_high_po_0p35 {w 0.35 l 20 viagb 100}
    xrl       res_high_po_1p41 {w 1.41 l 5}
    xmn       nfet_01v8_lvt    {w 3 l 0.15 nf 16 viagb 100}
    xmfoot    nfet_01v8        {w 3 l 0.15 nf 8 viagb 100}
    xfirst_n  nfet_01v8        {w 1 l 0.15 nf 2 viagb 100}
    xfirst_p  pfet_01v8        {w 2 l 0.15 nf 2 viagt 100}
    xsecond_n nfet_01v8        {w 2 l 0.15 nf 2 viagb 100}
    xsecond_p pfet_01v8        {w 4 l 0.15 nf 2 viagt 100}
}

# floorplan
set rail 1.6
set ring_inset 1.4
set space 0.6
set lane 1.4

# an inverter on both rails, gates joined on the west ring side and drains on metal2
proc inverter {n p x} {
    global dev parameters pad_offset y0 y1 height
    mos $n nfet_01v8 $x $y0 s [dict get $parameters $n]
    mos $p pfet_01v8 $x $y1 n [dict get $parameters $p]
    foreach name [list $n $p] {
        gate $name
        combs $name
    }
    set spine [lindex $dev($n,ring) 0]
    set low [expr {[lindex $dev($n,ring) 3] - $pad_offset}]
    set high [expr {[lindex $dev($p,ring) 1] + $pad_offset}]
    rect m1 [expr {$spine - 0.115}] [expr {$low - 0.115}] [expr {$spine + 0.115}] [expr {$high + 0.115}]

    # sources to the rails
    lassign $dev($n,a) x1 - x2 top
    rect m2 $x1 0.3 $x2 $top
    via v1 [expr {$x1 + 0.1}] 0.4 [expr {$x2 - 0.1}] 1.1
    lassign $dev($p,a) x1 bottom x2 -
    rect m2 $x1 $bottom $x2 [expr {$height - 0.3}]
    via v1 [expr {$x1 + 0.1}] [expr {$height - 1.1}] [expr {$x2 - 0.1}] [expr {$height - 0.4}]

    # drain strap at the east end of the b bars
    lassign $dev($n,b) - bottom nx2 -
    lassign $dev($p,b) - - px2 top
    set drain [expr {min($nx2, $px2)}]
    rect m2 [expr {$drain - 0.4}] $bottom $drain $top
    list $spine [expr {$drain - 0.4}]
}

cellname create kau_input
load kau_input
foreach {name type params} $input_devices {dict set parameters $name $params}

# coupling capacitor, two units with the top plates on metal4 to the north
set bottom [expr {$ring_inset - 0.2}]
lassign [device xcc1 cap_mim_m3_1 0.6 $bottom [dict get $parameters xcc1]] c1x1 c1y1 c1x2 c1y2
lassign [device xcc2 cap_mim_m3_1 [expr {$c1x2 + 1}] $bottom [dict get $parameters xcc2]] c2x1 c2y1 c2x2 c2y2
rect m3 $c1x2 $c1y1 $c2x1 $c1y2
set north [expr {$c1y2 + 0.4}]
rect m4 0 $north [expr {$c2x2 - 2}] [expr {$north + 1}]
foreach x [list $c1x1 $c2x1] {
    rect m4 [expr {$x + 5}] [expr {$c1y2 - 1}] [expr {$x + 20}] [expr {$north + 1}]
}

# feedback resistor, in at the south end and out at the north end
set rx [expr {$c2x2 + 1 + $margin}]
lassign [device xrf res_high_po_0p35 $rx $ring_inset [dict get $parameters xrf]] r1x1 r1y1 r1x2 r1y2
set res_middle [expr {($r1x1 + $r1x2) / 2}]
set res_top [expr {$r1y2 - $margin}]
set south_end [list [expr {$ring_inset + 0.595}] [expr {$ring_inset + 2.7}]]
set north_end [list [expr {$res_top - 2.7}] [expr {$res_top - 0.595}]]
set height [expr {$res_top + $ring_inset}]

# input device and footer on the bottom rail
set x0 [expr {$r1x2 + 1.5}]
set y0 $ring_inset
set y1 [expr {$height - $ring_inset}]
mos xmn nfet_01v8_lvt $x0 $y0 s [dict get $parameters xmn]
set xfoot [expr {[lindex $dev(xmn,ring) 2] + $space}]
mos xmfoot nfet_01v8 $xfoot $y0 s [dict get $parameters xmfoot]
foreach name {xmn xmfoot} {
    gate $name
    combs $name
}

# restorer east of the footer, past a lane for the on stack
lassign [inverter xfirst_n xfirst_p [expr {[lindex $dev(xmfoot,ring) 2] + $lane}]] first_gate first_drain
lassign [inverter xsecond_n xsecond_p [expr {[lindex $dev(xfirst_n,ring) 2] + $space}]] second_gate second_drain
lassign $dev(xfirst_p,ring) px1
lassign $dev(xsecond_p,ring) - qy1 qx2
rect nwell [expr {$px1 - $margin}] [expr {$qy1 - $margin}] [expr {$qx2 + $margin}] [expr {$y1 + $margin}]
set width [expr {$qx2 + $margin + 1.2}]

# load resistor hanging from the top rail, vdd at its north end
# its guard ring has no metal and reaches vss through the substrate
lassign [device xrl res_high_po_1p41 [expr {$x0 + 3.5}] $y1 [dict get $parameters xrl]] l1 l2 l3 l4
set load_height [expr {$l4 - $l2 - 2 * $margin}]
select cell xrl
move s [um $load_height]
set load_middle [expr {($l1 + $l3) / 2}]
set load_bottom [expr {$y1 - $load_height}]
rect m1 [expr {$load_middle - 0.655}] [expr {$y1 - 2.7}] [expr {$load_middle + 0.655}] [expr {$height - 1}]

# rails
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# in: capacitor bottom plates, resistor south end, input gate
lassign $south_end s1 s2
rect m3 $c2x2 [expr {$s1 + 0.3}] [expr {$res_middle + 0.5}] [expr {$s2 - 0.3}]
rect m1 [expr {$res_middle - 0.16}] $s1 [expr {$res_middle + 0.16}] $s2
stack {v1 v2} [expr {$res_middle - 0.16}] [expr {$s1 + 0.6}] [expr {$res_middle + 0.16}] [expr {$s2 - 0.6}]
rect m1 [expr {$res_middle - 0.16}] [expr {$y0 + 0.395}] [expr {$x0 + 0.115}] [expr {$s1 + 0.45}]

# amplified: feedback resistor north end, load resistor south end, input drain, first gates
lassign $north_end n1 n2
set strap [expr {$load_middle - 0.75}]
rect m1 [expr {$res_middle - 0.16}] $n1 [expr {$res_middle + 0.16}] $n2
stack {v1 v2} [expr {$res_middle - 0.16}] [expr {$n1 + 0.6}] [expr {$res_middle + 0.16}] [expr {$n2 - 0.6}]
rect m3 [expr {$res_middle - 0.5}] [expr {$n1 + 0.45}] [expr {$strap + 1.5}] [expr {$n2 - 0.45}]
set mid [expr {$height / 2}]
rect m3 $strap [expr {$mid - 0.5}] [expr {$strap + 1.5}] [expr {$n2 - 0.45}]
lassign $dev(xmn,b) bx1 by1 bx2 by2
rect m2 $strap $by1 [expr {$strap + 1.5}] [expr {$load_bottom + 2.4}]
via v2 [expr {$strap + 0.2}] [expr {$mid - 0.3}] [expr {$strap + 1.3}] [expr {$mid + 0.3}]
via v1 [expr {$strap + 0.2}] [expr {$load_bottom + 1}] [expr {$strap + 1.3}] [expr {$load_bottom + 2.3}]

# tail: input source bar to the footer drain bar
lassign $dev(xmn,a) ax1 ay1 ax2 ay2
lassign $dev(xmfoot,b) fx1 fy1 fx2 fy2
set jump [expr {$ax2 - 1.2}]
via v2 $jump [expr {$ay1 + 0.11}] [expr {$jump + 0.6}] [expr {$ay2 - 0.11}]
via v2 [expr {$fx1 + 0.4}] [expr {$fy1 + 0.11}] [expr {$fx1 + 1}] [expr {$fy2 - 0.11}]
rect m3 $jump $ay1 [expr {$jump + 0.6}] $fy2
rect m3 $jump [expr {$fy1 + 0.05}] [expr {$fx1 + 1}] $fy2

# vss_quiet: footer sources under the bottom rail to the west edge
# this run must touch no tap, because the extraction shorts every net that taps the substrate to vss
lassign $dev(xmfoot,a) x1 y1 x2 y2
rect m2 $x1 0.3 $x2 $y2
rect m2 0 0.3 $x2 1.9

# on: footer gate, then over the restorer on metal3
# metal1 would cross the inverters' gate spines, so it rises in the lane and drops again at the east edge
lassign $dev(xmfoot,ring) fr1 fr2 fr3 fr4
set on_y [expr {$fr4 + 1.5}]
set on_middle [expr {$on_y + 0.175}]
set on_west [expr {$fr3 + $lane / 2}]
set on_east [expr {$width - 0.5}]
rect m1 [expr {$fr1 - 0.115}] [expr {$fr4 - 0.6}] [expr {$fr1 + 0.115}] [expr {$on_y + 0.35}]
rect m1 [expr {$fr1 - 0.115}] $on_y [expr {$on_west + 0.16}] [expr {$on_y + 0.35}]
foreach x [list $on_west $on_east] {
    stack {v1 v2} [expr {$x - 0.16}] [expr {$on_middle - 0.16}] [expr {$x + 0.16}] [expr {$on_middle + 0.16}]
}
rect m3 [expr {$on_west - 0.2}] [expr {$on_middle - 0.2}] [expr {$on_east + 0.2}] [expr {$on_middle + 0.2}]

# amplified into the first gates, first into the second gates
set first_y [expr {$mid + 1.3}]
set jog [expr {$mid - 1}]
rect m2 $strap [expr {$mid + 1}] [expr {$first_gate + 0.16}] [expr {$mid + 1.6}]
via v1 [expr {$first_gate - 0.13}] [expr {$first_y - 0.13}] [expr {$first_gate + 0.13}] [expr {$first_y + 0.13}]
rect m2 $first_drain [expr {$jog - 0.16}] [expr {$second_gate + 0.16}] [expr {$jog + 0.16}]
via v1 [expr {$second_gate - 0.13}] [expr {$jog - 0.13}] [expr {$second_gate + 0.13}] [expr {$jog + 0.13}]

# ports
pin kau_input rfin m4 0 [expr {$mid - 2}] 1.2 [expr {$mid + 2}]
pin kau_input out m2 [expr {$width - 1}] [expr {$mid + 1}] $width [expr {$mid + 1.6}]
rect m2 $second_drain [expr {$mid + 1}] $width [expr {$mid + 1.6}]
pin kau_input on m1 [expr {$width - 1}] $on_y $width [expr {$on_y + 0.35}]
pin kau_input vdd m1 0 [expr {$height - $rail}] $width $height
pin kau_input vss m1 0 0 $width $rail
pin kau_input vss_quiet m2 0 0.3 1.2 1.9
set pin(kau_input.size) [list [on_grid $width] [on_grid $height]]

save_cell kau_input
