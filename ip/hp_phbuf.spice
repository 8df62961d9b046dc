* ---------------------------------------------------------------------------
* hp_phbuf.spice  ring phase to full-swing clock and aux
* ---------------------------------------------------------------------------

.subckt hp_phbuf VDD VSS IN OUT AUX

* ---------------------------------------------------------------------------
* restoring inverter
* ---------------------------------------------------------------------------

XMN1   x     IN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58    ; fixed, ring sized against it
XMP1   x     IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58    ; fixed
cw_x   x     VSS   0.5f  ; 5 um

* ---------------------------------------------------------------------------
* lane driver
* ---------------------------------------------------------------------------

XMN2   OUT   x     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58    ; weak side, offsets the first stage skew
XMP2   OUT   x     VDD  VDD  sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87   as=1.74   pd=6.58 ps=13.16   ; fanout about 3 into the lane
cw_out OUT   VSS   10f   ; 100 um

* ---------------------------------------------------------------------------
* aux
* ---------------------------------------------------------------------------

XMN3   AUX   x     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, one gate load
XMP3   AUX   x     VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58    ; P-heavy like the lane driver
cw_aux AUX   VSS   5f    ; 50 um

.ends hp_phbuf
