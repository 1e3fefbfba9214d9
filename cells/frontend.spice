.subckt frontend VIN TOP TRACK SAMPLE HOLD JOIN RELEASED VDDA VSS

* MAIN SWITCH
* Four 2.1 um fingers, the smallest width that keeps Ron within 150 ohm at 1.6 V in ss, -40 C, 1.62 V.
* Diffusions are shared as S D S D S, so each finger carries half a drain and 3/4 of a source region.
XMMAIN1 VIN gate_main TOP VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.305 as=0.457 pd=2.39 ps=3.585
XMMAIN2 VIN gate_main TOP VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.305 as=0.457 pd=2.39 ps=3.585
XMMAIN3 VIN gate_main TOP VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.305 as=0.457 pd=2.39 ps=3.585
XMMAIN4 VIN gate_main TOP VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.305 as=0.457 pd=2.39 ps=3.585
XMINPUT VIN gate_main bottom_main VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charges only the boost plate
XBOOTMAIN bottom_main gate_main SAMPLE VDDA VSS bootstrap

* DUMMY
* Two fingers of the main's size, all three diffusions on TOP.
XMDUMMY1 TOP gate_dummy TOP VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.457 as=0.457 pd=3.585 ps=3.585
XMDUMMY2 TOP gate_dummy TOP VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.457 as=0.457 pd=3.585 ps=3.585
XBOOTDUMMY node_b gate_dummy dummy_on VDDA VSS bootstrap

* AUXILIARY TRACK AND HOLD
* 3 um halves settle the hold cap well inside the track window at ss, -40 C (a time constant of
* about 8 ns near 0.9 V, the weakest point), so the input draws almost no aux current by the time
* the main switch opens
XMAUX_N VIN track_on aux VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMAUX_P VIN track_b aux VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 815 fF, well over ten times the dummy gate network in series with its boost capacitor. The
* drawn node B (about 12 fF of plate and wiring) draws its charge from here when DRIVE closes,
* and at 400 fF the droop cost about 1 mV of offset at ff.
XCAUX aux VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* NODE B SWITCHES
* Smallest lvt halves that settle node B well inside the DRIVE window, to keep junctions off TOP
XMDRIVE_N node_b drive aux VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDRIVE_P node_b drive_b aux VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJOIN_N node_b join_on TOP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJOIN_P node_b join_on_b TOP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRACK PHASE
* The aux T/H opens one slow stage after the main switch, so its charge kick on VIN comes after
* the sample is taken. The aux value only sets the dummy overdrive, and 0.3 to 2 ns later costs
* nothing there.
XMTRACK1_N track_b TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTRACK1_P track_b TRACK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same W/L, a quarter of the channel charge
XCTRACK1 track_b VSS sky130_fd_pr__cap_mim_m3_1 w=3.05 l=4 ; 35 fF with the node's 7.7 fF of wiring
XMTRACK2_N track_on track_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTRACK2_P track_on track_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* DUMMY PHASE
* Each slow stage is a long-channel inverter on 35 fF, MIM and drawn wiring together, which
* keeps the next gate from kicking the node past the rails. HOLD rises on the same edge that
* opens the main switch, so the dummy waits two slow stages. The same delay keeps the dummy on
* until JOIN has opened at the end of the frame.
* A stage driven by a fast phase edge has a 0.42/0.25 um pfet. The channel charge of a 0.84/0.5 um
* one, released into the high output as the input rose, lifted it about 60 mV over VDDA at ff.
XMHOLD1_N hold_d1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHOLD1_P hold_d1 HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same W/L, a quarter of the channel charge
XCHOLD1 hold_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=4 ; 35 fF with the node's 5.1 fF of wiring
XMHOLD2_N hold_d2 hold_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHOLD2_P hold_d2 hold_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCHOLD2 hold_d2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=4 ; 35 fF with the node's 6.8 fF of wiring
XMHOLD3_N hold_late_b hold_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHOLD3_P hold_late_b hold_d2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDUMMYON_N dummy_on hold_late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDUMMYON_P dummy_on hold_late_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* NODE B GROUND
* Node B stays grounded for four slow stages after the dummy turns on, so the dummy gate draws
* its charge from ground and not from the aux hold node. It is grounded again as soon as the
* dummy turns off (JOIN is open by then), which keeps it from being pulled below ground.
XMDUMMYDELAY1_N dummy_d1 dummy_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDUMMYDELAY1_P dummy_d1 dummy_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same W/L, a quarter of the channel charge
XCDUMMYDELAY1 dummy_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.05 l=4 ; 35 fF with the node's 7.7 fF of wiring
XMDUMMYDELAY2_N dummy_d2 dummy_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDUMMYDELAY2_P dummy_d2 dummy_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCDUMMYDELAY2 dummy_d2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.15 l=4 ; 35 fF with the node's 7.2 fF of wiring
XMDUMMYDELAY3_N dummy_d3 dummy_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDUMMYDELAY3_P dummy_d3 dummy_d2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCDUMMYDELAY3 dummy_d3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.35 l=4 ; 35 fF with the node's 5.3 fF of wiring
XMDUMMYDELAY4_N dummy_d4 dummy_d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDUMMYDELAY4_P dummy_d4 dummy_d3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCDUMMYDELAY4 dummy_d4 VSS sky130_fd_pr__cap_mim_m3_1 w=2.9 l=4 ; 35 fF with the node's 9.2 fF of wiring
XMNODEB_GROUNDON_NA nodeb_ground dummy_d4 nodeb_ground_n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNODEB_GROUNDON_NB nodeb_ground_n1 dummy_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNODEB_GROUNDON_PA nodeb_ground dummy_d4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNODEB_GROUNDON_PB nodeb_ground dummy_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Long channel for low leakage off the floating node, and minimum width, because its channel
* charge lands on node B at release (1 um left node B at -0.11 V at ff).
XMNODEB_GROUND node_b nodeb_ground VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RELEASED
* Rises one slow stage after the dummy's turn-off, when its gate is down, and tells the
* controller that TOP may move. Minimum inverters, so dummy_d1 keeps its 35 fF timing.
XMRELEASED1_N released_b dummy_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRELEASED1_P released_b dummy_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRELEASED2_N RELEASED released_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one controller input and its wire
XMRELEASED2_P RELEASED released_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DRIVE PHASE
* Two more slow stages, so node B is released before it reaches the aux hold node. The NAND
* stacks carry their first-falling input at the bottom, so no inner node floats low when a gate
* above it falls. The drive_b stack is the exception. HOLD sits at its bottom, because in the
* middle its channel rose with the inner nodes at f1 and lifted HOLD, which only an and2_0
* holds, about 50 mV over VDDA.
XMDUMMYDELAY5_N dummy_d5 dummy_d4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDUMMYDELAY5_P dummy_d5 dummy_d4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCDUMMYDELAY5 dummy_d5 VSS sky130_fd_pr__cap_mim_m3_1 w=3.35 l=4 ; 35 fF with the node's 5.3 fF of wiring
XMDUMMYDELAY6_N dummy_d6 dummy_d5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDUMMYDELAY6_P dummy_d6 dummy_d5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCDUMMYDELAY6 dummy_d6 VSS sky130_fd_pr__cap_mim_m3_1 w=3.0 l=4 ; 35 fF with the node's 8.5 fF of wiring
XMJOINB_N join_b JOIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJOINB_P join_b JOIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDRIVEB_NA drive_b dummy_d6 drive_n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDRIVEB_NB drive_n1 join_b drive_n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDRIVEB_NC drive_n2 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDRIVEB_PA drive_b HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDRIVEB_PB drive_b dummy_d6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDRIVEB_PC drive_b join_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDRIVEINV_N drive drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDRIVEINV_P drive drive_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* JOIN PHASE
* JOIN closes two slow stages after DRIVE has opened, and opens at once at the end.
XMJOINDELAY1_N join_d1 join_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJOINDELAY1_P join_d1 join_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same W/L, a quarter of the channel charge
XCJOINDELAY1 join_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=4 ; 35 fF with the node's 5.2 fF of wiring
XMJOINDELAY2_N join_d2 join_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJOINDELAY2_P join_d2 join_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCJOINDELAY2 join_d2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=4 ; 35 fF with the node's 6.9 fF of wiring
XMJOINDELAY3_N join_late join_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJOINDELAY3_P join_late join_d2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMJOINONB_NA join_on_b dummy_on join_n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMJOINONB_NB join_n1 join_late join_n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMJOINONB_NC join_n2 JOIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMJOINONB_PA join_on_b JOIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJOINONB_PB join_on_b join_late VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJOINONB_PC join_on_b dummy_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJOININV_N join_on join_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMJOININV_P join_on join_on_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends frontend
