hp_osc  ring frequency over band and FINE, phase order and start-up

* ---------------------------------------------------------------------------
* codes and conditions, changed by alterparam in the control block
* ---------------------------------------------------------------------------

.param band=0 fine=511 iref=23.5u dead=0 hold=1
.param high=1.3

.param band_b0={vdd*(floor(band/1)  - 2*floor(band/2))}
.param band_b1={vdd*(floor(band/2)  - 2*floor(band/4))}
.param band_b2={vdd*(floor(band/4)  - 2*floor(band/8))}
.param band_b3={vdd*(floor(band/8)  - 2*floor(band/16))}
.param band_b4={vdd*(floor(band/16) - 2*floor(band/32))}
* FINE decoded as rtl/hp_fdec.sv does: unit k on while fine / 16 exceeds k
.param fine_u0={vdd*min(1, max(0, floor(fine/16) - 0))}
.param fine_u1={vdd*min(1, max(0, floor(fine/16) - 1))}
.param fine_u2={vdd*min(1, max(0, floor(fine/16) - 2))}
.param fine_u3={vdd*min(1, max(0, floor(fine/16) - 3))}
.param fine_u4={vdd*min(1, max(0, floor(fine/16) - 4))}
.param fine_u5={vdd*min(1, max(0, floor(fine/16) - 5))}
.param fine_u6={vdd*min(1, max(0, floor(fine/16) - 6))}
.param fine_u7={vdd*min(1, max(0, floor(fine/16) - 7))}
.param fine_u8={vdd*min(1, max(0, floor(fine/16) - 8))}
.param fine_u9={vdd*min(1, max(0, floor(fine/16) - 9))}
.param fine_u10={vdd*min(1, max(0, floor(fine/16) - 10))}
.param fine_u11={vdd*min(1, max(0, floor(fine/16) - 11))}
.param fine_u12={vdd*min(1, max(0, floor(fine/16) - 12))}
.param fine_u13={vdd*min(1, max(0, floor(fine/16) - 13))}
.param fine_u14={vdd*min(1, max(0, floor(fine/16) - 14))}
.param fine_u15={vdd*min(1, max(0, floor(fine/16) - 15))}
.param fine_u16={vdd*min(1, max(0, floor(fine/16) - 16))}
.param fine_u17={vdd*min(1, max(0, floor(fine/16) - 17))}
.param fine_u18={vdd*min(1, max(0, floor(fine/16) - 18))}
.param fine_u19={vdd*min(1, max(0, floor(fine/16) - 19))}
.param fine_u20={vdd*min(1, max(0, floor(fine/16) - 20))}
.param fine_u21={vdd*min(1, max(0, floor(fine/16) - 21))}
.param fine_u22={vdd*min(1, max(0, floor(fine/16) - 22))}
.param fine_u23={vdd*min(1, max(0, floor(fine/16) - 23))}
.param fine_u24={vdd*min(1, max(0, floor(fine/16) - 24))}
.param fine_u25={vdd*min(1, max(0, floor(fine/16) - 25))}
.param fine_u26={vdd*min(1, max(0, floor(fine/16) - 26))}
.param fine_u27={vdd*min(1, max(0, floor(fine/16) - 27))}
.param fine_u28={vdd*min(1, max(0, floor(fine/16) - 28))}
.param fine_u29={vdd*min(1, max(0, floor(fine/16) - 29))}
.param fine_u30={vdd*min(1, max(0, floor(fine/16) - 30))}
.param fine_l0={vdd*(floor(fine/1) - 2*floor(fine/2))}
.param fine_l1={vdd*(floor(fine/2) - 2*floor(fine/4))}
.param fine_l2={vdd*(floor(fine/4) - 2*floor(fine/8))}
.param fine_l3={vdd*(floor(fine/8) - 2*floor(fine/16))}

* ---------------------------------------------------------------------------
* supply, reference and control inputs
* ---------------------------------------------------------------------------

vdd    vdd    0      {vdd}
* test stimulus standing in for hp_bias
iref   vdd    iref   {iref}

vstart st_s   0      pwl(0 {hold*vdd} 3n {hold*vdd} 3.05n 0)
vinj   inj_s  0      0
rstart st_s   start  1k
rinj   inj_s  inj    1k

* codes leave reset at 0.5 ns, 1 kOhm standard-cell drive
vb0    bs0    0      pwl(0 0 0.5n 0 0.55n {band_b0})
vb1    bs1    0      pwl(0 0 0.5n 0 0.55n {band_b1})
vb2    bs2    0      pwl(0 0 0.5n 0 0.55n {band_b2})
vb3    bs3    0      pwl(0 0 0.5n 0 0.55n {band_b3})
vb4    bs4    0      pwl(0 0 0.5n 0 0.55n {band_b4})
vseg   ss4    0      pwl(0 0 0.5n 0 0.55n {band_b4})
rb0    bs0    band0  1k
rb1    bs1    band1  1k
rb2    bs2    band2  1k
rb3    bs3    band3  1k
rb4    bs4    band4  1k
rseg   ss4    seg    1k

vfu0   fus0   0      pwl(0 0 0.5n 0 0.55n {fine_u0})
vfub0  fubs0  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u0})
vfu1   fus1   0      pwl(0 0 0.5n 0 0.55n {fine_u1})
vfub1  fubs1  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u1})
vfu2   fus2   0      pwl(0 0 0.5n 0 0.55n {fine_u2})
vfub2  fubs2  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u2})
vfu3   fus3   0      pwl(0 0 0.5n 0 0.55n {fine_u3})
vfub3  fubs3  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u3})
vfu4   fus4   0      pwl(0 0 0.5n 0 0.55n {fine_u4})
vfub4  fubs4  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u4})
vfu5   fus5   0      pwl(0 0 0.5n 0 0.55n {fine_u5})
vfub5  fubs5  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u5})
vfu6   fus6   0      pwl(0 0 0.5n 0 0.55n {fine_u6})
vfub6  fubs6  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u6})
vfu7   fus7   0      pwl(0 0 0.5n 0 0.55n {fine_u7})
vfub7  fubs7  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u7})
vfu8   fus8   0      pwl(0 0 0.5n 0 0.55n {fine_u8})
vfub8  fubs8  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u8})
vfu9   fus9   0      pwl(0 0 0.5n 0 0.55n {fine_u9})
vfub9  fubs9  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u9})
vfu10  fus10  0      pwl(0 0 0.5n 0 0.55n {fine_u10})
vfub10 fubs10 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u10})
vfu11  fus11  0      pwl(0 0 0.5n 0 0.55n {fine_u11})
vfub11 fubs11 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u11})
vfu12  fus12  0      pwl(0 0 0.5n 0 0.55n {fine_u12})
vfub12 fubs12 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u12})
vfu13  fus13  0      pwl(0 0 0.5n 0 0.55n {fine_u13})
vfub13 fubs13 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u13})
vfu14  fus14  0      pwl(0 0 0.5n 0 0.55n {fine_u14})
vfub14 fubs14 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u14})
vfu15  fus15  0      pwl(0 0 0.5n 0 0.55n {fine_u15})
vfub15 fubs15 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u15})
vfu16  fus16  0      pwl(0 0 0.5n 0 0.55n {fine_u16})
vfub16 fubs16 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u16})
vfu17  fus17  0      pwl(0 0 0.5n 0 0.55n {fine_u17})
vfub17 fubs17 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u17})
vfu18  fus18  0      pwl(0 0 0.5n 0 0.55n {fine_u18})
vfub18 fubs18 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u18})
vfu19  fus19  0      pwl(0 0 0.5n 0 0.55n {fine_u19})
vfub19 fubs19 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u19})
vfu20  fus20  0      pwl(0 0 0.5n 0 0.55n {fine_u20})
vfub20 fubs20 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u20})
vfu21  fus21  0      pwl(0 0 0.5n 0 0.55n {fine_u21})
vfub21 fubs21 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u21})
vfu22  fus22  0      pwl(0 0 0.5n 0 0.55n {fine_u22})
vfub22 fubs22 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u22})
vfu23  fus23  0      pwl(0 0 0.5n 0 0.55n {fine_u23})
vfub23 fubs23 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u23})
vfu24  fus24  0      pwl(0 0 0.5n 0 0.55n {fine_u24})
vfub24 fubs24 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u24})
vfu25  fus25  0      pwl(0 0 0.5n 0 0.55n {fine_u25})
vfub25 fubs25 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u25})
vfu26  fus26  0      pwl(0 0 0.5n 0 0.55n {fine_u26})
vfub26 fubs26 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u26})
vfu27  fus27  0      pwl(0 0 0.5n 0 0.55n {fine_u27})
vfub27 fubs27 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u27})
vfu28  fus28  0      pwl(0 0 0.5n 0 0.55n {fine_u28})
vfub28 fubs28 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u28})
vfu29  fus29  0      pwl(0 0 0.5n 0 0.55n {fine_u29})
vfub29 fubs29 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u29})
vfu30  fus30  0      pwl(0 0 0.5n 0 0.55n {fine_u30})
vfub30 fubs30 0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_u30})
vfl0   fls0   0      pwl(0 0 0.5n 0 0.55n {fine_l0})
vflb0  flbs0  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_l0})
vfl1   fls1   0      pwl(0 0 0.5n 0 0.55n {fine_l1})
vflb1  flbs1  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_l1})
vfl2   fls2   0      pwl(0 0 0.5n 0 0.55n {fine_l2})
vflb2  flbs2  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_l2})
vfl3   fls3   0      pwl(0 0 0.5n 0 0.55n {fine_l3})
vflb3  flbs3  0      pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd - fine_l3})
rfu0   fus0   fu0    1k
rfub0  fubs0  fub0   1k
rfu1   fus1   fu1    1k
rfub1  fubs1  fub1   1k
rfu2   fus2   fu2    1k
rfub2  fubs2  fub2   1k
rfu3   fus3   fu3    1k
rfub3  fubs3  fub3   1k
rfu4   fus4   fu4    1k
rfub4  fubs4  fub4   1k
rfu5   fus5   fu5    1k
rfub5  fubs5  fub5   1k
rfu6   fus6   fu6    1k
rfub6  fubs6  fub6   1k
rfu7   fus7   fu7    1k
rfub7  fubs7  fub7   1k
rfu8   fus8   fu8    1k
rfub8  fubs8  fub8   1k
rfu9   fus9   fu9    1k
rfub9  fubs9  fub9   1k
rfu10  fus10  fu10   1k
rfub10 fubs10 fub10  1k
rfu11  fus11  fu11   1k
rfub11 fubs11 fub11  1k
rfu12  fus12  fu12   1k
rfub12 fubs12 fub12  1k
rfu13  fus13  fu13   1k
rfub13 fubs13 fub13  1k
rfu14  fus14  fu14   1k
rfub14 fubs14 fub14  1k
rfu15  fus15  fu15   1k
rfub15 fubs15 fub15  1k
rfu16  fus16  fu16   1k
rfub16 fubs16 fub16  1k
rfu17  fus17  fu17   1k
rfub17 fubs17 fub17  1k
rfu18  fus18  fu18   1k
rfub18 fubs18 fub18  1k
rfu19  fus19  fu19   1k
rfub19 fubs19 fub19  1k
rfu20  fus20  fu20   1k
rfub20 fubs20 fub20  1k
rfu21  fus21  fu21   1k
rfub21 fubs21 fub21  1k
rfu22  fus22  fu22   1k
rfub22 fubs22 fub22  1k
rfu23  fus23  fu23   1k
rfub23 fubs23 fub23  1k
rfu24  fus24  fu24   1k
rfub24 fubs24 fub24  1k
rfu25  fus25  fu25   1k
rfub25 fubs25 fub25  1k
rfu26  fus26  fu26   1k
rfub26 fubs26 fub26  1k
rfu27  fus27  fu27   1k
rfub27 fubs27 fub27  1k
rfu28  fus28  fu28   1k
rfub28 fubs28 fub28  1k
rfu29  fus29  fu29   1k
rfub29 fubs29 fub29  1k
rfu30  fus30  fu30   1k
rfub30 fubs30 fub30  1k
rfl0   fls0   fl0    1k
rflb0  flbs0  flb0   1k
rfl1   fls1   fl1    1k
rflb1  flbs1  flb1   1k
rfl2   fls2   fl2    1k
rflb2  flbs2  flb2   1k
rfl3   fls3   fl3    1k
rflb3  flbs3  flb3   1k

* ---------------------------------------------------------------------------
* DAC, oscillator and phase-buffer inputs
* ---------------------------------------------------------------------------

.include $ROOT/ip/hp_osc.spice

xdac   vdd 0 iref
+ fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15
+ fu16 fu17 fu18 fu19 fu20 fu21 fu22 fu23 fu24 fu25 fu26 fu27 fu28 fu29 fu30
+ fub0 fub1 fub2 fub3 fub4 fub5 fub6 fub7 fub8 fub9 fub10 fub11 fub12 fub13 fub14 fub15
+ fub16 fub17 fub18 fub19 fub20 fub21 fub22 fub23 fub24 fub25 fub26 fub27 fub28 fub29 fub30
+ fl0 fl1 fl2 fl3 flb0 flb1 flb2 flb3 vrd hp_fdac
vring  vrd    vr     0
xosc   vr 0 start inj seg band0 band1 band2 band3 band4 a0 a1 a2 a3 b0 b1 b2 b3 hp_osc

.subckt phase_input in out vdd
xmp    out    in     vdd    vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn    out    in     0      0     sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cnext  out    0      4f
.ends phase_input

xph0   a0     ph0    vdd    phase_input
xph1   b1     ph1    vdd    phase_input
xph2   a2     ph2    vdd    phase_input
xph3   b3     ph3    vdd    phase_input
xph4   b0     ph4    vdd    phase_input
xph5   a1     ph5    vdd    phase_input
xph6   b2     ph6    vdd    phase_input
xph7   a3     ph7    vdd    phase_input

* ---------------------------------------------------------------------------
* start state
* ---------------------------------------------------------------------------

* Every ring node starts at 0 V (rest). With dead = 1 the ring starts from the
* latch pattern instead, with START left low.
.ic v(a0)={dead*high} v(a2)={dead*high} v(b0)={dead*high} v(b2)={dead*high}
+   v(a1)=0 v(a3)=0 v(b1)=0 v(b3)=0

.options method=trap
.control
set num_threads=1

* ---------------------------------------------------------------------------
* frequency at the band and FINE ends
* ---------------------------------------------------------------------------

compose slot values 1 2 3 4 5 6 7

* period guess sets 50 steps a cycle and a stop time of 45 guessed cycles
compose bands   values 0    0    1    1    2     2    4    4    31   31
compose fines   values 0    511  0    511  0     511  0    511  0    511
compose guesses values 0.7n 0.6n 0.8n 0.7n 0.95n 0.8n 1.3n 1.1n 5.5n 4.6n
let case = 0
while case < 10
  let band = bands[case]
  let fine = fines[case]
  let guess = guesses[case]
  let tstep = guess / 50
  let tstop = 3.5n + 45 * guess
  alterparam band = $&band
  alterparam fine = $&fine
  reset
  tran $&tstep $&tstop 0 $&tstep
  let diff = v(a0) - v(b0)
  meas tran t_start when diff=0 rise=20 td=3.05n
  meas tran t_stop  when diff=0 rise=30 td=3.05n
  meas tran vr_mean avg v(vr) from=t_start to=t_stop
  let f_mhz = 10 / (t_stop - t_start) / 1e6
  if fine = 0
    set level = zero
  else
    set level = full
  end
  echo f_band{$&band}_{$level}_mhz = $&f_mhz
  if fine = 0
    set f_zero = $&f_mhz
  else
    let range_pct = 100 * (f_mhz / $f_zero - 1)
    let gain_khz_per_lsb = (f_mhz - $f_zero) / 511 * 1e3
    let lsb_pct = 100 * (f_mhz - $f_zero) / 511 / $f_zero
    echo fine_range_band{$&band}_pct = $&range_pct
    echo gain_band{$&band}_khz_per_lsb = $&gain_khz_per_lsb
    echo lsb_band{$&band}_pct = $&lsb_pct
  end
  if band = 0
    if fine = 511
      let header_vds_v = v(vdd)[0] - vr_mean
      print header_vds_v
    end
  end
  destroy all
  let case = case + 1
end

* ---------------------------------------------------------------------------
* mid FINE, supply current and phase order
* ---------------------------------------------------------------------------

alterparam band = 0
alterparam fine = 256
reset
tran 13p 35n 0 13p
let diff = v(a0) - v(b0)
meas tran t_start when diff=0 rise=20 td=3.05n
meas tran t_stop  when diff=0 rise=30 td=3.05n
meas tran vr_mean avg v(vr) from=t_start to=t_stop
meas tran i_mean  avg i(vring) from=t_start to=t_stop
let period = (t_stop - t_start) / 10
let f_band0_mid_mhz = 1e-6 / period
let i_ring_ma = i_mean * 1e3
let vr_mid_v = vr_mean
print f_band0_mid_mhz i_ring_ma vr_mid_v

* rising crossings in PH0 to PH7 order, each within T/16 of its slot
let level = vr_mean / 2
meas tran p0 when v(a0)=level rise=1 td=t_start
meas tran p1 when v(b1)=level rise=1 td=p0
meas tran p2 when v(a2)=level rise=1 td=p0
meas tran p3 when v(b3)=level rise=1 td=p0
meas tran p4 when v(b0)=level rise=1 td=p0
meas tran p5 when v(a1)=level rise=1 td=p0
meas tran p6 when v(b2)=level rise=1 td=p0
meas tran p7 when v(a3)=level rise=1 td=p0
let offset = vector(7)
let offset[0] = p1 - p0
let offset[1] = p2 - p0
let offset[2] = p3 - p0
let offset[3] = p4 - p0
let offset[4] = p5 - p0
let offset[5] = p6 - p0
let offset[6] = p7 - p0
let slip = offset - slot * period / 8
let phase_step_err_ps = vecmax(abs(slip)) * 1e12
let phase_order_ok = 0
if phase_step_err_ps < period * 1e12 / 16
  let phase_order_ok = 1
end
print phase_step_err_ps phase_order_ok
set f_rest = $&f_band0_mid_mhz
destroy all

* ---------------------------------------------------------------------------
* start from the latch pattern with START low
* ---------------------------------------------------------------------------

alterparam dead = 1
alterparam hold = 0
reset
tran 13p 35n 0 13p
let diff = v(a0) - v(b0)
meas tran t_start when diff=0 rise=20 td=3.05n
meas tran t_stop  when diff=0 rise=30 td=3.05n
meas tran vr_mean avg v(vr) from=t_start to=t_stop
let period = (t_stop - t_start) / 10
let f_dead_mhz = 1e-6 / period
let level = vr_mean / 2
meas tran p0 when v(a0)=level rise=1 td=t_start
meas tran p1 when v(b1)=level rise=1 td=p0
meas tran p2 when v(a2)=level rise=1 td=p0
meas tran p3 when v(b3)=level rise=1 td=p0
meas tran p4 when v(b0)=level rise=1 td=p0
meas tran p5 when v(a1)=level rise=1 td=p0
meas tran p6 when v(b2)=level rise=1 td=p0
meas tran p7 when v(a3)=level rise=1 td=p0
let offset = vector(7)
let offset[0] = p1 - p0
let offset[1] = p2 - p0
let offset[2] = p3 - p0
let offset[3] = p4 - p0
let offset[4] = p5 - p0
let offset[5] = p6 - p0
let offset[6] = p7 - p0
let slip = offset - slot * period / 8
let dead_step_err_ps = vecmax(abs(slip)) * 1e12
let dead_start_ok = 0
if dead_step_err_ps < period * 1e12 / 16
  if abs(f_dead_mhz / $f_rest - 1) < 0.01
    let dead_start_ok = 1
  end
end
print f_dead_mhz dead_step_err_ps dead_start_ok
destroy all
alterparam dead = 0
alterparam hold = 1

* ---------------------------------------------------------------------------
* reference current at 16 and 24 uA
* ---------------------------------------------------------------------------

alterparam iref = 20u
alterparam band = 0
alterparam fine = 511
reset
tran 13p 35n 0 13p
let diff = v(a0) - v(b0)
meas tran t_start when diff=0 rise=20 td=3.05n
meas tran t_stop  when diff=0 rise=30 td=3.05n
let f_band0_full_iref20_mhz = 10 / (t_stop - t_start) / 1e6
print f_band0_full_iref20_mhz
destroy all

alterparam iref = 28.5u
reset
tran 11p 30n 0 11p
let diff = v(a0) - v(b0)
meas tran t_start when diff=0 rise=20 td=3.05n
meas tran t_stop  when diff=0 rise=30 td=3.05n
meas tran vr_mean avg v(vr) from=t_start to=t_stop
let f_band0_full_iref28_mhz = 10 / (t_stop - t_start) / 1e6
let header_vds_iref28_v = v(vdd)[0] - vr_mean
print f_band0_full_iref28_mhz header_vds_iref28_v
destroy all

alterparam band = 31
alterparam fine = 0
reset
tran 100p 260n 0 100p
let diff = v(a0) - v(b0)
meas tran t_start when diff=0 rise=20 td=3.05n
meas tran t_stop  when diff=0 rise=30 td=3.05n
let f_band31_zero_iref28_mhz = 10 / (t_stop - t_start) / 1e6
print f_band31_zero_iref28_mhz
destroy all

* ---------------------------------------------------------------------------
* drift after START falls, band 0 at mid FINE
* ---------------------------------------------------------------------------

* 60 periods fit in 100 ns down to 600 MHz. This run goes last because its
* save list would hold for every later run.
alterparam iref = 20u
alterparam band = 0
alterparam fine = 256
reset
save a0 b0
tran 15p 1.12u 0 15p
let diff = v(a0) - v(b0)
meas tran t_early_first when diff=0 rise=1  td=103n
meas tran t_early_last  when diff=0 rise=61 td=103n
meas tran t_late_first  when diff=0 rise=1  td=1.003u
meas tran t_late_last   when diff=0 rise=61 td=1.003u
let f_early_mhz = 60 / (t_early_last - t_early_first) / 1e6
let f_late_mhz = 60 / (t_late_last - t_late_first) / 1e6
let drift_band0_pct = 100 * (f_late_mhz / f_early_mhz - 1)
print f_early_mhz f_late_mhz drift_band0_pct
.endc
.end
