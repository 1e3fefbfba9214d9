* The cells of bench sequence
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt bootstrap BOTTOM GATE CLKON VDDA VSS
XMINV_N clkon_b CLKON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCBOOT top BOTTOM sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XMCASCODE GATE VDDA cascode VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMOFF cascode clkon_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16
+ pd=8.58 ps=8.58
.ends bootstrap
.subckt frontend VIN TOP TRACK SAMPLE HOLD JOIN RELEASED VDDA VSS
XMMAIN1 VIN gate_main TOP VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ; one of four fingers
XBOOTMAIN bottom_main gate_main SAMPLE VDDA VSS bootstrap
XMJOIN_P node_b join_on_b TOP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XCAUX aux VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMRELEASED2_N RELEASED released_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends frontend
.subckt cdac TOP DACP8 VREFH VREFL VDDA VSS
XMNP8 BP8 DACP8 VREFL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
XMPP8 BP8 DACP8 VREFH VDDA sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
XCP8_0 TOP BP8 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
.ends cdac
.subckt comparator TOP VTRIP TRACK JOIN VDDA VSS
XJN TOP JOIN INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XRNN VTRIP RST INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XP1 PREN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=18 l=0.6
XSA DECA PREP LATCHTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.4
XRB1 BIASTOP BIASA VSS sky130_fd_pr__res_high_po w=0.35 l=140
CWINP INP VSS 3f
.ends comparator
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
