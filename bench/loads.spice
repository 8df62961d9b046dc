* ---------------------------------------------------------------------------
* loads.spice  stand-in loads for phase-buffer aux outputs
* ---------------------------------------------------------------------------

* detector input inverter, as the aux dummies of hp_clockgen present it:
* gate load only, each drain on its own rail
.subckt hp_auxload VDD VSS IN
XMP  VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18  ; detector input
XMN  VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector input
.ends hp_auxload
