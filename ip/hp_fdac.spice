* ---------------------------------------------------------------------------
* hp_fdac.spice  segmented nine-bit current DAC and ring header
* ---------------------------------------------------------------------------

.subckt hp_fdac VDD VSS IREF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15
+ TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30
+ F0 F1 F2 F3 FB0 FB1 FB2 FB3
+ VR

* The kit gives every instance one threshold draw whose sigma follows w and l
* alone, and m does not enter it. An m=4 instance moves its four copies by
* the draw of a single device: 3.3 % current sigma against 1.4 % for nf=4
* (100 devices of w=1 l=2 each, tt, seed 1). Every source below is therefore
* one instance, with its fingers in nf.

* ---------------------------------------------------------------------------
* reference and floor
* ---------------------------------------------------------------------------

XMREF   IREF   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=20.5  l=10   nf=41  ad=3.045   as=3.045   pd=33.18  ps=33.18   ; one unit current a finger, at a quarter of the area
XMFIX   g      IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=41    l=10   nf=82  ad=5.945   as=6.09    pd=64.78  ps=66.36   ; floor, 2 x IREF for a 20 to 25 % fine range

* ---------------------------------------------------------------------------
* unary units, 16 LSB each
* ---------------------------------------------------------------------------

* Every unit steers its current between the diode and VDD instead of cutting
* it. Cut-off stacks collapsed to ground, and a one-LSB step recharged them
* through the diode: the ring jumped 0.8 % and settled over 40 ns.

XMU0    cu0    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16    ; IREF / 41, l=20 for 0.55 % sigma
XMT0    g      T0     cu0    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58    ; switch drop under 10 mV
XMTB0   VDD    TB0    cu0    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58    ; dump side, as the switch

XMU1    cu1    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT1    g      T1     cu1    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB1   VDD    TB1    cu1    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU2    cu2    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT2    g      T2     cu2    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB2   VDD    TB2    cu2    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU3    cu3    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT3    g      T3     cu3    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB3   VDD    TB3    cu3    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU4    cu4    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT4    g      T4     cu4    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB4   VDD    TB4    cu4    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU5    cu5    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT5    g      T5     cu5    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB5   VDD    TB5    cu5    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU6    cu6    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT6    g      T6     cu6    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB6   VDD    TB6    cu6    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU7    cu7    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT7    g      T7     cu7    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB7   VDD    TB7    cu7    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU8    cu8    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT8    g      T8     cu8    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB8   VDD    TB8    cu8    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU9    cu9    IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT9    g      T9     cu9    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB9   VDD    TB9    cu9    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU10   cu10   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT10   g      T10    cu10   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB10  VDD    TB10   cu10   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU11   cu11   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT11   g      T11    cu11   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB11  VDD    TB11   cu11   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU12   cu12   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT12   g      T12    cu12   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB12  VDD    TB12   cu12   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU13   cu13   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT13   g      T13    cu13   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB13  VDD    TB13   cu13   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU14   cu14   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT14   g      T14    cu14   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB14  VDD    TB14   cu14   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU15   cu15   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT15   g      T15    cu15   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB15  VDD    TB15   cu15   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU16   cu16   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT16   g      T16    cu16   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB16  VDD    TB16   cu16   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU17   cu17   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT17   g      T17    cu17   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB17  VDD    TB17   cu17   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU18   cu18   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT18   g      T18    cu18   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB18  VDD    TB18   cu18   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU19   cu19   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT19   g      T19    cu19   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB19  VDD    TB19   cu19   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU20   cu20   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT20   g      T20    cu20   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB20  VDD    TB20   cu20   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU21   cu21   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT21   g      T21    cu21   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB21  VDD    TB21   cu21   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU22   cu22   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT22   g      T22    cu22   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB22  VDD    TB22   cu22   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU23   cu23   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT23   g      T23    cu23   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB23  VDD    TB23   cu23   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU24   cu24   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT24   g      T24    cu24   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB24  VDD    TB24   cu24   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU25   cu25   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT25   g      T25    cu25   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB25  VDD    TB25   cu25   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU26   cu26   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT26   g      T26    cu26   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB26  VDD    TB26   cu26   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU27   cu27   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT27   g      T27    cu27   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB27  VDD    TB27   cu27   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU28   cu28   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT28   g      T28    cu28   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB28  VDD    TB28   cu28   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU29   cu29   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT29   g      T29    cu29   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB29  VDD    TB29   cu29   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XMU30   cu30   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=20   nf=2   ad=0.145   as=0.29    pd=1.58   ps=3.16
XMT30   g      T30    cu30   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMTB30  VDD    TB30   cu30   VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------------------
* binary bits, 8 to 1 LSB
* ---------------------------------------------------------------------------

* Series stacks of the unit's device give 8 and 4 LSB, and stacks of one of
* its fingers 2 and 1 LSB. A stack runs 3 to 8 % low from the body effect of
* its upper devices, so its devices are widened by as much (set at tt with
* mismatch off). Every carry then lies within 0.3 LSB of one at tt, ss_hot,
* ss_cold and ff_cold.

* The kit scales its corner threshold shift by the instance's total w, not
* per finger, so a w=0.5 source ran 2.2 % off a w=1 unit at ss and ff. The
* 8 and 4 LSB stacks therefore use the unit's own two-finger device, and only
* the 2 and 1 LSB stacks, where 2.2 % is under 0.07 LSB, use one finger.

XML3_0  cl3    IREF   cl3_1  VSS   sky130_fd_pr__nfet_01v8 w=1.045 l=20   nf=2   ad=0.1515  as=0.303   pd=1.625  ps=3.25    ; 2 in series, half a unit, 4.5 % wide for the body effect
XML3_1  cl3_1  IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1.045 l=20   nf=2   ad=0.1515  as=0.303   pd=1.625  ps=3.25
XMF3    g      F3     cl3    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMFB3   VDD    FB3    cl3    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XML2_0  cl2    IREF   cl2_1  VSS   sky130_fd_pr__nfet_01v8 w=1.085 l=20   nf=2   ad=0.1573  as=0.3146  pd=1.665  ps=3.33    ; 4 in series, quarter unit, 8.5 % wide
XML2_1  cl2_1  IREF   cl2_2  VSS   sky130_fd_pr__nfet_01v8 w=1.085 l=20   nf=2   ad=0.1573  as=0.3146  pd=1.665  ps=3.33
XML2_2  cl2_2  IREF   cl2_3  VSS   sky130_fd_pr__nfet_01v8 w=1.085 l=20   nf=2   ad=0.1573  as=0.3146  pd=1.665  ps=3.33
XML2_3  cl2_3  IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1.085 l=20   nf=2   ad=0.1573  as=0.3146  pd=1.665  ps=3.33
XMF2    g      F2     cl2    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMFB2   VDD    FB2    cl2    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XML1_0  cl1    IREF   cl1_1  VSS   sky130_fd_pr__nfet_01v8 w=0.541 l=20   nf=1   ad=0.1569  as=0.1569  pd=1.662  ps=1.662   ; 4 in series, one finger a device, 8 % wide
XML1_1  cl1_1  IREF   cl1_2  VSS   sky130_fd_pr__nfet_01v8 w=0.541 l=20   nf=1   ad=0.1569  as=0.1569  pd=1.662  ps=1.662
XML1_2  cl1_2  IREF   cl1_3  VSS   sky130_fd_pr__nfet_01v8 w=0.541 l=20   nf=1   ad=0.1569  as=0.1569  pd=1.662  ps=1.662
XML1_3  cl1_3  IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.541 l=20   nf=1   ad=0.1569  as=0.1569  pd=1.662  ps=1.662
XMF1    g      F1     cl1    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMFB1   VDD    FB1    cl1    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

XML0_0  cl0    IREF   cl0_1  VSS   sky130_fd_pr__nfet_01v8 w=0.545 l=20   nf=1   ad=0.158   as=0.158   pd=1.67   ps=1.67    ; 8 in series, 9 % wide
XML0_1  cl0_1  IREF   cl0_2  VSS   sky130_fd_pr__nfet_01v8 w=0.545 l=20   nf=1   ad=0.158   as=0.158   pd=1.67   ps=1.67
XML0_2  cl0_2  IREF   cl0_3  VSS   sky130_fd_pr__nfet_01v8 w=0.545 l=20   nf=1   ad=0.158   as=0.158   pd=1.67   ps=1.67
XML0_3  cl0_3  IREF   cl0_4  VSS   sky130_fd_pr__nfet_01v8 w=0.545 l=20   nf=1   ad=0.158   as=0.158   pd=1.67   ps=1.67
XML0_4  cl0_4  IREF   cl0_5  VSS   sky130_fd_pr__nfet_01v8 w=0.545 l=20   nf=1   ad=0.158   as=0.158   pd=1.67   ps=1.67
XML0_5  cl0_5  IREF   cl0_6  VSS   sky130_fd_pr__nfet_01v8 w=0.545 l=20   nf=1   ad=0.158   as=0.158   pd=1.67   ps=1.67
XML0_6  cl0_6  IREF   cl0_7  VSS   sky130_fd_pr__nfet_01v8 w=0.545 l=20   nf=1   ad=0.158   as=0.158   pd=1.67   ps=1.67
XML0_7  cl0_7  IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.545 l=20   nf=1   ad=0.158   as=0.158   pd=1.67   ps=1.67
XMF0    g      F0     cl0    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58
XMFB0   VDD    FB0    cl0    VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1   ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------------------
* diode and header
* ---------------------------------------------------------------------------

* The diode and header are single instances with fingers, so that each
* draws for its whole area, as the units above do.

XMPD    g      g      VDD    VDD   sky130_fd_pr__pfet_01v8 w=20    l=0.5  nf=5   ad=3.48    as=3.48    pd=25.74  ps=25.74   ; same 4 um finger as the header
XMPH    VR     g      VDD    VDD   sky130_fd_pr__pfet_01v8 w=380   l=0.5  nf=95  ad=55.68   as=55.68   pd=411.84 ps=411.84  ; 19 x diode, saturated at VDS 0.2 V

.ends hp_fdac
