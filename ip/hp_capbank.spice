* ---------------------------------------------------------------------------
* hp_capbank.spice  five-bit binary switched MIM load
* ---------------------------------------------------------------------------

.subckt hp_capbank N VSS B0 B1 B2 B3 B4

* The MIM top plate is on the ring node and the switch drain floats when off.
* That drain keeps whatever charge the node history left on it, which moves
* band 0 by up to 1.5 % until leakage settles it.

XMB0    d0     B0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; R x C about 20 ps, small off drain
XC0     N      d0     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1                                                              ; smallest MIM the kit draws

XMB1    d1     B1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XC1     N      d1     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2

XMB2    d2     B2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16
XC2     N      d2     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4

XMB3    d3     B3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XC3     N      d3     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8

XMB4    d4     B4     VSS    VSS   sky130_fd_pr__nfet_01v8 w=8     l=0.15 nf=4  ad=1.16    as=1.74    pd=9.16   ps=13.74         ; shared drains keep the off load low
XC4     N      d4     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16

.ends hp_capbank
