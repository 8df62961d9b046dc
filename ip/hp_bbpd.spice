* ---------------------------------------------------------------------------
* hp_bbpd.spice  charge-balance detector with a start-up offset trim
* ---------------------------------------------------------------------------

.subckt hp_bbpd VDD VSS INJ RST CKPD CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INP INN OUT

* ===========================================================================
* Integrating sampler
* ===========================================================================

* Each input charges its hold capacitor through a switch gated by INJ, so the
* held difference is the integral of INP - INN over the pulse, weighted as the
* injection switch weights it. Its sign is the sign of the correction that the
* pulse makes, so the decision flips at the injection null whatever the pulse
* width, band or corner. On a plain ramp the zero lies about 7 ps after the
* pulse centre at tt, because the hold charges faster late in the pulse, and
* on the injected ring it lies within 4 ps of the null.
XMSP  hp   INJ  INP  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel, slow hold
XMSN  hn   INJ  INN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel, slow hold
XCHP  hp   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; 50 fF
XCHN  hn   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; 50 fF

* RST equalizes the two holds while CKR is low. Tied low, the holds keep a
* running average instead, which leaves no charge on the inputs once settled.
XMEQ  hp   RST  hn   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; settles in about 50 ps

* With CAL high the holds are shorted while the samplers keep running, and
* the short opens as CKPD rises, so the StrongARM decides on equal floating
* holds at the ring's common mode, as at the zero in operation. A short held
* through the strobe also soaked up the pair's kickback, and the code it
* found left 3 sigma of 44 ps at tt (detector failure notes).
XMGP1 cg1  CKPD VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; NOR(CKPD, CALB)
XMGP2 calg calb cg1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; NOR(CKPD, CALB)
XMGN1 calg CKPD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; opens the short ahead of the tail
XMGN2 calg calb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; NOR(CKPD, CALB)
XMEC  hp   calg hn   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; about 0.8 kohm, outweighs both samplers

* ===========================================================================
* StrongARM, PMOS input
* ===========================================================================

* The holds sit near the ring's mid level (0.5 to 0.7 V), where an NMOS pair
* would barely conduct at ss_cold.
XMCP  ckb  CKPD VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; local clock inverter
XMCN  ckb  CKPD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; local clock inverter

* The input pair sits in two wells of its own, which the trim below biases.
XMT   tail ckb  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16  ; on while CKPD is high
XMIP  sp   hp   tail wp  sky130_fd_pr__pfet_01v8 w=8    l=0.3  nf=4 ad=1.16   as=1.74   pd=9.16 ps=13.74  ; 6.2 mV offset sigma, trim range 3.5 sigma
XMIN  sn   hn   tail wn  sky130_fd_pr__pfet_01v8 w=8    l=0.3  nf=4 ad=1.16   as=1.74   pd=9.16 ps=13.74  ; 6.2 mV offset sigma, trim range 3.5 sigma
XMXP  dp   dn   sp   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; regenerative pair
XMXN  dn   dp   sn   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; regenerative pair
XMLP  dp   dn   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; restores the low side
XMLN  dn   dp   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; restores the low side
XMRP  dp   ckb  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; reset low
XMRN  dn   ckb  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; reset low

* ===========================================================================
* Offset trim
* ===========================================================================

* The trim moves the threshold of XMIN through its well, so one code is a
* fixed step in volts at the input, about 0.7 mV at every corner. A trim on
* the StrongARM's internal capacitance or current scales with the input
* pair's overdrive instead, and at ss_cold its range fell to a third of the
* tt range. Raising TRIM raises wn, which weakens XMIN as if INN rose.

* R-2R ladder from CALB and TRIM0 to TRIM5, with the output pulled to VDD by
* XRB. The well moves 3.3 mV a code, between 0.21 V and 2 mV below VDD, so
* the source junction is forward biased by at most about 0.2 V.
XRT   r0   VSS  VSS sky130_fd_pr__res_xhigh_po_0p35 l=68                                                   ; 2R termination, 500 kohm
XRL0  calb r0   VSS sky130_fd_pr__res_xhigh_po_0p35 l=68                                                   ; 2R, half a code
XRL1  TRIM0 r1  VSS sky130_fd_pr__res_xhigh_po_0p35 l=68                                                   ; 2R
XRL2  TRIM1 r2  VSS sky130_fd_pr__res_xhigh_po_0p35 l=68                                                   ; 2R
XRL3  TRIM2 r3  VSS sky130_fd_pr__res_xhigh_po_0p35 l=68                                                   ; 2R
XRL4  TRIM3 r4  VSS sky130_fd_pr__res_xhigh_po_0p35 l=68                                                   ; 2R
XRL5  TRIM4 r5  VSS sky130_fd_pr__res_xhigh_po_0p35 l=68                                                   ; 2R
XRL6  TRIM5 wn  VSS sky130_fd_pr__res_xhigh_po_0p35 l=68                                                   ; 2R
XRS1  r0   r1   VSS sky130_fd_pr__res_xhigh_po_0p35 l=34                                                   ; R, 250 kohm
XRS2  r1   r2   VSS sky130_fd_pr__res_xhigh_po_0p35 l=34                                                   ; R
XRS3  r2   r3   VSS sky130_fd_pr__res_xhigh_po_0p35 l=34                                                   ; R
XRS4  r3   r4   VSS sky130_fd_pr__res_xhigh_po_0p35 l=34                                                   ; R
XRS5  r4   r5   VSS sky130_fd_pr__res_xhigh_po_0p35 l=34                                                   ; R
XRS6  r5   wn   VSS sky130_fd_pr__res_xhigh_po_0p35 l=34                                                   ; R
XRB   VDD  wn   VSS sky130_fd_pr__res_xhigh_po_0p35 l=4.5                                                  ; 33 kohm, 0.118 of the ladder's swing

* XMIP's well sits where XMIN's sits at code 32, so code 32 is about no trim.
XRWT  VDD  wp   VSS sky130_fd_pr__res_xhigh_po_0p35 l=7.85                                                 ; 58 kohm
XRWB  wp   VSS  VSS sky130_fd_pr__res_xhigh_po_0p35 l=127.3                                                ; 939 kohm, wp 104 mV below VDD

* The search keeps the largest code at which OUT still reads high, which
* leaves the zero up to one code on the low side. CALB holds the ladder's
* least leg high outside calibration, so operation runs half a code above
* the code found and the residual lies within half a code of zero.
XMKP  calb CAL  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; drives 1 Mohm and the NOR
XMKN  calb CAL  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; drives 1 Mohm and the NOR

* The strobe lifts each well by about 230 mV through the source junctions.
* Each well gets a gate capacitor so that the two bounces stay small and
* alike whatever the ladder's impedance; without them code 32 sat 2.1 mV off.
XMWN  VSS  wn   VSS  VSS sky130_fd_pr__nfet_01v8 w=3    l=2    nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58  ; about 50 fF
XMWP  VSS  wp   VSS  VSS sky130_fd_pr__nfet_01v8 w=3    l=2    nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58  ; about 50 fF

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
cw_wn    wn   VSS 1f    ; 10 um, ladder to well
cw_wp    wp   VSS 1f    ; 10 um, divider to well
cw_calg  calg VSS 0.5f  ; 5 um

.ends hp_bbpd
