* ---------------------------------------------------------------------------
* hp_pulsegen.spice  injection pulse and ungated sampling pulse
* ---------------------------------------------------------------------------

.subckt hp_pulsegen VDD VSS CKR INJ_EN INJ SMP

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
XMN11   dl1    CKR    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.16 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; length sets the width
XMP11   dl1    CKR    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.16 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; balanced edges
XMN12   dl2    dl1    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.16 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; as stage 1
XMP12   dl2    dl1    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.16 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; as stage 1
XMN13   dl3    dl2    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.16 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; as stage 1
XMP13   dl3    dl2    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.16 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; as stage 1
XMN14   ckrd   dl3    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.16 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; drives both NORs
XMP14   ckrd   dl3    VDD  VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.16 nf=1 ad=1.0875 as=1.0875 pd=8.08  ps=8.08   ; drives both NORs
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

* ---------------------------------------------------------------------------
* SMP path
* ---------------------------------------------------------------------------
* SMP is the INJ path from the NAND on at 0.7 of its width, with the enable
* input tied high, and shares the delay chain. It runs on every reference
* edge, so the detectors read the ring before injection starts. Its last
* stage is sized on the hp_refpath bench so that both SMP edges land within
* 1 ps of INJ's at tt with the real switch and sampler loads.
XMN41   ckrs   CKR    ns4  VSS sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38   ; 0.7 of XMN1
XMN42   ns4    VDD    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38   ; enable tied high, 0.7 of XMN2
XMP41   ckrs   CKR    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68  ps=2.68   ; 0.7 of XMP1
XMP42   ckrs   VDD    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68  ps=2.68   ; off, 0.7 of XMP2
cw_ckrs   ckrs   VSS 0.5f ; 5 um

XMN51   smpp   ckrs   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 nf=1 ad=0.203  as=0.203  pd=1.98  ps=1.98   ; 0.7 of XMN21
XMN52   smpp   ckrd   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 nf=1 ad=0.203  as=0.203  pd=1.98  ps=1.98   ; 0.7 of XMN22
XMP51   smpp   ckrs   ps5  VDD sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 nf=1 ad=0.812  as=0.812  pd=6.18  ps=6.18   ; 0.7 of XMP21
XMP52   ps5    ckrd   VDD  VDD sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 nf=1 ad=0.812  as=0.812  pd=6.18  ps=6.18   ; 0.7 of XMP22
cw_smpp   smpp   VSS 0.5f ; 5 um

XMN61   smpb   smpp   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38   ; 0.7 of XMN31
XMP61   smpb   smpp   VDD  VDD sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58  ps=7.58   ; 0.7 of XMP31
XMN62   SMP    smpb   VSS  VSS sky130_fd_pr__nfet_01v8 w=3.8  l=0.15 nf=1 ad=1.102  as=1.102  pd=8.18  ps=8.18   ; sampler gates and strobe input
XMP62   SMP    smpb   VDD  VDD sky130_fd_pr__pfet_01v8 w=8.2  l=0.15 nf=2 ad=1.189  as=2.378  pd=8.78  ps=17.56  ; sampler gates and strobe input
cw_smpb   smpb   VSS 0.5f ; 5 um

.ends hp_pulsegen
