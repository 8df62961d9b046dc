* ---------------------------------------------------------------------------
* hp_bbpd.spice  charge-balance detector on the injection pulse
* ---------------------------------------------------------------------------

.subckt hp_bbpd VDD VSS INJ RST CKPD INP INN OUT

* ===========================================================================
* Integrating sampler
* ===========================================================================

* Each input charges its hold capacitor through a switch gated by INJ, so the
* held difference is the integral of INP - INN over the pulse, weighted as the
* injection switch weights it. Its sign is the sign of the correction that the
* pulse makes, so the decision flips at the injection null whatever the pulse
* width, band or corner. On a plain ramp the zero lies about 9 ps after the
* pulse centre at tt, because the hold charges faster late in the pulse, and
* on the injected ring it lies within 4 ps of the null.
XMSP  hp   INJ  INP  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel, slow hold
XMSN  hn   INJ  INN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel, slow hold
XCHP  hp   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; 50 fF
XCHN  hn   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; 50 fF

* RST equalizes the two holds while CKR is low. Tied low, the holds keep a
* running average instead, which leaves no charge on the inputs once settled.
XMEQ  hp   RST  hn   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; settles in about 50 ps

* ===========================================================================
* StrongARM, PMOS input
* ===========================================================================

* The holds sit near the ring's mid level (0.5 to 0.7 V), where an NMOS pair
* would barely conduct at ss_cold.
XMCP  ckb  CKPD VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; local clock inverter
XMCN  ckb  CKPD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; local clock inverter

XMT   tail ckb  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16  ; on while CKPD is high
XMIP  sp   hp   tail VDD sky130_fd_pr__pfet_01v8 w=4    l=0.3  nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16  ; long pair for a low offset
XMIN  sn   hn   tail VDD sky130_fd_pr__pfet_01v8 w=4    l=0.3  nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16  ; long pair for a low offset
XMXP  dp   dn   sp   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; regenerative pair
XMXN  dn   dp   sn   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; regenerative pair
XMLP  dp   dn   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; restores the low side
XMLN  dn   dp   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; restores the low side
XMRP  dp   ckb  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; reset low
XMRN  dn   ckb  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; reset low

* ===========================================================================
* NOR latch
* ===========================================================================

* dn rises when INP holds above INN, and then OUT goes high
* q = nor(dp, qb)
XMAP1 qa   dp   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; series pair
XMAP2 q    qb   qa   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; series pair
XMAN1 q    dp   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; set edge
XMAN2 q    qb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; hold only

* qb = nor(dn, q)
XMBP1 qc   dn   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; series pair
XMBP2 qb   q    qc   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; series pair
XMBN1 qb   dn   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; set edge
XMBN2 qb   q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; hold only

* ===========================================================================
* Output buffer
* ===========================================================================

* OUT follows q through qb, and the dummy on q keeps the latch loads equal
XMOP  OUT  qb   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; one inverter and 10 fF
XMON  OUT  qb   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; one inverter and 10 fF
XMDP  qd   q    VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; matches the output inverter
XMDN  qd   q    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; matches the output inverter

* ===========================================================================
* Wire loads
* ===========================================================================

cw_hp    hp   VSS 0.4f  ; 4 um
cw_hn    hn   VSS 0.4f  ; 4 um
cw_ckb   ckb  VSS 0.5f  ; 5 um
cw_dp    dp   VSS 0.6f  ; 6 um
cw_dn    dn   VSS 0.6f  ; 6 um
cw_q     q    VSS 0.5f  ; 5 um
cw_qb    qb   VSS 0.5f  ; 5 um
cw_out   OUT  VSS 1f    ; 10 um

.ends hp_bbpd
