* ---------------------------------------------------------------------------
* hp_pulsegen.spice  gated injection pulse generator
* ---------------------------------------------------------------------------

.subckt hp_pulsegen VDD VSS CKR INJ_EN INJ

* ---------------------------------------------------------------------------
* gated inverted CKR
* ---------------------------------------------------------------------------
* The inverted CKR comes from a NAND with INJ_EN, so INJ_EN low holds ckrn
* high and INJ low with no path for a glitch.
XMN1    ckrn   CKR    ns1  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; CKR next to output
XMN2    ns1    INJ_EN VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; enable at the rail
XMP1    ckrn   CKR    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; rise not timed
XMP2    ckrn   INJ_EN VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; rise not timed
cw_ckrn   ckrn   VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* delay chain
* ---------------------------------------------------------------------------
XMN11   dl1    CKR    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.17 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; length sets the width
XMP11   dl1    CKR    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.17 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; balanced edges
XMN12   dl2    dl1    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.17 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; as stage 1
XMP12   dl2    dl1    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.17 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; as stage 1
XMN13   dl3    dl2    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.17 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; as stage 1
XMP13   dl3    dl2    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.17 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; as stage 1
XMN14   ckrd   dl3    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.17 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; drives the NOR
XMP14   ckrd   dl3    VDD  VDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.17 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58   ; drives the NOR
cw_dl1    dl1    VSS 0.5f ; 5 um
cw_dl2    dl2    VSS 0.5f ; 5 um
cw_dl3    dl3    VSS 0.5f ; 5 um
cw_ckrd   ckrd   VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* pulse NOR
* ---------------------------------------------------------------------------
XMN21   pls    ckrn   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; starts the pulse
XMN22   pls    ckrd   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; ends the pulse
XMP21   pls    ckrn   ps1  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   ; start input next to output
XMP22   ps1    ckrd   VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   ; series pair
cw_pls    pls    VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* INJ driver
* ---------------------------------------------------------------------------
XMN31   injb   pls    VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; taper of about 2.5
XMP31   injb   pls    VDD  VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58  ; taper of about 2.5
XMN32   INJ    injb   VSS  VSS sky130_fd_pr__nfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58  ; 25 fF of switch gates
XMP32   INJ    injb   VDD  VDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 nf=2 ad=1.74   as=3.48   pd=12.58 ps=25.16  ; rise under 40 ps
cw_injb   injb   VSS 1f   ; 10 um

.ends hp_pulsegen
