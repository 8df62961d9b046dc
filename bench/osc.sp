osc  drawn oscillator core alone at band 0, injection off, 1.0 mA fed into VR

* ---------------------------------------------------------------------------
* osc.sp  band 0 frequency of the drawn core
* ---------------------------------------------------------------------------

.param feed=1m

ivr    0      vr     {feed}
vstart start  0      pwl(0 {vdd} 1n {vdd} 1.05n 0)
xosc   vr 0 start 0 0 0 0 0 0 0 a0 a1 a2 a3 b0 b1 b2 b3 hp_osc

.options method=trap
.control
set num_threads=1

* sentinels, kept only when a measure fails
let t_first = -1
let t_last  = -1
let period  = -1

* ---------------------------------------------------------------------------
* coarse run for the period
* ---------------------------------------------------------------------------

tran 20p 25n 0 20p
let diff = v(a0) - v(b0)
meas tran t_first when diff=0 rise=3 td=1.05n
meas tran t_last  when diff=0 rise=8 td=1.05n
let period = (t_last - t_first) / 5
if period le 0
  echo "osc: no period from the coarse run, the ring did not start"
  quit 1
end
destroy all

* ---------------------------------------------------------------------------
* 50 steps a cycle, 20 cycles to settle, 10 measured
* ---------------------------------------------------------------------------

let tstep = period / 50
let tstop = 1.05n + 34 * period
let t_first  = -1
let t_last   = -1
let swing_hi = 0
let swing_lo = 0
tran $&tstep $&tstop 0 $&tstep
let diff = v(a0) - v(b0)
meas tran t_first when diff=0 rise=21 td=1.05n
meas tran t_last  when diff=0 rise=31 td=1.05n
meas tran swing_hi max v(a0) from=t_first to=t_last
meas tran swing_lo min v(a0) from=t_first to=t_last
let bad = (t_first le 0) + (t_last le t_first) + (swing_hi - swing_lo lt 0.5)
if bad gt 0
  echo "osc: band 0 measure failed or the ring stopped"
  quit 1
end

let f_band0_mhz = 10 / (t_last - t_first) / 1e6
let swing_v = swing_hi - swing_lo
echo "f_band0_mhz = $&f_band0_mhz"
echo "swing_v = $&swing_v"

* analysis time of this one-thread run, about its CPU time
rusage time
.endc
.end
