* ---------------------------------------------------------------------------
* hp_injsw.spice  two-segment injection switch with dummies
* ---------------------------------------------------------------------------

.subckt hp_injsw a0 a1 a2 a3 b0 b1 b2 b3 INJ SEG VSS

* The switch must overpower the ring's unstarved NMOS pull-downs on a0 and b0,
* not just share their charge. At 1 um it moved a node by a fifth of its swing
* and the loop slipped; at 6 um it holds 0.5 % of detune at 800 MHz.

XMI0    a0     INJ    b0     VSS   sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87    as=1.74    pd=6.58   ps=13.16  ; first segment
XMJ0    a0     INJ    s0     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74  ; second segment, series pair equals the first
XMK0    s0     SEG    b0     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74

XMI1    a1     VSS    b1     VSS   sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87    as=1.74    pd=6.58   ps=13.16  ; dummy, gate on VSS
XMJ1    a1     VSS    s1     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74
XMK1    s1     VSS    b1     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74

XMI2    a2     VSS    b2     VSS   sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87    as=1.74    pd=6.58   ps=13.16
XMJ2    a2     VSS    s2     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74
XMK2    s2     VSS    b2     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74

XMI3    a3     VSS    b3     VSS   sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87    as=1.74    pd=6.58   ps=13.16
XMJ3    a3     VSS    s3     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74
XMK3    s3     VSS    b3     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74

.ends hp_injsw
