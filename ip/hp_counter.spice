* ---------------------------------------------------------------------------
* hp_counter.spice  gated 10-bit ripple counter
* ---------------------------------------------------------------------------

.subckt hp_counter VDD VSS CLK CNT_EN CNT_CLR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9
Xfront  VDD VSS CLK CNT_EN CNT_CLR gclk clr clrb hp_counter_front
Xstages VDD VSS gclk clr clrb CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9 hp_counter_stages
.ends hp_counter

* The front end keeps running between windows. The stages behind it hold
* still while CNT_CLR is high, which is all of tracking.
.subckt hp_counter_front VDD VSS CLK CNT_EN CNT_CLR GCLK CLR CLRB

* ---------------------------------------------------------------------------
* clock and clear buffers
* ---------------------------------------------------------------------------
XMN1      ckb     CLK     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; small load on the aux output
XMP1      ckb     CLK     VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; balanced edges
XMN2      cki     ckb     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; drives sync flops and gate
XMP2      cki     ckb     VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; balanced edges
XMN3      clrb    CNT_CLR VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; logic input, light load
XMP3      clrb    CNT_CLR VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; clear is not timed
XMN4      clr     clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; ten stage clears
XMP4      clr     clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; clear is not timed
cw_ckb           ckb     VSS 1f    ; 10 um
cw_cki           cki     VSS 1.5f  ; 15 um
cw_clrb          clrb    VSS 12f   ; 120 um
cw_clr           clr     VSS 12f   ; 120 um

* ---------------------------------------------------------------------------
* enable synchroniser
* ---------------------------------------------------------------------------
XMN11     enb     CNT_EN  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; logic input, light load
XMP11     enb     CNT_EN  VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; balanced edges
* retiming flop on rising CLK
XMN12     en_m    ckb     enb     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum, clock load is always on
XMP12     en_m    cki     enb     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum, clock load is always on
XMN13     en_mb   en_m    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP13     en_mb   en_m    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN14     en_mf   en_mb   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP14     en_mf   en_mb   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN15     en_m    cki     en_mf   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP15     en_m    ckb     en_mf   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN16     en_s    cki     en_mb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP16     en_s    ckb     en_mb   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN17     en_sb   en_s    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP17     en_sb   en_s    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN18     en_sf   en_sb   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP18     en_sf   en_sb   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN19     en_s    ckb     en_sf   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP19     en_s    cki     en_sf   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum

* The latch is open only while CLK is low, so the gate below never
* sees its enable change while CLK is high and cannot cut a pulse.
XMN20     en_l    ckb     en_sb   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP20     en_l    cki     en_sb   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN21     en_lb   en_l    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP21     en_lb   en_l    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN22     en_lf   en_lb   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP22     en_lf   en_lb   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN23     en_l    cki     en_lf   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP23     en_l    ckb     en_lf   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum

* ---------------------------------------------------------------------------
* clock gate
* ---------------------------------------------------------------------------
XMN31     gclkb   cki     gs      VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, fast fall
XMN32     gs      en_lb   VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; enable at the rail end
XMP31     gclkb   cki     VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; rise sets gclk fall
XMP32     gclkb   en_lb   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; enable edge not timed
* gclk is forced high in clear: stage 0 holds its cleared state with its
* clock high, and with the clock low its precharge fought the clear (71 uA).
XMN33     gclk    gclkb   ng      VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                  ; series pair, twice the inverter's
XMN33B    ng      clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                  ; series pair
XMP33     gclk    gclkb   VDD     VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                  ; sharp TSPC clock edge
XMP33B    gclk    clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; clear is not timed
cw_gclkb         gclkb   VSS 0.5f  ; 5 um
cw_gclk          gclk    VSS 1f    ; 10 um
.ends hp_counter_front

.subckt hp_counter_stages VDD VSS GCLK CLR CLRB CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9

* ---------------------------------------------------------------------------
* stage 0, TSPC toggle
* ---------------------------------------------------------------------------
* Stages 1 and 2 can rest with their clock at either level for the whole
* window, so every dynamic node has a keeper against leakage at 125 C.
* The x keeper and the y pull-down return through the clocked foot, so
* they are off while the clock is low and never fight the input or
* precharge stage. The clear pulls y low through the same foot, which is
* the state a cleared stage holds with its clock high.
* input stage
XMP101    xs0     bitb0   VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, x rises in half a period
XMP102    x0      gclk    xs0     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, x rises in half a period
XMN101    x0      bitb0   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; pulls x low while clock high
* precharge stage
XMP103    y0      gclk    VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; precharge within half a period
XMN102    y0      x0      ys0     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, fast evaluate
XMN103    ys0     gclk    VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; clocked foot
XMN104    y0      clr     ys0     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
* output stage
XMP104    bitb0   y0      VDD     VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58              ; drives next clock and own input
XMN105    bitb0   y0      zs0     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN106    zs0     gclk    VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; clocked foot
XMP105    bitb0   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
* keepers
XMN111    xb0     x0      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, low trip point
XMP111    xb0     x0      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, low trip point
XMN112    x0      xb0     ys0     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            ; holds x low, clocked foot
XMN113    yb0     y0      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, high trip point
XMP113    yb0     y0      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; sense, high trip point
XMN114    y0      yb0     ys0     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; holds y low, clocked foot
XMP114    y0      yb0     VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; holds y high, loses to evaluate
XMN115    CNT0    bitb0   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load, senses bitb
XMP115    CNT0    bitb0   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load, senses bitb
XMN116    bitb0   CNT0    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; bitb keeper, long channel
XMP116    bitb0   CNT0    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; bitb keeper, long channel
cw_x0            x0      VSS 0.3f  ; 3 um
cw_y0            y0      VSS 0.3f  ; 3 um
cw_bitb0         bitb0   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 1, TSPC toggle
* ---------------------------------------------------------------------------
* input stage
XMP201    xs1     bitb1   VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, x rises in half a period
XMP202    x1      bitb0   xs1     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, x rises in half a period
XMN201    x1      bitb1   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; pulls x low while clock high
* precharge stage
XMP203    y1      bitb0   VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; precharge within half a period
XMN202    y1      x1      ys1     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, fast evaluate
XMN203    ys1     bitb0   VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; clocked foot
XMN204    y1      clr     ys1     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
* output stage
XMP204    bitb1   y1      VDD     VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58              ; drives next clock and own input
XMN205    bitb1   y1      zs1     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN206    zs1     bitb0   VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; clocked foot
XMP205    bitb1   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
* keepers
XMN211    xb1     x1      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, low trip point
XMP211    xb1     x1      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, low trip point
XMN212    x1      xb1     ys1     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            ; holds x low, clocked foot
XMN213    yb1     y1      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, high trip point
XMP213    yb1     y1      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; sense, high trip point
XMN214    y1      yb1     ys1     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; holds y low, clocked foot
XMP214    y1      yb1     VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; holds y high, loses to evaluate
XMN215    CNT1    bitb1   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load, senses bitb
XMP215    CNT1    bitb1   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load, senses bitb
XMN216    bitb1   CNT1    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; bitb keeper, long channel
XMP216    bitb1   CNT1    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; bitb keeper, long channel
cw_x1            x1      VSS 0.3f  ; 3 um
cw_y1            y1      VSS 0.3f  ; 3 um
cw_bitb1         bitb1   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 2, TSPC toggle
* ---------------------------------------------------------------------------
* input stage
XMP301    xs2     bitb2   VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, x rises in half a period
XMP302    x2      bitb1   xs2     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, x rises in half a period
XMN301    x2      bitb2   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; pulls x low while clock high
* precharge stage
XMP303    y2      bitb1   VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; precharge within half a period
XMN302    y2      x2      ys2     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair, fast evaluate
XMN303    ys2     bitb1   VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; clocked foot
XMN304    y2      clr     ys2     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
* output stage
XMP304    bitb2   y2      VDD     VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58              ; drives next clock and own input
XMN305    bitb2   y2      zs2     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN306    zs2     bitb1   VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; clocked foot
XMP305    bitb2   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
* keepers
XMN311    xb2     x2      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, low trip point
XMP311    xb2     x2      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, low trip point
XMN312    x2      xb2     ys2     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            ; holds x low, clocked foot
XMN313    yb2     y2      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; sense, high trip point
XMP313    yb2     y2      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; sense, high trip point
XMN314    y2      yb2     ys2     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; holds y low, clocked foot
XMP314    y2      yb2     VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; holds y high, loses to evaluate
XMN315    CNT2    bitb2   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load, senses bitb
XMP315    CNT2    bitb2   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load, senses bitb
XMN316    bitb2   CNT2    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; bitb keeper, long channel
XMP316    bitb2   CNT2    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              ; bitb keeper, long channel
cw_x2            x2      VSS 0.3f  ; 3 um
cw_y2            y2      VSS 0.3f  ; 3 um
cw_bitb2         bitb2   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 3, static toggle
* ---------------------------------------------------------------------------
* Transmission-gate master-slave flop. The master resets through a NAND
* and the slave through a NOR, so a clear holds with either clock level.
XMN401    ckb3    bitb2   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; local clock complement
XMP401    ckb3    bitb2   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; local clock complement
* master
XMN402    mst3    ckb3    bitb3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP402    mst3    bitb2   bitb3   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN403    msta3   mst3    ms3     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMN404    ms3     clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMP403    msta3   mst3    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; small, edge not timed
XMP404    msta3   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; clear, not timed
XMN405    mstf3   msta3   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP405    mstf3   msta3   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN406    mst3    bitb2   mstf3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP406    mst3    ckb3    mstf3   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
* slave
XMN407    slv3    bitb2   msta3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP407    slv3    ckb3    msta3   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN408    bit3    slv3    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN409    bit3    clr     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
XMP408    bit3    slv3    sp3     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMP409    sp3     clr     VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN410    bitb3   bit3    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; drives next clock
XMP410    bitb3   bit3    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; drives next clock
XMN411    slv3    ckb3    bitb3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP411    slv3    bitb2   bitb3   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN412    CNT3    bitb3   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load
XMP412    CNT3    bitb3   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load
cw_bitb3         bitb3   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 4, static toggle
* ---------------------------------------------------------------------------
XMN501    ckb4    bitb3   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; local clock complement
XMP501    ckb4    bitb3   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; local clock complement
* master
XMN502    mst4    ckb4    bitb4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP502    mst4    bitb3   bitb4   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN503    msta4   mst4    ms4     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMN504    ms4     clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMP503    msta4   mst4    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; small, edge not timed
XMP504    msta4   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; clear, not timed
XMN505    mstf4   msta4   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP505    mstf4   msta4   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN506    mst4    bitb3   mstf4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP506    mst4    ckb4    mstf4   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
* slave
XMN507    slv4    bitb3   msta4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP507    slv4    ckb4    msta4   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN508    bit4    slv4    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN509    bit4    clr     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
XMP508    bit4    slv4    sp4     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMP509    sp4     clr     VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN510    bitb4   bit4    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; drives next clock
XMP510    bitb4   bit4    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; drives next clock
XMN511    slv4    ckb4    bitb4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP511    slv4    bitb3   bitb4   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN512    CNT4    bitb4   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load
XMP512    CNT4    bitb4   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load
cw_bitb4         bitb4   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 5, static toggle
* ---------------------------------------------------------------------------
XMN601    ckb5    bitb4   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; local clock complement
XMP601    ckb5    bitb4   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; local clock complement
* master
XMN602    mst5    ckb5    bitb5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP602    mst5    bitb4   bitb5   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN603    msta5   mst5    ms5     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMN604    ms5     clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMP603    msta5   mst5    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; small, edge not timed
XMP604    msta5   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; clear, not timed
XMN605    mstf5   msta5   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP605    mstf5   msta5   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN606    mst5    bitb4   mstf5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP606    mst5    ckb5    mstf5   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
* slave
XMN607    slv5    bitb4   msta5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP607    slv5    ckb5    msta5   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN608    bit5    slv5    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN609    bit5    clr     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
XMP608    bit5    slv5    sp5     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMP609    sp5     clr     VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN610    bitb5   bit5    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; drives next clock
XMP610    bitb5   bit5    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; drives next clock
XMN611    slv5    ckb5    bitb5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP611    slv5    bitb4   bitb5   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN612    CNT5    bitb5   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load
XMP612    CNT5    bitb5   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load
cw_bitb5         bitb5   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 6, static toggle
* ---------------------------------------------------------------------------
XMN701    ckb6    bitb5   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; local clock complement
XMP701    ckb6    bitb5   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; local clock complement
* master
XMN702    mst6    ckb6    bitb6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP702    mst6    bitb5   bitb6   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN703    msta6   mst6    ms6     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMN704    ms6     clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMP703    msta6   mst6    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; small, edge not timed
XMP704    msta6   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; clear, not timed
XMN705    mstf6   msta6   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP705    mstf6   msta6   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN706    mst6    bitb5   mstf6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP706    mst6    ckb6    mstf6   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
* slave
XMN707    slv6    bitb5   msta6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP707    slv6    ckb6    msta6   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN708    bit6    slv6    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN709    bit6    clr     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
XMP708    bit6    slv6    sp6     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMP709    sp6     clr     VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN710    bitb6   bit6    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; drives next clock
XMP710    bitb6   bit6    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; drives next clock
XMN711    slv6    ckb6    bitb6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP711    slv6    bitb5   bitb6   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN712    CNT6    bitb6   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load
XMP712    CNT6    bitb6   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load
cw_bitb6         bitb6   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 7, static toggle
* ---------------------------------------------------------------------------
XMN801    ckb7    bitb6   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; local clock complement
XMP801    ckb7    bitb6   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; local clock complement
* master
XMN802    mst7    ckb7    bitb7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP802    mst7    bitb6   bitb7   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN803    msta7   mst7    ms7     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMN804    ms7     clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMP803    msta7   mst7    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; small, edge not timed
XMP804    msta7   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; clear, not timed
XMN805    mstf7   msta7   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP805    mstf7   msta7   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN806    mst7    bitb6   mstf7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP806    mst7    ckb7    mstf7   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
* slave
XMN807    slv7    bitb6   msta7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP807    slv7    ckb7    msta7   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN808    bit7    slv7    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN809    bit7    clr     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
XMP808    bit7    slv7    sp7     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMP809    sp7     clr     VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN810    bitb7   bit7    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; drives next clock
XMP810    bitb7   bit7    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; drives next clock
XMN811    slv7    ckb7    bitb7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP811    slv7    bitb6   bitb7   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN812    CNT7    bitb7   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load
XMP812    CNT7    bitb7   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load
cw_bitb7         bitb7   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 8, static toggle
* ---------------------------------------------------------------------------
XMN901    ckb8    bitb7   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; local clock complement
XMP901    ckb8    bitb7   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; local clock complement
* master
XMN902    mst8    ckb8    bitb8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP902    mst8    bitb7   bitb8   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN903    msta8   mst8    ms8     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMN904    ms8     clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMP903    msta8   mst8    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; small, edge not timed
XMP904    msta8   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; clear, not timed
XMN905    mstf8   msta8   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP905    mstf8   msta8   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN906    mst8    bitb7   mstf8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP906    mst8    ckb8    mstf8   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
* slave
XMN907    slv8    bitb7   msta8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP907    slv8    ckb8    msta8   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN908    bit8    slv8    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN909    bit8    clr     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
XMP908    bit8    slv8    sp8     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMP909    sp8     clr     VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN910    bitb8   bit8    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; drives next clock
XMP910    bitb8   bit8    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; drives next clock
XMN911    slv8    ckb8    bitb8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP911    slv8    bitb7   bitb8   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN912    CNT8    bitb8   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load
XMP912    CNT8    bitb8   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load
cw_bitb8         bitb8   VSS 1f    ; 10 um

* ---------------------------------------------------------------------------
* stage 9, static toggle
* ---------------------------------------------------------------------------
XMN1001   ckb9    bitb8   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; local clock complement
XMP1001   ckb9    bitb8   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; local clock complement
* master
XMN1002   mst9    ckb9    bitb9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP1002   mst9    bitb8   bitb9   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN1003   msta9   mst9    ms9     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMN1004   ms9     clrb    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; series pair
XMP1003   msta9   mst9    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; small, edge not timed
XMP1004   msta9   clrb    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; clear, not timed
XMN1005   mstf9   msta9   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP1005   mstf9   msta9   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           ; twice nfet
XMN1006   mst9    bitb8   mstf9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP1006   mst9    ckb9    mstf9   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
* slave
XMN1007   slv9    bitb8   msta9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP1007   slv9    ckb9    msta9   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN1008   bit9    slv9    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN1009   bit9    clr     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; clear, not timed
XMP1008   bit9    slv9    sp9     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMP1009   sp9     clr     VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  ; series pair
XMN1010   bitb9   bit9    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; drives next clock
XMP1010   bitb9   bit9    VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; drives next clock
XMN1011   slv9    ckb9    bitb9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMP1011   slv9    bitb8   bitb9   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; minimum
XMN1012   CNT9    bitb9   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           ; output load
XMP1012   CNT9    bitb9   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18              ; output load
cw_bitb9         bitb9   VSS 1f    ; 10 um

.ends hp_counter_stages
