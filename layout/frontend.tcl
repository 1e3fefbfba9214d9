source [file join [file dirname [info script]] common.tcl]

# CELLS
proc device {name type x y args} {
    place $name [generate $type {*}$args] $x $y
}

# Substrate ring on local interconnect, so that metal1 can cross it anywhere
proc ring {x1 y1 x2 y2} {
    set w 0.29
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect li $a $b $c $d
    }
    rect psubdiffcont [expr {$x1 + 0.41}] [expr {$y1 + 0.06}] [expr {$x2 - 0.41}] [expr {$y1 + 0.23}]
    rect psubdiffcont [expr {$x1 + 0.41}] [expr {$y2 - 0.23}] [expr {$x2 - 0.41}] [expr {$y2 - 0.06}]
    rect psubdiffcont [expr {$x1 + 0.06}] [expr {$y1 + 0.41}] [expr {$x1 + 0.23}] [expr {$y2 - 0.41}]
    rect psubdiffcont [expr {$x2 - 0.23}] [expr {$y1 + 0.41}] [expr {$x2 - 0.06}] [expr {$y2 - 0.41}]
}

# Horizontal n-well tap around a row of contacts
proc ntap {x1 y1 x2 y2} {
    rect nsubdiff [expr {$x1 - 0.12}] [expr {$y1 - 0.06}] [expr {$x2 + 0.12}] [expr {$y2 + 0.06}]
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect nsubdiffcont $x1 $y1 $x2 $y2
}

foreach cell {bootstrap frontend_phase} {
    if {![file exists $cell.mag]} { error "$cell.mag is missing; build it first" }
}

# Start from an empty cell, not from the copy left by the last run
file delete frontend.mag
load frontend

# FLOORPLAN
# The strip's centre is the origin. The bootstraps stand side by side above it, each GATE
# right over its gate loop. TOP drops straight to the bottom edge, with node B's switches
# and the phase logic to its right and the aux hold capacitor to its left.
# Every device takes its size from cells/frontend.spice, which gives the reasons.
set boot_y 4.0
set phase_x 8.5
set phase_y -18.9
set bottom -18.9
set left -30.5
set right 45.5

place XBOOTMAIN bootstrap -27.235 $boot_y
place XBOOTDUMMY bootstrap 27.235 $boot_y h
place XPHASE frontend_phase $phase_x $phase_y

# SAMPLING SWITCHES
# One strip of six 2.1/0.15 fingers, regions VIN TOP TOP VIN TOP TOP VIN from the left.
# Fingers 1, 3, 4 and 6 are the main switch and 2 and 5 the dummy, so TOP sits on four
# inner regions only. The generator contacts odd fingers below and even fingers above.
device XMSTRIP nfet_01v8 0 0 w 2.1 l 0.15 nf 6 guard 0   ;# XMMAIN1-4, XMDUMMY1-2
device XMINPUT nfet_01v8 -3.4 1.1 w 1 l 0.15 nf 1 guard 0

# Unused generator gate contacts are padded out to the metal1 minimum area.
rect m1 -3.545 0.15 -3.255 0.44
ring -4.5 -2.3 2.8 2.9

# TOP, on metal2 from the strip to the bottom edge between the two gate loops
foreach x {-0.96 -0.48 0.48 0.96} { via via1 $x -0.575 }
rect m2 -1.14 -0.755 1.14 -0.395
rect m2 0.065 $bottom 0.415 -0.395

# VIN
foreach x {-1.44 0 1.44} { via via1 $x 0.575 }
via via1 -3.18 0.75 h
rect m2 $left 0.395 1.62 0.755

# main gate, looped round the left end up to GATE
rect m1 -2.10 -1.44 -0.095 -1.21
rect m1 -2.10 -1.44 -1.87 3.58
rect m1 0.095 1.21 1.345 1.99
rect m1 -3.545 1.76 1.345 1.99
via via1 -1.985 3.4
rect m2 -2.115 3.27 -1.855 [expr {$boot_y + 0.5}]

# dummy gate, looped round the right end
rect m1 0.575 -1.44 2.10 -1.21
rect m1 1.87 -1.44 2.10 3.58
via via1 -0.72 1.325 h
rect m2 -0.85 1.195 -0.59 2.445
via via1 -0.72 2.315 h
rect m1 -0.90 2.185 2.10 2.445
via via1 1.985 3.4
rect m2 1.855 3.27 2.115 [expr {$boot_y + 0.5}]

# main boost plate
via via1 -3.62 1.40
rect m2 -3.75 1.27 -3.49 3.53
rect m2 -8.115 3.27 -3.49 3.53
rect m2 -8.115 3.27 -7.855 [expr {$boot_y + 0.55}]

# NODE B SWITCHES
# DRIVE and JOIN of each type share node B as the middle region of one two-finger device,
# with TOP on the outer region next to the TOP line.
set ny -3.5
set py -5.7
device XMNODEB_N nfet_01v8_lvt 1.48 $ny w 1 l 0.15 nf 2 guard 0   ;# XMJOIN_N, XMDRIVE_N
device XMNODEB_P pfet_01v8_lvt 1.48 $py w 1 l 0.35 nf 2 guard 0   ;# XMJOIN_P, XMDRIVE_P
rect nwell 0.515 [expr {$py - 2.3}] 2.445 [expr {$py + 1.0}]
ntap 0.875 [expr {$py - 1.94}] 2.085 [expr {$py - 1.77}]

via via1 1.0 $ny
rect m2 0.065 [expr {$ny - 0.13}] 1.0 [expr {$ny + 0.13}]
via via1 0.84 $py
rect m2 0.065 [expr {$py - 0.13}] 0.84 [expr {$py + 0.13}]

via via1 1.48 [expr {$ny + 0.25}] h
via via1 1.48 [expr {$py + 0.25}] h
rect m2 1.35 [expr {$py + 0.07}] 1.61 [expr {$ny + 0.43}]

via via1 1.96 [expr {$ny - 0.25}] h
via via1 2.12 [expr {$py - 0.25}] h
rect m2 1.83 -9.2 2.25 [expr {$ny - 0.07}]

# gate rows: drive, join_on, drive_b, join_on_b from the top down
rect m1 1.575 [expr {$ny + 0.66}] 3.13 [expr {$ny + 0.89}]
rect m1 1.095 [expr {$ny - 0.89}] 3.68 [expr {$ny - 0.66}]
rect m1 1.645 [expr {$py + 0.705}] 4.78 [expr {$py + 0.935}]
rect m1 1.005 [expr {$py + 0.705}] 1.315 [expr {$py + 1.0}]   ;# unused contacts
rect m1 1.645 [expr {$py - 0.935}] 1.955 [expr {$py - 0.65}]
rect m1 1.005 [expr {$py - 1.35}] 1.315 [expr {$py - 0.705}]
rect m1 1.005 [expr {$py - 1.35}] 4.23 [expr {$py - 1.12}]

# NODE B GROUND
device XMNODEB_GROUND nfet_01v8 7.2 2.0 w 0.42 l 0.5 nf 1 guard 0
via via1 6.805 2.0
rect m2 6.675 1.87 6.935 3.58
via via1 6.805 3.45
rect m1 6.675 3.27 6.935 [expr {$boot_y + 0.3}]

# node B, on metal4 from the switches to the dummy bootstrap's BOTTOM
stack 1.48 -4.3 {via2 via3}
rect m4 1.23 -4.55 8.235 -4.05
rect m4 7.735 -4.55 8.235 1.25
stack 7.985 1.0 {via2 via3}
via via1 7.595 2.0
rect m2 7.415 1.87 8.115 2.13
rect m2 7.855 0.81 8.115 [expr {$boot_y + 0.55}]

# AUXILIARY TRACK AND HOLD
device XMAUX_P pfet_01v8_lvt 3.8 -11.5 w 3 l 0.35 nf 1 guard 0
device XMAUX_N nfet_01v8_lvt 5.6 -11.5 w 3 l 0.15 nf 1 guard 0
rect m1 3.645 -13.495 3.955 -13.205   ;# unused contacts
rect m1 5.455 -13.45 5.745 -13.16
rect nwell 3.155 -14.6 4.445 -9.5
ntap 3.55 -14.25 4.05 -14.08

# VIN on metal3 from the strip's right end
via via2 1.44 0.575
rect m3 1.27 0.405 3.07 0.745
rect m3 2.73 -12.17 3.07 0.745
rect m3 2.73 -12.17 5.55 -11.83
foreach x {3.48 5.38} { stack $x -12.0 {via1 via2} }

# aux, on metal4 from the switches' right stripes over to the capacitor
via via1 4.12 -10.6
via via1 5.82 -10.6
rect m2 3.99 -10.73 5.95 -10.47
stack 5.0 -10.6 {via2 via3}
rect m4 4.75 -10.85 5.25 -8.75
stack 2.04 -9.0 {via2 via3}

# HOLD CAPACITOR
# Mirrored, so its bottom-plate contact faces away from the aux line. The bottom plate
# runs on as a metal3 shield where the aux line crosses TOP. Its right-hand edge is held
# where the aux line and the shield meet it, and the capacitor takes the space to the left.
place XCAUX [generate cap_mim_m3_1 w 20 l 20] -15.0 -7.9 h
rect m3 -4.3 -9.6 1.0 -8.4
rect m4 -4.6 -9.25 5.25 -8.75

# PHASE OUTPUTS
# Each output leaves the phase cell on its own metal2 level and turns toward its gate at a
# column of its own. The columns are ordered so that no turn crosses another level.
proc level {net} {
    global phase_y
    set index [lsearch {track_on drive_b join_on_b join_on drive nodeb_ground track_b} $net]
    return [expr {$phase_y + 15.8 + 0.5 * $index}]
}
proc fanout {net column target} {
    global phase_x
    set y [level $net]
    rect m2 [expr {$column - 0.13}] [expr {$y - 0.15}] $phase_x [expr {$y + 0.15}]
    rect m2 [expr {$column - 0.13}] [expr {min($y, $target)}] [expr {$column + 0.13}] [expr {max($y, $target)}]
    via via1 $column $target h
}
fanout drive 3.0 [expr {$ny + 0.775}]
fanout join_on 3.55 [expr {$ny - 0.775}]
fanout join_on_b 4.1 [expr {$py - 1.235}]
fanout drive_b 4.65 [expr {$py + 0.82}]

fanout track_b 5.2 [level track_b]
rect m1 5.085 -9.795 5.315 [level track_b]
rect m1 3.645 -9.795 5.315 -9.565
fanout track_on 5.75 [level track_on]
rect m1 5.635 -9.84 5.865 [level track_on]
rect m1 5.455 -9.84 5.865 -9.61
fanout nodeb_ground 7.2 [level nodeb_ground]
rect m1 7.085 [level nodeb_ground] 7.315 1.63

# CLOCKS
# TRACK, HOLD, JOIN and RELEASED continue the phase logic's channel to the right-hand edge.
# SAMPLE enters above them and runs to the main bootstrap over the top of the cell, so that
# no clock passes near TOP. A VDDA shield on metal4 runs between it and the bootstraps,
# because unshielded the main bootstrap's clock reached its boost plate through 2.4 fF
# and cost 0.5 mV of offset. dummy_on climbs the right-hand side.
set track_y [level track_on]
set over [expr {$boot_y + 31.0}]
set west [expr {$left + 0.3}]
proc edge {net} {
    global track_y
    return [expr {$track_y + 0.5 * [lsearch {TRACK HOLD JOIN RELEASED SAMPLE} $net]}]
}
foreach net {TRACK HOLD JOIN RELEASED} {
    rect m2 [expr {$phase_x + 35.9}] [expr {[edge $net] - 0.15}] $right [expr {[edge $net] + 0.15}]
}

set sample_y [edge SAMPLE]
rect m2 44.86 [expr {$sample_y - 0.15}] $right [expr {$sample_y + 0.15}]
stack 45.0 $sample_y {via2 via3}
rect m4 44.75 $sample_y 45.25 [expr {$over + 0.25}]
rect m4 [expr {$west - 0.25}] [expr {$over - 0.25}] 45.25 [expr {$over + 0.25}]
rect m4 [expr {$west - 0.25}] [expr {$boot_y + 3.75}] [expr {$west + 0.25}] [expr {$over + 0.25}]
stack $west [expr {$boot_y + 3.75}] {via2 via3}
rect m2 [expr {$west - 0.14}] [expr {$boot_y + 3.6}] -27.235 [expr {$boot_y + 3.9}]

set exit [expr {$phase_x + 27.93}]
rect m2 [expr {$exit - 0.15}] [expr {$phase_y + 22.0}] [expr {$exit + 0.15}] [expr {$boot_y + 3.9}]
rect m2 27.235 [expr {$boot_y + 3.6}] [expr {$exit + 0.15}] [expr {$boot_y + 3.9}]

# SUPPLIES
# VSS: the bootstraps' bottom rails, the ring, the capacitor plate and the bottom rail
rect m1 -1.335 $boot_y 1.335 [expr {$boot_y + 0.6}]
via mcon -0.5 2.755
rect m1 -0.615 2.61 -0.385 $boot_y
via mcon -3.6 -2.155
rect m1 -3.715 -9.0 -3.485 -2.01
stack -3.6 -9.0 {via1 via2}
rect m3 -12.0 -18.6 -11.4 -14.0
stack -11.7 -18.6 {via1 via2}
rect m1 $left $bottom $phase_x [expr {$bottom + 0.6}]

# VDDA: the bootstraps' rails, the phase logic's top rail, and a rail along the bottom
# fed down the left-hand side for the two n-wells there
foreach y {9.2 28.4} {
    rect m1 -1.335 [expr {$boot_y + $y}] 1.335 [expr {$boot_y + $y + 0.6}]
}
rect m1 27.235 [expr {$boot_y + 9.2}] 28.5 [expr {$boot_y + 9.8}]
rect m1 28.0 [expr {$phase_y + 21.8}] 28.5 [expr {$boot_y + 9.8}]
rect m1 $left [expr {$boot_y + 9.2}] -27.235 [expr {$boot_y + 9.8}]
stack -29.0 [expr {$boot_y + 9.5}] {via1 via2 via3}
rect m4 -29.25 [expr {$boot_y + 3.0}] -28.75 [expr {$boot_y + 29.8}]
rect m4 -29.25 [expr {$boot_y + 29.3}] 28.0 [expr {$boot_y + 29.8}]
rect m3 -29.17 -15.0 -28.83 [expr {$boot_y + 9.5}]
stack -29.0 -15.0 {via1 via2}
rect m1 $left -15.3 6.5 -14.7
via mcon 1.5 [expr {$py - 1.855}]
rect m1 1.385 -14.7 1.615 [expr {$py - 1.7}]
via mcon 3.8 -14.165
rect m1 3.685 -14.7 3.915 -14.02

# PORTS
pin VIN m2 $left 0.395 [expr {$left + 0.5}] 0.755 1
pin TOP m2 0.065 $bottom 0.415 [expr {$bottom + 0.5}] 2
foreach {net index} {TRACK 3 SAMPLE 4 HOLD 5 JOIN 6 RELEASED 7} {
    set y [edge $net]
    pin $net m2 [expr {$right - 0.5}] [expr {$y - 0.15}] $right [expr {$y + 0.15}] $index
}
pin VDDA m1 -1.335 [expr {$boot_y + 28.4}] 1.335 [expr {$boot_y + 29.0}] 8
pin VSS m1 $left $bottom [expr {$left + 0.5}] [expr {$bottom + 0.6}] 9

# CHECK AND WRITE
select top cell
expand
drc style drc(full)
drc check
drc catchup
puts "frontend: [drc list count total] DRC errors"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }

writeall force frontend {*}$generated
gds write frontend.gds
quit -noprompt
