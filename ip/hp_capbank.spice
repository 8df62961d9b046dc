* ---------------------------------------------------------------------------
* hp_capbank.spice  five-bit binary switched MIM load
* ---------------------------------------------------------------------------

.subckt hp_capbank N VSS VR B0 B1 B2 B3 B4

* An off bit's PMOS conducts while the node is high, so the MIM bottom plate
* (dk) follows the node and keeps no charge from earlier cycles. Left
* floating, it drifted band 0 by 0.27 % over the first microsecond.
*
* The PMOS bridges the MIM rather than tying dk to a supply, so the off MIM is
* never loaded to a fixed potential. Its nwell is on VR, the highest level dk
* reaches.

XMB0    d0     B0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; R x C about 10 ps, switches halved to cut the off drain
XMQ0    d0     B0     N      VR    sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.0609  pd=1.42   ps=0.29          ; minimum, node side shared with XMQ1
XC0     N      d0     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1                                                              ; smallest MIM the kit draws

XMB1    d1     B1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMQ1    d1     B1     N      VR    sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.0609  pd=1.42   ps=0.29
XC1     N      d1     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2

XMB2    d2     B2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMQ2    d2     B2     N      VR    sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.0609  pd=1.42   ps=0.29          ; node side shared with XMQ3
XC2     N      d2     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4

XMB3    d3     B3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16
XMQ3    d3     B3     N      VR    sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.0609  pd=1.42   ps=0.29
XC3     N      d3     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8

XMB4    d4     B4     VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16          ; R x C about 15 ps
XMQ4    d4     B4     N      VR    sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XC4     N      d4     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16

.ends hp_capbank
