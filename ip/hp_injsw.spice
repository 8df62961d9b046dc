* ---------------------------------------------------------------------------
* hp_injsw.spice  two-segment injection switch with dummies
* ---------------------------------------------------------------------------

.subckt hp_injsw a0 a1 a2 a3 b0 b1 b2 b3 INJ SEG VSS

XMI0    a0     INJ    b0     VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58          ; first segment
XMJ0    a0     INJ    s0     VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58          ; second segment, series pair equals the first
XMK0    s0     SEG    b0     VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58

XMI1    a1     VSS    b1     VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58          ; dummy, gate on VSS
XMJ1    a1     VSS    s1     VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMK1    s1     VSS    b1     VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58

XMI2    a2     VSS    b2     VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMJ2    a2     VSS    s2     VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMK2    s2     VSS    b2     VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58

XMI3    a3     VSS    b3     VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMJ3    a3     VSS    s3     VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMK3    s3     VSS    b3     VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58

.ends hp_injsw
