hp_refpath  reference receiver, injection pulse and detector clock
* ---------------------------------------------------------------------------
* hp_refpath.sp  reference path timing at one corner
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies and reference pad
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Ven     en    0     {vdd}
Vref    src   0     dc 0 ac 1 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
* The source resistor is noiseless so that only the receiver adds jitter.
Rsrc    src   pad   50 noisy=0
Cpad    pad   0     0.5p

* ---------------------------------------------------------------------------
* cells under test
* ---------------------------------------------------------------------------
Xrx     vdd   vss   pad   ckr        hp_refrx
Xpg     vdd   vss   ckr   en    inj  hp_pulsegen
Xpd     vdd   vss   ckr   inj   ckpd  rst  hp_pdclk

* ---------------------------------------------------------------------------
* loads
* ---------------------------------------------------------------------------
* logic clock input
XLN     lq    ckr   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
XLP     lq    ckr   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Clq     lq    0     10f

* injection switch gates, then the eight sampler gates
XIN     vss   inj   vss vss sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=1 ad=8.7    as=8.7    pd=60.58 ps=60.58
XIS     vss   inj   vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5  nf=1 ad=0.9744 as=0.9744 pd=8.2   ps=8.2
cw_inj  inj   0     5f   ; 50 um

* two detector clock inverters and one hold equalizer
XCN1    c1    ckpd  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
XCP1    c1    ckpd  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCN2    c2    ckpd  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
XCP2    c2    ckpd  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
cw_ckpd ckpd  0     3f   ; 30 um
XEQ     e1    rst   e2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Ve      e1    0     0.6
Re      e1    e2    100k

* KLU gives wrong .noise results, so the sparse solver is used throughout.
.options method=trap sparse
.control
set num_threads=1

* ---------------------------------------------------------------------------
* receiver threshold
* ---------------------------------------------------------------------------
dc Vref 0 1.9 1m
meas dc vm find v(pad) when v(xrx.rxb)=v(pad)
set vm_text = "$&vm"

* ---------------------------------------------------------------------------
* injection enabled
* ---------------------------------------------------------------------------
tran 0.5p 32n
let half               = v(vdd)[0]/2
let lo                 = v(vdd)[0]*0.1
let hi                 = v(vdd)[0]*0.9
let dpad               = deriv(v(pad))
let drxb               = deriv(v(xrx.rxb))

meas tran t_ref     when v(pad)=$&half  rise=2
meas tran slope     find dpad when v(pad)=$vm_text rise=2
meas tran t_ckr     when v(ckr)=$&half  rise=2
meas tran t_inj_r   when v(inj)=$&half  rise=2
meas tran t_inj_f   when v(inj)=$&half  fall=2
meas tran t_ckpd_r  when v(ckpd)=$&half rise=2
meas tran t_ckpd_1  when v(ckpd)=$&half rise=1
meas tran t_ckpd_f  when v(ckpd)=$&half fall=1
meas tran t_rst_f   when v(rst)=$&half  fall=2
meas tran t_lo      when v(inj)=$&lo    rise=2
meas tran t_hi      when v(inj)=$&hi    rise=2
meas tran t_hi_f    when v(inj)=$&hi    fall=2
meas tran t_lo_f    when v(inj)=$&lo    fall=2
meas tran rxb_slope find drxb when v(xrx.rxb)=$&half fall=2

let width_ps           = (t_inj_f - t_inj_r)*1e12
let t_ckr_ps           = (t_ckr - t_ref)*1e12
let t_inj_ps           = ((t_inj_r + t_inj_f)/2 - t_ref)*1e12
let t_ckpd_ps          = (t_ckpd_r - t_ref)*1e12
let strobe_gap_ps      = (t_ckpd_r - t_inj_f)*1e12
let rst_lead_ps        = (t_inj_r - t_rst_f)*1e12
let inj_rise_ps        = (t_hi - t_lo)*1e12
let inj_fall_ps        = (t_lo_f - t_hi_f)*1e12
let ckpd_high_ns       = (t_ckpd_f - t_ckpd_1)*1e9
let ref_slope_v_per_ps = slope*1e-12
let rx_vm_v            = $vm_text
set rxb_slope_text = "$&rxb_slope"
print width_ps t_ckr_ps t_inj_ps t_ckpd_ps strobe_gap_ps rst_lead_ps inj_rise_ps inj_fall_ps ckpd_high_ns ref_slope_v_per_ps rx_vm_v

* ---------------------------------------------------------------------------
* receiver jitter estimate
* ---------------------------------------------------------------------------
* Total noise on the first stage output, biased at its threshold, over that
* node's slope on a 0.5 ns edge. It overstates the jitter, because the node
* crosses the high-gain region faster than its noise settles.
alter Vref dc=$vm_text
noise v(xrx.rxb) Vref dec 20 10k 20g
setplot noise2
let rx_jitter_est_ps   = onoise_total/abs($rxb_slope_text)*1e12
print rx_jitter_est_ps

* ---------------------------------------------------------------------------
* injection disabled
* ---------------------------------------------------------------------------
alter Vref dc=0
alter Ven dc=0
tran 0.5p 32n
meas tran inj_max_v max v(inj)
print inj_max_v
.endc

.end
