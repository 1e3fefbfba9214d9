proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Straight wire between two centre points, with square ends
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# VIAS
# A via1 pad is long along y on metal1 and along x on metal2 for "v", and the reverse for "h".
proc via {level x y {along v}} {
    switch $level {
        mcon { centred viali $x $y 0.17 0.17; centred m1 $x $y 0.23 0.29 }
        via1 {
            centred via1 $x $y 0.26 0.26
            if {$along eq "v"} {
                centred m1 $x $y 0.26 0.36; centred m2 $x $y 0.36 0.26
            } else {
                centred m1 $x $y 0.36 0.26; centred m2 $x $y 0.26 0.36
            }
        }
        via2 { centred via2 $x $y 0.28 0.28; centred m2 $x $y 0.28 0.38; centred m3 $x $y 0.34 0.34 }
        via3 { centred via3 $x $y 0.32 0.32; centred m3 $x $y 0.32 0.42; centred m4 $x $y 0.38 0.38 }
    }
}

# A metal3 landing pad keeps a via2-via3 stack above the metal3 minimum area.
proc stack {x y levels} {
    foreach level $levels { via $level $x $y }
    if {[lsearch $levels via2] >= 0 && [lsearch $levels via3] >= 0} { centred m3 $x $y 0.5 0.5 }
}

proc polycontact {x y} {
    centred poly $x $y 0.33 0.33
    centred polycont $x $y 0.17 0.17
    centred li $x $y 0.33 0.17
    via mcon $x $y
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make {*}$index
}

# DEVICES
# Every generated cell is listed, so that a script can write them beside its own.
set generated {}

proc generate {type args} {
    global generated
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    if {[lsearch -exact $generated $cell] < 0} { lappend generated $cell }
    return $cell
}

proc place {name cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# LOGIC ROWS
# One finger with no gate contact, its diffusion edge on the row line. The strips
# are remembered as left, right and the device's centre height.
proc mos {name type x w l} {
    global nfet_top pfet_bottom device
    set cell [generate $type w $w l $l nf 1 guard 0 topc 0 botc 0]
    if {[string index $type 0] eq "n"} {
        set y [expr {$nfet_top - $w / 2.0}]
    } else {
        set y [expr {$pfet_bottom + $w / 2.0}]
    }
    place $name $cell $x $y
    set offset [expr {$l / 2.0 + 0.145}]
    set device($name) [list [expr {$x - $offset}] [expr {$x + $offset}] $y]
}

proc left {name} { global device; return [lindex $device($name) 0] }
proc right {name} { global device; return [lindex $device($name) 1] }
proc middle {name} { global device; return [lindex $device($name) 2] }

proc to_rail {name side} {
    global nfet_top vss_top vdd_bottom
    set x [expr {$side eq "left" ? [left $name] : [right $name]}]
    if {[middle $name] < $nfet_top} {
        wire m1 0.23 $x $vss_top $x [middle $name]
    } else {
        wire m1 0.23 $x [middle $name] $x $vdd_bottom
    }
}
