source [file join [file dirname [info script]] common.tcl]

# An nfet below a pfet on one gate strip. Signals flow from right to left, so the
# strip gets its contact in the channel on the right and the output is on the left.
# A shorter pfet takes the strip at its own length above the contact.
proc column {x nname pname nw pw nl {pl ""}} {
    global nfet_top pfet_bottom input_y
    if {$pl eq ""} { set pl $nl }
    mos $nname nfet_01v8 $x $nw $nl
    mos $pname pfet_01v8 $x $pw $pl
    set step [expr {$input_y + 0.165}]
    rect poly [expr {$x - $nl / 2.0}] $nfet_top [expr {$x + $nl / 2.0}] $step
    rect poly [expr {$x - $pl / 2.0}] $step [expr {$x + $pl / 2.0}] $pfet_bottom
    polycontact [right $nname] $input_y
}

# Joins a strip to the facing strip of the device on its left
proc bridge {from to} {
    wire m1 0.23 [left $from] [middle $from] [right $to] [middle $from]
}

proc track {net} {
    global input_y track_level
    return [expr {$input_y + 0.6 + 0.5 * $track_level($net)}]
}

proc run {net x1 x2} {
    wire m2 0.14 $x1 [track $net] $x2 [track $net]
}

proc tap_input {name net} {
    global input_y
    wire m1 0.23 [right $name] $input_y [right $name] [track $net]
    via via1 [right $name] [track $net]
}

proc tap_output {name net} {
    via via1 [left $name] [track $net]
}

# FLOORPLAN
# The delay capacitors fill two rows along the bottom edge on one VSS plate. The
# logic band sits above them with VDDA on the top edge. Inputs enter on the right and
# outputs leave on the left, except RELEASED, which goes to the controller beside the
# inputs. dummy_on leaves by the top edge.
set width 35.9
set height 22.4
set vss_top 13.8
set nfet_top 14.85
set input_y 15.2
set pfet_bottom 19.45
set vdd_bottom 21.8
set origin 31.85
array set track_level {
    TRACK 0 track_on 0 HOLD 1 drive_b 1 JOIN 2 join_on_b 2
    dummy_d4 3 join_b 3 join_late 3 join_on 3 RELEASED 3 dummy_d6 4 drive 4 dummy_d1 4
    nodeb_ground 5 dummy_on 6 track_b 6
}

# Any error stops the run with a non-zero exit and no GDS.
if {[catch {

# Start from an empty cell, not from the copy left by the last run
file delete frontend_phase.mag
load frontend_phase

# INVERTER COLUMNS
# The delay stages have 0.5 um channels for slow edges, the stages driving the
# switches and the dummy bootstrap are twice the minimum width. A delay stage
# driven by a phase input has a 0.42/0.25 pfet.
foreach {offset stage nwidth pwidth nlength plength} {
    2.3    RELEASED1    0.42 0.84 0.15 0.15
    1.25   RELEASED2    0.42 0.84 0.15 0.15
    0      HOLD1        0.42 0.42 0.5  0.25
    -1.4   HOLD2        0.42 0.84 0.5  0.5
    -2.65  HOLD3        0.42 0.84 0.15 0.15
    -3.7   DUMMYON      0.84 1.68 0.15 0.15
    -4.95  DUMMYDELAY1  0.42 0.42 0.5  0.25
    -6.35  DUMMYDELAY2  0.42 0.84 0.5  0.5
    -7.75  DUMMYDELAY3  0.42 0.84 0.5  0.5
    -9.15  DUMMYDELAY4  0.42 0.84 0.5  0.5
    -10.55 DUMMYDELAY5  0.42 0.84 0.5  0.5
    -11.95 DUMMYDELAY6  0.42 0.84 0.5  0.5
    -15.3  JOINB        0.42 0.84 0.15 0.15
    -19.5  DRIVEINV     0.42 0.84 0.15 0.15
    -20.75 JOINDELAY1   0.42 0.42 0.5  0.25
    -22.15 JOINDELAY2   0.42 0.84 0.5  0.5
    -23.4  JOINDELAY3   0.42 0.84 0.15 0.15
    -27.6  JOININV      0.42 0.84 0.15 0.15
    -28.85 TRACK1       0.42 0.42 0.5  0.25
    -30.1  TRACK2       0.84 1.68 0.15 0.15
} {
    set nname XM${stage}_N
    set pname XM${stage}_P
    column [expr {$origin + $offset}] $nname $pname $nwidth $pwidth $nlength $plength
    to_rail $nname right
    to_rail $pname right
    wire m1 0.23 [left $nname] [middle $nname] [left $nname] [middle $pname]
    wire m1 0.23 [left $nname] [middle $pname] [left $pname] [middle $pname]
}

# NAND COLUMNS
# Each column pairs the series nfet and the parallel pfet of one input. The stacks run
# from VSS on the right to the output on the left in the schematic's order, with
# 0.84 um nfets for the series stack.
foreach {offset nname pname pwidth} {
    -13.2  XMNODEB_GROUNDON_NB XMNODEB_GROUNDON_PB 0.84
    -14.25 XMNODEB_GROUNDON_NA XMNODEB_GROUNDON_PA 0.84
    -16.35 XMDRIVEB_NC XMDRIVEB_PA 0.42
    -17.4  XMDRIVEB_NB XMDRIVEB_PC 0.42
    -18.45 XMDRIVEB_NA XMDRIVEB_PB 0.42
    -24.45 XMJOINONB_NC XMJOINONB_PA 0.42
    -25.5  XMJOINONB_NB XMJOINONB_PB 0.42
    -26.55 XMJOINONB_NA XMJOINONB_PC 0.42
} {
    column [expr {$origin + $offset}] $nname $pname 0.84 $pwidth 0.15
}

foreach {from to} {XMNODEB_GROUNDON_NB XMNODEB_GROUNDON_NA XMDRIVEB_NC XMDRIVEB_NB XMDRIVEB_NB XMDRIVEB_NA
                   XMJOINONB_NC XMJOINONB_NB XMJOINONB_NB XMJOINONB_NA XMDRIVEB_PA XMDRIVEB_PC
                   XMJOINONB_PA XMJOINONB_PB} {
    bridge $from $to
}
foreach name {XMNODEB_GROUNDON_NB XMDRIVEB_NC XMJOINONB_NC XMNODEB_GROUNDON_PB XMNODEB_GROUNDON_PA
              XMDRIVEB_PA XMDRIVEB_PB XMJOINONB_PA XMJOINONB_PC} {
    to_rail $name right
}
foreach name {XMDRIVEB_PC XMJOINONB_PB} { to_rail $name left }

foreach {from to} {XMNODEB_GROUNDON_NA XMNODEB_GROUNDON_PA XMDRIVEB_NA XMDRIVEB_PB XMJOINONB_NA XMJOINONB_PC} {
    wire m1 0.23 [left $from] [middle $from] [left $from] [middle $to]
}
foreach {from x to} [list XMNODEB_GROUNDON_PB [left XMNODEB_GROUNDON_PB] XMNODEB_GROUNDON_PA \
                          XMDRIVEB_PC [right XMDRIVEB_PC] XMDRIVEB_PB \
                          XMJOINONB_PB [right XMJOINONB_PB] XMJOINONB_PC] {
    via via1 $x [middle $from]
    via via1 [left $to] [middle $from]
    wire m2 0.14 $x [middle $from] [left $to] [middle $from]
}

# RAILS AND TAPS
rect m1 0 0 $width 0.6
rect m1 0 13.2 $width $vss_top
rect psubdiff 0.3 13.35 [expr {$width - 0.3}] 13.65
rect psubdiffcont 0.45 13.415 [expr {$width - 0.45}] 13.585
rect li 0.37 13.415 [expr {$width - 0.37}] 13.585
rect viali 0.45 13.415 [expr {$width - 0.45}] 13.585
rect m1 0 $vdd_bottom $width $height
rect nwell 0.65 [expr {$pfet_bottom - 0.5}] [expr {$origin + 3.0}] $height
rect nsubdiff 0.95 21.9 [expr {$origin + 2.7}] 22.2
rect nsubdiffcont 1.1 21.965 [expr {$origin + 2.55}] 22.135
rect li 1.02 21.965 [expr {$origin + 2.63}] 22.135
rect viali 1.1 21.965 [expr {$origin + 2.55}] 22.135

# CHAIN
foreach {from to} {
    XMHOLD1_N XMHOLD2_N XMHOLD2_N XMHOLD3_N XMHOLD3_N XMDUMMYON_N XMDUMMYON_N XMDUMMYDELAY1_N
    XMDUMMYDELAY1_N XMDUMMYDELAY2_N XMDUMMYDELAY2_N XMDUMMYDELAY3_N XMDUMMYDELAY3_N XMDUMMYDELAY4_N
    XMDUMMYDELAY4_N XMDUMMYDELAY5_N XMDUMMYDELAY5_N XMDUMMYDELAY6_N
    XMDRIVEB_NA XMDRIVEINV_N XMJOINDELAY1_N XMJOINDELAY2_N XMJOINDELAY2_N XMJOINDELAY3_N
    XMJOINONB_NA XMJOININV_N XMTRACK1_N XMTRACK2_N XMRELEASED1_N XMRELEASED2_N
} {
    wire m1 0.23 [left $from] $input_y [right $to] $input_y
}

# CHANNEL TRACKS
set east [expr {$width - 0.07}]
run TRACK [right XMTRACK1_N] $east
tap_input XMTRACK1_N TRACK
run HOLD [right XMDRIVEB_NC] $east
foreach name {XMHOLD1_N XMDRIVEB_NC} { tap_input $name HOLD }
run JOIN [right XMJOINONB_NC] $east
foreach name {XMJOINB_N XMJOINONB_NC} { tap_input $name JOIN }

foreach {net from to} {
    dummy_on XMDUMMYON_N {XMNODEB_GROUNDON_NB XMJOINONB_NA}
    dummy_d1 XMDUMMYDELAY1_N XMRELEASED1_N
    dummy_d4 XMDUMMYDELAY4_N XMNODEB_GROUNDON_NA
    dummy_d6 XMDUMMYDELAY6_N XMDRIVEB_NA
    join_b XMJOINB_N {XMDRIVEB_NB XMJOINDELAY1_N}
    join_late XMJOINDELAY3_N XMJOINONB_NB
} {
    run $net [right [lindex $to end]] [left $from]
    tap_output $from $net
    foreach name $to { tap_input $name $net }
}

foreach {net name} {nodeb_ground XMNODEB_GROUNDON_NA drive_b XMDRIVEB_NA drive XMDRIVEINV_N
                    join_on_b XMJOINONB_NA join_on XMJOININV_N track_b XMTRACK1_N track_on XMTRACK2_N} {
    run $net 0.07 [left $name]
    tap_output $name $net
}
run RELEASED [left XMRELEASED2_N] $east
tap_output XMRELEASED2_N RELEASED

# DELAY CAPACITORS
# Rotated so that the bottom-plate via rows of the two rows lie between them. Each
# top plate reaches its driver through a via column 1.34 um clear of every capacitor,
# the closest that other metal3 may come, above the upper row or below the lower one.
# The widths come from cells/frontend.spice, where each one makes up 35 fF with the
# wiring of its node. A narrower capacitor keeps its via row in place and gives up
# width on its top-plate side, because the via rows of the two rows interleave.
set upper_y 9.27
set lower_y 4.88
foreach {cap stage cap_width centre row} {
    XCHOLD1 HOLD1 3.4 1.54 upper                 XCHOLD2 HOLD2 3.2 0.14 lower
    XCDUMMYDELAY1 DUMMYDELAY1 3.05 -3.30 upper   XCDUMMYDELAY2 DUMMYDELAY2 3.15 -4.70 lower
    XCDUMMYDELAY3 DUMMYDELAY3 3.35 -8.14 upper   XCDUMMYDELAY4 DUMMYDELAY4 2.9 -9.54 lower
    XCDUMMYDELAY5 DUMMYDELAY5 3.35 -12.98 upper  XCDUMMYDELAY6 DUMMYDELAY6 3.0 -14.38 lower
    XCJOINDELAY1 JOINDELAY1 3.4 -21.15 upper     XCJOINDELAY2 JOINDELAY2 3.2 -22.55 lower
    XCTRACK1 TRACK1 3.05 -29.25 upper
} {
    set x [expr {$origin + $centre}]
    set driver [left XM${stage}_N]
    set tab [expr {max($x - 1.5, min($x + 1.5, $driver))}]
    set delay_cap [generate cap_mim_m3_1 w $cap_width l 4]
    set shift [expr {2.0 - $cap_width / 2.0}]
    if {$row eq "upper"} {
        place $cap $delay_cap $x [expr {$upper_y - $shift}] 90
        set plate [expr {$upper_y - 1.6 + $cap_width}]
        set y 13.6
    } else {
        place $cap $delay_cap $x [expr {$lower_y + $shift}] 270
        set plate [expr {$lower_y + 1.6 - $cap_width}]
        set y 0.55
    }
    wire m4 0.5 $tab $plate $tab $y
    wire m4 0.5 $tab $y $driver $y
    stack $driver $y {via2 via3}
    wire m2 0.14 $driver $y $driver [middle XM${stage}_N]
    via via1 $driver [middle XM${stage}_N]
}

# One plate over all bottom plates, tied to both VSS rails at its ends and middle
rect m3 [expr {$origin - 31.45}] 1.95 [expr {$origin + 3.74}] 12.2
foreach x [list [expr {$origin - 31.0}] [expr {$origin - 17.0}] [expr {$origin + 3.3}]] {
    rect m3 [expr {$x - 0.3}] 0.1 [expr {$x + 0.3}] 13.7
    stack $x 0.3 {via1 via2}
    stack $x 13.5 {via1 via2}
}

# PINS
set exit [left XMDUMMYON_N]
wire m2 0.3 $exit [track dummy_on] $exit [expr {$height - 0.15}]
pin dummy_on m2 [expr {$exit - 0.15}] [expr {$height - 0.4}] [expr {$exit + 0.15}] $height
foreach net {TRACK HOLD JOIN RELEASED} {
    pin $net m2 [expr {$width - 0.5}] [expr {[track $net] - 0.15}] $width [expr {[track $net] + 0.15}]
}
foreach net {track_on track_b nodeb_ground drive drive_b join_on join_on_b} {
    pin $net m2 0 [expr {[track $net] - 0.15}] 0.5 [expr {[track $net] + 0.15}]
}
pin VSS m1 0 0 $width 0.6
pin VDDA m1 0 $vdd_bottom $width $height

# CHECK AND WRITE
select top cell
expand
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
if {$errors != 0} { error "$errors errors in Magic's full DRC" }
writeall force frontend_phase {*}[cellname list children frontend_phase]
gds write frontend_phase.gds

} message]} {
    puts stderr "frontend_phase: $message"
    exit 1
}
quit -noprompt
