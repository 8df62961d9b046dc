==================================
holdphase model agreement record
==================================

1 Bench
=======

The agreement bench compares the fitted behavioural model with the analog top on transistors, both
answering a 50 ps step of the 50 MHz reference at 800 MHz (N = 16). Each side runs twins, which are
two runs of the same deck fed the same commands, so that they hold the same state up to the step.
A quarter of a reference period before a chosen rising edge, one twin's reference source is altered
so that this edge and every later one come 50 ps later. The source keeps its 0.5 ns edges and, on
transistors, its 50 ohm into the 0.5 pF pad. The other twin runs on unchanged.

For each reference period k = 1 to 10 after the step edge, e[k] is the mean over the PH0 rising
edges of that period of the stepped twin's edge time less the unstepped twin's, with edges paired in
order. Every pair between three periods before the step and the source change must agree within
0.01 ps, else the bench fails, because the twins would then not have started from the same state.
step_err_pct is the largest \|e_model[k] - e_transistor[k]\| over k, in percent of 50 ps.

The transistor twins run the null deck of bench/lib/null.tcl, which is hp_clockgen with the
counter's front end and eight lane loads. The codes, INJ_EN and SEG come from static sources
through 1 kohm, and there is no logic. The preset codes and the injection null come from the bench's
own preset search and null run, as in the loop bench, and the ring is held at the FINE code of the
detector zero, as in its held run. The twins are aimed at the wanted crossing as the null run aims
its ring, captured with SEG high for 6 reference periods, then run at least 20 periods with SEG by
the logic's rule before the step, and 11 after it. PH0 is read at the lane-load input.

The model twins run the model deck of bench/lib/model.tcl with the tuning curve fitted to the preset
search's ring runs and scaled to the analog top's free-running frequency, as the loop bench's
settling run does. They take the transistor beta, null and detector zero. The codes of the
transistor twins and START are static sources, and INJ_EN is held high, so that the logic runs but
cannot reach the oscillator. The phase starts so that the first PH0 edge lies on the null of the
first pulse, and the step edge is the first one at least 26 reference periods after that pulse. The
model's PH0 edges are the times at which its phase node passes a whole cycle.

The tracking is in neither side. A second pair of model twins checks whether it would act within the
ten periods. This pair runs the preset capture at the same codes with the logic moving FINE, and is
stepped at the first edge at least 20 reference periods after the lock flag. It is printed beside the
figure (logic_err_pct, tracking_moves) and does not set it.

2 Runs
======

``tclsh bench/agree.tcl --corner C`` ran at tt and at ss_hot (1.71 V, 125 C), on 7e4580c with the
bench files of the commit that adds this record (bench/agree.tcl and bench/lib/agree.tcl), in a
run folder outside the tree, with one ngspice thread a run. The bench's serial path under signoff
(section 4), the input check of hp::agree::fine_changes and the printed line on the model twins
were added after these runs and leave their path unchanged. The transistor figures come from the schematic (transistor cells with junction
areas and ``cw_`` wire loads), and the model figures from the fitted model.

The table gives each corner's figure, the injection figures of the bench's own null run and the
codes of the twins. The INJ pulse centre is counted from the reference source's edge midpoint.

==============================  ==========  ==========
Figure                          tt          ss_hot
==============================  ==========  ==========
step_err_pct                    5.98 %      3.33 %
Preset band                     5           3
Trimmed preset FINE             346         388
Held FINE (detector zero)       347         389
Injection strength beta         0.570       0.576
Null                            218.9 ps    244.0 ps
Detector zero                   218.1 ps    244.8 ps
SEG after capture               0           0
INJ pulse centre, transistors   345.9 ps    449.0 ps
Pad reference step              50.00 ps    50.00 ps
logic_err_pct                   13.8 %      17.0 %
model_speedup                   219         179
==============================  ==========  ==========

The twins' times at tt are given in the next table. At ss_hot every transistor time is 40 ns later
(INJ_EN at 101.3 ns, step edge at 630 ns), the model at static codes is the same, and the model with
the logic raised its lock flag at 3.20 us and was stepped at 3.62 us. INJ_EN is the first pulse for
the model at static codes.

==========================  ===============  ===============  ==================
Event                       Transistors      Model            Model with logic
==========================  ===============  ===============  ==================
INJ_EN high                 61.3 ns          20.0 ns          1.30 us
SEG low / lock flag         181.3 ns         (no SEG)         3.10 us
Reference altered           585.0 ns         555.0 ns         3.515 us
Step edge                   590.0 ns         560.0 ns         3.520 us
End of the twins            810.0 ns         780.0 ns         3.740 us
==========================  ===============  ===============  ==================

3 Step responses
================

The errors of each reference period after the step at tt are given in the next table, with the
model twins that keep the logic in the last column.

===  ============  ============  ==================
k    Transistors   Model         Model with logic
===  ============  ============  ==================
1    29.91 ps      28.40 ps      26.79 ps
2    43.76 ps      40.77 ps      39.63 ps
3    47.60 ps      46.06 ps      45.41 ps
4    48.97 ps      48.32 ps      47.98 ps
5    49.51 ps      49.28 ps      52.78 ps
6    49.73 ps      49.69 ps      56.62 ps
7    49.83 ps      49.87 ps      54.63 ps
8    49.88 ps      49.94 ps      52.02 ps
9    49.92 ps      49.98 ps      50.88 ps
10   49.94 ps      49.99 ps      50.39 ps
===  ============  ============  ==================

The same errors at ss_hot are given in the next table.

===  ============  ============  ==================
k    Transistors   Model         Model with logic
===  ============  ============  ==================
1    30.24 ps      28.58 ps      26.79 ps
2    41.74 ps      40.96 ps      39.64 ps
3    46.55 ps      46.20 ps      45.44 ps
4    48.49 ps      48.40 ps      48.01 ps
5    49.28 ps      49.33 ps      52.74 ps
6    49.61 ps      49.72 ps      56.55 ps
7    49.76 ps      49.88 ps      58.25 ps
8    49.83 ps      49.95 ps      55.39 ps
9    49.87 ps      49.98 ps      52.36 ps
10   49.90 ps      49.99 ps      51.03 ps
===  ============  ============  ==================

At tt step_err_pct is 5.98 %, set at k = 2, and at ss_hot 3.33 %, set at k = 1, against the 20 %
limit. The model follows the single-pulse law e[k] = 50 ps (1 - (1 - beta)^k) within 0.3 ps. The
transistors take a little more of the step with the first pulse (about 0.60 of it at both corners).
At tt they also take clearly more with the second, so the model lags by 1.5, 3.0 and 1.5 ps at k = 1
to 3 and agrees within 0.7 ps from k = 4. At ss_hot the lag is 1.7 ps at k = 1 and within 0.8 ps
after it. On transistors the INJ pulse centre comes 346 ps (tt) and 449 ps (ss_hot) after the
source's edge midpoint, against about 162 ps in the model, whose CKR to INJ delay is still a
stand-in. The periods are counted from the source edge on both sides, so more PH0 edges of each
period come before the pulse on transistors than in the model. That difference was not separated
from the lag above.

Edge by edge, the tt transistor twins show two effects that the model lacks. The PH0 edge that
follows each pulse (567 ps after the source edge) carries an extra transient, 40.9 ps at k = 1
against 29.2 ps for the other edges of that period, which raises e[1] by about 0.7 ps. The second
pulse then removes 0.70 of the remaining error, against beta = 0.57 from the null line, and the error
drifts by 0.5 ps within the second period. These readings come from the tt twins' PH0 crossings and
were not pursued.

The model with the logic tracked to FINE 350 at tt and 392 at ss_hot (the transistors hold 347 and
389). It changed FINE twice in the ten periods after the step in both tt twins, and twice in the
unstepped ss_hot twin against none in the stepped one, so the bang-bang tracking does act within
this window. Its error against the transistors is 13.8 % at tt and 17.0 % at ss_hot
(logic_err_pct), with overshoots to 56.6 and 58.3 ps where its twins' FINE changes fell apart. The
transistor side would need the logic as well to compare that response. The loop deck with the
co-simulated logic costs about 90 CPU-minutes a lock, and was not run here.

4 Cost
======

The bench's CPU time is given in the next table (user plus system time of tclsh and its ngspice
processes, from /usr/bin/time). The transient times are ngspice's own ``rusage trantime`` reports.

==================================================  ============  ============
Item                                                tt            ss_hot
==================================================  ============  ============
Whole bench, CPU                                    43.3 min      39.7 min
Whole bench, wall                                   31.0 min      28.9 min
Preset search, trim and null run, wall              17.1 min      16.6 min
Transistor twins, transient CPU (two runs)          1502 s        1296 s
Transistor twins, wall                              12.7 min      11.1 min
Model twins at static codes, transient CPU          6.6 s         6.7 s
Model twins with the logic, transient CPU           26.7 s        27.1 s
model_speedup (CPU per simulated time)              219           179
==================================================  ============  ============

model_speedup is the transistor twins' transient CPU per simulated second over that of the model
twins at static codes, both measured in the same run. The two corners differ by about a fifth in
the transistor twins' rate, and the cause was not separated. The two twins of each side run side by side, so the twins take about half
their CPU time in wall time.

Under signoff, which runs one ngspice a job, the second transistor twin is fed the queued commands
after the first has ended, so the twins take their whole CPU time in wall time. That path was run
at tt with SIGNOFF_DIR set, by a script in the run folder that called the bench's library
procedures on the preset and null of an earlier tt run with the same commit and cells (the same
codes, beta, null and zero as the bench run). It gave the same e[k] on both sides to all printed
digits, with 1328 s of transistor transient CPU and 22 minutes of wall time for the serial twins.
The whole bench was not run under signoff.

5 Model bench
=============

The model bench (bench/model.tcl) gives the lock and relock rows from the fitted model of section
1, driven by hp_ctrl through d_cosim and by the C bring-up code. Every figure that the model takes
from the circuit is measured in the same bench at the corner. The tuning curve is fitted to nine
ring-rig codes and scaled to the analog top's free-running frequency at the trimmed 800 MHz code.
Beta, null and detector zero come at both SEG states from a short null run on the analog top at the
800 MHz preset, which is the loop bench's null deck driven by the procedures of bench/lib/null.tcl.

The short null run trims FINE on the analog top, aims and captures the ring with SEG high for 6
reference periods, and then measures four windows in one transient. The first two hold SEG high at
FINE offsets -4 and +4 from the trimmed code, and the last two hold SEG low at +4 and -4. Each
window settles for 4 periods and is measured over the next 4, except the first, which follows the
capture at its code. Each state's beta and null come from the line of correction against undisturbed
offset over its two windows, and its detector zero from the line of the held difference. Where
EARLY keeps one sign over a state's windows, that state gets up to two more windows on the side of
the zero. The injection pulse width is read from the same run. The loop bench's null run measures
SEG low only and adds a held window of 5 and 8 periods at the code of the detector zero. The short
run has no such window, so its lines are extrapolated over about 40 ps to the null.

In the model, SEG follows the logic's output. The detectors integrate over SMP, which runs every
reference period, so POL and EARLY read the free-running ring before the capture. The bring-up
(800 MHz, then 400 MHz, then 800 MHz, then the reference stops) runs from eight start phases, 0.01
to 0.885 cycles in steps of 1/8. The ring takes the same phase as a step each time INJ_EN falls,
with alternating sign, so each relock starts from eight phases as well. lock_us, relock_us and
relock_up_us are the worst over the eight runs, with the phase that set them.

6 Model bench runs
==================

``signoff sim signoff/holdphase.toml model --corner C -j 1`` ran on the worktree at the commits
named below, one ngspice at a time. The injection figures come from the schematic (transistor cells
with junction areas and ``cw_`` wire loads), and the lock figures from the fitted model. CPU time is
the user plus system time of the whole command, from /usr/bin/time.

The figures of each run are given in the next table. Run A held its windows for 2 settling
periods and took the last 4 capture periods as the first SEG-high window. Run B is the bench as
committed.

=====================================  ==============  ==============  ==============
Figure                                 tt, run A       tt, run B       ss_hot
=====================================  ==============  ==============  ==============
Commit                                 a232b1b         f920c1c         f920c1c
lock_us, worst of 8 phases             9.76            9.54            10.42
relock_us, worst of 8 phases           7.78            7.78            12.61
relock_up_us, worst of 8 phases        7.22            6.82            8.16
ref_absent_reported                    1               1               1
Phases locked                          8               8               8
Residual (LSB), lock from 0.41 T       4, 3.96 us      4, 3.96 us      4, 4.00 us
Tuning fit, worst point                0.43 %          0.43 %          0.85 %
Trimmed FINE, curve scale              346, 0.9810     346, 0.9810     387, 0.9675
beta, SEG low / high                   0.603 / 0.615   0.592 / 0.633   0.561 / 0.605
null, SEG low / high (ps)              219.0 / 225.7   217.9 / 223.8   243.4 / 249.8
zero, SEG low / high (ps)              219.5 / 218.8   220.5 / 220.6   246.6 / 249.1
INJ width                              123.9 ps        123.9 ps        173.2 ps
injection_standin                      0               0               0
CPU                                    18.1 min        17.4 min        20.5 min
=====================================  ==============  ==============  ==============

Null and zero are in ps from the INJ pulse centre to the undisturbed PH0 edge at the lane-load
input. The times of each start phase in run B at tt are given in the next table. The first column
is the start phase and the second the step taken after each rate change, in cycles.

=======  =======  ========  ==========  =============  ==========
Start    Step     lock_us   relock_us   relock_up_us   absent_us
=======  =======  ========  ==========  =============  ==========
0.010    0        9.40      7.67        6.82           3.28
0.135    0.125    9.08      6.89        6.76           3.28
0.260    0.250    9.00      6.58        6.81           3.28
0.385    0.375    8.90      7.74        6.54           3.28
0.510    0.500    9.40      6.52        6.31           3.28
0.635    0.625    9.08      7.48        6.40           3.28
0.760    0.750    9.34      7.78        6.50           3.28
0.885    0.875    9.54      6.50        6.53           3.28
=======  =======  ========  ==========  =============  ==========

Every phase locked, relocked both ways and reported the stopped reference. The relock times are the
same in runs A and B, and differ by up to 1.28 us between phases. No capture in these runs held the
other crossing.

The times of each start phase at ss_hot are given in the next table.

=======  =======  ========  ==========  =============  ==========
Start    Step     lock_us   relock_us   relock_up_us   absent_us
=======  =======  ========  ==========  =============  ==========
0.010    0        10.34     12.61       7.47           3.28
0.135    0.125    10.42     8.33        7.76           3.28
0.260    0.250    9.50      7.48        7.50           3.28
0.385    0.375    9.82      7.47        7.47           3.28
0.510    0.500    9.14      8.14        6.31           3.28
0.635    0.625    9.46      7.48        8.10           3.28
0.760    0.750    10.04     7.47        8.15           3.28
0.885    0.875    10.06     8.17        6.52           3.28
=======  =======  ========  ==========  =============  ==========

At ss_hot the relock to 400 MHz from the first phase took 12.61 us, over the 10 us limit
("Design failures in the behavioural model and the bring-up code", note 15). The other seven phases
relocked in 7.47 to 8.33 us. Every phase locked and reported the stopped reference.

To cost the short null run, the loop bench's null run (``hp::null::stepped`` with offsets -4 and +4,
SEG low, with its held window) was run on its own at tt at the same preset (band 5, FINE 299 on the
ring rig), by a script in the run folder that called the library procedures on a232b1b. It gave beta
0.570, null 218.9 ps and detector zero 218.1 ps at the held FINE 347, the figures of the CI run on
49404d3, in 8.0 CPU-minutes. Against it, the SEG-low figures of the short run differ as given in the
next table.

=====================  ============  ============  ============
SEG low                Full run      Run A         Run B
=====================  ============  ============  ============
beta                   0.570         +0.033        +0.022
null                   218.9 ps      +0.1 ps       -1.0 ps
zero                   218.1 ps      +1.4 ps       +2.4 ps
zero minus null        -0.7 ps       +0.5 ps       +2.6 ps
Window spread          2.1 to 2.4    7.8 to 14.4   1.9 to 3.8
=====================  ============  ============  ============

The window spread is the range of undisturbed offsets within a window, in ps. Settling 4 periods
instead of 2 brought the spread down to that of the full run, but did not bring beta, null or zero
closer to it. The full run's two windows alone give a slope of 0.575, and its held window near the
null takes it to 0.570, while the short runs' SEG-low windows at the same codes give 0.59 to 0.60.
Those windows follow the SEG-high ones, where the full run's follow the capture, and the cause of
the difference was not separated. The short run thus costs about 0.02 to 0.03 in beta and 1 to 2.5
ps in null and zero at tt. The loop holds EARLY's zero, so a few ps move the model's lock point and
not its lock time, and the spe row comes from the loop bench.

The short null run took 7.5 CPU-minutes in run B (after a 1.2-minute trim), the eight bring-ups 6.1,
the ring fit 1.9 and the two residual captures 0.4. At ss_hot the SEG-low figures stand against the
CI run's full null run on 49404d3 (beta 0.576, null 244.0 ps, zero 244.8 ps) as at tt: beta -0.015,
null -0.6 ps and zero +1.8 ps.

The loop bench's settling run takes the model deck as well. At tt, on a232b1b's deck with the
preset search and trim of the loop bench and the CI run's beta, null and zero, its captures started
at the ring-rig code FINE 310 raised no lock flag in 40 us (two start phases run), and the same
decks started at the trimmed FINE 346 locked in 2.68 to 4.42 us from all eight phases and held the
flag ("Design failures in the behavioural model and the bring-up code", note 16).

The injection figures are measured at the 800 MHz codes only. The 400 MHz relock uses them by SEG
state, although beta at 400 MHz differs at some corners (0.39 at ss_hot, band 10, against 0.58 at
800 MHz in the zero record of datasheet section 8). ss_cold and ff_cold were not run.

The planted fault tests/faults/fdac_floor.patch, applied to a copy of f9c944b, ran through the same
command at tt only, in 7.1 CPU-minutes. The patched ring needs FINE 534 at band 9 for 800 MHz, so the
bench made no null run and printed injection_standin 1. All eight bring-ups ended with a failed
calibration, and lock_us read 149.9 us against the 25 us limit, so the fault is caught at tt. The
other three corners were not run with the fault.

7 Loop bench step
=================

The loop bench gives the agree row from a cheaper form of the step of section 1. On transistors it
goes on from the held window of its null run, in the same transient and with FINE held at the code
of the detector zero. A quarter period before a reference edge the source's period is shortened by
the held window's correction, so that the ring runs at its own frequency and the injection no longer
pulls it. After 20 periods the correction over five injections must be under 1 ps (else the period
is trimmed again, at most twice); from the CI run on b1011bd on, 10 periods ("Sign-off run time:
failures met during development", note 8). The reference then moves 50 ps later from the next edge on, and
the run goes on for 11 periods. The unstepped response is the settled periodic state, the PH0 edges
of the period before the step repeated at the trimmed period, so no twin is needed. The model runs
twins as in section 1, at the same codes and trimmed period, with the beta, null and zero of the
loop bench's own null run, SEG by the logic and a 5 ps time step ("Design failures in the
behavioural model and the bring-up code", note 17). e[k] and step_err_pct are as in section 1.

The table gives the CI run on bfda4f4, where the loop bench ran at every corner (transistor side on
the schematic, model side on the fitted model). The release run on 0dd0bf7 gave the same transistor
and model figures at tt and ss_hot, and its ss_cold and ff_cold benches stopped at a check of the
model's period that was too tight (mended in 463645a).

==============================  ==========  ==========  ==========  ==========
Figure                          tt          ss_hot      ss_cold     ff_cold
==============================  ==========  ==========  ==========  ==========
Held FINE code                  347         416         472         266
Period trim                     -4.56 ps    +0.66 ps    +0.14 ps    +3.13 ps
Trims                           1           1           1           1
Correction before the step      0.37 ps     -0.14 ps    -0.16 ps    -0.25 ps
Offset before the step          218.6 ps    245.0 ps    248.1 ps    200.5 ps
Null of the null run            220.6 ps    245.1 ps    249.2 ps    201.3 ps
Reference step at the pad       50.00 ps    50.00 ps    50.00 ps    50.00 ps
step_err_pct                    2.49 %      2.98 %      4.19 %      2.23 %
Set at k                        2           1           1           3
==============================  ==========  ==========  ==========  ==========

The responses, e_transistor / e_model in ps, are given below.

===  ===============  ===============  ===============  ===============
k    tt               ss_hot           ss_cold          ff_cold
===  ===============  ===============  ===============  ===============
1    30.33 / 29.18    30.50 / 29.01    32.30 / 30.21    31.42 / 31.31
2    42.65 / 41.41    42.02 / 41.37    44.13 / 42.45    42.92 / 43.23
3    47.16 / 46.46    46.68 / 46.47    48.05 / 47.15    46.47 / 47.58
4    48.73 / 48.54    48.52 / 48.56    49.31 / 48.93    48.61 / 49.14
5    49.31 / 49.40    49.26 / 49.41    49.71 / 49.60    49.40 / 49.69
6    49.53 / 49.75    49.56 / 49.76    49.85 / 49.85    49.70 / 49.89
7    49.64 / 49.90    49.70 / 49.90    49.90 / 49.94    49.83 / 49.96
8    49.69 / 49.96    49.77 / 49.96    49.93 / 49.98    49.88 / 49.99
9    49.72 / 49.98    49.80 / 49.98    49.95 / 49.99    49.91 / 50.00
10   49.74 / 49.99    49.83 / 49.99    49.96 / 50.00    49.93 / 50.00
===  ===============  ===============  ===============  ===============

With the trimmed period the ring sits within 2.0 ps of the null run's null before the step at every
corner, where the twins of section 3 held it at the held code's correction, 8 ps from the null at tt.
The transistors take 0.61 to 0.65 of the step with the first pulse at tt, ss_hot and ss_cold, and
the model 0.58 to 0.60, as in section 3; at ff_cold both take 0.63. On transistors the error then
stays 0.04 to 0.26 ps short of the step after ten periods, which the model does not show. At tt the
figure is 2.49 % here against 5.98 % with the twins of section 3. The two runs differ in the
operating point, in the reference period, in the model's time step and in the unstepped response
(periodic state against twin), and no run was made to separate these.

The step adds about 31 reference periods to the loop bench's null run on transistors (the null run
took 14.0 to 18.4 CPU-minutes a corner in that CI run, with eight jobs on the machine, against 10.4
to 11.4 for the model bench's null run, which has no held window and no step) and about 18
CPU-seconds on the model.
