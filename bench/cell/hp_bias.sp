hp_bias start-up, current and output impedance
* ---------------------------------------------------------------------------
* hp_bias.sp  start-up, current and output impedance of hp_bias
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* start from power-down
* ---------------------------------------------------------------------------

vdda     vdda   0      {vdd}
vpda     pdsa   0      pwl(0 {vdd} 500n {vdd} 500.1n 0)
rpda     pdsa   pda    1k
xbiasa   vdda   0      pda    irefa  hp_bias
xloada   irefa  irefa  0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* start from a supply ramp
* ---------------------------------------------------------------------------

vddb     vddb   0      pwl(0 0 500n 0 1500n {vdd})
xbiasb   vddb   0      0      irefb  hp_bias
xloadb   irefb  irefb  0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* output impedance
* ---------------------------------------------------------------------------

vddc     vddc   0      {vdd}
xbiasc   vddc   0      0      irefc  hp_bias
vpin     irefc  0      0.75

.control
set num_threads=1
option method=trap

* start-up
* The load's channel current is measured, because trap leaves its capacitive current ringing.
save all @m.xloada.msky130_fd_pr__nfet_01v8[id] @m.xloadb.msky130_fd_pr__nfet_01v8[id]
tran 1n 4u
let ia = @m.xloada.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xloadb.msky130_fd_pr__nfet_01v8[id]
meas tran ia_end   avg ia from=3.5u to=4u
meas tran ia_off   avg ia from=400n to=500n
meas tran ia_peak  max ia from=500n to=4u
meas tran ib_end   avg ib from=3.5u to=4u
meas tran idd_end  avg i(vdda) from=3.5u to=4u
meas tran vdd_end  avg v(vdda) from=3.5u to=4u
let target_a = 0.9*ia_end
let target_b = 0.9*ib_end
meas tran ta90 when ia=$&target_a cross=last
meas tran tb90 when ib=$&target_b cross=last
let iref_ua     = ia_end*1e6
let iref_ramp_ua = ib_end*1e6
let iref_off_na = ia_off*1e9
let iref_peak_ua = ia_peak*1e6
let t_start_ns  = (ta90 - 500.1e-9)*1e9
let t_ramp_ns   = (tb90 - 500e-9)*1e9
let p_bias_uw   = -idd_end*vdd_end*1e6
print iref_ua
print iref_ramp_ua
print iref_off_na
print iref_peak_ua
print t_start_ns
print t_ramp_ns
print p_bias_uw

* fail on a missing, zero or runaway figure
let bad = (iref_ua lt 5) + (iref_ua gt 60) + (abs(iref_ramp_ua - iref_ua) gt 0.01*iref_ua)
let bad = bad + (iref_off_na gt 100) + (t_start_ns gt 2000) + (t_ramp_ns gt 2000)
let pass = 0
let pass = (bad eq 0)
if pass eq 0
  echo "hp_bias start-up check failed"
  quit 1
end

* output impedance, pin from 0.5 to 1.0 V
dc vpin 0.5 1.0 0.05
meas dc ipin_lo find i(vpin) at=0.5
meas dc ipin_hi find i(vpin) at=1.0
meas dc ipin_mid find i(vpin) at=0.75
let iref_var_pct = 100*abs(ipin_hi - ipin_lo)/abs(ipin_mid)
print iref_var_pct

let pass = 0
let pass = (iref_var_pct lt 2)
if pass eq 0
  echo "hp_bias output impedance check failed"
  quit 1
end
.endc
.end
