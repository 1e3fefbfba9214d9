.subckt bootstrap BOTTOM GATE CLKON VDDA VSS

* CLOCK
XMINV_N clkon_b CLKON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINV_P clkon_b CLKON VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOTTOM PLATE GROUND
* Both edges come two slow stages after CLKON. At turn-on the plate supplies the first gate
* charge from ground, since a floating plate would be dragged below ground before the input
* switch conducts. At turn-off the plate is grounded only after the input switch has opened,
* or the sampled node would lose charge through it at the sampling edge.
XMDELAY1_N clkon_d1 CLKON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDELAY1_P clkon_d1 CLKON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same W/L, a quarter of the channel charge kicked into clkon_d1
XCDELAY1 clkon_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=4 ; 35 fF with the node's 5.2 fF of wiring
XMDELAY2_N clkon_late clkon_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDELAY2_P clkon_late clkon_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCDELAY2 clkon_late VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=4 ; 35 fF with the node's 5.0 fF of wiring
XMGROUNDON_N ground_on clkon_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGROUNDON_P ground_on clkon_late VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 0.25 um halves both the drop of the first gate charge across it and the charge it leaves on the
* plate at release, which sent the main plate and node B about 0.1 V below ground at 0.5 um.
XMGROUND BOTTOM ground_on VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST CAPACITOR
* 600 fF against about 60 fF of gate network and top-plate load, so the main gate sits about
* 0.9 VDD above its input, enough for 150 ohm at 1.6 V in ss, -40 C, 1.62 V
XCBOOT top BOTTOM sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* RECHARGE
* Thick oxide because top sits at VDD plus the input while the gate is already low. It is wider
* than the gate pass so that it holds top near VDDA at turn-off, and the bottom plate stays above ground.
XMCHARGE top GATE VDDA top sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* GATE PASS
* Thick oxide for the same reason. At 1.5 um the gate charge current through the bottom-plate
* ground switch is half that of 3 um, and at turn-off less of the top plate's charge follows the
* falling gate, which had pulled the pass gate 0.16 V below ground at ss, -40 C, 1.98 V.
XMPASS GATE pass_gate top top sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMPASS_OFF pass_gate CLKON VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; high threshold, it leaks into the floating dummy network
XMPASS_START pass_gate CLKON BOTTOM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wins over the pull-up at turn-on
XMPASS_TRACK pass_gate GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 9 fF to the bottom plate absorbs what is left of the CLKON edge, so the pass gate stays within the rails
XCPASS pass_gate BOTTOM sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* GATE PULL-DOWN
* The cascode drain sees the boosted gate and its source sits near VDD minus a threshold, so it
* is a thick-oxide device. Both widths hold the gate fall time constant under 0.1 ns at ss, -40 C.
XMCASCODE GATE VDDA cascode VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XMOFF cascode clkon_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bootstrap
