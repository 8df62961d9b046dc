* ---------------------------------------------------------------------------
* hp_ring.spice  four-stage multipath pseudo-differential ring
* ---------------------------------------------------------------------------

.subckt hp_ring VR VSS START a0 a1 a2 a3 b0 b1 b2 b3

* Every inverter uses the minimum length. At twice the minimum the loaded ring
* ran at 0.7 GHz from a 1.5 V rail, far short of band 0.
*
* On the drawn core the node load is mostly wiring and bank plates, so band 0
* at a fixed current is set by how low VR sits. Low-threshold pull-downs, a
* main pull-down 1.5 times wider and a latch at about 0.6 of the feed-forward
* lower VR by about 0.1 V and raised band 0 by 15 to 18 % on the extracted
* core (1.0 mA, every corner) with no wider phase spread under mismatch.

* ---------------------------------------------------------------------------
* stage 0
* ---------------------------------------------------------------------------

XMPMa0  a0     b3     VR     VR    sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96            ; p about 1.5 x the lvt n for equal edges
XMNMa0  a0     b3     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16            ; main, twice the feed-forward
XMPFa0  a0     a2     VR     VR    sky130_fd_pr__pfet_01v8     w=2.2   l=0.15 nf=2  ad=0.319   as=0.638   pd=2.78   ps=5.56  
XMNFa0  a0     a2     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15 nf=2  ad=0.2175  as=0.435   pd=2.08   ps=4.16            ; feed-forward
XMPXa0  a0     b0     VR     VR    sky130_fd_pr__pfet_01v8     w=1.32  l=0.15 nf=2  ad=0.1914  as=0.3828  pd=1.9    ps=3.8   
XMNXa0  a0     b0     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 nf=2  ad=0.1218  as=0.2436  pd=1.42   ps=2.84            ; latch, at the smallest lvt width, weaker than the feed-forward

XMPMb0  b0     a3     VR     VR    sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96  
XMNMb0  b0     a3     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16  
XMPFb0  b0     b2     VR     VR    sky130_fd_pr__pfet_01v8     w=2.2   l=0.15 nf=2  ad=0.319   as=0.638   pd=2.78   ps=5.56  
XMNFb0  b0     b2     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15 nf=2  ad=0.2175  as=0.435   pd=2.08   ps=4.16  
XMPXb0  b0     a0     VR     VR    sky130_fd_pr__pfet_01v8     w=1.32  l=0.15 nf=2  ad=0.1914  as=0.3828  pd=1.9    ps=3.8   
XMNXb0  b0     a0     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 nf=2  ad=0.1218  as=0.2436  pd=1.42   ps=2.84  

* ---------------------------------------------------------------------------
* stage 1
* ---------------------------------------------------------------------------

XMPMa1  a1     a0     VR     VR    sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96  
XMNMa1  a1     a0     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16  
XMPFa1  a1     a3     VR     VR    sky130_fd_pr__pfet_01v8     w=2.2   l=0.15 nf=2  ad=0.319   as=0.638   pd=2.78   ps=5.56  
XMNFa1  a1     a3     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15 nf=2  ad=0.2175  as=0.435   pd=2.08   ps=4.16  
XMPXa1  a1     b1     VR     VR    sky130_fd_pr__pfet_01v8     w=1.32  l=0.15 nf=2  ad=0.1914  as=0.3828  pd=1.9    ps=3.8   
XMNXa1  a1     b1     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 nf=2  ad=0.1218  as=0.2436  pd=1.42   ps=2.84  

XMPMb1  b1     b0     VR     VR    sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96  
XMNMb1  b1     b0     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16  
XMPFb1  b1     b3     VR     VR    sky130_fd_pr__pfet_01v8     w=2.2   l=0.15 nf=2  ad=0.319   as=0.638   pd=2.78   ps=5.56  
XMNFb1  b1     b3     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15 nf=2  ad=0.2175  as=0.435   pd=2.08   ps=4.16  
XMPXb1  b1     a1     VR     VR    sky130_fd_pr__pfet_01v8     w=1.32  l=0.15 nf=2  ad=0.1914  as=0.3828  pd=1.9    ps=3.8   
XMNXb1  b1     a1     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 nf=2  ad=0.1218  as=0.2436  pd=1.42   ps=2.84  

* ---------------------------------------------------------------------------
* stage 2
* ---------------------------------------------------------------------------

XMPMa2  a2     a1     VR     VR    sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96  
XMNMa2  a2     a1     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16  
XMPFa2  a2     b0     VR     VR    sky130_fd_pr__pfet_01v8     w=2.2   l=0.15 nf=2  ad=0.319   as=0.638   pd=2.78   ps=5.56  
XMNFa2  a2     b0     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15 nf=2  ad=0.2175  as=0.435   pd=2.08   ps=4.16  
XMPXa2  a2     b2     VR     VR    sky130_fd_pr__pfet_01v8     w=1.32  l=0.15 nf=2  ad=0.1914  as=0.3828  pd=1.9    ps=3.8   
XMNXa2  a2     b2     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 nf=2  ad=0.1218  as=0.2436  pd=1.42   ps=2.84  

XMPMb2  b2     b1     VR     VR    sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96  
XMNMb2  b2     b1     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16  
XMPFb2  b2     a0     VR     VR    sky130_fd_pr__pfet_01v8     w=2.2   l=0.15 nf=2  ad=0.319   as=0.638   pd=2.78   ps=5.56  
XMNFb2  b2     a0     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15 nf=2  ad=0.2175  as=0.435   pd=2.08   ps=4.16  
XMPXb2  b2     a2     VR     VR    sky130_fd_pr__pfet_01v8     w=1.32  l=0.15 nf=2  ad=0.1914  as=0.3828  pd=1.9    ps=3.8   
XMNXb2  b2     a2     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 nf=2  ad=0.1218  as=0.2436  pd=1.42   ps=2.84  

* ---------------------------------------------------------------------------
* stage 3
* ---------------------------------------------------------------------------

XMPMa3  a3     a2     VR     VR    sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96  
XMNMa3  a3     a2     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16  
XMPFa3  a3     b1     VR     VR    sky130_fd_pr__pfet_01v8     w=2.2   l=0.15 nf=2  ad=0.319   as=0.638   pd=2.78   ps=5.56  
XMNFa3  a3     b1     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15 nf=2  ad=0.2175  as=0.435   pd=2.08   ps=4.16  
XMPXa3  a3     b3     VR     VR    sky130_fd_pr__pfet_01v8     w=1.32  l=0.15 nf=2  ad=0.1914  as=0.3828  pd=1.9    ps=3.8   
XMNXa3  a3     b3     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 nf=2  ad=0.1218  as=0.2436  pd=1.42   ps=2.84  

XMPMb3  b3     b2     VR     VR    sky130_fd_pr__pfet_01v8     w=4.4   l=0.15 nf=2  ad=0.638   as=1.276   pd=4.98   ps=9.96  
XMNMb3  b3     b2     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 nf=2  ad=0.435   as=0.87    pd=3.58   ps=7.16  
XMPFb3  b3     a1     VR     VR    sky130_fd_pr__pfet_01v8     w=2.2   l=0.15 nf=2  ad=0.319   as=0.638   pd=2.78   ps=5.56  
XMNFb3  b3     a1     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.15 nf=2  ad=0.2175  as=0.435   pd=2.08   ps=4.16  
XMPXb3  b3     a3     VR     VR    sky130_fd_pr__pfet_01v8     w=1.32  l=0.15 nf=2  ad=0.1914  as=0.3828  pd=1.9    ps=3.8   
XMNXb3  b3     a3     VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 nf=2  ad=0.1218  as=0.2436  pd=1.42   ps=2.84  

* ---------------------------------------------------------------------------
* start hold and dummies
* ---------------------------------------------------------------------------

XMSa0   a0     START  VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16          ; beats main and feed-forward pull-ups, lvt like the whole n row
XMSb0   b0     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSa1   a1     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16          ; dummy, equal drain load
XMSb1   b1     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSa2   a2     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSb2   b2     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSa3   a3     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
XMSb3   b3     VSS    VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16

.ends hp_ring
