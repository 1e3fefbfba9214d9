source [file join [file dirname [info script]] common.tcl]

# An nfet below a pfet on one gate strip, which gets its contact in the channel
# on the left. Either device may be left out. A shorter pfet takes the strip at its
# own length above the contact.
proc column {x nname ntype nw nl pname ptype pw pl} {
    global nfet_top pfet_bottom input_y
    set l [expr {$nname ne "" ? $nl : $pl}]
    if {$nname ne ""} { mos $nname $ntype $x $nw $nl }
    if {$pname ne ""} { mos $pname $ptype $x $pw $pl }
    set bottom [expr {$nname ne "" ? $nfet_top : $input_y}]
    set top [expr {$pname ne "" ? $pfet_bottom : $input_y}]
    if {$nname ne "" && $pname ne "" && $pl < $nl} {
        set step [expr {$input_y + 0.165}]
        rect poly [expr {$x - $nl / 2.0}] $bottom [expr {$x + $nl / 2.0}] $step
        rect poly [expr {$x - $pl / 2.0}] $step [expr {$x + $pl / 2.0}] $top
    } else {
        rect poly [expr {$x - $l / 2.0}] $bottom [expr {$x + $l / 2.0}] $top
    }
    polycontact [expr {$x - $l / 2.0 - 0.145}] $input_y
}

proc tap_input {name net} {
    global input_y track
    wire m1 0.23 [left $name] $input_y [left $name] $track($net)
    via via1 [left $name] $track($net)
}

proc tap_output {name net} {
    global track
    via via1 [right $name] $track($net)
}

# FLOORPLAN
# The logic band runs along the bottom edge on VSS. The boost capacitor sits above
# it, the thick-oxide devices sit at the right, and GATE and BOTTOM leave by the
# bottom edge next to the right-hand corner.
set width 25.9
set height 29.0
set vss_top 0.6
set nfet_top 2.8
set input_y 3.15
set pfet_bottom 6.9
set vdd_bottom 9.2
array set track {clkon 3.75 clkon_d1 4.25 clkon_b 4.75 clkon_late 5.25 gate 5.75 pass_gate 6.25}

# Any error stops the run with a non-zero exit and no GDS.
if {[catch {

# Start from an empty cell, not from the copy left by the last run
file delete bootstrap.mag
load bootstrap

# LOGIC COLUMNS
column 8.6 XMINV_N nfet_01v8 1 0.15 XMINV_P pfet_01v8 2 0.15 ;# CLKON inverter for the pull-down
column 9.8 XMDELAY1_N nfet_01v8 0.42 0.5 XMDELAY1_P pfet_01v8 0.42 0.25 ;# long nfet channel for slow edges
column 11.3 XMDELAY2_N nfet_01v8 0.42 0.5 XMDELAY2_P pfet_01v8 0.84 0.5
column 12.6 XMGROUNDON_N nfet_01v8 0.42 0.15 XMGROUNDON_P pfet_01v8 0.84 0.15 ;# drives one gate only
column 13.95 XMGROUND nfet_01v8 2 0.25 "" "" 0 0
column 15.25 XMPASS_START nfet_01v8 1 0.15 XMPASS_OFF pfet_01v8_hvt 0.42 0.15 ;# start wins over the hvt pull-up
column 16.3 XMPASS_TRACK nfet_01v8 0.42 0.15 "" "" 0 0 ;# only holds the pass gate
column 17.35 XMOFF1 nfet_01v8 2 0.15 "" "" 0 0 ;# two halves of the 4 um pull-down
column 18.4 XMOFF2 nfet_01v8 2 0.15 "" "" 0 0

# RAILS AND TAPS
rect m1 0 0 $width $vss_top
rect psubdiff 0.3 0.15 19.0 0.45
rect psubdiffcont 0.45 0.215 18.85 0.385
rect li 0.37 0.215 18.93 0.385
rect viali 0.45 0.215 18.85 0.385
rect m1 0 $vdd_bottom $width 9.8
rect nwell 7.9 6.5 16.0 10.0
rect nsubdiff 8.2 9.35 15.7 9.65
rect nsubdiffcont 8.35 9.415 15.55 9.585
rect li 8.27 9.415 15.63 9.585
rect viali 8.35 9.415 15.55 9.585
rect m1 0 [expr {$height - 0.6}] $width $height

foreach name {XMINV_N XMDELAY1_N XMDELAY2_N XMGROUNDON_N XMGROUND XMOFF2} { to_rail $name left }
to_rail XMOFF1 right
foreach name {XMINV_P XMDELAY1_P XMDELAY2_P XMGROUNDON_P XMPASS_OFF} { to_rail $name left }

# OUTPUTS AND CHAIN
foreach {nname pname} {XMINV_N XMINV_P XMDELAY1_N XMDELAY1_P XMDELAY2_N XMDELAY2_P
                       XMGROUNDON_N XMGROUNDON_P XMPASS_START XMPASS_OFF} {
    wire m1 0.23 [right $nname] [middle $nname] [right $nname] [middle $pname]
    wire m1 0.23 [right $nname] [middle $pname] [right $pname] [middle $pname]
}
foreach {from to} {XMDELAY1_N XMDELAY2_N XMDELAY2_N XMGROUNDON_N XMGROUNDON_N XMGROUND} {
    wire m1 0.23 [right $from] $input_y [left $to] $input_y
}

# CHANNEL TRACKS
wire m2 0.14 0.07 $track(clkon) [left XMPASS_START] $track(clkon)
foreach name {XMINV_N XMDELAY1_N XMPASS_START} { tap_input $name clkon }

wire m2 0.14 [right XMINV_N] $track(clkon_b) [left XMOFF2] $track(clkon_b)
tap_output XMINV_N clkon_b
foreach name {XMOFF1 XMOFF2} { tap_input $name clkon_b }

wire m2 0.14 7.6 $track(clkon_d1) [right XMDELAY1_N] $track(clkon_d1)
tap_output XMDELAY1_N clkon_d1
wire m2 0.14 7.6 $track(clkon_late) [right XMDELAY2_N] $track(clkon_late)
tap_output XMDELAY2_N clkon_late

wire m2 0.14 [right XMPASS_START] $track(pass_gate) 20.45 $track(pass_gate)
tap_output XMPASS_START pass_gate
wire m2 0.14 [left XMPASS_TRACK] $track(gate) 25.25 $track(gate)
tap_input XMPASS_TRACK gate

# BOTTOM
wire m1 0.23 [right XMGROUND] 2.59 [left XMPASS_START] 2.59
wire m1 0.23 [right XMPASS_START] 2.59 [left XMPASS_TRACK] 2.59
stack [left XMPASS_START] 2.59 {via1 via2}
stack [right XMPASS_TRACK] 2.59 {via1 via2}
wire m3 0.4 [left XMPASS_START] 2.59 19.25 2.59
rect m3 19.0 0.18 19.5 10.9
stack 19.25 0.35 {via2}
pin BOTTOM m2 19.0 0 19.5 0.55

# DELAY CAPACITORS
# Both sit left of the logic, mirrored so that their top plates reach out to the
# right. The vias land 1.34 um clear of the capacitor layer, the closest that other
# metal3 may come, and one bottom plate covers both capacitors for the same reason.
# The widths come from cells/bootstrap.spice, and each top-plate strap starts on its
# plate's right-hand edge.
foreach {cap width y strap} {XCDELAY1 3.4 2.5 {4.08 4.42} XCDELAY2 3.4 7.34 {5.08 5.8}} {
    place $cap [generate cap_mim_m3_1 w $width l 4] 3.23 $y h
    rect m4 [expr {3.5 + $width / 2.0}] [lindex $strap 0] 7.77 [lindex $strap 1]
}
rect m3 0.3 0.3 6.16 9.54
foreach x {1.5 3.0 4.5} { stack $x 0.25 {via1 via2} }
foreach net {clkon_d1 clkon_late} { stack 7.6 $track($net) {via2 via3} }

# PASS GATE CAPACITOR
set pass_cap [generate cap_mim_m3_1 w 2 l 2]
place XCPASS $pass_cap 18.07 8.2
rect m4 14.43 7.83 16.7 8.17
stack 14.6 8.0 {via2 via3}
wire m2 0.14 14.6 8.0 [right XMPASS_OFF] 8.0
wire m2 0.14 [right XMPASS_OFF] 8.0 [right XMPASS_OFF] [middle XMPASS_OFF]
via via1 [right XMPASS_OFF] [middle XMPASS_OFF]

# CASCODE
# Four 2 um fingers with GATE on the two inner drains, which keeps its junction small.
set cascode_x 22.8
set cascode_y 2.6
place XMCASCODE [generate nfet_g5v0d10v5 w 2 l 0.5 nf 4 guard 1] $cascode_x $cascode_y
set strip {}
foreach k {-2 -1 0 1 2} { lappend strip [expr {$cascode_x + 0.79 * $k}] }
rect m1 20.5 0 25.1 0.95
rect viali [expr {$cascode_x - 1.8}] [expr {$cascode_y - 2.05}] [expr {$cascode_x + 1.8}] [expr {$cascode_y - 1.88}]
wire m1 0.23 [expr {$cascode_x - 1.41}] [expr {$cascode_y + 1.275}] [expr {$cascode_x + 1.41}] [expr {$cascode_y + 1.275}]
wire m1 0.23 $cascode_x [expr {$cascode_y + 1.275}] $cascode_x $vdd_bottom
wire m2 0.3 [left XMOFF1] 2.0 [lindex $strip 4] 2.0
foreach x [list [left XMOFF1] [right XMOFF2] [lindex $strip 0] [lindex $strip 2] [lindex $strip 4]] {
    via via1 $x 2.0
}
wire m2 0.3 [lindex $strip 1] 3.2 25.25 3.2
foreach x [list [lindex $strip 1] [lindex $strip 3]] { via via1 $x 3.2 }
wire m2 0.6 25.25 0.3 25.25 3.2
pin GATE m2 24.95 0 25.55 0.5

# GATE STRAP
rect m3 24.85 2.95 25.65 15.0
foreach y [list 3.2 $track(gate) 14.75] { via via2 25.25 $y }

# RECHARGE AND GATE PASS
# Both thick pfets sit in one n-well on the boosted plate, their guard rings sharing
# an edge. Two fingers each keep both rings the same width. GATE leaves the pass
# device's middle drain below the outer contacts, which sit high to make room.
set thick_x 22.8
set pass_y 12.675
set charge_y 16.07
set gate_y 12.42
place XMPASS [generate pfet_g5v0d10v5 w 0.75 l 0.5 nf 2 guard 1] $thick_x $pass_y
place XMCHARGE [generate pfet_g5v0d10v5 w 2 l 0.5 nf 2 guard 1] $thick_x $charge_y

via via1 $thick_x $gate_y
wire m2 0.3 $thick_x $gate_y 25.25 $gate_y
via via2 25.25 $gate_y
foreach x [list [expr {$thick_x - 0.79}] [expr {$thick_x + 0.79}]] { stack $x 12.9 {via1 via2} }
stack $thick_x 15.67 {via1 via2}
via mcon $thick_x [expr {$pass_y + 1.385}]
stack $thick_x [expr {$pass_y + 1.385}] {via1 via2}
rect m3 [expr {$thick_x - 0.95}] 12.5 [expr {$thick_x + 0.95}] 15.87

set pass_gate_y [expr {$pass_y - 0.695}]
wire m1 0.23 [expr {$thick_x - 0.625}] $pass_gate_y [expr {$thick_x + 0.625}] $pass_gate_y
via via1 [expr {$thick_x - 0.5}] $pass_gate_y h
wire m2 0.14 20.45 $track(pass_gate) 20.45 $pass_gate_y
wire m2 0.14 20.45 $pass_gate_y [expr {$thick_x - 0.5}] $pass_gate_y

wire m1 0.23 [expr {$thick_x - 0.625}] [expr {$charge_y - 1.32}] [expr {$thick_x + 0.625}] [expr {$charge_y - 1.32}]
via via1 [expr {$thick_x + 0.5}] [expr {$charge_y - 1.32}]
wire m2 0.3 [expr {$thick_x + 0.5}] [expr {$charge_y - 1.32}] 25.25 [expr {$charge_y - 1.32}]

foreach x [list [expr {$thick_x - 0.79}] [expr {$thick_x + 0.79}]] { via via1 $x 16.6 }
wire m2 0.14 [expr {$thick_x - 0.79}] 16.6 [expr {$thick_x + 0.79}] 16.6
wire m2 0.3 [expr {$thick_x + 0.79}] 16.6 [expr {$thick_x + 0.79}] [expr {$height - 0.3}]
via via1 [expr {$thick_x + 0.79}] [expr {$height - 0.3}]

# BOOST CAPACITOR
# Mirrored, so the top plate reaches the thick pfets on its right and the
# bottom-plate via row faces the left edge.
place XCBOOT [generate cap_mim_m3_1 w 17.2 l 17.2] 9.83 19.5 h
rect m4 18.8 13.0 23.0 15.3
via via3 $thick_x 14.2

# VDDA STRAP
wire m2 0.5 0.35 9.5 0.35 [expr {$height - 0.3}]
via via1 0.35 9.5
via via1 0.35 [expr {$height - 0.3}]

# PINS
pin CLKON m2 0 3.6 0.5 3.9
pin VSS m1 0 0 $width $vss_top
pin VDDA m1 0 [expr {$height - 0.6}] $width $height

# CHECK AND WRITE
select top cell
expand
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
if {$errors != 0} { error "$errors errors in Magic's full DRC" }
writeall force bootstrap {*}[cellname list children bootstrap]
gds write bootstrap.gds

} message]} {
    puts stderr "bootstrap: $message"
    exit 1
}
quit -noprompt
