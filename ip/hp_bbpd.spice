* ---------------------------------------------------------------------------
* hp_bbpd.spice  StrongARM bang-bang detector with NAND latch
* ---------------------------------------------------------------------------

.subckt hp_bbpd VDD VSS CKPD INP INN OUT

* ===========================================================================
* Input buffers
* ===========================================================================

* The buffers delay the data by about the StrongARM aperture (50 ps at tt, and
* tracking over corners), so OUT flips where the CKPD midpoint meets the crossing.
XMPAP ip1  INP  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; fast turn-off of the pair
XMPAN ip1  INP  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; light load on the aux driver
XMPBP gp   ip1  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sets the zero at the CKPD midpoint
XMPBN gp   ip1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; sets the zero at the CKPD midpoint
XMNAP in1  INN  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; fast turn-off of the pair
XMNAN in1  INN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; light load on the aux driver
XMNBP gn   in1  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sets the zero at the CKPD midpoint
XMNBN gn   in1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; sets the zero at the CKPD midpoint

* ===========================================================================
* StrongARM
* ===========================================================================

* tail and precharge
XMT   tail CKPD VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; clock load fixed by the lane load
XMRP  dp   CKPD VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; clock load fixed by the lane load
XMRN  dn   CKPD VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; clock load fixed by the lane load

* input pair
XMIP  sp   gp   tail VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; gain for a short aperture
XMIN  sn   gn   tail VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; gain for a short aperture

* regenerative pair
XMXP  dp   dn   sp   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; fast regeneration
XMXN  dn   dp   sn   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; fast regeneration
XMLP  dp   dn   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; restores the high side
XMLN  dn   dp   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; restores the high side

* ===========================================================================
* NAND latch
* ===========================================================================

* q = nand(dp, qb)
XMAP1 q    dp   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; set edge
XMAP2 q    qb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; hold only
XMAN1 q    dp   qm   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMAN2 qm   qb   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair

* qb = nand(dn, q)
XMBP1 qb   dn   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; set edge
XMBP2 qb   q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; hold only
XMBN1 qb   dn   qbm  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMBN2 qbm  q    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair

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

cw_ckpd  CKPD VSS 1.5f  ; 15 um
cw_gp    gp   VSS 0.4f  ; 4 um
cw_gn    gn   VSS 0.4f  ; 4 um
cw_dp    dp   VSS 0.6f  ; 6 um
cw_dn    dn   VSS 0.6f  ; 6 um
cw_q     q    VSS 0.5f  ; 5 um
cw_qb    qb   VSS 0.5f  ; 5 um
cw_out   OUT  VSS 1f    ; 10 um

.ends hp_bbpd
