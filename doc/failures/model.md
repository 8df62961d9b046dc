# Design failures in the behavioural model and the bring-up code

## 1 The reset release was rounded away

The first deck wrote the reset PWL with four significant digits, so 100 ns and 100.01 ns both
printed as 1e-07. ngspice warned of non-increasing PWL time points on the first trial run (tt,
stand-in logic, guessed fit) and the release edge was left to ngspice's handling of the repeated
point. The PWL times are now written with seven digits.

## 2 A stopped run left rows of zeros

The loop runs end on `stop when` as soon as the host reports, and `linearize` then filled the
rest of the requested time with zeros, which read as the lock flag and the host state falling at
the stop time (seen in the same trial run). Each deck now prints t_end before linearizing, and
hp::model::events drops every row after it. The unit tests cut the recorded case at several
times to check that the figures follow the cut.

## 3 vlnggen left the C objects out of the library

vlnggen compiles extra objects named on its command line into the executable it builds, but its
own shared-library link takes only the shim, the Verilator runtime and Vlng__ALL.a, so
hp_host_tick would be undefined in the library. model/build.sh compiles the C code with gcc
-std=c99, passes the objects to vlnggen so that its executable links, then links the library
again with them, and fails when hp_host_tick is still undefined.

## 4 The stop condition read as a failed analysis

ngspice logs "doAnalyses: pause requested" when `stop when` halts a run, and hp::spice::check_log
voids any log holding "doAnalyses:". hp::model::run_all removes that one exact line before the
check, so every other failure pattern still applies.

## 5 Every cold start began from the same phase

The first tt bench run gave the same reset-to-lock time, 4.52 us, for all eight cold starts, and
the phase node held the same value at 2.5 us in every run. The start phase was applied only
while START was high, and in a preset capture the logic never raised START after the run began
with `uic`, so every run started from phase 0. Each deck now sets the start phase as the initial
condition of the phase node as well. Two trial captures at start phases 0.01 and 0.51 then raised
INJ_EN at 1.34 and 2.42 us.

## 6 The absent reference was reported but not counted

The same run printed ref_absent_reported = 0 although its log holds the host's report of the
silent port. The run stopped on the very step where the host state crossed half supply, so the
recorded waveform never showed the state high. The runs now stop on copies of the host state
delayed by 20 ns, and the next tt run counted the report.

## 7 A fit to a ring under edit

During that first run, other blocks' netlists were being changed in the shared tree, and the
six ring points gave a fit 37 % off at its worst point (band 12 at 228 MHz where the curve gave
312 MHz). The bench went on to print lock figures from that curve. It now stops when the fit is
more than 2 % off at any point, and the figures in the report come from a copy of the committed
schematics.

## 8 The null run is too slow for this bench

With bench/lib/null.tcl as it stood at 17:26, each of its FINE-offset runs at tt had used more
than 9 CPU-minutes and had not finished, against 10 CPU-minutes for the whole model bench. Those
runs were stopped. The bench uses stand-in injection figures (beta 0.5, null and detector zero at
the pulse centre) and prints injection_standin = 1, and it calls the null run only when
HP_MODEL_NULL is 1.

One full run with HP_MODEL_NULL=1 at tt, on the shared tree as it stood from 18:00 to 18:43,
finished in 54 CPU-minutes, against 9.1 CPU-minutes for the same bench with the stand-ins on the
committed schematics. Its null run gave beta 0.536, null 220.8 ps and detector zero 219.4 ps, and
the +6 LSB run needed the second START release.

## 9 Relock took 11.4 us against 10

The model bench on 6de44f3 relocked 800 to 400 MHz in 11.39, 11.10, 10.58 and 10.22 us (tt, ss_hot,
ss_cold, ff_cold), against the specification's 10 us and the architecture's 7.2 us budget. Summing the
logic's own steps showed where the budget went: each 16-period counting window took 28 periods (6 to
clear and settle, 4 to read, 1 each way to hand over) where the budget allows 22, each of the two
divisions took 19 periods, and the lock flag waited 128 periods where the budget gives 1.3 us (64).
A FINE step of 128 codes on the ring rig at tt settles to 0.03 % in 17 ns, so the window now opens
4 periods after its code is set, and a 16-period window, which cannot wrap, is read one period after it
closes. The divider takes four quotient bits a period (5 periods), and the lock window is 64 periods.
With these changes the model bench at tt gave relock_us 8.76 (800 to 400 MHz), relock_up_us 7.18 and
lock_us 9.74 (was 11.62), from `tclsh bench/model.tcl --corner tt` on the working tree after the
change. The logic bench and the RTL tests pass, after one case (the fallback start below, in the
logic notes) was found and fixed on the way.
