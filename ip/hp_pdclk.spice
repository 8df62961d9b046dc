* ---------------------------------------------------------------------------
* hp_pdclk.spice  detector clock at the injection pulse centre
* ---------------------------------------------------------------------------

.subckt hp_pdclk VDD VSS CKR CKPD

* ---------------------------------------------------------------------------
* phase buffer replica
* ---------------------------------------------------------------------------
* The detectors see the ring through the buffers' aux path, so CKPD is held
* back by a copy of that path: the first buffer inverter with its two gate
* loads, then the aux inverter with one detector input as its load.
XMNB1   bx     CKR    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; as buffer stage 1
XMPB1   bx     CKR    VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as buffer stage 1
XMNB2   bo     bx     VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; lane driver gate load
XMPB2   bo     bx     VDD  VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.16  ; lane driver gate load
XMNB3   baux   bx     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; as the aux inverter
XMPB3   baux   bx     VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; as the aux inverter
cw_bx     bx     VSS 0.5f ; 5 um
cw_baux   baux   VSS 5f   ; 50 um, as the aux wire
XMBLP     bl     baux   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18   ; detector input load
XMBLN     bl     baux   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; detector input load

* ---------------------------------------------------------------------------
* half delay chain
* ---------------------------------------------------------------------------
* Two stages at the pulse chain length, widened until their delay is half
* the pulse width, so the CKPD edge follows the pulse centre over corners.
XMN11   hl1    baux   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.6  l=0.17 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78   ; length as the pulse chain
XMP11   hl1    baux   VDD  VDD sky130_fd_pr__pfet_01v8 w=3.9  l=0.17 nf=1 ad=1.131  as=1.131  pd=8.38  ps=8.38   ; width trimmed to centre
XMN12   hl2    hl1    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.6  l=0.17 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78   ; as stage 1
XMP12   hl2    hl1    VDD  VDD sky130_fd_pr__pfet_01v8 w=3.9  l=0.17 nf=1 ad=1.131  as=1.131  pd=8.38  ps=8.38   ; as stage 1
cw_hl1    hl1    VSS 0.5f ; 5 um
cw_hl2    hl2    VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* inverted CKR
* ---------------------------------------------------------------------------
* Holds the replica NOR open while CKR is high and ends CKPD on the falling
* CKR edge, so CKPD is high for about half the reference period.
XMN21   ckrb   CKR    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; not timed
XMP21   ckrb   CKR    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; not timed
cw_ckrb   ckrb   VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* replica NAND
* ---------------------------------------------------------------------------
XMN31   rpn    hl2    ns1  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as the pulse NAND
XMN32   ns1    VDD    VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; enable tied high
XMP31   rpn    hl2    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; rise not timed
XMP32   rpn    VDD    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; off, kept for its load
cw_rpn    rpn    VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* replica NOR
* ---------------------------------------------------------------------------
XMN41   rpl    rpn    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; as the pulse NOR
XMN42   rpl    ckrb   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; as the pulse NOR
XMP41   rpl    rpn    ps1  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   ; as the pulse NOR
XMP42   ps1    ckrb   VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   ; as the pulse NOR
cw_rpl    rpl    VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* CKPD driver
* ---------------------------------------------------------------------------
XMN51   ckpdb  rpl    VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as the INJ driver
XMP51   ckpdb  rpl    VDD  VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58  ; as the INJ driver
XMN52   CKPD   ckpdb  VSS  VSS sky130_fd_pr__nfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58  ; as the INJ driver
XMP52   CKPD   ckpdb  VDD  VDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 nf=2 ad=1.74   as=3.48   pd=12.58 ps=25.16  ; as the INJ driver
cw_ckpdb  ckpdb  VSS 1f   ; 10 um

.ends hp_pdclk
