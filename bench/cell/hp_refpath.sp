hp_refpath  reference receiver, injection and sampling pulses, detector clock
* ---------------------------------------------------------------------------
* hp_refpath.sp  reference path timing at one corner
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies and reference pad
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vss     vss   0     0
* The pulse generator has its own supply so that its power can be read.
Vpg     vpg   0     {vdd}
Ven     en    0     {vdd}
Vseg    seg   0     {vdd}
Vref    src   0     dc 0 ac 1 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
* The source resistor is noiseless so that only the receiver adds jitter.
Rsrc    src   pad   50 noisy=0
Cpad    pad   0     0.5p

* ---------------------------------------------------------------------------
* cells under test
* ---------------------------------------------------------------------------
Xrx     vdd   vss   pad   ckr        hp_refrx
Xpg     vpg   vss   ckr   en    inj  smp  hp_pulsegen
Xpd     vdd   vss   ckr   smp   ckpd rst  hp_pdclk

* ---------------------------------------------------------------------------
* ring node stand-ins
* ---------------------------------------------------------------------------
* Every ring node sits at the ring's mid level through 2 k, about a ring
* inverter's output resistance at its crossing, with 50 fF. Stage 2 swings
* 0.4 V apart and flips between reference periods, so that POL must read
* 1, 0, 1 on the three pulses whether or not injection is on.
Vmid    mid   0     0.6
Vb2     b2s   0     pulse(0.8 0.4 12n 0.2n 0.2n 19.8n 40n)
Va2     a2s   0     pulse(0.4 0.8 12n 0.2n 0.2n 19.8n 40n)
Ra0     mid   a0    2k
Rb0     mid   b0    2k
Ra1     mid   a1    2k
Rb1     mid   b1    2k
Ra2     a2s   a2    2k
Rb2     b2s   b2    2k
Ra3     mid   a3    2k
Rb3     mid   b3    2k
Ca0     a0    0     50f
Cb0     b0    0     50f
Ca1     a1    0     50f
Cb1     b1    0     50f
Ca2     a2    0     50f
Cb2     b2    0     50f
Ca3     a3    0     50f
Cb3     b3    0     50f

* ---------------------------------------------------------------------------
* loads
* ---------------------------------------------------------------------------
* logic clock input
XLN     lq    ckr   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
XLP     lq    ckr   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Clq     lq    0     10f

* INJ drives the injection switch, SMP both detectors and the stage 1 and 3
* dummy samplers, with the wires of hp_clockgen
Xsw     a0    a1    a2    a3    b0    b1    b2    b3    inj   seg   vss   hp_injsw
Xearly  vdd   vss   smp   rst   ckpd  a0    b0    early hp_bbpd
Xpol    vdd   vss   smp   rst   ckpd  b2    a2    pol   hp_bbpd
XS1a    h1a   smp   a1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1b    h1b   smp   b1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3a    h3a   smp   a3    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3b    h3b   smp   b3    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1a    h1a   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
XH1b    h1b   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
XH3a    h3a   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
XH3b    h3b   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
cw_inj  inj   0     5f   ; 50 um
cw_smp  smp   0     8f   ; 80 um
Cearly  early 0     5f
Cpol    pol   0     5f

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
* injection enabled, SEG high
* ---------------------------------------------------------------------------
tran 0.5p 52n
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
meas tran t_smp_r   when v(smp)=$&half  rise=2
meas tran t_smp_f   when v(smp)=$&half  fall=2
meas tran t_ckpd_r  when v(ckpd)=$&half rise=2
meas tran t_ckpd_1  when v(ckpd)=$&half rise=1
meas tran t_ckpd_f  when v(ckpd)=$&half fall=1
meas tran t_rst_f   when v(rst)=$&half  fall=2
meas tran t_lo      when v(inj)=$&lo    rise=2
meas tran t_hi      when v(inj)=$&hi    rise=2
meas tran t_hi_f    when v(inj)=$&hi    fall=2
meas tran t_lo_f    when v(inj)=$&lo    fall=2
meas tran s_lo      when v(smp)=$&lo    rise=2
meas tran s_hi      when v(smp)=$&hi    rise=2
meas tran s_hi_f    when v(smp)=$&hi    fall=2
meas tran s_lo_f    when v(smp)=$&lo    fall=2
meas tran rxb_slope find drxb when v(xrx.rxb)=$&half fall=2
meas tran i_pg      avg i(vpg) from=20n to=40n
meas tran pol_1     find v(pol) at=10n
meas tran pol_2     find v(pol) at=30n
meas tran pol_3     find v(pol) at=50n

let inj_width_ps       = (t_inj_f - t_inj_r)*1e12
let smp_width_ps       = (t_smp_f - t_smp_r)*1e12
let rise_skew_ps       = (t_smp_r - t_inj_r)*1e12
let fall_skew_ps       = (t_smp_f - t_inj_f)*1e12
let t_ckr_ps           = (t_ckr - t_ref)*1e12
let t_inj_ps           = ((t_inj_r + t_inj_f)/2 - t_ref)*1e12
let t_ckpd_ps          = (t_ckpd_r - t_ref)*1e12
let strobe_gap_ps      = (t_ckpd_r - t_smp_f)*1e12
let rst_lead_ps        = (t_smp_r - t_rst_f)*1e12
let inj_rise_ps        = (t_hi - t_lo)*1e12
let inj_fall_ps        = (t_lo_f - t_hi_f)*1e12
let smp_rise_ps        = (s_hi - s_lo)*1e12
let smp_fall_ps        = (s_lo_f - s_hi_f)*1e12
let ckpd_high_ns       = (t_ckpd_f - t_ckpd_1)*1e9
let ref_slope_v_per_ps = slope*1e-12
let rx_vm_v            = $vm_text
let pg_power_uw        = -i_pg*v(vdd)[0]*1e6
let pol_on_1           = pol_1
let pol_on_2           = pol_2
let pol_on_3           = pol_3
set rxb_slope_text = "$&rxb_slope"
set smp_centre_text = "$&t_smp_r"
print inj_width_ps smp_width_ps rise_skew_ps fall_skew_ps inj_rise_ps smp_rise_ps inj_fall_ps smp_fall_ps
print t_ckr_ps t_inj_ps t_ckpd_ps strobe_gap_ps rst_lead_ps ckpd_high_ns ref_slope_v_per_ps rx_vm_v
print pg_power_uw pol_on_1 pol_on_2 pol_on_3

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
* injection enabled, SEG low
* ---------------------------------------------------------------------------
alter Vref dc=0
alter Vseg dc=0
tran 1p 32n
let half               = v(vdd)[0]/2
meas tran u_inj_r   when v(inj)=$&half  rise=2
meas tran u_inj_f   when v(inj)=$&half  fall=2
meas tran u_smp_r   when v(smp)=$&half  rise=2
meas tran u_smp_f   when v(smp)=$&half  fall=2
let inj_width_seg0_ps  = (u_inj_f - u_inj_r)*1e12
let rise_skew_seg0_ps  = (u_smp_r - u_inj_r)*1e12
let fall_skew_seg0_ps  = (u_smp_f - u_inj_f)*1e12
print inj_width_seg0_ps rise_skew_seg0_ps fall_skew_seg0_ps

* ---------------------------------------------------------------------------
* injection disabled
* ---------------------------------------------------------------------------
alter Vseg dc=0
alter Ven dc=0
tran 1p 52n
let half               = v(vdd)[0]/2
meas tran inj_max_v max v(inj)
meas tran v_smp_r   when v(smp)=$&half  rise=2
meas tran v_smp_f   when v(smp)=$&half  fall=2
meas tran v_strobe  when v(ckpd)=$&half rise=2
meas tran j_pg      avg i(vpg) from=20n to=40n
meas tran pol_1     find v(pol) at=10n
meas tran pol_2     find v(pol) at=30n
meas tran pol_3     find v(pol) at=50n
let smp_width_off_ps   = (v_smp_f - v_smp_r)*1e12
let smp_shift_off_ps   = (v_smp_r - $smp_centre_text)*1e12
let strobe_gap_off_ps  = (v_strobe - v_smp_f)*1e12
let pg_power_off_uw    = -j_pg*v(vdd)[0]*1e6
let pol_off_1          = pol_1
let pol_off_2          = pol_2
let pol_off_3          = pol_3
print inj_max_v smp_width_off_ps smp_shift_off_ps strobe_gap_off_ps pg_power_off_uw pol_off_1 pol_off_2 pol_off_3
.endc

.end
