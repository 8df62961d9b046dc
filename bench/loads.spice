* ---------------------------------------------------------------------------
* loads.spice  stand-in loads for phase-buffer aux outputs
* ---------------------------------------------------------------------------

* detector input inverter, as hp_bbpd presents it
.subckt hp_auxload VDD VSS IN
XMP  out IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMN  out IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
.ends hp_auxload

* counter clock input while cleared, as hp_counter presents it: its NAND
* with clrb low, the rest of the counter static behind it
.subckt hp_counterload VDD VSS CLK
XMN1  ckb CLK nck VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as hp_counter
XMN1B nck VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as hp_counter
XMP1  ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as hp_counter
XMP1B ckb VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as hp_counter
.ends hp_counterload
