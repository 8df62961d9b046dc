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
the +6 LSB run needed the second START release. Note 13 replaces the stand-ins.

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

## 10 No circuit slip moved the lock or relock row

The model fault must be a slip in ip/ that the tuning fit still follows within 2 % and that pushes
lock_us over 25 us or relock_us over 10 us at a corner without ending the bench. The model sees the
circuit only through the fit, and the logic's searches always take the same counting windows (one or
two more, at about 0.44 us each, when the search ends at band 0 or band 31). Of the fitted values,
only the FINE step changes the loop's time. The 8 LSB capture offset drifts the ring in proportion to
it, and the acquisition ramp of a quarter LSB a period takes longer as the step shrinks.

The bench's bring-up deck was run again at tt on the committed schematic's fit, with the FINE range
scaled about FINE 256 (fit error unchanged at 0.43 %), at 15 ranges from 0.3 to 2 times the committed
one. Over these runs relock_us stayed between 6.9 and 9.2 us and lock_us between 8.8 and 10.7 us except
in four of the 45 captures, where injection started at the edge of the wanted half and held the other
crossing. The loop then calibrated again after 64 wrong reads (lock_us 17.98 at 0.35 times the range and
17.90 at 0.7, relock_us 15.52 at 0.45 and 15.28 at 1.25). At 0.45 and 1.25 times the start came from the
fallback at its 63rd period. At 0.45 the ring had stayed in the wanted half and stood at the end of an
offset ramp, next to the edge. At 1.25 it had crossed the whole wanted half in the 13 reads since it
entered, which the fallback's rule takes for a ring still moving inwards. At 0.35 and 0.7 times the ring
dipped out of the wanted half for six and three reads, starting on the period of an offset reversal, and
injection started one read and no read after it came back, at the edge. The timing fits the armed start
taking the dip for a whole wrong run (its inner signals were not recorded). The other eleven ranges did
not lose lock. Such a catch depends on where the phase lies when the capture starts, and not on the
slip.

Four slips in hp_fdac were run on transistors, each in a copy of 6a85dae. The table gives the results.

| Slip | Run | Result |
| --- | --- | --- |
| XMFIX m=160, floor doubled | ring fit only, tt | The header leaves saturation and the FINE range falls to 4.5 % (band 0 at 1840 to 1923 MHz, fit 0.98 % off). 800 MHz needs FINE 533, so hp::model::preset would stop the bench. |
| XMPH l=0.15 | ring fit only, tt | The FINE range falls to 0.4 % (fit 1.64 % off). 800 MHz needs FINE 2267, so the preset would stop the bench. |
| XMFIX m=64 | model bench, four corners | The FINE range grows to 30 % at tt. lock_us 9.36, 9.70, 9.32 and 9.48, relock_us 7.48, 8.58, 7.34 and 6.80 (tt, ss_hot, ss_cold, ff_cold), all within the limits. |
| XMPD m=4 | model bench, four corners | The header copies 23.75 times, and the FINE range falls to 20.6 % at tt and 16.9 % at ss_hot. lock_us 10.22, 10.64 and 8.84, relock_us 8.00, 8.20 and 7.48 (tt, ss_hot, ff_cold), within the limits. At ss_cold the fit puts 800 MHz 0.07 MHz above band 4 at FINE 511, and the nearer-band rule picks band 4. Calibration failed (host state 3) and the bench stopped ("the lock flag never rose"). |

A narrower range cannot go far either. The worst band overlap near 400 MHz is 0.56 steps at ss_cold,
so below about 0.64 of the present range the bands there no longer meet, and a target between them
ends the fine search at a rail. The 0.64 is worked out from the ring bench's figures and was not run.
The nearer-band rule fails before that, as the ss_cold run of XMPD m=4 showed, where bands 3 and 4
still met at 800 MHz.

No patch was added. A circuit fault for the model rows needs a row that follows the circuit steadily,
such as the injection strength and null from the null run (HP_MODEL_NULL=1), which the bench replaces
with stand-ins under signoff.

## 11 A bring-up that never locked stopped the bench

Cause. The bench stopped with an error when the lock flag never rose and when hp::model::preset found
no FINE code for 800 MHz, so a circuit that cannot be calibrated gave no figure at all, and a planted
slip that broke calibration could not be caught by a row (a stopped bench is no catch).

Fix. When the host has given up (calibration failed or no lock) without a lock flag, lock_us is the
bring-up run's whole length, 149.9 us after reset, a lower bound, and the rate-change and reference
figures are not printed. A missing 800 MHz preset skips the two residual runs and the bring-up still
runs. A host still running at the end of the run remains an error. The planted slip
tests/faults/fdac_floor.patch (XMFIX m=160 for m=80, run on c171784 in a copy at tt, schematic) gives
a fit 0.98 % off the ring, no preset for 800 MHz (FINE 533 needed at band 9), host state 3 and
lock_us = 149.9 against the 25 us limit. The run took 8.9 CPU-minutes while other jobs shared the
machine. It is a [[fault]] on lock_time.

## 12 The planted slip stopped the bench at ff_cold

Cause. In the CI run on aef36d4, where fdac_floor ran as a [[fault]], lock_us read 149.9 us at tt,
ss_hot and ss_cold. At ff_cold, 800 MHz lay inside a band's shortened range, so the loop locked,
then failed its relock to 400 MHz. The host gave up after two RATIO writes, and the bench stopped
with "2 RATIO write(s) seen, 3 are needed". signoff counts a stopped bench as no catch, so the fault
was not caught. The fault also cost about 40 CPU-minutes, and the run took 202.4 against the 200
aimed.

Fix. When the host has given up, the step that found no lock flag (the first lock or a rate change)
is given as the rest of the run and the later figures are left out. The fault now runs only with
--release. The faulted bench was not rerun at ff_cold after the change.

## 13 The model that gave lock and relock was not the circuit

Cause. The model bench ran on stand-in injection figures (beta 0.5, null and detector zero at the
pulse centre), with one beta and no SEG. Its detectors were flip-flops timed on a PH0 and a PH6
edge every period, so POL read the free-running ring, which the committed circuit cannot do while
INJ_EN is low (review finding R19). Lock and relock came from one start phase each. The bench's own
null run (HP_MODEL_NULL=1) cost about 20 CPU-minutes a corner, so CI never ran it.

Fix. The oscillator takes SEG from the logic and holds beta, null and detector zero for both SEG
states. The detectors integrate over SMP, a copy of INJ without the INJ_EN gate that runs every
period, and are strobed 164 ps after it falls. The bench measures both states on the analog top at
its corner in one short null run ("holdphase model agreement record", section 5), and runs the bring-up from eight start phases, each of
which also sets the phase step that the ring takes after each rate change. The phase integrator
takes 50 ps steps instead of 20 ps. A tt bring-up on a8d370f with assumed injection figures (beta
0.57 with SEG low and 0.8 with SEG high) gave lock_us 9.44, relock_us 8.17 and relock_up_us 6.85 at
20, 50 and 100 ps alike, in 123, 55 and 43 CPU-seconds.

## 14 The first run of the short null run stopped

The first tt run of the bench on a8d370f stopped in its first null window after 5.7 CPU-minutes,
because bench/model.tcl did not load bench/lib/figures.tcl, which hp::null::analyse calls. The
library is loaded since a232b1b, and the next tt run finished ("holdphase model agreement record", section 6).

## 15 Relock took 12.6 us at ss_hot from one start phase

The model bench on f920c1c at ss_hot (1.71 V, 125 C), with the injection figures of its own null
run, relocked 800 to 400 MHz in 12.61 us from the first of its eight start phases, against the 10 us
limit. The other seven phases took 7.47 to 8.33 us, and every phase locked at 800 MHz (at most
10.42 us) and back (at most 8.16 us). The tt run gave at most 7.78 us.

Cause. INJ_EN rose 11.34 us after the RATIO write, where the other phases' rose about 6 us after
it, and it rose once, so the loop did not calibrate again. The logic waited in capture for about
250 reference periods. At 400 MHz (band 10) the 8 LSB capture offset moves the ring by 1.2 MHz,
0.30 %, so one 16-period leg of the offset ramp moves the phase by 0.33 to 0.35 cycles, less than
the half cycle that the architecture assumes. The ring swung between about 0.3 and 0.6 cycles after
the detector zero and drifted inwards by about 0.02 cycles every two legs, as the fine search had
left it 0.035 MHz slow. Once the low end of the swing crossed 0.25 cycles, the ring entered the
wanted half only for a few reads next to each reversal, where neither the armed start nor the
fallback fires. The phase was read from the run's phase node at each pulse centre.

Fix. Not made here, because the capture rule is the logic's. A leg that moves the ring at least half
a cycle at the smallest LSB (about 22 periods at ss_hot, 400 MHz), or a start rule that fires on a
wanted read within a leg, would remove the wait. The logic's capture bound, which another change
adds, must not turn this case into a calibration again.

## 16 The loop bench's settling run no longer locks from the ring-rig code

The loop bench's settling run (hp::settle::run) fits the model to the preset search's ring-rig
runs, scales the curve to the analog top, and then starts each preset capture at the ring-rig
preset code. At tt that is FINE 310, where the analog top runs at 788.4 MHz, 1.45 % slow, while the
trimmed code is 346. The flip-flop detectors of the old model pulled the loop in from there within
4.4 us. With the detectors sampled over SMP, the settling run on a232b1b's deck (preset search and
trim at tt, the CI run's beta 0.570, null 218.9 ps and zero 218.1 ps) raised no lock flag in
40 us from the first two start phases, and the run was stopped there. The ring is outside the
capture's lock range at that offset and slips, so EARLY takes both signs, the accumulator changes to
its slow gear after the first sign change, and the 36 codes take far longer than the run.

The same decks started at FINE 346 ("preset 16 5 346") raised the lock flag in 2.68 to 4.42 us
from all eight start phases and held it. The fix belongs in bench/lib/settle.tcl, whose captures
should start at the null run's trimmed code, the code that a preset capture of this circuit is
given. That file is not changed here.

## 17 One INJ edge of one step twin moved by 2.7 ps at the 20 ps time step

The loop bench's step runs the fitted model twice from the same state, once with the reference
50 ps later from the step on (tt, on the dev run before 0dd0bf7). Both twins used the model's usual
20 ps largest time step. The model's phase error against its flat twin settled towards 50 ps as
expected, then rose to 51.50 ps eight periods after the step and decayed from there by 0.41 a
period, the ring's own (1 - beta). The INJ and SMP rising edge of that period came 52.7 ps after the
flat twin's instead of 50.0 ps, so the event part had placed the edge off the analog step. The
largest model-transistor difference was 1.81 ps there (3.62 %), set by this kick and not by the
loop.

The step twins now run at a 5 ps largest time step. The same decks then move every INJ edge by
50.0 ps, the model's error settles monotonically to 49.99 ps, and step_err_pct reads 2.49 % at tt,
set at k = 1 (e_model 29.18 ps against e_transistor 30.33 ps). Each twin costs about 9 CPU-seconds.
The bring-up runs keep 20 ps, where a 2.7 ps edge error is small beside the lock times they read.

## 18 The model bench stopped at ff_cold on a part with no 800 MHz code on the analog top

In the release run on 0dd0bf7, tests/faults/fdac_floor.patch (the fine DAC's floor mirror doubled)
gave lock_us 149.9 us at tt, ss_hot and ss_cold, the run's length, as every bring-up failed its
calibration. At ff_cold the preset search on the ring rig still found 800 MHz in its band, but the
analog top, slower by its detector loads, needed FINE 640 there, and the null run's trim stopped the
bench with that error. signoff then read no lock_time at ff_cold, so the row went from pass to error
rather than to fail, and the fault counted as not caught.

A trim that needs a code past the rail now means that the part has no 800 MHz preset on the analog
top, as when the ring rig itself has none: the bench prints the trim's message, runs the bring-up on
the stand-in injection figures, flagged, and reports what the logic makes of it. Any other error of
the null run still stops the bench.

## 19 The EARLY trim was lost above bit 31 of the logic's outputs

Cause. The first trial of the trimmed detectors packed TRIM_EARLY, TRIM_POL and CAL above the 25
old outputs in one 38-bit vector. The trial used the unit tests' tuning curve, beta 0.57, offsets of
+130 and -130 ps at 6 ps a code, and a wrapper that started hp_cal two edges after reset. Its POL code
moved, but TRIM_EARLY read 0 in every row, and the codes changed again after CAL fell. Verilator
declares a 38-bit port as a 64-bit word, and ngspice's Verilator shim (verilator_shim.cpp) tests each
bit as `dout & (1 << i)`, an int shift. The shift is undefined for bits 32 to 37, and 1 << 31 is
negative, so it also matches every bit above 31 of the 64-bit word. In the trial the six upper bits
read 0 throughout.

Fix. Each logic port must stay within 32 bits. Verilator lists narrower ports first, so two ports
with the narrower on top keep the deck's node order. With TRIM_EARLY, TRIM_POL and CAL in a 13-bit
port and the old 25 bits in another, the same trial calibrated EARLY to 53 and POL to 10, leaving +4
and +2 ps, and a detector without offset to 32 and 32, with the codes kept through both rate
changes. hp_model_logic now gives a 6-bit and a 32-bit port. The model bench reads the port widths
of the built logic (hp::model::check_ports) and stops on a port wider than 32 bits or a count other
than 15 inputs and 38 outputs.

## 20 The model's null run read POL in the unwanted half at TRIM 32

With the gated calibration short in hp_bbpd, the model bench's null run at tt stopped at its first
window ("FINE 347 holds the unwanted crossing, POL share 0.0"), although the injection centre sat
244.9 ps before the next PH0 edge, as in the same run with the earlier detector, which read POL in
the wanted half. The run held both trims at 32, while the loop bench's null run, at the codes that
the search finds (30 at tt), read POL in the wanted half. Why a two-code trim flips POL there was not
examined. The model bench now calibrates the detector cell at its corner (hp::bbpd::calibrate) and
holds those codes on the analog top, as the product does after every start, and at tt it then ran
to its figures (lock 10.8 us, relock 7.24 us, 14.1 CPU-minutes on a shared machine).

## 21 A run at its stop was taken for one that gave up

In the CI run on 5ea2025 the model bench at ss_hot stopped in its first drift run (held_8_m40) with
"ngspice gave up before the breakpoint". ngspice's pipe mode had reported "Too many iterations
without convergence" at the pause, which hp::spice::run_to accepts only once the run has reached its
stop, and the run's last time, 1.5688230064e-07 s, was short of the unrounded stop by less than the
rounding of the stop command, which the benches write with six digits. A run now counts as at its
stop within a part in 1e5 of it.

## 22 The drift secant measured two codes one apart

In the CI run on bde37d6 the model bench at ss_hot stopped in its drift check at -40 C: "the ring does
not speed up with FINE between codes 390 and 389 (400.1895 and 400.2227 MHz)". At 400 MHz one code
moves the ring by about 0.25 MHz, and the preset search's short count misread that step by 0.28 MHz,
so the secant's slope through two codes one apart had the wrong sign. The first step after the
capture code came from the guessed gain, which put it one code away, and the secant stopped only
within one code of a measured one. The first step is now at least 16 codes towards the target
(turned back from a rail), and the secant stops once its next code lies within 4 codes of a measured
one; the held code is judged against rails of 8 codes and a window of 240, so 4 codes is ample. The
tests in tests/drift.test.tcl carry the ss_hot case.
