box 0um 0um 0um 0um
source [file join [file dirname [file normalize [info script]]] procs.tcl]

# device parameters, w per finger
set input_devices {
    xcc1   cap_mim_m3_1     {w 25 l 25}
    xcc2   cap_mim_m3_1     {w 25 l 25}
    xrf    res_high_po_0p35 {w 0.35 l 20 viagb 100}
    xmn    nfet_01v8        {w 3 l 0.15 nf 16 viagb 100}
    xmfoot nfet_01v8        {w 3 l 0.15 nf 8 viagb 100}
    xmp    pfet_01v8        {w 3 l 0.15 nf 32 viagt 100}
    xmpark pfet_01v8        {w 1 l 0.15 nf 1 viagt 100}
}

# floorplan
set rail 1.6
set ring_inset 1.4
set space 0.6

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

# inverter, footer and park
set x0 [expr {$r1x2 + 1.5}]
set y0 $ring_inset
set y1 [expr {$height - $ring_inset}]
mos xmn nfet_01v8 $x0 $y0 s [dict get $parameters xmn]
set xfoot [expr {[lindex $dev(xmn,ring) 2] + $space}]
mos xmfoot nfet_01v8 $xfoot $y0 s [dict get $parameters xmfoot]
mos xmp pfet_01v8 $x0 $y1 n [dict get $parameters xmp]
set xpark [expr {[lindex $dev(xmp,ring) 2] + $space}]
mos xmpark pfet_01v8 $xpark $y1 n [dict get $parameters xmpark]
foreach name {xmn xmfoot xmp xmpark} {
    gate $name
    combs $name
}
set width [expr {[lindex $dev(xmpark,ring) 2] + $margin + 0.5}]

lassign $dev(xmp,ring) px1 py1 px2 py2
lassign $dev(xmpark,ring) kx1 ky1 kx2 ky2
rect nwell [expr {$px1 - $margin}] [expr {$py1 - $margin}] [expr {$kx2 + $margin}] [expr {$py2 + $margin}]

# rails
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height
lassign $dev(xmfoot,a) x1 y1 x2 y2
rect m2 $x1 0.3 $x2 $y2
via v1 [expr {$x1 + 0.1}] 0.4 [expr {$x2 - 0.1}] 1.1
foreach name {xmp xmpark} {
    lassign $dev($name,a) x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 [expr {$height - 0.3}]
    via v1 [expr {$x1 + 0.1}] [expr {$height - 1.1}] [expr {$x2 - 0.1}] [expr {$height - 0.4}]
}

# in: capacitor bottom plates, resistor south end, inverter gates
lassign $south_end s1 s2
rect m3 $c2x2 [expr {$s1 + 0.3}] [expr {$res_middle + 0.5}] [expr {$s2 - 0.3}]
rect m1 [expr {$res_middle - 0.16}] $s1 [expr {$res_middle + 0.16}] $s2
stack {v1 v2} [expr {$res_middle - 0.16}] [expr {$s1 + 0.6}] [expr {$res_middle + 0.16}] [expr {$s2 - 0.6}]
rect m1 [expr {$res_middle - 0.16}] [expr {$y0 + 0.395}] [expr {$x0 + 0.115}] [expr {$s1 + 0.45}]
rect m1 [expr {$x0 - 0.115}] [expr {$y0 + 0.395}] [expr {$x0 + 0.115}] [expr {$y1 - 0.395}]

# out: resistor north end, inverter drains, park drain
lassign $north_end n1 n2
set strap [expr {$x0 + 4}]
rect m1 [expr {$res_middle - 0.16}] $n1 [expr {$res_middle + 0.16}] $n2
stack {v1 v2} [expr {$res_middle - 0.16}] [expr {$n1 + 0.6}] [expr {$res_middle + 0.16}] [expr {$n2 - 0.6}]
rect m3 [expr {$res_middle - 0.5}] [expr {$n1 + 0.45}] [expr {$strap + 1.5}] [expr {$n2 - 0.45}]
set mid [expr {$height / 2}]
rect m3 $strap [expr {$mid - 0.5}] [expr {$strap + 1.5}] [expr {$n2 - 0.45}]
lassign $dev(xmn,b) bx1 by1 bx2 by2
lassign $dev(xmp,b) tx1 ty1 tx2 ty2
rect m2 $strap $by1 [expr {$strap + 1.5}] $ty2
via v2 [expr {$strap + 0.2}] [expr {$mid - 0.3}] [expr {$strap + 1.3}] [expr {$mid + 0.3}]
lassign $dev(xmpark,b) qx1 qy1 qx2 qy2
rect m2 [expr {$tx2 - 0.5}] $ty1 $qx2 $ty2
rect m2 $qx1 $ty1 $qx2 $qy2

# tail: inverter source bar to the footer drain bar
lassign $dev(xmn,a) ax1 ay1 ax2 ay2
lassign $dev(xmfoot,b) fx1 fy1 fx2 fy2
set jump [expr {$ax2 - 1.2}]
via v2 $jump [expr {$ay1 + 0.11}] [expr {$jump + 0.6}] [expr {$ay2 - 0.11}]
via v2 [expr {$fx1 + 0.4}] [expr {$fy1 + 0.11}] [expr {$fx1 + 1}] [expr {$fy2 - 0.11}]
rect m3 $jump $ay1 [expr {$jump + 0.6}] $fy2
rect m3 $jump [expr {$fy1 + 0.05}] [expr {$fx1 + 1}] $fy2

# on: footer and park gates
lassign $dev(xmfoot,ring) fr1 fr2 fr3 fr4
set park_finger [lindex [fingers xmpark] 0]
set on_y [expr {$fr4 + 1.5}]
rect m1 [expr {$fr1 - 0.115}] [expr {$fr4 - 0.6}] [expr {$fr1 + 0.115}] [expr {$on_y + 0.35}]
rect m1 [expr {$park_finger - 0.145}] $on_y [expr {$park_finger + 0.145}] [expr {$ky1 + 0.6}]

# ports
pin kau_input rfin m4 0 [expr {$mid - 2}] 1.2 [expr {$mid + 2}]
pin kau_input out m2 [expr {$width - 1}] [expr {$mid + 1}] $width [expr {$mid + 1.6}]
rect m2 $strap [expr {$mid + 1}] $width [expr {$mid + 1.6}]
pin kau_input on m1 [expr {$width - 1}] $on_y $width [expr {$on_y + 0.35}]
rect m1 [expr {$fr1 - 0.115}] $on_y $width [expr {$on_y + 0.35}]
pin kau_input vdd m1 0 [expr {$height - $rail}] $width $height
pin kau_input vss m1 0 0 $width $rail
set pin(kau_input.size) [list [on_grid $width] [on_grid $height]]

save_cell kau_input
