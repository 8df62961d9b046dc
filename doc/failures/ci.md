# Sign-off run time: failures met during development

## 1 The benches overran CI's time and CPU budget

A whole `.ci/run` on a clean clone used about 508 CPU-minutes before its last loop and model jobs had
ended, against the 200 aimed, and the submitted run failed after 5169 s. Three causes were found by
counting time points in the decks of that run (tt): the ring bench ran one deck a band and FINE code,
each from a fresh operating point with 20 cycles of start-up (238,000 time points in 58 decks); the
preset search ran up to five secant runs of 105 cycles each; and the loop bench ran three null runs and a
held run of 21 to 34 reference periods each as separate decks on the analog top, which costs about
32 ms a time point (700 devices, 274 of them in the idle counter) against 8.5 ms on the ring rig.

A band switch settles within two cycles on a running ring (bias and VR do not move), so the ring bench
now steps through its bands in one run a FINE code and a tier of bands, measured over 8 cycles after 2
(within 0.04 % of one run a band at tt). The preset search changes the codes of one running ring as
the logic does, and the null runs, the held run and the FINE trim step FINE in one running analog top
through ngspice's pipe mode. The held window is also a point of the null line, so two offsets serve.

## 2 A pause read as a convergence failure

With a `stop when` condition set before `tran`, ngspice's pipe mode reported "Too many iterations
without convergence" for some codes (band 2 FINE 256 at tt, and the free-running analog top at tt)
whose operating point needed gmin stepping. The run had in fact reached the breakpoint (1.0016 ns for a
1 ns stop), and after `resume` its waveform was the same, value for value, as the batch run's. The
sessions now accept that report only when the run's last time point has reached the breakpoint, and
fail otherwise.

## 3 The preset ran fast on the analog top

The preset search on the ring rig gave FINE 310 at tt for 800 MHz, and the analog top needed
346: its detector samplers load the ring nodes. The loop bench therefore sets FINE again from two
free-running windows of the analog top, and the settling model's curve, fitted to the ring rig, is
scaled to the analog top's measured frequency at the preset.

## 4 The retry for the unwanted crossing did not flip it

At tt the first null window held the falling a0 crossing (POL low). The retry, which started the run
again with the injection two reference periods later and FINE detuned by 31 codes until then, held the
falling crossing again: the first injection of the first run had met the ring 10 ns after START fell,
still in its start-up, so a slip counted from it did not land half a cycle away. The null run now lets
the ring run free for 30 ns, reads the a0 - b0 crossings and the CKR edges, slips the ring by FINE 32
codes up or down until the crossing will meet a pulse centre within a tenth of a cycle, and only then
raises INJ_EN, in the reference's low half. At tt it took one slip (31.6 ns at FINE - 32), and every
window then read POL high.

## 5 A floating node in the lane load slowed ff_cold

On the CI run of 6de44f3 the ring bench took 40 minutes at ff_cold against 19 at tt, for about as many
time points. One staircase deck there (bands 21 to 29 at FINE 511) needed 14 Newton iterations a
time point and rejected one point in ten, against 5.3 and none at tt. Removing the loads in turn on a
20 ns copy of that deck found the cause in the lane-load stand-in: the sampler tail's drain sat on
2 fF with nothing but the tail device, a picosecond node at -40 C once the device turned on. With the
drain held at VSS, where the sampler pulls it while the clock is high, the copy ran in 6.6 s instead of
20.7 s (8.8 iterations a point, one rejected). At tt it saved 7 %. The clock input's load is the same
gates; only the tail device's drain overlap no longer swings.

## 6 The idle counter was half of the analog top's cost

A 60 ns copy of the null deck at tt took 55.5 s with the counter and 28.4 s without it, for the same
2459 time points: its 274 devices cost as much as the other 430. While the null runs and the held
window are taken the counter is cleared, and since its stage-0 clock is now forced high in clear (see
the counter notes), its ten stages hold still. The null deck therefore holds the analog top without
the counter (hp_clockgen, which hp_analog now wraps with hp_counter) and the counter's front end alone
(hp_counter_front: clock and clear buffers, synchroniser and clock gate), which keeps running. On the
same 60 ns copy this took 49.2 s against 90.7 s for the whole analog top, with the supply current equal
within 0.01 % (1.8205 mA both) and the ring's period unchanged. The loop deck with the logic keeps the
whole of hp_analog.

## 7 The aux dummies of hp_clockgen slowed the analog top at ff_cold

On an 80 ns copy of the loop bench's null deck (cells of the CI run on bfda4f4, schematic, 25 ps
largest step, INJ_EN low) ngspice needed 5.64 Newton iterations a time point at ff_cold against 4.37
at tt, for 3308 and 3269 points. Removing one block at a time at ff_cold found the cause in the nine
aux dummies of hp_clockgen, the inverters that give every aux output one detector-input load since
the detectors stopped reading those outputs. Their outputs (dm0 to dm7, dc6) held only their own
junctions, so each crossed the rail within one step and then rang from step to step under
trapezoidal integration, by up to 0.70 V at ff_cold against 0.46 V at tt. Without the dummies the
copy needed 4.34 iterations a point; the lane loads, the counter's front end, the detectors, the
sampler dummies, the injection switch and the reference path each moved it by under 0.3.

Each dummy's drain now sits on its own rail, so it keeps its gate load and burns nothing. The copy
then needed 4.32 iterations a point at ff_cold (14129 against 18668, 49 against 61 to 67
CPU-seconds) and 3.97 at tt (12970 against 14291); with INJ_EN raised at 25 ns, 4.32 against 5.61
and 3.96 against 4.38. PH0's period moved by +0.003 % at ff_cold and -0.004 % at tt, and the supply
current fell by 19.9 uA at both (1.0 % and 1.1 %), the current the nine outputs drew to switch. The
ring rig's stand-in for the same load (hp_auxload in bench/loads.spice) was changed to match. The
34 runs of the search took about 27 CPU-minutes; the ss corners were not run on the copy.

## 8 The tracked window beside the null run cost more than it saved

In the CI run on bfda4f4 the loop bench took 42 to 49 minutes a corner, and at ff_cold it set CI's
wall time (50.0 minutes): its null run with the reference step took 18.4 CPU-minutes and then the
tracked window 22.8, one after the other. The tracked window needs only the held code, which the
null windows give a third of the way through the null run, so on b1011bd the loop bench started the
tracked window in a second process as soon as that code was known, beside the held window, the
reference step and the model's runs. Alone at ff_cold it gave the same figures as CI to the printed
digit (spe -6.23 ps, spur -42.82 dBc) in 36.4 minutes.

In CI on a clean clone of b1011bd (with the aux dummies of section 7 on their rails and 10 settled
periods before the step) the run took 45.0 minutes and 321.4 CPU-minutes, against 50.0 and 297.6 on
bfda4f4. From 11 to 24 minutes twelve simulations shared the 8 cores, and each tracked window took
22.1 to 24.4 CPU-minutes, against 20.0 to 22.8 when it ran alone in its job. A 40 ns copy of the null
deck at tt took 19.4 CPU-seconds alone, 24.2 on average with eight copies running and 25.9 with
twelve. CI is bound by its CPU work, not by the loop bench's length: that work over 8 cores is about
40 minutes, so a second process in each loop job adds contention and saves no time. The loop bench
runs its windows one after the other again; the work itself was cut instead (section 7, and the
step's settled periods after the trim from 20 to 10: the injection's pull dies as (1 - beta) a
period, so a 5 ps trim leaves under 1e-3 ps after 10).

## 9 Dropping the extracted wire capacitors saves no time

R32 of the design review proposed an extraction that drops coupling too small to move band 0 by
0.2 %. Before drawing that line, the model bench's null deck at tt (fe3f204, extracted core with
fingers joined) was run for 100 ns in batch with `rusage all`, once as written and once with all 654
`Cw` capacitors of hp_osc removed, with five ringil samples running beside both. As written: 3579
equations, 4085 accepted time points, 18620 iterations, 58.1 to 63.0 s of analysis, of which 43 to
47 s was device loading, 5.6 to 6.1 s factoring and 2.5 s solving. Without any wire capacitor: the
same 3579 equations, 4087 time points, 19608 iterations and 59.6 s (44.7 s loading). Of the 654
capacitors 380 are under 0.1 fF, but a capacitor between two nodes that exist anyway adds no
equation, and its load is a few operations against a BSIM4 evaluation of each of the 584 MOSFETs (123
in hp_fdac, 151 in hp_osc, 80 in the buffers) at every iteration. The extraction is therefore kept
whole: no threshold on coupling moves the bench cost.

The same deck with `.options klu` gave 4.1 s factoring and 1.2 s solving against 5.8 and 2.5 s, about
6 % of the run. The benches stay on ngspice's default solver, since the recorded figures were made on
it and a solver change would move them in their last digits.

The loop bench at tt (run on fe3f204 with per-part CPU sampled from /proc every 5 s, others running
beside it) spent 90 s calibrating, 52 s in the preset search, 76 s in the free-running null trim,
608 s in the null run (aim, three codes, held window, trim and the 50 ps step, 1.25 us simulated),
about 910 s in the tracked window (988 ns simulated, 300 ns of it before tracking starts, at 0.84 s a
simulated ns against 0.6 for the null deck, since the tracked deck keeps the counter's stages and
d_cosim) and 44 s on the model: 1813 s in all. The model bench at tt spent about 136 s building its
library and fitting the ring, 62 s calibrating, 430 s in its null run (821 ns simulated), 180 s in
the eight bring-ups, 10 s in the residual and dither runs and 235 s in the four drift runs: 1052 s.
