holdphase control logic co-simulated against simple sources
* ---------------------------------------------------------------------------
* demo.sp  control logic co-simulated against simple sources
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vdd          = 1.8
.param hp_logic_lib = "$ROOT/build/cosim/hp_loop_logic.so"

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
vsup    vdd     0 {vdd}
vck     ckr_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rck     ckr_src ckr 1k
cck     ckr     0   20f

vrst    rst_n   0 pwl(0 0 40n 0 40.1n {vdd})
ven     enable  0 pwl(0 0 112n 0 112.1n {vdd})

* ---------------------------------------------------------------------------
* Detectors and counter
* ---------------------------------------------------------------------------
* POL reads the wanted half throughout, so injection starts on the 63-period
* fallback. EARLY reads 0 one period in four. The counter is not used in
* PRESET mode and stays at 0.
vpol    pol_src 0 dc {vdd}
vearly  early_src 0 pulse({vdd} 0 1092n 100p 100p 19.8n 80n)
rpol    pol_src   pol   1k
rearly  early_src early 1k
cpol    pol       0     20f
cearly  early     0     20f

vcnt9 cnt9 0 0
vcnt8 cnt8 0 0
vcnt7 cnt7 0 0
vcnt6 cnt6 0 0
vcnt5 cnt5 0 0
vcnt4 cnt4 0 0
vcnt3 cnt3 0 0
vcnt2 cnt2 0 0
vcnt1 cnt1 0 0
vcnt0 cnt0 0 0

* ---------------------------------------------------------------------------
* Preset codes
* ---------------------------------------------------------------------------
* BAND preset 9, FINE preset 300, N = 16
vrt4 rt4 0 {vdd}
vrt3 rt3 0 0
vrt2 rt2 0 0
vrt1 rt1 0 0
vrt0 rt0 0 0
vfp8 fp8 0 {vdd}
vfp7 fp7 0 0
vfp6 fp6 0 0
vfp5 fp5 0 {vdd}
vfp4 fp4 0 0
vfp3 fp3 0 {vdd}
vfp2 fp2 0 {vdd}
vfp1 fp1 0 0
vfp0 fp0 0 0
vbp4 bp4 0 0
vbp3 bp3 0 {vdd}
vbp2 bp2 0 0
vbp1 bp1 0 0
vbp0 bp0 0 {vdd}

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
.include $ROOT/bench/cosim/hp_loop_logic.inc

cfine0 fine0 0 5f
cfine1 fine1 0 5f
cfine2 fine2 0 5f
cfine3 fine3 0 5f
cfine4 fine4 0 5f
cfine5 fine5 0 5f
cfine6 fine6 0 5f
cfine7 fine7 0 5f
cfine8 fine8 0 5f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
tran 50p 8u

meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
let code = (v(fine0) gt half) + 2*(v(fine1) gt half) + 4*(v(fine2) gt half)
+        + 8*(v(fine3) gt half) + 16*(v(fine4) gt half) + 32*(v(fine5) gt half)
+        + 64*(v(fine6) gt half) + 128*(v(fine7) gt half) + 256*(v(fine8) gt half)
let bandcode = (v(bd0) gt half) + 2*(v(bd1) gt half) + 4*(v(bd2) gt half)
+            + 8*(v(bd3) gt half) + 16*(v(bd4) gt half)

meas tran band_end      find bandcode at=7990n
meas tran fine_end      find code     at=7990n
meas tran v_locked      find v(locked) at=7990n
meas tran t_pd          when v(pd)=half       fall=1
meas tran t_inj         when v(inj_en)=half   rise=1
meas tran t_track       when v(tracking)=half rise=1
meas tran t_lock        when v(locked)=half   rise=1

let locked_end = v_locked gt half
let t_pd_ns    = t_pd*1e9
let t_inj_ns   = t_inj*1e9
let t_track_ns = t_track*1e9
let t_lock_ns  = t_lock*1e9
print band_end fine_end locked_end t_pd_ns t_inj_ns t_track_ns t_lock_ns
.endc
.end
