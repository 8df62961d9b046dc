* ---------------------------------------------------------------------------
* hp_clockgen.spice  reference path, oscillator, buffers and detectors
* ---------------------------------------------------------------------------

* AUX2 is the counter's clock.
.subckt hp_clockgen VDD VSS REF PD START INJ_EN SEG
+ BAND0 BAND1 BAND2 BAND3 BAND4
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15
+ TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30
+ F0 F1 F2 F3 FB0 FB1 FB2 FB3
+ CAL TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5
+ CKR EARLY POL
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 AUX2

* ---- reference path -------------------------------------------------------
Xrefrx  VDD VSS REF CKR              hp_refrx
Xpulse  VDD VSS CKR INJ_EN INJ SMP   hp_pulsegen
Xpdclk  VDD VSS CKR SMP CKPD RST     hp_pdclk
cw_inj  INJ VSS 5f  ; 50 um
cw_smp  SMP VSS 8f  ; 80 um, to stages 0 to 3 and the strobe

* ---- bias and fine tuning -------------------------------------------------
Xbias   VDD VSS PD IREF              hp_bias
Xfdac   VDD VSS IREF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15
+ TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30
+ F0 F1 F2 F3 FB0 FB1 FB2 FB3 VR hp_fdac

* ---- oscillator core ------------------------------------------------------
* SEG comes from the logic, strong during capture and by band while tracking
Xosc    VR VSS START INJ SEG BAND0 BAND1 BAND2 BAND3 BAND4 a0 a1 a2 a3 b0 b1 b2 b3 hp_osc

* ---- phase buffers, PH0..PH7 = a0 b1 a2 b3 b0 a1 b2 a3 ------------------------
Xbuf0   VDD VSS a0 PH0 aux0          hp_phbuf
Xbuf1   VDD VSS b1 PH1 aux1          hp_phbuf
Xbuf2   VDD VSS a2 PH2 aux2          hp_phbuf
Xbuf3   VDD VSS b3 PH3 aux3          hp_phbuf
Xbuf4   VDD VSS b0 PH4 aux4          hp_phbuf
Xbuf5   VDD VSS a1 PH5 aux5          hp_phbuf
Xbuf6   VDD VSS b2 PH6 aux6          hp_phbuf
Xbuf7   VDD VSS a3 PH7 aux7          hp_phbuf

* ---- detectors ------------------------------------------------------------
* Both detectors integrate ring nodes over SMP, which runs whether or not
* INJ_EN is high, so they read the free-running ring before a capture. EARLY
* is high when a0 leads b0 at the null, POL when b2 holds above a2, the
* wanted half. Both holds are equalized by RST every period, so POL reads the
* present period alone and starts from equal holds after any restart. In
* lock POL samples stage 2 at its peak, where the charge its holds draw moves
* the swing but not the crossings.
Xearly  VDD VSS SMP RST CKPD CAL TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 a0 b0 EARLY hp_bbpd
Xpol    VDD VSS SMP RST CKPD CAL TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5 b2 a2 POL   hp_bbpd

* ---- sampler dummies --------------------------------------------------------
* Stages 1 and 3 carry the same switch and hold as the detector inputs, so
* that every ring node sees one sampler. Their holds are not equalized. At
* the null stages 1 and 3 are mid-transition, where an equalized hold would
* kick them in opposite directions every period, while stage 2 sits at its
* peak and stage 0 at its crossing, where the equalized detector holds move
* only the amplitude or the common mode.
XMS1a  ha1  SMP  a1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as the detector sampler
XMS1b  hb1  SMP  b1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as the detector sampler
XMS3a  ha3  SMP  a3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as the detector sampler
XMS3b  hb3  SMP  b3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as the detector sampler
XCS1a  ha1  VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; as the detector hold
XCS1b  hb1  VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; as the detector hold
XCS3a  ha3  VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; as the detector hold
XCS3b  hb3  VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1                                              ; as the detector hold

* ---- sampler wires ----------------------------------------------------------
cw_sa0  a0 VSS 1f  ; 10 um
cw_sb0  b0 VSS 1f  ; 10 um
cw_sa1  a1 VSS 1f  ; 10 um
cw_sb1  b1 VSS 1f  ; 10 um
cw_sa2  a2 VSS 1f  ; 10 um
cw_sb2  b2 VSS 1f  ; 10 um
cw_sa3  a3 VSS 1f  ; 10 um
cw_sb3  b3 VSS 1f  ; 10 um

* ---- aux dummies ----------------------------------------------------------
* The detectors no longer read the aux outputs. Every aux output keeps one
* detector-input load, and aux6 a copy of the counter's clock input beside
* aux2's, so that the eight phases see one load. Each dummy's drain sits on
* its own rail: the gate load stays, the dummy burns nothing (20 uA less at
* tt), and no output is left on its own sub-fF junction, which rang from
* step to step in ngspice and cost 30 % more Newton iterations at ff_cold.
XMD0P VDD aux0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMD0N VSS aux0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
XMD1P VDD aux1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMD1N VSS aux1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
XMD2P VDD aux2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMD2N VSS aux2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
XMD3P VDD aux3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMD3N VSS aux3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
XMD4P VDD aux4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMD4N VSS aux4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
XMD5P VDD aux5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMD5N VSS aux5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
XMD6P VDD aux6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMD6N VSS aux6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
XMD7P VDD aux7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMD7N VSS aux7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
XMC6P VDD aux6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; counter clock input
XMC6N VSS aux6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; counter clock input, NAND pair
.ends hp_clockgen
