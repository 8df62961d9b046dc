* ---------------------------------------------------------------------------
* hp_bias.spice  beta-multiplier current reference with start-up
* ---------------------------------------------------------------------------

.subckt hp_bias VDD VSS PD IREF

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------

XMPDI   pdb   PD    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; logic inverter
XMNDI   pdb   PD    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   ; minimum
XMPPD   pg    pdb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; holds mirror gates high
XMNPD   n1    PD    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; holds core gates low

* ---------------------------------------------------------------------------
* core
* ---------------------------------------------------------------------------

XMN1    n1    n1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; unit, long for matching
XMN2    pg    n1    nr   VSS  sky130_fd_pr__nfet_01v8 w=8    l=1    nf=4 ad=1.16   as=1.74   pd=9.16  ps=13.74  ; K = 4
XR1     nr    VSS   VSS  sky130_fd_pr__res_high_po_0p69 l=11.8                                                   ; sets 20 uA at tt
XMP1    n1    pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=12   l=1    nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; low overdrive for headroom
XMP2    pg    pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=12   l=1    nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; 1:1 mirror

* ---------------------------------------------------------------------------
* start-up
* ---------------------------------------------------------------------------

XMS1    st    PD    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; weak pull-up, 1 to 2 uA
XMS2    st    n1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; matches MN1 threshold
XMS3    pg    st    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; small kick, less overshoot
XMS4    st    PD    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   ; minimum

* ---------------------------------------------------------------------------
* cascode bias
* ---------------------------------------------------------------------------

XMN3    pc    n1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; triode, 5 to 8 uA
XMP5    pc    pc    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; cascode gate near 0.2 V

* ---------------------------------------------------------------------------
* output
* ---------------------------------------------------------------------------

XMP3    oc    pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=12   l=1    nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; copy of MP2
XMP4    IREF  pc    oc   VDD  sky130_fd_pr__pfet_01v8 w=12   l=0.5  nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74  ; cascode, pin to 1.0 V at 1.71 V
cw_iref IREF  VSS   2f  ; 20 um

.ends hp_bias
