hp_bbpd zero against the pulse centre, resolution and output edge
* ---------------------------------------------------------------------------
* hp_bbpd.sp  charge-balance detector bench
* ---------------------------------------------------------------------------

* ===========================================================================
* Supply and stimulus
* ===========================================================================

Vdd   vdd    0  {vdd}

* Ring-node stand-ins: INP rises and INN falls between 0 and 1.2 V through
* 2 k, and they cross near 2 ns. The ramps are slow (0.55 mV/ps) because the
* injection switch flattens a0 - b0 under the pulse. At this slope the held
* difference is 0.14 mV/ps at tt, inside the 0.11 to 0.17 mV/ps that the
* loop bench reads on the injected ring, so a zero in ps here is one there.
Vinp  inp_s  0  pulse(0 1.2 0.9n 2.2n 2.2n 7.8n 20n)
Vinn  inn_s  0  pulse(1.2 0 0.9n 2.2n 2.2n 7.8n 20n)
Rinp  inp_s  inp  2k
Rinn  inn_s  inn  2k
Cinp  inp    0  40f
Cinn  inn    0  40f

* INJ, a 120 ps pulse through two inverters with the switch gates as load;
* RST falls before it and CKPD rises after it. All three move together, so
* the pulse centre lands dt away from the crossing. The holds draw charge
* through the 2 k and pull each stand-in towards the crossing level, so a
* landing falls short of its request by up to about 5 %, and every figure
* uses the measured dt.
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

* CAL low and TRIM at 32, the code that is about no trim
Vcal  cal    0  0
Vtr0  tr0    0  0
Vtr1  tr1    0  0
Vtr2  tr2    0  0
Vtr3  tr3    0  0
Vtr4  tr4    0  0
Vtr5  tr5    0  {vdd}

XDUT  vdd 0 inj rst ckpd cal tr0 tr1 tr2 tr3 tr4 tr5 inp inn out hp_bbpd

XLDP  load   out   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLDN  load   out   0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cload out    0  10f

* OUT starts low, so the early run shows its rising edge. The holds start
* at the crossing level, where their running average sits on the ring; left
* to the operating point they start near 0 V.
.ic v(xdut.q)=0 v(xdut.hp)=0.6 v(xdut.hn)=0.6
* Gear, as the calibration record was run. The trapezoidal stops at the
* second period's RST edge that led to it match the edge rounding noted at
* the pulse vectors, which Gear only moved, and seed 13 at tt gave the same
* zero with both (4.343 and 4.337 ps).
.options method=gear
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
let dt_want      = 0
let dt_run       = 0
let skew         = 0
let gain         = 1
let shift        = 0
let decision     = 0
let dt_low       = -30e-12
let dt_high      = 30e-12
let dt_early     = dt_low
let dt_late      = dt_high
let offset       = 0
let out_early    = -1
let out_late     = -1
let rise_ps      = -1
let resolve_ns   = -1
let pol_early    = -1
let pol_late     = -1
let cal_low      = -1
let cal_high     = -1
let failures     = 0

* sentinels, seen only when a measure fails
let t_x          = -1
let t_ir         = -1
let t_if         = -1
let t_cr         = -1
let v_out        = -1
let t_o10        = -1
let t_o90        = -1

* The runs move INJ, RST and CKPD through these vectors, because a delay
* passed to alter through $& keeps only six digits. That put an edge on the
* 2 ps step grid whenever the shift rounded to an odd picosecond, and
* ngspice then stopped with "timestep too small" on the sliver of a step
* left before the edge.
compose p_ij     values 0 0 1.94n 40p 40p 100p 20n
compose p_rs     values 0 0 1.7n 50p 50p 10n 20n
compose p_ck     values 0 0 2.4n 50p 50p 9n 20n
let p_ij[1]      = vsup
let p_rs[1]      = vsup
let p_ck[0]      = vsup

let run          = 0
while run lt 14

  * requested offset: calibration, the two signs, bisection, near zero. The
  * two signs measure how far landings fall short, and later requests are
  * scaled by it.
  if run eq 1
    let dt_want = -30e-12
  end
  if run eq 2
    let dt_want = 30e-12
  end
  if run gt 2
    let dt_want = (dt_low + dt_high)/2
  end
  if run eq 13
    let dt_want = offset - 0.2e-12
  end
  let shift = skew - dt_want/gain
  let p_ij[2] = 1.94e-9 + shift
  let p_rs[2] = 1.7e-9 + shift
  let p_ck[2] = 2.4e-9 + shift
  alter @vij[pulse] = p_ij
  alter @vrs[pulse] = p_rs
  alter @vck[pulse] = p_ck
  tran 1p 48n 0 2p

  * crossing, pulse centre, decision
  let vdiff = v(inp) - v(inn)
  meas tran t_x  when vdiff=0 cross=1
  meas tran t_ir when v(inj)=$&half rise=1
  meas tran t_if when v(inj)=$&half fall=1
  meas tran t_cr when v(ckpd)=$&half rise=1
  if t_x lt 0 or t_ir lt 0 or t_if lt 0 or t_cr lt 0
    echo "error: run $&run has no crossing, pulse or strobe"
    let failures = failures + 1
  end
  meas tran v_out find v(out) at=47.5n
  let dt_run   = t_x - (t_ir + t_if)/2
  let decision = v_out gt half

  if run eq 0
    let skew = dt_run
  end
  if run gt 0 and abs(dt_run - dt_want) gt 3e-12 + 0.1*abs(dt_want)
    echo "error: run $&run landed at $&dt_run, not $&dt_want"
    let failures = failures + 1
  end
  if run eq 1
    let dt_low = dt_run
    let out_early = decision
    meas tran t_o10 when v(out)=$&low10 rise=1
    meas tran t_o90 when v(out)=$&high90 rise=1
    let rise_ps = (t_o90 - t_o10)*1e12
  end
  if run eq 2
    let dt_high = dt_run
    let out_late = decision
    let gain = (dt_high - dt_low)/(dt_late - dt_early)
  end
  if run gt 2 and run lt 13
    if decision eq 1
      let dt_low = dt_run
    else
      let dt_high = dt_run
    end
    let offset = (dt_low + dt_high)/2
  end
  if run eq 13
    if decision eq 0
      echo "error: OUT stayed low 0.2 ps on the early side of the flip"
      let failures = failures + 1
    end
    meas tran t_o90 when v(out)=$&high90 rise=1
    let resolve_ns = (t_o90 - t_cr)*1e9
  end
  let run = run + 1
end

* RST tied low, as on POL, at the early and late requests
let run          = 0
while run lt 2
  let dt_want = dt_early
  if run eq 1
    let dt_want = dt_late
  end
  let shift = skew - dt_want/gain
  let p_ij[2] = 1.94e-9 + shift
  let p_ck[2] = 2.4e-9 + shift
  alter @vij[pulse] = p_ij
  alter @vrs[pulse] = [ $&vsup $&vsup 0 50p 50p 10n 20n ]
  alter @vck[pulse] = p_ck
  tran 1p 48n 0 2p
  meas tran v_out find v(out) at=47.5n
  if run eq 0
    let pol_early = v_out gt half
  else
    let pol_late = v_out gt half
  end
  let run = run + 1
end

* CAL high, holds shorted: TRIM at 63 must read low on an early crossing and
* TRIM at 0 high on a late one, so the trim outweighs the held difference
alter vcal dc = $&vsup
let run          = 0
while run lt 2
  let dt_want = dt_early
  if run eq 1
    let dt_want = dt_late
    alter vtr0 dc = 0
    alter vtr1 dc = 0
    alter vtr2 dc = 0
    alter vtr3 dc = 0
    alter vtr4 dc = 0
    alter vtr5 dc = 0
  else
    alter vtr0 dc = $&vsup
    alter vtr1 dc = $&vsup
    alter vtr2 dc = $&vsup
    alter vtr3 dc = $&vsup
    alter vtr4 dc = $&vsup
    alter vtr5 dc = $&vsup
  end
  let shift = skew - dt_want/gain
  let p_ij[2] = 1.94e-9 + shift
  let p_rs[2] = 1.7e-9 + shift
  let p_ck[2] = 2.4e-9 + shift
  alter @vij[pulse] = p_ij
  alter @vrs[pulse] = p_rs
  alter @vck[pulse] = p_ck
  tran 1p 48n 0 2p
  meas tran v_out find v(out) at=47.5n
  if run eq 0
    let cal_low = v_out gt half
  else
    let cal_high = v_out gt half
  end
  let run = run + 1
end

* checks
if cal_low ne 0 or cal_high ne 1
  echo "error: with CAL high, TRIM 63 early and TRIM 0 late gave OUT $&cal_low and $&cal_high, not 0 and 1"
  let failures = failures + 1
end
if pol_early ne 1 or pol_late ne 0
  echo "error: with RST low, early and late crossings gave OUT $&pol_early and $&pol_late, not 1 and 0"
  let failures = failures + 1
end
if out_early ne 1 or out_late ne 0
  echo "error: early and late crossings gave OUT $&out_early and $&out_late, not 1 and 0"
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
echo "pol_early = $&pol_early"
echo "pol_late = $&pol_late"
echo "cal_low = $&cal_low"
echo "cal_high = $&cal_high"
echo "out_rise_ps = $&out_rise_ps"
echo "failures = $&failures"
.endc
.end
