hp_fdac  code sweep into a resistive stand-in for the ring

* ---------------------------------------------------------------------------
* supply and reference
* ---------------------------------------------------------------------------

.param iref=23.65u
.param ring_load=1.1k

vdd    vdd    0      {vdd}
* test stimulus standing in for hp_bias
iref   vdd    iref   {iref}

* ---------------------------------------------------------------------------
* decoded code, as hp_fdec drives it
* ---------------------------------------------------------------------------

* The code is swept as a voltage and decoded by behavioural sources, which
* belong to the bench only. Unit k is on while code / 16 exceeds k.
vcode  code   0      0
bup    up     0      v = floor(v(code) / 16)
bt0    t0     0      v = v(up) > 0  ? {vdd} : 0
bt1    t1     0      v = v(up) > 1  ? {vdd} : 0
bt2    t2     0      v = v(up) > 2  ? {vdd} : 0
bt3    t3     0      v = v(up) > 3  ? {vdd} : 0
bt4    t4     0      v = v(up) > 4  ? {vdd} : 0
bt5    t5     0      v = v(up) > 5  ? {vdd} : 0
bt6    t6     0      v = v(up) > 6  ? {vdd} : 0
bt7    t7     0      v = v(up) > 7  ? {vdd} : 0
bt8    t8     0      v = v(up) > 8  ? {vdd} : 0
bt9    t9     0      v = v(up) > 9  ? {vdd} : 0
bt10   t10    0      v = v(up) > 10 ? {vdd} : 0
bt11   t11    0      v = v(up) > 11 ? {vdd} : 0
bt12   t12    0      v = v(up) > 12 ? {vdd} : 0
bt13   t13    0      v = v(up) > 13 ? {vdd} : 0
bt14   t14    0      v = v(up) > 14 ? {vdd} : 0
bt15   t15    0      v = v(up) > 15 ? {vdd} : 0
bt16   t16    0      v = v(up) > 16 ? {vdd} : 0
bt17   t17    0      v = v(up) > 17 ? {vdd} : 0
bt18   t18    0      v = v(up) > 18 ? {vdd} : 0
bt19   t19    0      v = v(up) > 19 ? {vdd} : 0
bt20   t20    0      v = v(up) > 20 ? {vdd} : 0
bt21   t21    0      v = v(up) > 21 ? {vdd} : 0
bt22   t22    0      v = v(up) > 22 ? {vdd} : 0
bt23   t23    0      v = v(up) > 23 ? {vdd} : 0
bt24   t24    0      v = v(up) > 24 ? {vdd} : 0
bt25   t25    0      v = v(up) > 25 ? {vdd} : 0
bt26   t26    0      v = v(up) > 26 ? {vdd} : 0
bt27   t27    0      v = v(up) > 27 ? {vdd} : 0
bt28   t28    0      v = v(up) > 28 ? {vdd} : 0
bt29   t29    0      v = v(up) > 29 ? {vdd} : 0
bt30   t30    0      v = v(up) > 30 ? {vdd} : 0
btb0   tb0    0      v = {vdd} - v(t0)
btb1   tb1    0      v = {vdd} - v(t1)
btb2   tb2    0      v = {vdd} - v(t2)
btb3   tb3    0      v = {vdd} - v(t3)
btb4   tb4    0      v = {vdd} - v(t4)
btb5   tb5    0      v = {vdd} - v(t5)
btb6   tb6    0      v = {vdd} - v(t6)
btb7   tb7    0      v = {vdd} - v(t7)
btb8   tb8    0      v = {vdd} - v(t8)
btb9   tb9    0      v = {vdd} - v(t9)
btb10  tb10   0      v = {vdd} - v(t10)
btb11  tb11   0      v = {vdd} - v(t11)
btb12  tb12   0      v = {vdd} - v(t12)
btb13  tb13   0      v = {vdd} - v(t13)
btb14  tb14   0      v = {vdd} - v(t14)
btb15  tb15   0      v = {vdd} - v(t15)
btb16  tb16   0      v = {vdd} - v(t16)
btb17  tb17   0      v = {vdd} - v(t17)
btb18  tb18   0      v = {vdd} - v(t18)
btb19  tb19   0      v = {vdd} - v(t19)
btb20  tb20   0      v = {vdd} - v(t20)
btb21  tb21   0      v = {vdd} - v(t21)
btb22  tb22   0      v = {vdd} - v(t22)
btb23  tb23   0      v = {vdd} - v(t23)
btb24  tb24   0      v = {vdd} - v(t24)
btb25  tb25   0      v = {vdd} - v(t25)
btb26  tb26   0      v = {vdd} - v(t26)
btb27  tb27   0      v = {vdd} - v(t27)
btb28  tb28   0      v = {vdd} - v(t28)
btb29  tb29   0      v = {vdd} - v(t29)
btb30  tb30   0      v = {vdd} - v(t30)
bf0    f0     0      v = {vdd} * (floor(v(code) / 1) - 2 * floor(v(code) / 2))
bf1    f1     0      v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bf2    f2     0      v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bf3    f3     0      v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bfb0   fb0    0      v = {vdd} - v(f0)
bfb1   fb1    0      v = {vdd} - v(f1)
bfb2   fb2    0      v = {vdd} - v(f2)
bfb3   fb3    0      v = {vdd} - v(f3)

* ---------------------------------------------------------------------------
* DAC and ring stand-in
* ---------------------------------------------------------------------------

xdac   vdd 0 iref
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30
+ f0 f1 f2 f3 fb0 fb1 fb2 fb3
+ vr hp_fdac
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
