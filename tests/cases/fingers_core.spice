* two-stage core, as Magic writes it
.subckt core VR VSS a b
X0 a b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.1 w=1 l=0.15
X1 VSS b a VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.4 ps=3.2 w=1 l=0.15
X2 a b VR VR sky130_fd_pr__pfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=2 l=0.15
X3 a b VR VR sky130_fd_pr__pfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=1 l=0.15
X4 a xd sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 a b 1.5e-16
.ends core
