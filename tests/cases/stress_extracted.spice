* frontend, extracted by Magic
.subckt frontend VIN TOP TRACK SAMPLE HOLD JOIN RELEASED VDDA VSS
X0 VSS xbootmain_clkon_b xbootmain_cascode VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 gate_main VDDA xbootmain_cascode VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 TOP gate_main VIN VSS sky130_fd_pr__nfet_01v8 ad=0.3465 pd=2.43 as=0.651 ps=4.82 w=2.1 l=0.15
X3 xbootmain_top bottom_main sky130_fd_pr__cap_mim_m3_1 l=17.2 w=17.2
X4 xbootmain_clkon_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 TOP VSS 2.71681e-14
C1 xbootmain_cascode VSS 1.0018e-16
.ends
