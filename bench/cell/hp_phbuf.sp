hp_phbuf delay, duty and power at 800 MHz
* ---------------------------------------------------------------------------
* hp_phbuf.sp  delay, duty and power of hp_phbuf at 800 MHz
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------

vbuf     vbuf   0      {vdd}
vload    vload  0      {vdd}
vring    vring  0      1.4

* ---------------------------------------------------------------------------
* stand-in ring node
* ---------------------------------------------------------------------------

* A small inverter on a 1.4 V rail stands in for the ring node, so IN swings
* 0 to 1.4 V with edges near those of the ring.
vsrc     src    0      pulse(0 1.4 200p 30p 30p 595p 1250p)
xmnring  in     src    0      0      sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpring  in     src    vring  vring  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
cw_in    in     0      2f  ; 20 um

* ---------------------------------------------------------------------------
* buffer and loads
* ---------------------------------------------------------------------------

xbuf     vbuf   0      in     out    aux    hp_phbuf
xlane    vload  0      out    hp_laneload
xmnaux   auxo   aux    0      0      sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpaux   auxo   aux    vload  vload  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

.control
set num_threads=1
option method=trap

tran 2p 10.5n 0 2p

* levels
meas tran vdd_v    avg v(vbuf) from=5n to=10n
let half = vdd_v/2
let low  = 0.2*vdd_v
let high = 0.8*vdd_v
meas tran out_max  max v(out) from=5.5n to=8n
meas tran out_min  min v(out) from=5.5n to=8n
meas tran aux_max  max v(aux) from=5.5n to=8n
meas tran aux_min  min v(aux) from=5.5n to=8n

* input edge, 20 to 80 %
meas tran tin_rise trig v(in) val=0.28 td=5.5n rise=1 targ v(in) val=1.12 td=5.5n rise=1
meas tran tin_fall trig v(in) val=1.12 td=5.5n fall=1 targ v(in) val=0.28 td=5.5n fall=1

* output edge, 20 to 80 %
meas tran tout_rise trig v(out) val=$&low td=5.5n rise=1 targ v(out) val=$&high td=5.5n rise=1
meas tran tout_fall trig v(out) val=$&high td=5.5n fall=1 targ v(out) val=$&low td=5.5n fall=1

* delays
meas tran tout_r   trig v(in) val=0.7 td=5.5n rise=1 targ v(out) val=$&half td=5.5n rise=1
meas tran tout_f   trig v(in) val=0.7 td=5.5n fall=1 targ v(out) val=$&half td=5.5n fall=1
meas tran taux_r   trig v(in) val=0.7 td=5.5n rise=1 targ v(aux) val=$&half td=5.5n rise=1
meas tran taux_f   trig v(in) val=0.7 td=5.5n fall=1 targ v(aux) val=$&half td=5.5n fall=1

* duty
meas tran tr1      when v(out)=$&half td=5.5n rise=1
meas tran tf1      when v(out)=$&half td=5.5n fall=1
meas tran tr2      when v(out)=$&half td=5.5n rise=2
meas tran tinr1    when v(in)=0.7 td=5.5n rise=1
meas tran tinf1    when v(in)=0.7 td=5.5n fall=1
meas tran tinr2    when v(in)=0.7 td=5.5n rise=2

* power over four whole periods
meas tran ibuf     avg i(vbuf) from=5n to=10n
meas tran iload    avg i(vload) from=5n to=10n

let in_edge_ps  = 0.5*(tin_rise + tin_fall)*1e12
let out_edge_ps = 0.5*(tout_rise + tout_fall)*1e12
let tpd_out_ps  = 0.5*(tout_r + tout_f)*1e12
let tpd_aux_ps  = 0.5*(taux_r + taux_f)*1e12
let skew_out_ps = (tout_r - tout_f)*1e12
let skew_aux_ps = (taux_r - taux_f)*1e12
let duty_in     = (tinf1 - tinr1)/(tinr2 - tinr1)
let duty_out    = (tf1 - tr1)/(tr2 - tr1)
let p_buf_mw    = -ibuf*vdd_v*1e3
let p_load_mw   = -iload*vdd_v*1e3
let swing_out   = (out_max - out_min)/vdd_v
let swing_aux   = (aux_max - aux_min)/vdd_v
print in_edge_ps
print out_edge_ps
print tpd_out_ps
print tpd_aux_ps
print skew_out_ps
print skew_aux_ps
print duty_in
print duty_out
print p_buf_mw
print p_load_mw
print swing_out
print swing_aux

* fail on a missing or out-of-range figure
let bad = (out_max lt 0.95*vdd_v) + (out_min gt 0.05*vdd_v) + (aux_max lt 0.95*vdd_v) + (aux_min gt 0.05*vdd_v)
let bad = bad + (p_buf_mw gt 0.375) + (p_buf_mw lt 0.01)
let bad = bad + (duty_out lt 0.4) + (duty_out gt 0.6) + (tpd_out_ps lt 1) + (tpd_aux_ps lt 1)
let pass = 0
let pass = (bad eq 0)
if pass eq 0
  echo "hp_phbuf check failed"
  quit 1
end
.endc
.end
