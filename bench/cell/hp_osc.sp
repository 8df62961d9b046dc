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
.param fine_b0={vdd*(floor(fine/1)   - 2*floor(fine/2))}
.param fine_b1={vdd*(floor(fine/2)   - 2*floor(fine/4))}
.param fine_b2={vdd*(floor(fine/4)   - 2*floor(fine/8))}
.param fine_b3={vdd*(floor(fine/8)   - 2*floor(fine/16))}
.param fine_b4={vdd*(floor(fine/16)  - 2*floor(fine/32))}
.param fine_b5={vdd*(floor(fine/32)  - 2*floor(fine/64))}
.param fine_b6={vdd*(floor(fine/64)  - 2*floor(fine/128))}
.param fine_b7={vdd*(floor(fine/128) - 2*floor(fine/256))}
.param fine_b8={vdd*(floor(fine/256) - 2*floor(fine/512))}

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

vf0    fs0    0      pwl(0 0 0.5n 0 0.55n {fine_b0})
vf1    fs1    0      pwl(0 0 0.5n 0 0.55n {fine_b1})
vf2    fs2    0      pwl(0 0 0.5n 0 0.55n {fine_b2})
vf3    fs3    0      pwl(0 0 0.5n 0 0.55n {fine_b3})
vf4    fs4    0      pwl(0 0 0.5n 0 0.55n {fine_b4})
vf5    fs5    0      pwl(0 0 0.5n 0 0.55n {fine_b5})
vf6    fs6    0      pwl(0 0 0.5n 0 0.55n {fine_b6})
vf7    fs7    0      pwl(0 0 0.5n 0 0.55n {fine_b7})
vf8    fs8    0      pwl(0 0 0.5n 0 0.55n {fine_b8})
rf0    fs0    fine0  1k
rf1    fs1    fine1  1k
rf2    fs2    fine2  1k
rf3    fs3    fine3  1k
rf4    fs4    fine4  1k
rf5    fs5    fine5  1k
rf6    fs6    fine6  1k
rf7    fs7    fine7  1k
rf8    fs8    fine8  1k

* ---------------------------------------------------------------------------
* DAC, oscillator and phase-buffer inputs
* ---------------------------------------------------------------------------

.include $ROOT/ip/hp_osc.spice

xdac   vdd 0 iref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vrd hp_fdac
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
