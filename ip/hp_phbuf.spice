* ---------------------------------------------------------------------------
* hp_phbuf.spice  ring phase to full-swing clock and aux
* ---------------------------------------------------------------------------

.subckt hp_phbuf VDD VSS IN OUT AUX

* ---------------------------------------------------------------------------
* coupling and self bias
* ---------------------------------------------------------------------------

* The ring node reaches only about 1.3 V, so an inverter on VDD fed from it
* directly decides some 70 % up its slowest edge and never turns its PMOS off.
* IN is coupled to the gate instead, and the resistor holds the gate at the
* first inverter's own trip point, so the decision falls at the node's mean.
XCC    IN     gate   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=1 m=1                                        ; 12.5 fF, node load stays at the old 4 fF
XRB    stage1 gate   VSS sky130_fd_pr__res_xhigh_po_0p35 l=40                                                   ; about 270 kohm, bias settles in some 15 ns
cw_g   gate   VSS    0.3f  ; 3 um

* ---------------------------------------------------------------------------
* first inverter
* ---------------------------------------------------------------------------

XMN1   stage1 gate   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.25 nf=1 ad=0.348  as=0.348  pd=2.98 ps=2.98    ; sets the rising PH edge, lvt spreads least for its area
XMP1   stage1 gate   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98 ps=2.98    ; falling edge only, held small for the node load
cw_s1  stage1 VSS    0.5f  ; 5 um

* ---------------------------------------------------------------------------
* restoring inverters
* ---------------------------------------------------------------------------

XMN2   stage2 stage1 VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.2  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58    ; falling edge, light on the first inverter
XMP2   stage2 stage1 VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.5  l=0.2  nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58    ; rising edge, long for its spread
cw_s2  stage2 VSS    0.5f  ; 5 um

XMN3   drive  stage2 VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.2  nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58    ; rising edge, long for its spread
XMP3   drive  stage2 VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58    ; falling edge
cw_d   drive  VSS    0.5f  ; 5 um

* ---------------------------------------------------------------------------
* lane driver
* ---------------------------------------------------------------------------

XMN4   OUT    drive  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58    ; OUT fall about 35 ps
XMP4   OUT    drive  VDD  VDD  sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=2 ad=0.87   as=1.74   pd=6.58 ps=13.16   ; fanout about 3 into the lane
cw_out OUT    VSS    10f   ; 100 um

* ---------------------------------------------------------------------------
* aux
* ---------------------------------------------------------------------------

XMN5   AUX    drive  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, one gate load
XMP5   AUX    drive  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; twice the NMOS
cw_aux AUX    VSS    5f    ; 50 um

.ends hp_phbuf
