* ---------------------------------------------------------------------------
* hp_bias.spice  threshold-referenced current source with start-up
* ---------------------------------------------------------------------------

.subckt hp_bias VDD VSS PD IREF

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------

XMPDI   pdb   PD    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; logic inverter
XMNDI   pdb   PD    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   ; minimum
XMPPD   pg    pdb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; holds mirror gates high
XMNPD   ng    PD    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; holds the loop gate low

* ---------------------------------------------------------------------------
* core
* ---------------------------------------------------------------------------

* The current is MN1's VGS over an xhigh_po resistor in series with a
* high_po one. VGS and the xhigh_po section fall with temperature at nearly
* the same rate, and the high_po section, whose resistance rises, tilts the
* current so that it falls 8.6 % from -40 to 125 C at tt. The loaded bands
* rise 6.5 to 8.2 % over that span at a fixed current, and a steeper fall
* would push band 0 past its own drift limit. MN1's width also moves the
* slope, but no width tried gave both the slope and the current.

XMN1    ng    vr    VSS  VSS  sky130_fd_pr__nfet_01v8 w=6    l=2    nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58  ; moderate inversion, VGS near 0.8 V
XR1     vr    vh    VSS  sky130_fd_pr__res_xhigh_po_0p69 l=6                                                     ; 18.9 kOhm, falls with temperature
XR2     vh    VSS   VSS  sky130_fd_pr__res_high_po_0p69  l=29                                                    ; 14.2 kOhm, rises, sets the slope
XMN2    pg    ng    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; low gain, ng near 1.05 V

* MN1's drain is the loop's only high-impedance node. The 1.8 pF there keeps
* the start-up overshoot near 15 %; with 50 fF the loop oscillated.

XCC     ng    VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1                                              ; dominant pole
XMP1    ng    pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=12   l=1    nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; feeds MN1
XMP2    pg    pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=12   l=1    nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; diode
XMPR    vr    pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=12   l=1    nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; feeds the resistor

* ---------------------------------------------------------------------------
* start-up
* ---------------------------------------------------------------------------

* The kick alone took 236 ns to charge the 1.8 pF loop node at ss_cold, too
* slow for the ring's start from rest. MS5 lifts ng to about st minus a VT
* while the kick lasts, which cuts the start to under 90 ns.

XMS1    st    PD    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; weak pull-up, 1 to 2 uA
XMS2    st    vr    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; ends the kick once vr rises
XMS3    pg    st    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; long, weak kick
XMS5    VDD   st    ng   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; precharges ng near its working level
XMS4    st    PD    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   ; minimum

* ---------------------------------------------------------------------------
* cascode bias
* ---------------------------------------------------------------------------

XMN3    pc    vr    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; triode, about 5 uA
XMP5    pc    pc    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; cascode gate near 0.15 V

* ---------------------------------------------------------------------------
* output
* ---------------------------------------------------------------------------

XMP3    oc    pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=12   l=1    nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; copy of MP2
XMP4    IREF  pc    oc   VDD  sky130_fd_pr__pfet_01v8 w=12   l=0.5  nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; cascode, pin to 1.0 V at 1.71 V
cw_iref IREF  VSS   2f  ; 20 um

.ends hp_bias
