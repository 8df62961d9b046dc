* ---------------------------------------------------------------------------
* hp_injsw.spice  two-segment symmetric injection switch with dummies
* ---------------------------------------------------------------------------

.subckt hp_injsw a0 a1 a2 a3 b0 b1 b2 b3 INJ SEG VSS

* Both segments are symmetric on a0 and b0, so the pulse's null is its centre
* and a segment held off by SEG kicks both sides alike: INJ gates the outer
* devices of segment 2 and SEG its middle device, whose two series nodes float
* while SEG is low. A single device on a0 with SEG on the b0 side kicked a0
* alone by about 10 fC per edge.

XMI0    a0     INJ    b0     VSS   sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87    as=1.74    pd=6.58   ps=13.16  ; first segment
XMJ0    a0     INJ    s0     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74  ; second segment, a0 side
XMK0    s0     SEG    t0     VSS   sky130_fd_pr__nfet_01v8 w=24    l=0.15 nf=8  ad=3.48    as=4.35    pd=26.32  ps=32.9   ; wide, off the ring nodes
XML0    t0     INJ    b0     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74  ; second segment, b0 side

XMI1    a1     VSS    b1     VSS   sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87    as=1.74    pd=6.58   ps=13.16  ; dummy, gates on VSS
XMJ1    a1     VSS    s1     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74
XMK1    s1     VSS    t1     VSS   sky130_fd_pr__nfet_01v8 w=24    l=0.15 nf=8  ad=3.48    as=4.35    pd=26.32  ps=32.9 
XML1    t1     VSS    b1     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74

XMI2    a2     VSS    b2     VSS   sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87    as=1.74    pd=6.58   ps=13.16
XMJ2    a2     VSS    s2     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74
XMK2    s2     VSS    t2     VSS   sky130_fd_pr__nfet_01v8 w=24    l=0.15 nf=8  ad=3.48    as=4.35    pd=26.32  ps=32.9 
XML2    t2     VSS    b2     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74

XMI3    a3     VSS    b3     VSS   sky130_fd_pr__nfet_01v8 w=6     l=0.15 nf=2  ad=0.87    as=1.74    pd=6.58   ps=13.16
XMJ3    a3     VSS    s3     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74
XMK3    s3     VSS    t3     VSS   sky130_fd_pr__nfet_01v8 w=24    l=0.15 nf=8  ad=3.48    as=4.35    pd=26.32  ps=32.9 
XML3    t3     VSS    b3     VSS   sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=4  ad=1.74    as=2.61    pd=13.16  ps=19.74

.ends hp_injsw
