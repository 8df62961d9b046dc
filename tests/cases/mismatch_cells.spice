.subckt other A B
XO1 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends other

.subckt hp_bbpd VDD VSS IN OUT
XMSP  hp   IN   VDD  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1  ; sampler
XMIP  OUT  hp   VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.3  nf=2  ; pair
XCHP  hp   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
cw_hp hp   VSS  0.4f
.ends hp_bbpd
