hp_injsw kicks on the stopped ring
* ---------------------------------------------------------------------------
* hp_injsw.sp  a0 and b0 kicks of the injection switch, ring held by START
* ---------------------------------------------------------------------------

.include $ROOT/ip/hp_osc.spice

* ===========================================================================
* Supply, reference and controls
* ===========================================================================

Vdd     vdd    0   {vdd}
Vref    src    0   pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Rsrc    src    ref 50
Cpad    ref    0   0.5p
Ven     en_s   0   {vdd}
Ren     en_s   en  1k
Vstart  st_s   0   {vdd}
Rstart  st_s   start 1k
Vpd     pd_s   0   0
Rpd     pd_s   pd  1k
Vseg    sg_s   0   0
Rseg    sg_s   seg 1k

* band 3 to start with, FINE at mid scale
Vbd0    bd0_s  0   {vdd}
Vbd1    bd1_s  0   {vdd}
Vbd2    bd2_s  0   0
Vbd3    bd3_s  0   0
Vbd4    bd4_s  0   0
Rbd0    bd0_s  bd0 1k
Rbd1    bd1_s  bd1 1k
Rbd2    bd2_s  bd2 1k
Rbd3    bd3_s  bd3 1k
Rbd4    bd4_s  bd4 1k
Vfh     fh_s   0   {vdd}
Rfh     fh_s   fh  1k

* ===========================================================================
* Reference path, bias and stopped oscillator
* ===========================================================================

Xrx     vdd 0 ref ckr hp_refrx
Xpg     vdd 0 ckr en inj smp hp_pulsegen
Xbias   vdd 0 pd iref hp_bias
* FINE 256: units 0 to 15 on, the low bits off
Xdac    vdd 0 iref
+ fh fh fh fh fh fh fh fh fh fh fh fh fh fh fh fh
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd vr hp_fdac
Xosc    vr 0 start inj seg bd0 bd1 bd2 bd3 bd4 a0 a1 a2 a3 b0 b1 b2 b3 hp_osc

.options method=trap
.csparam vsup = {vdd}

* ===========================================================================
* Runs
* ===========================================================================

* Each kick is the largest move of the node away from its level just before
* the second pulse, over that pulse and 300 ps after it.
.control
set num_threads=1
let failures = 0
let run = 0
let a0_pre = -1
let b0_pre = -1
let a0_max = -1
let a0_min = -1
let b0_max = -1
let b0_min = -1
let t_ir = -1
let t_if = -1
while run lt 4
  if run eq 1
    alter vseg dc = $&vsup
  end
  if run eq 2
    alter vseg dc = 0
    alter vbd0 dc = 0
    alter vbd1 dc = 0
    alter vbd2 dc = $&vsup
    alter vbd3 dc = $&vsup
  end
  if run eq 3
    alter vseg dc = $&vsup
  end
  tran 2p 30n 0 5p
  let half = v(vdd)[0]/2
  meas tran t_ir when v(inj)=$&half rise=2
  meas tran t_if when v(inj)=$&half fall=2
  if t_ir lt 0 or t_if lt 0
    echo "error: run $&run has no second INJ pulse"
    let failures = failures + 1
  end
  let t_from = t_ir - 100e-12
  let t_to   = t_if + 300e-12
  meas tran a0_pre find v(a0) at=$&t_from
  meas tran b0_pre find v(b0) at=$&t_from
  meas tran a0_max max v(a0) from=$&t_from to=$&t_to
  meas tran a0_min min v(a0) from=$&t_from to=$&t_to
  meas tran b0_max max v(b0) from=$&t_from to=$&t_to
  meas tran b0_min min v(b0) from=$&t_from to=$&t_to
  let kick_a0 = 1000*(a0_max - a0_pre)
  if a0_pre - a0_min gt a0_max - a0_pre
    let kick_a0 = -1000*(a0_pre - a0_min)
  end
  let kick_b0 = 1000*(b0_max - b0_pre)
  if b0_pre - b0_min gt b0_max - b0_pre
    let kick_b0 = -1000*(b0_pre - b0_min)
  end
  if run eq 0
    echo "kick_a0_mv_band3_seg0 = $&kick_a0"
    echo "kick_b0_mv_band3_seg0 = $&kick_b0"
  end
  if run eq 1
    echo "kick_a0_mv_band3_seg1 = $&kick_a0"
    echo "kick_b0_mv_band3_seg1 = $&kick_b0"
  end
  if run eq 2
    echo "kick_a0_mv_band12_seg0 = $&kick_a0"
    echo "kick_b0_mv_band12_seg0 = $&kick_b0"
  end
  if run eq 3
    echo "kick_a0_mv_band12_seg1 = $&kick_a0"
    echo "kick_b0_mv_band12_seg1 = $&kick_b0"
  end
  let run = run + 1
end
echo "failures = $&failures"
.endc
.end
