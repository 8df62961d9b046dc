hp_counter  gated ripple counter, count and hold at three clock rates
* ---------------------------------------------------------------------------
* hp_counter.sp  count over one 320 ns gate at three clock rates
* ---------------------------------------------------------------------------

.param fclk  = 800e6
.param t_on  = 101.6n
.param t_win = 320n

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Vcnt   vddc 0 {vdd}
Vss    vss  0 0

* ---------------------------------------------------------------------------
* clock, enable and clear
* ---------------------------------------------------------------------------
* aux-like inverter between the 30 ps source and CLK
Vck    ckin 0 pulse(0 {vdd} 0.3n 30p 30p {0.5/fclk - 30p} {1/fclk})
XCN    clk  ckin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP    clk  ckin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk clk  0 3f  ; 30 um

* The counter is held in clear for 39 ns, as the logic holds it between
* windows, and the gate opens 61.6 ns after the clear falls, so that the read
* comes 400 ns after it, at an offset that is not a whole number of periods
* at any of the three rates.
Ven    ensrc  0 pulse(0 {vdd} {t_on - 50p} 100p 100p {t_win - 100p} 1)
Ren    ensrc  en 1k
Vclr   clrsrc 0 pwl(0 0 1n 0 1.1n {vdd} 40n {vdd} 40.1n 0)
Rclr   clrsrc clr 1k

* ---------------------------------------------------------------------------
* counter and read loads
* ---------------------------------------------------------------------------
Xdut   vddc vss clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 hp_counter

XLN0   r0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP0   r0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN1   r1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP1   r1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN2   r2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP2   r2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN3   r3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP3   r3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN4   r4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP4   r4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN5   r5 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP5   r5 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN6   r6 q6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP6   r6 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN7   r7 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP7   r7 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN8   r8 q8 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP8   r8 q8 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLN9   r9 q9 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP9   r9 q9 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
Cq0    q0 0 5f
Cq1    q1 0 5f
Cq2    q2 0 5f
Cq3    q3 0 5f
Cq4    q4 0 5f
Cq5    q5 0 5f
Cq6    q6 0 5f
Cq7    q7 0 5f
Cq8    q8 0 5f
Cq9    q9 0 5f

.options method=trap
.control
set num_threads=1
save clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd i(vcnt)

foreach mhz 800 1500 180
  alterparam fclk = {$mhz*1e6}
  reset

  * ---------------------------------------------------------------------------
  * one gate window, read 20 ns after it closes
  * ---------------------------------------------------------------------------
  let step = 1/($mhz*1e6)/50
  tran $&step 442n 0 $&step

  let half  = v(vdd)[0]/2
  let f     = $mhz*1e6
  meas tran t_clr   when v(clr)=$&half fall=1
  meas tran t_ck    when v(clk)=$&half rise=1
  meas tran t_en_r  when v(en)=$&half  rise=1
  meas tran t_en_f  when v(en)=$&half  fall=1
  let t_read = t_en_f + 20e-9
  meas tran b0 find v(q0) at=$&t_read
  meas tran b1 find v(q1) at=$&t_read
  meas tran b2 find v(q2) at=$&t_read
  meas tran b3 find v(q3) at=$&t_read
  meas tran b4 find v(q4) at=$&t_read
  meas tran b5 find v(q5) at=$&t_read
  meas tran b6 find v(q6) at=$&t_read
  meas tran b7 find v(q7) at=$&t_read
  meas tran b8 find v(q8) at=$&t_read
  meas tran b9 find v(q9) at=$&t_read

  * ---------------------------------------------------------------------------
  * decode and compare
  * ---------------------------------------------------------------------------
  let cnt = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
  let cnt = cnt + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half) + 256*(b8 gt half) + 512*(b9 gt half)
  let cnt_expect = floor((t_en_f - t_ck)*f) - floor((t_en_r - t_ck)*f)
  let nominal    = 320e-9*f
  let cnt_err    = cnt - nominal
  let hold_ns    = (t_read - t_clr)*1e9
  echo "cnt_$mhz = $&cnt"
  echo "cnt_expect_$mhz = $&cnt_expect"
  echo "cnt_err_$mhz = $&cnt_err"
  echo "hold_ns_$mhz = $&hold_ns"

  * ---------------------------------------------------------------------------
  * supply power in clear, gate closed and gate open
  * ---------------------------------------------------------------------------
  let t_open = t_en_r + 20e-9
  let t_shut = t_en_f - 20e-9
  meas tran i_clear avg i(vcnt) from=10n to=38n
  meas tran i_idle avg i(vcnt) from=60n to=100n
  meas tran i_open avg i(vcnt) from=$&t_open to=$&t_shut
  let power_idle_uw  = -i_idle*v(vdd)[0]*1e6
  let power_count_uw = -i_open*v(vdd)[0]*1e6
  let power_clear_uw = -i_clear*v(vdd)[0]*1e6
  echo "power_clear_uw_$mhz = $&power_clear_uw"
  echo "power_idle_uw_$mhz = $&power_idle_uw"
  echo "power_count_uw_$mhz = $&power_count_uw"

  * ---------------------------------------------------------------------------
  * fail on a missing or out-of-range figure
  * ---------------------------------------------------------------------------
  let bad = (abs(cnt - cnt_expect) gt 1) + (abs(cnt_err) gt 1) + (hold_ns lt 400)
  let bad = bad + ((f eq 800e6)*power_idle_uw gt 100) + (power_idle_uw lt 1)
  let bad = bad + (power_clear_uw gt power_idle_uw + 10)
  let pass = 0
  let pass = (bad eq 0)
  if pass eq 0
    echo "hp_counter check failed at $mhz MHz"
    quit 1
  end
end
quit
.endc
.end
