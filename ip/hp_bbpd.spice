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
* width, band or corner.
XMSP  hp   INJ  INP  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel, slow hold
XMSN  hn   INJ  INN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel, slow hold
XCHP  hp   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; 50 fF
XCHN  hn   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; 50 fF

* RST equalizes the two holds while CKR is low. Tied low, the holds keep a
* running average instead.
XMEQ  hp   RST  hn   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; settles in about 50 ps

* ===========================================================================
* Phase clocks
* ===========================================================================

* A detector whose RST toggles (EARLY) keeps its holds on the preamplifier
* and zeroes while RST is high, when the holds are equal, so no switch acts
* between the zeroing and the decision. A detector with RST tied low (POL)
* zeroes while CKPD is low with the input plates shorted, and meets its
* holds after CKPD rises.

* RST sense, charged on every RST pulse and drained in about 60 ns

XMR1P rb    RST   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; RST inverter
XMR1N rb    RST   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; RST inverter
XMXC  xr    rb    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; charges the sense node
XMXL  xr    VDD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 2 uA, 0.5 V lost over a period
XCX   xr    VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; 50 fF
XMS1P xs    xr    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; mode, low with RST in use
XMS1N xs    xr    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; mode, low with RST in use
XMS2P x     xs    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; mode, high with RST in use
XMS2N x     xs    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; mode, high with RST in use

* CKPD delay line
XMK1P ckb   CKPD  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; clock inverter
XMK1N ckb   CKPD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; clock inverter
XMK2P ck2   ckb   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; delay
XMK2N ck2   ckb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; delay
XMK3P ckb3  ck2   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; delay
XMK3N ckb3  ck2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; delay
XMK4P ck4   ckb3  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; delay
XMK4N ck4   ckb3  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; delay
XMK5P ckb5  ck4   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; delay
XMK5N ckb5  ck4   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; delay

* zc = nor(CKPD, cc) and cc = nor(ckb5, zs), the zeroing and the hold
* connection with RST tied low, never high together
XMZP1 za    CKPD  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMZP2 zc    cc    za   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMZN1 zc    CKPD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; fast end of zeroing
XMZN2 zc    cc    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds zeroing off
XMZIP zcb   zc    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; complement
XMZIN zcb   zc    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; complement
XMCP1 ca    ckb5  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMCP2 cc    zs    ca   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMCN1 cc    ckb5  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; ends the connection with CKPD
XMCN2 cc    zs    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; waits for the zeroing to end

* zero = x and RST or xs and zc, as nand(or(xs, rb), or(x, zcb)), so it
* ends two gates after RST falls
XMOP1 oa    xs    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMOP2 zero  rb    oa   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMOP3 ob    x     VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMOP4 zero  zcb   ob   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMON1 on1   xs    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; parallel pair
XMON2 on1   rb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; parallel pair
XMON3 zero  x     on1  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; parallel pair
XMON4 zero  zcb   on1  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; parallel pair

* zs, the short across the first stage's inputs, opens two gates after zero
XMY1P z2b   zero  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; delay
XMY1N z2b   zero  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; delay
XMY2P zs    z2b   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; delay
XMY2N zs    z2b   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; delay

* con = x or cc, leq = xs and zc
XMQP1 qa    x     VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMQP2 conb  cc    qa   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMQN1 conb  x     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; parallel pair
XMQN2 conb  cc    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; parallel pair
XMQIP con   conb  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; drives the input switches
XMQIN con   conb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; drives the input switches
XMEP1 ea    x     VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMEP2 leq   zcb   ea   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; series pair
XMEN1 leq   x     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; parallel pair
XMEN2 leq   zcb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; parallel pair

* fireb, ck4 through four slow stages and a driver, lets the preamplifier
* settle before the StrongARM fires
XMF1P f1    ck4   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slow on purpose
XMF1N f1    ck4   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slow on purpose
XMF2P f2    f1    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slow on purpose
XMF2N f2    f1    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slow on purpose
XMF3P f3    f2    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slow on purpose
XMF3N f3    f2    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slow on purpose
XMF4P f4    f3    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slow on purpose
XMF4N f4    f3    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slow on purpose
XMF5P fireb f4    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; drives the tail
XMF5N fireb f4    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; drives the tail

* ===========================================================================
* Input switches
* ===========================================================================

* With RST in use the outer plates stay on the holds. With RST tied low they
* are shorted together while zeroing and meet the holds only afterwards, so
* the preamplifier sees the whole running average.
XMIEQ lp   leq  ln   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; shorts the outer plates
XMICP lp   con  hp   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; least channel charge
XMICN ln   con  hn   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; least channel charge
XCIP  lp   gp   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1                                              ; 100 fF, swamps switch charge
XCIN  ln   gn   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1                                              ; 100 fF, swamps switch charge

* ===========================================================================
* Preamplifier, two zeroed stages
* ===========================================================================

* Each stage is a PMOS pair on diode loads with a cross-coupled pair beside
* them at 0.8 of their width, so the differential gain is about 7 and the
* common-mode gain below 1. The pair's sources share one always-on device.
* While zeroing, the first stage's inputs sit on a replica's bias and are
* shorted together, and the second stage, shorted input to output, stores
* the first stage's amplified offset on its input capacitors. The bias
* switches open before the short, which evens out their charge, so only the
* short's own charge, split evenly, and the second stage's offset divided by
* the first stage's gain are left.
XMTR  tr    VSS   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; replica of one side
XMPR  vb    vb    tr   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; replica of one side
XMDR  vb    vb    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.34 l=0.3  nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26  ; diode and cross pair together

XMT1  t1   VSS  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16  ; shared source, always on
XMP1P ap   gp   t1   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; pair, offset stored
XMP1N an   gn   t1   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; pair, offset stored
XMD1P ap   ap   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; diode load
XMD1N an   an   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; diode load
XMX1P ap   an   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.3  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; 0.6 of the diode
XMX1N an   ap   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.3  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58  ; 0.6 of the diode
XMZ1P gp   zero vb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; bias switch
XMZ1N gn   zero vb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; bias switch
XMZS  gp   zs   gn   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; input short, opens last

XC2P  ap   g2p  sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1                                              ; 18 fF
XC2N  an   g2n  sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1                                              ; 18 fF
XMT2  t2   VSS  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16  ; shared source, always on
XMP2P op   g2p  t2   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; pair, offset stored
XMP2N on   g2n  t2   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; pair, offset stored
XMD2P op   op   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; diode load
XMD2N on   on   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; diode load
XMX2P op   on   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.3  nf=1 ad=0.1914 as=0.1914 pd=1.94 ps=1.94  ; 0.8 of the diode
XMX2N on   op   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.3  nf=1 ad=0.1914 as=0.1914 pd=1.94 ps=1.94  ; 0.8 of the diode
XMZ2P g2p  zero op   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; zeroing switch
XMZ2N g2n  zero on   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; zeroing switch

* ===========================================================================
* StrongARM, PMOS input
* ===========================================================================

* op rises above on when INP holds above INN
XMT   tail fireb VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16  ; on while fire is high
XMIP  sp   op   tail VDD sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; offset divided by the preamplifier
XMIN  sn   on   tail VDD sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; offset divided by the preamplifier
XMXP  dp   dn   sp   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; regenerative pair
XMXN  dn   dp   sn   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  ; regenerative pair
XMLP  dp   dn   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; restores the low side
XMLN  dn   dp   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; restores the low side
XMRP  dp   fireb VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; reset low
XMRN  dn   fireb VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; reset low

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
cw_lp    lp   VSS 0.4f  ; 4 um
cw_ln    ln   VSS 0.4f  ; 4 um
cw_gp    gp   VSS 0.3f  ; 3 um
cw_gn    gn   VSS 0.3f  ; 3 um
cw_ap    ap   VSS 0.6f  ; 6 um
cw_an    an   VSS 0.6f  ; 6 um
cw_g2p   g2p  VSS 0.3f  ; 3 um
cw_g2n   g2n  VSS 0.3f  ; 3 um
cw_op    op   VSS 0.5f  ; 5 um
cw_on    on   VSS 0.5f  ; 5 um
cw_ckb   ckb  VSS 0.5f  ; 5 um
cw_zero  zero VSS 1f    ; 10 um
cw_leq   leq  VSS 0.5f  ; 5 um
cw_xr    xr   VSS 0.5f  ; 5 um
cw_zs    zs   VSS 0.5f  ; 5 um
cw_vb    vb   VSS 0.6f  ; 6 um
cw_con   con  VSS 1f    ; 10 um
cw_fireb fireb VSS 0.8f ; 8 um
cw_dp    dp   VSS 0.6f  ; 6 um
cw_dn    dn   VSS 0.6f  ; 6 um
cw_q     q    VSS 0.5f  ; 5 um
cw_qb    qb   VSS 0.5f  ; 5 um
cw_out   OUT  VSS 1f    ; 10 um

.ends hp_bbpd
