hp_phbuf delay, duty and power at 800 MHz
* ---------------------------------------------------------------------------
* hp_phbuf.sp  delay, duty and power of hp_phbuf at 800 MHz
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------

vbuf     vbuf   0      {vdd}
vload    vload  0      {vdd}
vring    vring  0      1.3

* ---------------------------------------------------------------------------
* stand-in ring node
* ---------------------------------------------------------------------------

* An inverter on a 1.3 V rail into 90 fF stands in for the ring node, so IN
* swings 0 to 1.3 V with slopes near the ring's at its middle (about 4 and
* 8 mV/ps rising and falling, against 3.9 and 6.9 on the ring rig at tt).
vsrc     src    0      pulse(0 1.3 200p 150p 150p 475p 1250p)
xmnring  in     src    0      0      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
xmpring  in     src    vring  vring  sky130_fd_pr__pfet_01v8     w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36
cnode    in     0      90f   ; the node's own load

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

* The coupling bias settles within some 15 ns, and the edges are read from 50 ns.
tran 2p 56n 0 2p

* levels
meas tran vdd_v    avg v(vbuf) from=50n to=55n
let half = vdd_v/2
let low  = 0.2*vdd_v
let high = 0.8*vdd_v
meas tran out_max  max v(out) from=50.5n to=53n
meas tran out_min  min v(out) from=50.5n to=53n
meas tran aux_max  max v(aux) from=50.5n to=53n
meas tran aux_min  min v(aux) from=50.5n to=53n
meas tran in_max   max v(in) from=50.5n to=53n
meas tran in_min   min v(in) from=50.5n to=53n
let in_mid  = 0.5*(in_max + in_min)
let in_low  = in_min + 0.2*(in_max - in_min)
let in_high = in_min + 0.8*(in_max - in_min)

* input edge, 20 to 80 %
meas tran tin_rise trig v(in) val=$&in_low td=50.5n rise=1 targ v(in) val=$&in_high td=50.5n rise=1
meas tran tin_fall trig v(in) val=$&in_high td=50.5n fall=1 targ v(in) val=$&in_low td=50.5n fall=1

* output edge, 20 to 80 %
meas tran tout_rise trig v(out) val=$&low td=50.5n rise=1 targ v(out) val=$&high td=50.5n rise=1
meas tran tout_fall trig v(out) val=$&high td=50.5n fall=1 targ v(out) val=$&low td=50.5n fall=1

* middle crossings of the input, then every output edge after its input edge
meas tran tinr1    when v(in)=$&in_mid td=50.5n rise=1
meas tran tinf1    when v(in)=$&in_mid td=$&tinr1 fall=1
meas tran tinr2    when v(in)=$&in_mid td=$&tinf1 rise=1
meas tran tr1      when v(out)=$&half td=$&tinr1 rise=1
meas tran tf1      when v(out)=$&half td=$&tinf1 fall=1
meas tran tr2      when v(out)=$&half td=$&tinr2 rise=1
meas tran tar1     when v(aux)=$&half td=$&tinr1 rise=1
meas tran taf1     when v(aux)=$&half td=$&tinf1 fall=1

* power over four whole periods
meas tran ibuf     avg i(vbuf) from=50n to=55n
meas tran iload    avg i(vload) from=50n to=55n

let in_edge_ps  = 0.5*(tin_rise + tin_fall)*1e12
let out_edge_ps = 0.5*(tout_rise + tout_fall)*1e12
let tout_r      = tr1 - tinr1
let tout_f      = tf1 - tinf1
let taux_r      = tar1 - tinr1
let taux_f      = taf1 - tinf1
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
