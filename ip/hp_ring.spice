* ---------------------------------------------------------------------------
* hp_ring.spice  four-stage multipath pseudo-differential ring
* ---------------------------------------------------------------------------

.subckt hp_ring VR VSS START a0 a1 a2 a3 b0 b1 b2 b3

* Every inverter uses the minimum length. At twice the minimum the loaded ring
* ran at 0.7 GHz from a 1.5 V rail, far short of band 0. The latch equals the
* feed-forward because band 0 ran 5 % slower at 1.2 times and 9 % slower at 1.4.

* ---------------------------------------------------------------------------
* stage 0
* ---------------------------------------------------------------------------

XMPMa0  a0     b3     VR     VR    sky130_fd_pr__pfet_01v8 w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96          ; p 2.2 x n for equal edges
XMNMa0  a0     b3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58          ; main, twice the feed-forward
XMPFa0  a0     a2     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNFa0  a0     a2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58          ; feed-forward
XMPXa0  a0     b0     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNXa0  a0     b0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58          ; latch, equal to the feed-forward

XMPMb0  b0     a3     VR     VR    sky130_fd_pr__pfet_01v8 w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96
XMNMb0  b0     a3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMPFb0  b0     b2     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNFb0  b0     b2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMPXb0  b0     a0     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNXb0  b0     a0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* stage 1
* ---------------------------------------------------------------------------

XMPMa1  a1     a0     VR     VR    sky130_fd_pr__pfet_01v8 w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96
XMNMa1  a1     a0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMPFa1  a1     a3     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNFa1  a1     a3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMPXa1  a1     b1     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNXa1  a1     b1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

XMPMb1  b1     b0     VR     VR    sky130_fd_pr__pfet_01v8 w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96
XMNMb1  b1     b0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMPFb1  b1     b3     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNFb1  b1     b3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMPXb1  b1     a1     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNXb1  b1     a1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* stage 2
* ---------------------------------------------------------------------------

XMPMa2  a2     a1     VR     VR    sky130_fd_pr__pfet_01v8 w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96
XMNMa2  a2     a1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMPFa2  a2     b0     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNFa2  a2     b0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMPXa2  a2     b2     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNXa2  a2     b2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

XMPMb2  b2     b1     VR     VR    sky130_fd_pr__pfet_01v8 w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96
XMNMb2  b2     b1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMPFb2  b2     a0     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNFb2  b2     a0     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMPXb2  b2     a2     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNXb2  b2     a2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* stage 3
* ---------------------------------------------------------------------------

XMPMa3  a3     a2     VR     VR    sky130_fd_pr__pfet_01v8 w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96
XMNMa3  a3     a2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMPFa3  a3     b1     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNFa3  a3     b1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMPXa3  a3     b3     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNXa3  a3     b3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

XMPMb3  b3     b2     VR     VR    sky130_fd_pr__pfet_01v8 w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96
XMNMb3  b3     b2     VSS    VSS   sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMPFb3  b3     a1     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNFb3  b3     a1     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMPXb3  b3     a3     VR     VR    sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 nf=1  ad=0.638   as=0.638   pd=4.98   ps=4.98
XMNXb3  b3     a3     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* start hold and dummies
* ---------------------------------------------------------------------------

XMSa0   a0     START  VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16          ; beats main and feed-forward pull-ups
XMSb0   b0     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSa1   a1     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16          ; dummy, equal drain load
XMSb1   b1     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSa2   a2     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSb2   b2     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSa3   a3     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSb3   b3     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16

.ends hp_ring
