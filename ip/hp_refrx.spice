* ---------------------------------------------------------------------------
* hp_refrx.spice  CMOS reference receiver, two-inverter chain
* ---------------------------------------------------------------------------

.subckt hp_refrx VDD VSS REF CKR

* ---------------------------------------------------------------------------
* input stage
* ---------------------------------------------------------------------------
* Wide devices lower the noise of this stage and keep its output fast,
* because it sets most of the added jitter.
XMN1    rxb    REF    VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   ; threshold near mid-supply
XMP1    rxb    REF    VDD  VDD sky130_fd_pr__pfet_01v8 w=10   l=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16  ; 2.5 x nfet
cw_rxb    rxb    VSS 1f   ; 10 um

* ---------------------------------------------------------------------------
* CKR driver
* ---------------------------------------------------------------------------
XMN2    CKR    rxb    VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   ; about 45 fF on CKR
XMP2    CKR    rxb    VDD  VDD sky130_fd_pr__pfet_01v8 w=10   l=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16  ; equal rise and fall
cw_ckr    CKR    VSS 10f  ; 100 um to pulse, replica and logic

.ends hp_refrx
