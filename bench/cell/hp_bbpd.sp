hp_bbpd timing offset, resolution and output edge
* ---------------------------------------------------------------------------
* hp_bbpd.sp  bang-bang detector timing bench
* ---------------------------------------------------------------------------

* ===========================================================================
* Supply and stimulus
* ===========================================================================

Vdd   vdd    0  {vdd}

* Stand-in aux drivers: the phase-buffer aux inverters are replaced here by
* small inverters from complementary 800 MHz sources with 30 ps edges.
Vap   ap_in  0  pulse({vdd} 0      0.6n 30p 30p 595p 1.25n)
Van   an_in  0  pulse(0     {vdd}  0.6n 30p 30p 595p 1.25n)
XAPP  inp    ap_in vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XAPN  inp    ap_in 0   0   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XANP  inn    an_in vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XANN  inn    an_in 0   0   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58

* CKPD starts high, so the operating point holds a decided OUT = 0. It falls
* at 0.5 ns and rises 10 ns later on an INP rising crossing, offset by dt.
Vck   ck_in  0  pulse(0 {vdd} 0.5n 50p 50p 10n 20n)
XCKP  ckpd   ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XCKN  ckpd   ck_in 0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ===========================================================================
* Detector and logic load
* ===========================================================================

XDUT  vdd 0 ckpd inp inn out hp_bbpd

XLDP  load   out   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLDN  load   out   0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cload out    0  10f

.options method=trap
.csparam vsup = {vdd}

* ===========================================================================
* Runs
* ===========================================================================

.control
set num_threads=1

* Every vector is made before the first analysis, so it lives in the const
* plot and keeps its value from one run to the next.
let half         = vsup/2
let low10        = vsup*0.1
let high90       = vsup*0.9
let td_base      = 0.5e-9
let skew         = 0
let td_run       = 0
let dt_want      = 0
let dt_run       = 0
let decision     = 0
let previous     = -1
let flips        = 0
let dt_low       = -1
let dt_high      = 1
let offset       = 0
let out_early    = -1
let out_late     = -1
let rise_ps      = -1
let resolve_ns   = -1
let kick_mv      = -1
let ckpd_rise_ps = -1
let failures     = 0
let t_from       = 0
let t_to         = 0

* sentinels, seen only when a measure fails
let t_ck         = -1
let t_x          = -1
let v_out        = -1
let t_ck10       = -1
let t_ck90       = -1
let t_o10        = -1
let t_o90        = -1
let inp_min      = -1
let inn_max      = -1

let run          = 0
while run lt 32

  * requested offset
  if run eq 1
    let dt_want = -30e-12
  end
  if run eq 2
    let dt_want = 30e-12
  end
  if run gt 2
    let dt_want = -20e-12 + (run - 3)*2e-12
  end
  if run gt 23
    let dt_want = (dt_low + dt_high)/2
  end
  if run eq 30
    let dt_want = offset + 0.2e-12
  end
  if run eq 31
    let dt_want = 300e-12
  end
  let td_run = td_base + dt_want - skew
  if run eq 0
    let td_run = td_base
  end

  alter @vck[pulse] = [ 0 $&vsup $&td_run 50p 50p 10n 20n ]
  tran 1p 16n 0 2p

  * edge, crossing and decision
  meas tran t_ck trig at=0 targ v(ckpd) val=$&half rise=1 td=5n
  let vdiff = v(inp) - v(inn)
  meas tran t_x  trig at=0 targ vdiff val=0 rise=1 td=10n
  if t_ck lt 0 or t_x lt 0
    echo "error: run $&run has no CKPD edge or no input crossing"
    let failures = failures + 1
  end
  let t_from = t_ck + 3.5e-9
  let t_to   = t_ck + 4e-9
  meas tran v_out max v(out) from=$&t_from to=$&t_to
  if v_out lt 0
    echo "error: run $&run has no OUT level"
    let failures = failures + 1
  end
  let dt_run   = t_ck - t_x
  let decision = v_out gt half
  if run gt 0 and abs(dt_run - dt_want) gt 1e-12
    echo "error: run $&run landed at $&dt_run, not $&dt_want"
    let failures = failures + 1
  end

  * calibration
  if run eq 0
    let skew = dt_run
    meas tran t_ck10 trig at=0 targ v(ckpd) val=$&low10 rise=1 td=5n
    meas tran t_ck90 trig at=0 targ v(ckpd) val=$&high90 rise=1 td=5n
    let ckpd_rise_ps = (t_ck90 - t_ck10)*1e12
  end

  * sign check and OUT edge
  if run eq 1
    let out_early = decision
  end
  if run eq 2
    let out_late = decision
    meas tran t_o10 trig at=0 targ v(out) val=$&low10 rise=1 td=$&t_ck
    meas tran t_o90 trig at=0 targ v(out) val=$&high90 rise=1 td=$&t_ck
    if t_o10 lt 0 or t_o90 lt 0
      echo "error: OUT did not rise after a late edge"
      let failures = failures + 1
    end
    let rise_ps = (t_o90 - t_o10)*1e12
  end

  * sweep
  if run gt 2 and run lt 24
    if previous gt -1 and decision ne previous
      let flips = flips + 1
    end
    let previous = decision
    if decision eq 0
      let dt_low = dt_run
    end
    if decision eq 1 and dt_high gt 0.5
      let dt_high = dt_run
    end
  end

  * bisection
  if run gt 23 and run lt 30
    if decision eq 0
      let dt_low = dt_run
    else
      let dt_high = dt_run
    end
    let offset = (dt_low + dt_high)/2
  end

  * resolution from a near-zero input
  if run eq 30
    if decision eq 0
      echo "error: OUT stayed low 0.2 ps past the flip"
      let failures = failures + 1
    end
    meas tran t_o90 trig at=0 targ v(out) val=$&high90 rise=1 td=$&t_ck
    if t_o90 lt 0
      echo "error: OUT did not reach the rail after a near-zero input"
      let failures = failures + 1
    end
    let resolve_ns = (t_o90 - t_ck)*1e9
  end

  * kickback on flat inputs (INP high, INN low)
  if run eq 31
    let t_from = t_ck - 20e-12
    let t_to   = t_ck + 250e-12
    meas tran inp_min min v(inp) from=$&t_from to=$&t_to
    meas tran inn_max max v(inn) from=$&t_from to=$&t_to
    let kick_mv = 1000*(vsup - inp_min)
    if inn_max*1000 gt kick_mv
      let kick_mv = 1000*inn_max
    end
  end

  let run = run + 1
end

* checks
if flips ne 1
  echo "error: OUT flipped $&flips times over the sweep"
  let failures = failures + 1
end
if out_early eq out_late
  echo "error: early and late edges gave the same OUT"
  let failures = failures + 1
end
if dt_high gt 0.5 or dt_low lt -0.5
  echo "error: the sweep did not bracket the flip"
  let failures = failures + 1
end

* figures
let offset_ps    = offset*1e12
let t_resolve_ns = resolve_ns
let out_rise_ps  = rise_ps
echo "offset_ps = $&offset_ps"
echo "t_resolve_ns = $&t_resolve_ns"
echo "out_early = $&out_early"
echo "out_late = $&out_late"
echo "out_rise_ps = $&out_rise_ps"
echo "kick_mv = $&kick_mv"
echo "ckpd_rise_ps = $&ckpd_rise_ps"
echo "failures = $&failures"
.endc
.end
