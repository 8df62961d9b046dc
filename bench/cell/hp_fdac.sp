hp_fdac  code sweep into a resistive stand-in for the ring

* ---------------------------------------------------------------------------
* supply and reference
* ---------------------------------------------------------------------------

.param iref=23.5u
.param ring_load=1.1k

vdd    vdd    0      {vdd}
* test stimulus standing in for hp_bias
iref   vdd    iref   {iref}

* ---------------------------------------------------------------------------
* code inputs, 1 kOhm standard-cell drive
* ---------------------------------------------------------------------------

* The code is swept as a voltage and split into bits by behavioural sources,
* which belong to the bench only.
vcode  code   0      0
bf0    fs0    0      v = {vdd} * (floor(v(code) / 1)   - 2 * floor(v(code) / 2))
bf1    fs1    0      v = {vdd} * (floor(v(code) / 2)   - 2 * floor(v(code) / 4))
bf2    fs2    0      v = {vdd} * (floor(v(code) / 4)   - 2 * floor(v(code) / 8))
bf3    fs3    0      v = {vdd} * (floor(v(code) / 8)   - 2 * floor(v(code) / 16))
bf4    fs4    0      v = {vdd} * (floor(v(code) / 16)  - 2 * floor(v(code) / 32))
bf5    fs5    0      v = {vdd} * (floor(v(code) / 32)  - 2 * floor(v(code) / 64))
bf6    fs6    0      v = {vdd} * (floor(v(code) / 64)  - 2 * floor(v(code) / 128))
bf7    fs7    0      v = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
bf8    fs8    0      v = {vdd} * (floor(v(code) / 256) - 2 * floor(v(code) / 512))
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
* DAC and ring stand-in
* ---------------------------------------------------------------------------

xdac   vdd 0 iref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vr hp_fdac
vsense vr     vrl    0
rload  vrl    0      {ring_load}

.options method=trap
.control
set num_threads=1

* codes 0 to 511, offset by a quarter code so floor() never sits on an edge
dc vcode 0.25 511.25 1
let header = i(vsense)
let supply = v(vdd)

let vr_code0_v    = v(vr)[0]
let vr_code511_v  = v(vr)[511]
let i_code0_ua    = header[0] * 1e6
let i_code1_ua    = header[1] * 1e6
let i_code255_ua  = header[255] * 1e6
let i_code256_ua  = header[256] * 1e6
let i_code511_ua  = header[511] * 1e6
let vds_code511_v = supply[511] - v(vr)[511]

* steps and monotonicity
let step = header[1,511] - header[0,510]
let lsb_na = (header[511] - header[0]) / 511 * 1e9
let step_min_na = vecmin(step) * 1e9
let step_max_na = vecmax(step) * 1e9
let dnl_worst_lsb = vecmax(abs(step / (lsb_na * 1e-9) - 1))
let lsb_step_pct = 100 * (header[1] - header[0]) / header[0]
let monotonic = 0
if step_min_na > 0
  let monotonic = 1
end
print vr_code0_v vr_code511_v vds_code511_v
print i_code0_ua i_code1_ua i_code255_ua i_code256_ua i_code511_ua
print lsb_na step_min_na step_max_na dnl_worst_lsb lsb_step_pct monotonic

* reference current at the ss and ff ends of hp_bias
alterparam iref = 20u
reset
dc vcode 0.25 511.25 511
let header = i(vsense)
let i_code511_iref20_ua = header[1] * 1e6
print i_code511_iref20_ua
alterparam iref = 28.5u
reset
dc vcode 0.25 511.25 511
let header = i(vsense)
let i_code511_iref28_ua = header[1] * 1e6
let vds_code511_iref28_v = v(vdd)[1] - v(vr)[1]
print i_code511_iref28_ua vds_code511_iref28_v
.endc
.end
