* ---------------------------------------------------------------------------
* hp_pdclk.spice  detector strobe after the sampling pulse
* ---------------------------------------------------------------------------

.subckt hp_pdclk VDD VSS CKR SMP CKPD RST

* ---------------------------------------------------------------------------
* inverted CKR, hold reset
* ---------------------------------------------------------------------------
* RST equalizes the detector holds while CKR is low. It must fall before SMP
* rises, which the pulse generator's four stages leave room for.
XMN1    RST    CKR    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; fast fall ahead of SMP
XMP1    RST    CKR    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; rise not timed
cw_rst    RST    VSS 2f   ; 20 um

* ---------------------------------------------------------------------------
* CKR delay
* ---------------------------------------------------------------------------
* The delayed and inverted CKR opens the strobe NOR while SMP is high, so the
* strobe can only rise once SMP has fallen. Long devices keep it slower than
* the pulse generator's rise at every corner.
XMN11   dl1    RST    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; slow on purpose
XMP11   dl1    RST    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.3  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; slow on purpose
XMN12   dl2    dl1    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; as stage 1
XMP12   dl2    dl1    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.3  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; as stage 1
XMN13   dl3    dl2    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; as stage 1
XMP13   dl3    dl2    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.3  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; as stage 1
XMN14   dlb    dl3    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; drives the NOR
XMP14   dlb    dl3    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; drives the NOR
cw_dl1    dl1    VSS 0.5f ; 5 um
cw_dl2    dl2    VSS 0.5f ; 5 um
cw_dl3    dl3    VSS 0.5f ; 5 um
cw_dlb    dlb    VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* strobe NOR
* ---------------------------------------------------------------------------
XMN21   stb    dlb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; ends the strobe with CKR
XMN22   stb    SMP    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; holds it low under the pulse
XMP21   sp1    dlb    VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; series pair
XMP22   stb    SMP    sp1  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   ; SMP next to output
cw_stb    stb    VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* CKPD driver
* ---------------------------------------------------------------------------
XMN31   ckpdb  stb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   ; two clock inverters of load
XMP31   ckpdb  stb    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   ; two clock inverters of load
XMN32   CKPD   ckpdb  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   ; two clock inverters of load
XMP32   CKPD   ckpdb  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58   ; two clock inverters of load
cw_ckpdb  ckpdb  VSS 1f   ; 10 um

.ends hp_pdclk
