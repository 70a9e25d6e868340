box 0um 0um 0um 0um
source [file join [file dirname [file normalize [info script]]] procs.tcl]

set strap 3
set gap 3
set strap_width 6

cellname create kau_network
load kau_network

# resonator and trap capacitors side by side, top plates facing north
lassign [device xc0 cap_mim_m3_1 0 $strap {w 22 l 22}] c0x1 c0y1 c0x2 c0y2
lassign [device xct cap_mim_m3_1 [expr {$c0x2 + $gap}] $strap {w 20.5 l 20.5}] ctx1 cty1 ctx2 cty2
set width $ctx2
set height [expr {max($c0y2, $cty2) + $strap}]

# bottom plates south, top plates north
foreach {bottom top x1 x2 y2} [list \
        drain resonator $c0x1 $c0x2 $c0y2 \
        trap_ground trap $ctx1 $ctx2 $cty2] {
    set middle [expr {($x1 + $x2) / 2}]
    set left [expr {$middle - $strap_width / 2}]
    set right [expr {$middle + $strap_width / 2}]
    set pins($bottom) [list m3 $left 0 $right [expr {$strap + 1}]]
    set pins($top) [list m4 $left [expr {$y2 - 2}] $right $height]
}
foreach port {drain resonator trap trap_ground} {
    pin kau_network $port {*}$pins($port)
}
set pin(kau_network.size) [list [on_grid $width] [on_grid $height]]

save_cell kau_network
