* ---------------------------------------------------------------------------
* lane_load.spice  StrongARM clock input of one lane sampler
* ---------------------------------------------------------------------------

.subckt hp_laneload VDD VSS CK

* ---------------------------------------------------------------------------
* tail
* ---------------------------------------------------------------------------

* The tail's drain is held at VSS, where the sampler pulls it while the
* clock is high. Left floating on 2 fF it is a picosecond node that tripled
* ngspice's Newton iterations at ff_cold (-40 C), for a clock load that
* differs only by the tail device's drain overlap.
XMTAIL  VSS   CK    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; sampler tail

* ---------------------------------------------------------------------------
* precharge
* ---------------------------------------------------------------------------

XMPREP  outp  CK    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPREN  outn  CK    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_ck   CK    VSS   5f  ; 50 um

.ends hp_laneload
