hp_bbpd trim network power and kickback
* ---------------------------------------------------------------------------
* hp_bbpd_trim.sp  detector trim power, kickback and code-step disturbance
* ---------------------------------------------------------------------------

* ===========================================================================
* Supply and stimulus
* ===========================================================================

Vdd   vdd    0  {vdd}                                        ; stimulus
Vcell vcell  0  {vdd}                                        ; detector alone

* Ring-node stand-ins held at the crossing level
Vinp  inp_s  0  0.6
Vinn  inn_s  0  0.6
Rinp  inp_s  inp  2k
Rinn  inn_s  inn  2k
Cinp  inp    0  40f
Cinn  inn    0  40f

* INJ, RST and CKPD as in hp_bbpd.sp
Vij   ij_in  0  pulse(0 {vdd} 1.94n 40p 40p 100p 20n)
XIJP  ijb    ij_in vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XIJN  ijb    ij_in 0   0   sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XIKP  inj    ijb   vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.15 nf=2 ad=1.74   as=3.48   pd=12.58 ps=25.16
XIKN  inj    ijb   0   0   sky130_fd_pr__nfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XIL   0      inj   0   0   sky130_fd_pr__nfet_01v8 w=30   l=0.15 nf=1 ad=8.7    as=8.7    pd=60.58 ps=60.58
Vrs   rs_in  0  pulse(0 {vdd} 1.7n 50p 50p 10n 20n)
XRSP  rst    rs_in vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XRSN  rst    rs_in 0   0   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
Vck   ck_in  0  pulse({vdd} 0 2.4n 50p 50p 9n 20n)
XCKP  ckpd   ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XCKN  ckpd   ck_in 0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ===========================================================================
* Detector and logic load
* ===========================================================================

Vcal  cal    0  0
Vtr0  tr0    0  0
Vtr1  tr1    0  0
Vtr2  tr2    0  0
Vtr3  tr3    0  0
Vtr4  tr4    0  0
Vtr5  tr5    st5  {vdd}
Vst5  st5    0  pulse(0 0 0 100p 100p 1 2)                   ; code-step edge

XDUT  vcell 0 inj rst ckpd cal tr0 tr1 tr2 tr3 tr4 tr5 inp inn out hp_bbpd

XLDP  load   out   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLDN  load   out   0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cload out    0  10f

.ic v(xdut.q)=0 v(xdut.hp)=0.6 v(xdut.hn)=0.6
.options method=trap
.csparam vsup = {vdd}

* ===========================================================================
* Runs
* ===========================================================================

.control
set num_threads=1

let failures     = 0
let code         = 0
let level        = 0
let state        = 0
let i_rb         = 0
let i_rwt        = 0
let i_calb       = 0
let i_drive      = 0
let i_trim       = 0
let i_rest       = 0
let trim_ua      = 0
let trim_uw      = 0
let trim_uw_max  = 0
let pair_uw_max  = 0
let rest_na      = 0
let hold_mv      = 0
let hold_diff_mv = 0
let hold_end_mv  = 0
let hold_pre_mv  = 0
let t_split      = -1
let in_mv        = 0
let in_diff_mv   = 0
let v_out        = 0
let run          = 0
let peak_p           = 0
let peak_n           = 0

* ---------------------------------------------------------------------------
* Static power, strobe idle
* ---------------------------------------------------------------------------

* Figures come from the first point of a short transient, where INJ and
* CKPD are low and .ic sets the latch. A plain op can leave the NOR latch
* balanced at mid-rail, where it draws about 0.1 mA at ff_cold. CALB is
* counted only while it drives high, and a TRIM bit only while it is high,
* because a low driver draws nothing from VDD.
save all @r.xdut.xrb.x0.rend1[i] @r.xdut.xrwt.x0.rend1[i] @r.xdut.xrl0.x0.rend1[i]
while state lt 4
  let code = 0
  if state eq 1 or state eq 3
    let code = 32
  end
  if state eq 2
    let code = 63
  end
  alter vcal dc = 0
  if state eq 3
    alter vcal dc = $&vsup
  end
  let level = vsup*(floor(code/1)%2)
  alter vtr0 dc = $&level
  let level = vsup*(floor(code/2)%2)
  alter vtr1 dc = $&level
  let level = vsup*(floor(code/4)%2)
  alter vtr2 dc = $&level
  let level = vsup*(floor(code/8)%2)
  alter vtr3 dc = $&level
  let level = vsup*(floor(code/16)%2)
  alter vtr4 dc = $&level
  let level = vsup*(floor(code/32)%2)
  alter vtr5 dc = $&level
  tran 1p 10p

  let i_rb    = @r.xdut.xrb.x0.rend1[i][0]
  let i_rwt   = @r.xdut.xrwt.x0.rend1[i][0]
  let i_calb  = @r.xdut.xrl0.x0.rend1[i][0]
  let i_calb  = i_calb*(i_calb gt 0)
  let i_drive = v(tr0)[0]*i(vtr0)[0] + v(tr1)[0]*i(vtr1)[0] + v(tr2)[0]*i(vtr2)[0]
  let i_drive = -(i_drive + v(tr3)[0]*i(vtr3)[0] + v(tr4)[0]*i(vtr4)[0] + v(tr5)[0]*i(vtr5)[0])/vsup
  let i_trim  = i_rb + i_rwt + i_calb + i_drive
  let i_rest  = -i(vcell)[0] - i_rb - i_rwt - i_calb
  let trim_ua = i_trim*1e6
  let trim_uw = i_trim*vsup*1e6
  if trim_uw gt trim_uw_max
    let trim_uw_max = trim_uw
  end

  if state eq 3
    echo "trim_ua_c32cal = $&trim_ua"
    echo "trim_uw_c32cal = $&trim_uw"
  else
    echo "trim_ua_c$&code = $&trim_ua"
    echo "trim_uw_c$&code = $&trim_uw"
  end
  if state eq 1
    let rest_na = i_rest*1e9
  end
  if i_rest gt 1e-6
    echo "error: the idle cell draws $&i_rest A beside the trim"
    let failures = failures + 1
  end
  let state = state + 1
end
let pair_uw_max = 2*trim_uw_max
echo "cell_rest_na = $&rest_na"
echo "pair_uw_max = $&pair_uw_max"

* ---------------------------------------------------------------------------
* Kickback
* ---------------------------------------------------------------------------

* Every figure is a difference from a reference run on the same 1 ps grid,
* so the INJ and RST feedthrough drop out and only the strobe's own kick or
* the code step's remains. Run 0 holds CKPD low at code 32, run 4 is CAL
* high at code 0, and run 5 steps TRIM5 on top of run 4 at the strobe edge,
* where the calibration logic lands its code changes. The second period's
* strobe rises at 22.45 ns, and the holds are equalized from 31.8 ns.
let run = 0
while run lt 6
  let code = 32
  if run eq 1 or run ge 4
    let code = 0
  end
  if run eq 3
    let code = 63
  end
  let level = vsup*(floor(code/1)%2)
  alter vtr0 dc = $&level
  let level = vsup*(floor(code/2)%2)
  alter vtr1 dc = $&level
  let level = vsup*(floor(code/4)%2)
  alter vtr2 dc = $&level
  let level = vsup*(floor(code/8)%2)
  alter vtr3 dc = $&level
  let level = vsup*(floor(code/16)%2)
  alter vtr4 dc = $&level
  let level = vsup*(floor(code/32)%2)
  alter vtr5 dc = $&level
  alter vcal dc = 0
  if run ge 4
    alter vcal dc = $&vsup
  end
  alter @vck[pulse] = [ $&vsup 0 2.4n 50p 50p 9n 20n ]
  if run eq 0
    alter @vck[pulse] = [ $&vsup $&vsup 2.4n 50p 50p 9n 20n ]
  end
  if run eq 5
    alter @vst5[pulse] = [ 0 $&vsup 22.4n 100p 100p 1 2 ]
  end
  tran 1p 45n 0 2p
  linearize v(xdut.hp) v(xdut.hn) v(inp) v(inn) v(out) v(xdut.dp) v(xdut.dn)

  if run eq 0
    set ref_off = $curplot
  end
  if run eq 4
    set ref_cal = $curplot
  end
  if run gt 0 and run lt 4
    let kick_hp      = v(xdut.hp) - {$ref_off}.v(xdut.hp)
    let kick_hn      = v(xdut.hn) - {$ref_off}.v(xdut.hn)
    let kick_inp     = v(inp) - {$ref_off}.v(inp)
    let kick_inn     = v(inn) - {$ref_off}.v(inn)
  end
  if run eq 5
    let kick_hp      = v(xdut.hp) - {$ref_cal}.v(xdut.hp)
    let kick_hn      = v(xdut.hn) - {$ref_cal}.v(xdut.hn)
    let kick_inp     = v(inp) - {$ref_cal}.v(inp)
    let kick_inn     = v(inn) - {$ref_cal}.v(inn)
  end

  * holds up to the equalizing edge, inputs through the next INJ (indices in ps)
  if run gt 0 and run ne 4
    let kick_hold    = kick_hp - kick_hn
    let kick_in      = kick_inp - kick_inn
    let peak_p       = vecmax(abs(kick_hp[22400,31700]))
    let peak_n       = vecmax(abs(kick_hn[22400,31700]))
    let hold_mv      = 1e3*(peak_p*(peak_p ge peak_n) + peak_n*(peak_n gt peak_p))
    let hold_diff_mv = 1e3*vecmax(abs(kick_hold[22400,31700]))
    let hold_end_mv  = 1e3*kick_hold[31400]

    * the kick this decision sees, before dp and dn part by 20 mV
    let split        = abs(v(xdut.dp) - v(xdut.dn))
    meas tran t_split when split=0.02 rise=1 from=22.4n
    let peak_p       = vecmax(kick_hold[22400,floor(t_split*1e12)])
    let peak_n       = vecmin(kick_hold[22400,floor(t_split*1e12)])
    let hold_pre_mv  = 1e3*(peak_p*(peak_p ge -peak_n) + peak_n*(-peak_n gt peak_p))

    let peak_p       = vecmax(abs(kick_inp[22400,45000]))
    let peak_n       = vecmax(abs(kick_inn[22400,45000]))
    let in_mv        = 1e3*(peak_p*(peak_p ge peak_n) + peak_n*(peak_n gt peak_p))
    let in_diff_mv   = 1e3*vecmax(abs(kick_in[22400,45000]))
    if run lt 4
      echo "hold_mv_c$&code = $&hold_mv"
      echo "hold_pre_mv_c$&code = $&hold_pre_mv"
      echo "hold_diff_mv_c$&code = $&hold_diff_mv"
      echo "hold_end_mv_c$&code = $&hold_end_mv"
      echo "in_mv_c$&code = $&in_mv"
      echo "in_diff_mv_c$&code = $&in_diff_mv"
    else
      echo "step_hold_mv = $&hold_mv"
      echo "step_hold_pre_mv = $&hold_pre_mv"
      echo "step_hold_diff_mv = $&hold_diff_mv"
      echo "step_hold_end_mv = $&hold_end_mv"
      echo "step_in_mv = $&in_mv"
      echo "step_in_diff_mv = $&in_diff_mv"
    end
  end

  * the trim must tip the strobe on equal inputs
  let v_out = v(out)[30000]
  if run eq 1 and v_out lt vsup/2
    echo "error: code 0 left OUT low on equal inputs"
    let failures = failures + 1
  end
  if run eq 3 and v_out gt vsup/2
    echo "error: code 63 left OUT high on equal inputs"
    let failures = failures + 1
  end
  let run = run + 1
end

echo "failures = $&failures"
.endc
.end
