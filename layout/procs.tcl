# procedures shared by the block scripts: units, painting, the kit's device
# generators, finger strips and gate pads, pins and saving
# each block script sources this file, so every caller sees one definition

# offsets of the kit's generators from a guard ring's centre line
set margin 0.265
set strip_offset 0.57
set pad_offset 0.51

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc bounds {} {
    lmap value [box values] {magic::i2u $value}
}

# metals are grown round each cut area by the kit's enclosure rules
proc via {type x1 y1 x2 y2} {
    set grow [dict get {
        v1 {m1 0 0.03 m2 0.03 0.03}
        v2 {m2 0 0.045 m3 0.025 0.025}
        v3 {m3 0 0.03 m4 0.005 0.005}
    } $type]
    foreach {layer dx dy} $grow {
        rect $layer [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc stack {types x1 y1 x2 y2} {
    foreach type $types {via $type $x1 $y1 $x2 $y2}
}

proc device {name type x y params} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    bounds
}

# a mos with its guard ring's lower corner at x y, or its upper corner for edge n
proc mos {name type x y edge params} {
    global dev margin strip_offset
    lassign [device $name $type $x $y $params] x1 y1 x2 y2
    set height [expr {$y2 - $y1 - 2 * $margin}]
    if {$edge eq "n"} {
        select cell $name
        move s [um $height]
        set y [expr {$y - $height}]
    }
    set nf [dict get $params nf]
    set width [expr {$x2 - $x1 - 2 * $margin}]
    set pitch [expr {($width - 2 * $strip_offset) / $nf}]
    set dev($name,ring) [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    set dev($name,strips) {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend dev($name,strips) [expr {$x + $strip_offset + $j * $pitch}]
    }
    set middle [expr {$y + $height / 2}]
    set half [expr {[dict get $params w] / 2.0}]
    set dev($name,diff) [list [expr {$middle - $half}] [expr {$middle + $half}]]
    set dev($name,edge) $edge
    set dev($name,nf) $nf
}

proc fingers {name} {
    global dev
    set strips $dev($name,strips)
    lmap a [lrange $strips 0 end-1] b [lrange $strips 1 end] {expr {($a + $b) / 2}}
}

# a gate pad that stands alone, widened to the metal1 minimum area
proc lone_pad {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.115}] [expr {$x + 0.19}] [expr {$y + 0.115}]
}

# gate pads joined row by row, and by a spine on the west ring side
proc gate {name} {
    global dev pad_offset
    lassign $dev($name,ring) rx1 ry1 rx2 ry2
    set centres [fingers $name]
    set low [expr {$ry1 + $pad_offset}]
    set high [expr {$ry2 - $pad_offset}]
    if {$dev($name,nf) == 1} {
        foreach y [list $low $high] {
            lone_pad [lindex $centres 0] $y
        }
        return
    }
    rect m1 [expr {$rx1 - 0.115}] [expr {$low - 0.115}] \
        [expr {[lindex $centres end-1] + 0.145}] [expr {$low + 0.115}]
    rect m1 [expr {$rx1 - 0.115}] [expr {$high - 0.115}] \
        [expr {[lindex $centres end] + 0.145}] [expr {$high + 0.115}]
    rect m1 [expr {$rx1 - 0.115}] [expr {$low - 0.115}] [expr {$rx1 + 0.115}] [expr {$high + 0.115}]
}

# even strips to bar a on the rail side, odd strips to bar b on the channel side
proc combs {name {height 0.5}} {
    global dev
    lassign $dev($name,diff) low high
    if {$high - $low < 0.8} {
        # narrow devices get a pad per strip at mid height instead of bars
        set middle [expr {($low + $high) / 2}]
        foreach bar {a b} x [lrange $dev($name,strips) 0 1] {
            rect m1 [expr {$x - 0.13}] [expr {$middle - 0.19}] [expr {$x + 0.13}] [expr {$middle + 0.19}]
            via v1 [expr {$x - 0.13}] [expr {$middle - 0.13}] [expr {$x + 0.13}] [expr {$middle + 0.13}]
            set dev($name,$bar) [list [expr {$x - 0.16}] [expr {$middle - 0.16}] [expr {$x + 0.16}] [expr {$middle + 0.16}]]
            rect m2 {*}$dev($name,$bar)
        }
        return
    }
    set height [expr {min($height, ($high - $low - 0.14) / 2)}]
    set lower [list $low [expr {$low + $height}]]
    set upper [list [expr {$high - $height}] $high]
    if {$dev($name,edge) eq "s"} {
        set bars [list a $lower b $upper]
    } else {
        set bars [list a $upper b $lower]
    }
    set strips $dev($name,strips)
    set j 0
    foreach x $strips {
        lassign [dict get $bars [expr {$j % 2 ? "b" : "a"}]] y1 y2
        rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        via v1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
        incr j
    }
    foreach {bar range} $bars {
        lassign $range y1 y2
        set dev($name,$bar) [list [expr {[lindex $strips 0] - 0.16}] $y1 [expr {[lindex $strips end] + 0.16}] $y2]
        rect m2 {*}$dev($name,$bar)
    }
}

proc on_grid {value} {
    expr {round($value * 200) / 200.0}
}

proc pin {cell port layer x1 y1 x2 y2} {
    global pin
    rect $layer $x1 $y1 $x2 $y2
    label $port center $layer
    port make
    set pin($cell.$port) [list {*}[lmap value [list $x1 $y1 $x2 $y2] {on_grid $value}] $layer]
}

proc save_cell {cell} {
    set folder [file join [file dirname [file dirname [file normalize [info script]]]] build layout]
    file mkdir $folder
    foreach child [cellname list children $cell] {cellname filepath $child $folder}
    save [file join $folder $cell]
    writeall force
}
