hp_injsw kicks with a0 and b0 held at one level
* ---------------------------------------------------------------------------
* hp_injsw_held.sp  switch kicks at a0 = b0, switch and its nodes alone
* ---------------------------------------------------------------------------

* ===========================================================================
* Supply, reference and controls
* ===========================================================================

Vdd     vdd    0   {vdd}
Vref    src    0   pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Rsrc    src    ref 50
Cpad    ref    0   0.5p
Ven     en_s   0   {vdd}
Ren     en_s   en  1k
Vseg    sg_s   0   0
Rseg    sg_s   seg 1k

* ===========================================================================
* Reference path and switch
* ===========================================================================

Xrx     vdd 0 ref ckr hp_refrx
Xpg     vdd 0 ckr en inj smp hp_pulsegen
Xsw     a0 a1 a2 a3 b0 b1 b2 b3 inj seg 0 hp_injsw

* Every ring node sits at mid supply through 2 k, about a ring inverter's
* output resistance at its crossing, with 50 fF, the node capacitance the
* ring bench finds. Holding a0 = b0 leaves only the switch's own charge.
Vmid    mid    0   {vdd/2}
Ra0     mid    a0  2k
Rb0     mid    b0  2k
Ra1     mid    a1  2k
Rb1     mid    b1  2k
Ra2     mid    a2  2k
Rb2     mid    b2  2k
Ra3     mid    a3  2k
Rb3     mid    b3  2k
Ca0     a0     0   50f
Cb0     b0     0   50f
Ca1     a1     0   50f
Cb1     b1     0   50f
Ca2     a2     0   50f
Cb2     b2     0   50f
Ca3     a3     0   50f
Cb3     b3     0   50f

.options method=trap
.csparam vsup = {vdd}

* ===========================================================================
* Runs
* ===========================================================================

* Over the second pulse and 300 ps after it: the largest a0 - b0 (the part
* that moves the crossing), the largest common move, and the charge that
* a0 - b0 holds 300 ps after the pulse, in fC on one node's 50 fF.
.control
set num_threads=1
let failures = 0
let run = 0
while run lt 2
  if run eq 1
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
  let diff   = v(a0) - v(b0)
  let common = (v(a0) + v(b0))/2 - half
  meas tran diff_max max diff from=$&t_from to=$&t_to
  meas tran diff_min min diff from=$&t_from to=$&t_to
  meas tran cm_max max common from=$&t_from to=$&t_to
  meas tran cm_min min common from=$&t_from to=$&t_to
  meas tran diff_end find diff at=$&t_to
  let kick_diff = 1000*diff_max
  if -diff_min gt diff_max
    let kick_diff = 1000*diff_min
  end
  let kick_cm = 1000*cm_max
  if -cm_min gt cm_max
    let kick_cm = 1000*cm_min
  end
  let charge_end = 50e-15*diff_end*1e15
  if run eq 0
    echo "kick_diff_mv_seg0 = $&kick_diff"
    echo "kick_cm_mv_seg0 = $&kick_cm"
    echo "diff_charge_fc_seg0 = $&charge_end"
  end
  if run eq 1
    echo "kick_diff_mv_seg1 = $&kick_diff"
    echo "kick_cm_mv_seg1 = $&kick_cm"
    echo "diff_charge_fc_seg1 = $&charge_end"
  end
  let run = run + 1
end
echo "failures = $&failures"
.endc
.end
