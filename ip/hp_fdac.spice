* ---------------------------------------------------------------------------
* hp_fdac.spice  nine-bit current DAC and ring header
* ---------------------------------------------------------------------------

.subckt hp_fdac VDD VSS IREF FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 VR

* ---------------------------------------------------------------------------
* reference and fixed current
* ---------------------------------------------------------------------------

XMREF   IREF   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58 m=40     ; long units for matching
XMFIX   g      IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58 m=80     ; floor, 20 to 25 % fine range

* ---------------------------------------------------------------------------
* upper bits, parallel units
* ---------------------------------------------------------------------------

* Every bit steers its current between the diode and VDD instead of cutting
* it. Cut-off stacks collapsed to ground, and a one-LSB step recharged them
* through the diode: the ring jumped 0.8 % and settled over 40 ns.

XMSW4   g      FINE4  c4     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMDK4   VDD    FINEB4 c4     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP4   FINEB4 FINE4  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN4   FINEB4 FINE4  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS4   c4     IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58 m=1      ; 16 LSB a unit

XMSW5   g      FINE5  c5     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMDK5   VDD    FINEB5 c5     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP5   FINEB5 FINE5  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN5   FINEB5 FINE5  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS5   c5     IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58 m=2

XMSW6   g      FINE6  c6     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMDK6   VDD    FINEB6 c6     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP6   FINEB6 FINE6  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN6   FINEB6 FINE6  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS6   c6     IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58 m=4

XMSW7   g      FINE7  c7     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMDK7   VDD    FINEB7 c7     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP7   FINEB7 FINE7  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN7   FINEB7 FINE7  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS7   c7     IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58 m=8

XMSW8   g      FINE8  c8     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; switch drop under 10 mV
XMDK8   VDD    FINEB8 c8     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP8   FINEB8 FINE8  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN8   FINEB8 FINE8  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS8   c8     IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58 m=16

* ---------------------------------------------------------------------------
* lower bits, series units
* ---------------------------------------------------------------------------

* Series stacks of the unit halve the current per step, so every bit uses the
* same device. The stacks run a few per cent low, which only widens the steps
* at the carries (monotonic, DNL about +1.3 LSB).

XMSW0   g      FINE0  c0     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMDK0   VDD    FINEB0 c0     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP0   FINEB0 FINE0  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN0   FINEB0 FINE0  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS0_0 c0     IREF   c0_1   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58          ; 16 units in series
XMCS0_1 c0_1   IREF   c0_2   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_2 c0_2   IREF   c0_3   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_3 c0_3   IREF   c0_4   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_4 c0_4   IREF   c0_5   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_5 c0_5   IREF   c0_6   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_6 c0_6   IREF   c0_7   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_7 c0_7   IREF   c0_8   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_8 c0_8   IREF   c0_9   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_9 c0_9   IREF   c0_10  VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_10 c0_10  IREF   c0_11  VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_11 c0_11  IREF   c0_12  VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_12 c0_12  IREF   c0_13  VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_13 c0_13  IREF   c0_14  VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_14 c0_14  IREF   c0_15  VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS0_15 c0_15  IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

XMSW1   g      FINE1  c1     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMDK1   VDD    FINEB1 c1     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP1   FINEB1 FINE1  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN1   FINEB1 FINE1  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS1_0 c1     IREF   c1_1   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58          ; 8 units in series
XMCS1_1 c1_1   IREF   c1_2   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS1_2 c1_2   IREF   c1_3   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS1_3 c1_3   IREF   c1_4   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS1_4 c1_4   IREF   c1_5   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS1_5 c1_5   IREF   c1_6   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS1_6 c1_6   IREF   c1_7   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS1_7 c1_7   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

XMSW2   g      FINE2  c2     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMDK2   VDD    FINEB2 c2     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP2   FINEB2 FINE2  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN2   FINEB2 FINE2  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS2_0 c2     IREF   c2_1   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58          ; 4 units in series
XMCS2_1 c2_1   IREF   c2_2   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS2_2 c2_2   IREF   c2_3   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCS2_3 c2_3   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

XMSW3   g      FINE3  c3     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMDK3   VDD    FINEB3 c3     VSS   sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58          ; dump side, as the switch
XMIP3   FINEB3 FINE3  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMIN3   FINEB3 FINE3  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42          ; complement for steering
XMCS3_0 c3     IREF   c3_1   VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58          ; 2 units in series
XMCS3_1 c3_1   IREF   VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* diode and header
* ---------------------------------------------------------------------------

XMPD    g      g      VDD    VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.5  nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58 m=5      ; same unit as the header
XMPH    VR     g      VDD    VDD   sky130_fd_pr__pfet_01v8 w=4     l=0.5  nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58 m=95     ; 19 x diode, saturated at VDS 0.2 V

.ends hp_fdac
