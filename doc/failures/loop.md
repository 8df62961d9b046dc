# Closed-loop design failures

## 1 The detector clock ignored the phase buffers

The detectors sample aux0 against aux4, which follow a0 and b0 through two buffer inverters. hp_pdclk
first put CKPD at the injection pulse centre, so tracking would have nulled the aux crossing there and
left the ring crossing about 200 ps early (ring rig at band 4, FINE 273, tt: 198 ps from the a0 - b0
crossing to the aux0 - aux4 crossing of the free-running ring; 229 ps at ss_hot, 170 ps at ff_cold).
hp_pdclk now starts with a copy of the buffer's first inverter and aux inverter. The copy is driven by
full-swing CKR while the real buffer sees the ring's 0 to VR swing, so a 2.4 um MIM was first added on
the copy's aux node to make up the 64 ps measured on the free-running ring. The next loop run at tt
locked the injection but tracking settled with the undisturbed edge 78 ps late and a correction of
-31 ps. Right after a pulse the nodes leave the shorted mid level slowly, so the aux path is slower under
injection than on the free-running ring. The MIM was replaced by one detector input load (CKPD 52 ps
earlier, 138 ps after the pulse centre at tt on the reference path bench), which left the undisturbed
edge 48 to 77 ps early in the next loop runs at tt and 67 ps late at ss_hot. The phase-error slope of
those runs is about 2.6 ps of error per ps of CKPD, so the trim is still open (spe row, pending): the
detector zero has to follow the injection target over corners, which the copy does not yet do.

## 2 The injection switch was too weak to hold the ring

The first closed loop at tt (loop bench) never locked. The phase of a0 against the detector clock
slid through a whole period every 30 reference cycles, POL alternated, and tracking got no net sign. A
1 um switch moved a0 by only 0.27 V of its 1.3 V swing in a 120 ps pulse, because the ring's NMOS
pull-downs are not starved and hold the low node. In a probe with the ring, receiver and pulse generator,
the ring held lock with 0.5 % of detune at 6 um and slipped at 1 um. Segment 1 is now 6 um and segment
2 a series pair of 12 um devices, with dummies to match.

## 3 START was released while the logic held its reset code

The start phase of 0.4 T was computed from a ring rig run at the preset codes, but the tracking logic
drives FINE = 256 until two reference edges after reset, and START fell before that. The measured start
error was -0.24 T. Reset is now released before the first reference edge, and START falls no earlier
than 32 ns, after FINE holds the preset.

## 4 XSPICE halved the time step

With d_cosim in the deck ngspice reduces trtol to 1, which doubled the time points of the loop bench
(200 ns took 145 s against 83 s). The deck sets xtrtol=7 and relies on its step limit of 50 a period.

## 5 The injected node crossed zero more than once

While the switch shorts a0 to b0 their difference sits near zero and can cross it several times within
the pulse. The crossing lists of the loop bench are debounced to one rising crossing in half a period
before the phase error and spur are taken from them.

## 6 The preset search asked slow bands for 28 cycles

The band search first measured every trial with the full 20-cycle frequency figure, which needs 28
cycles of a 180 MHz band in a window sized for 400 MHz and failed. A trial now only compares the
ring against the target over 20 target periods, as the counter would, and the full figure is kept for
the secant steps on FINE.

## 7 Runs outside signoff missed the kit's compatibility mode

The same ring deck gave a 777 ps period when run by hand and 800 ps under signoff (band 0, FINE 511,
tt). signoff points ngspice at a start-up file with `set ngbehavior=hsa`, as the kit's own start-up
file does, and the project's runner wrote none, so every run outside signoff, the cells' own benches
included, used ngspice's default mode. The runner now writes the same start-up file into each run
folder. Figures in the datasheet were taken again after the fix.

## 8 A one-LSB step of FINE moved the ring by 0.8 %

In the loop bench at tt the ring jumped from a 1247 ps to a 1237 ps period when FINE went from 337 to
338 and took about 40 ns to settle back, so every dither step of tracking kicked the phase by 0.1 T and
the spur read -25 dBc. The DAC cut each bit's current off at its drain, the series stacks of the low
bits collapsed to ground, and switching a bit on recharged them through the header's diode. Every bit
now steers its current between the diode and VDD, so the stacks stay biased. The same step in the ring
rig now changes the period by 0.7 ps, with a 3 ps overshoot for three cycles.

## 9 Tracking could not follow the start-up drift

With the clean DAC the loop at tt locked, raised the lock flag, then lost it again because EARLY stayed
at one sign for the rest of the run. The ring still sped up from the floating bank drains (section 6 of
the ring notes) at about 0.1 % a microsecond, while the tracking gear at K = 6 slews 0.04 % a
microsecond. The loop bench now starts from the floating nodes' state after 2 us of running, taken
from the ring rig at the preset codes, which is the state the product reaches during calibration.

## 10 The sparse solver's replacement crashed

The closed-loop deck spends about two thirds of its time in device loading and a fifth in factoring
its 3753 equations (ngspice's own statistics, 20 ns at tt). With `.options klu` added, ngspice ended in
a segmentation fault before the first time point, so the loop decks keep the sparse solver.

## 11 The start phase was corrected from the wrong release

The loop bench reads the start error on the loop deck itself at the first reference edge after enable
and moves START by the missing share of a period. The first version computed each correction from the
earliest release instead of the release just run, and on the old bank netlist, whose floating drains
settle differently after a longer hold, three tries at tt gave 0.264, then 0.169 T and stopped. Each
correction now starts from the release that gave the error, and the bank drains no longer float
(ring note 7).

## 12 A closed loop from 0.4 T does not fit CI

The lock rule needs 128 reference periods after capture, and the bench-side host needs about 23
periods to write the presets through the register handshake before the ring can start, so one corner
runs about 3.5 us of the whole analog top. At about 1 s of CPU a nanosecond (tt, one process on a
loaded machine: 582 ns took 19 minutes before the ring had run 80 ns), that is over 60 CPU-minutes a
corner before the null runs. The loop bench therefore gives its figures from the two runs that the
specification allows for a loop over 30 minutes a corner, and the closed loop from 0.4 T runs as
`make loop-full`.

## 13 The ramp start case compared a settling bias with a settled one

With the new reference, the ring bench's start from rest at ss_cold ran 2.7 % below the kicked start
(1125 against 1157 MHz at band 0, FINE 256), and wanted_mode read 0. The kicked start begins from the
operating point with the bias already settled, while the start from rest waits for the bias, which
takes microseconds to reach its last per cent from power-down behind its 1.8 pF loop capacitor (still
rising at 400 ns: 1123.6, 1125.3 and 1126.4 MHz over successive 50 ns windows). The start from rest is
now judged against a kicked run with the same bias start, START held until 150 ns as the sequencer
holds it, both to 250 ns: both gave 1123.70 MHz and the wanted phase order at ss_cold.

## 14 Detector samplers in the ring rig stalled ngspice at ff_cold

The analog top puts an INJ-gated sampler on every ring node, and the ring rig was given the same
loads so that its preset would match. At ff_cold the preset search then stopped with "time step too
small" at 0.77 ns (band 8, FINE 272), and with the far side of each sampler grounded the same deck
had not reached 3 ns after 5 CPU-minutes, against 5.7 s without the samplers. The rig goes without
them, and the null run sets FINE again on the analog top from two free-running runs.

## 15 make loop-full did not reach a start error of 0.4 T

`make loop-full` at tt on 69632a3 ran the preset search and the null run (null 218.9 ps, beta 0.570,
detector zero 218.1 ps, as in CI), then tried three START releases on the loop deck and stopped: the
start error after two corrections was -0.194 T, outside 0.4 +/- 0.05 T, after 66 CPU-minutes. The
correction assumes that a later release shifts the whole waveform, and so the phase met by the first
injection, but the first injection is chosen by the logic from POL, two reads before the expected
middle of the wanted half-cycle, so a shifted ring can be captured on another reference edge at
another phase. The start error that the logic leaves is therefore near the middle of the wanted half
by design, and a start of 0.4 T needs the injection edge held fixed while the release moves (for
example a start error taken at the logic's own first injection edge and the release searched over
a whole period). Not fixed here; the closed loop from 0.4 T on transistors stays listed
(run_loop_full).

## 16 The tracked window stopped at its first breakpoint

The first tracked-window run (make capture at tt, on 2bb7f16) gave its transient the first look's
time as its end, so every `resume` after it answered "no job defined" and the bench read the same
1.44 us waveform at each look, until it reported no injection within 96 periods. ngspice's warning
is not one of the failure patterns. The transient now runs to a horizon past the longest run the
limits allow, and each look fails when the waveform ends before the stop it asked for.

## 17 The power window ran past the end of the run

The second run (dbab72f, tt) measured its figures and then stopped in hp::figures::average, because
the power window ended a whole period after the last sampled reference edge, where the run had
stopped a quarter period earlier. The window now ends half a period after that edge.

## 18 The tracked window cost 25 CPU-minutes a corner

On dbab72f at tt, the tracked run spent 730 ns on the host's register writes before the capture
began, 26 periods on the capture, 20 to tracking and 49 tracked periods, about 25 CPU-minutes, and
the whole loop bench took 46 CPU-minutes on a shared machine, which four corners and CI's other
benches cannot hold within 300 CPU-minutes. Two changes cut it. The reference runs at 200 MHz for
the first 40 edges, while the host writes its setup with the ring held, and turns to 50 MHz before
START and enable. The figures are read once 32 periods have been tracked, the least the row allows,
and the run goes on in steps of 8 only while the tracked rules fail. At tt the rules held from 32
tracked periods on in the 49-period run (spe_ps -2.1 ps at 32, -1.6 ps at 48).

## 19 The settling run mixed two versions of the model

The same loop run at tt stopped in its settling run, because the model's Verilog-A and logic were
built from the tree while the run went on, after the model with both SEG states had been merged, and
the bench's own deck writer was the earlier one. A bench loads its libraries once, so a run that
spans a merge is void. The settling run now takes its injection figures through
hp::model::injection.

## 20 The tracked window started while IREF was still settling

Started in lock 100 ns after START, the tracked window at tt read EARLY with one sign for 48
periods and then the other for 48, and FINE never moved (97 tracked periods, EARLY high in 0 of the
last 16, spe 4.6 then 6.2 ps). The ring's period between injections went from 1241.6 to 1250.4 ps
over the first 2 us. A copy of the deck with IREF probed showed it at 0.8802 V at the operating
point, as in the null deck, but at 0.954 V 1 ns later, settling back over about a microsecond.
d_cosim's outputs are all low at the operating point, so both sides of every DAC steering pair were
off, and turning one side on moved the units' drains and kicked IREF, which carries about 1500 um2 of
the DAC's gate. Holding the DAC at the preset until the wrapper's backdoor loads the registers, a
bridge out_undef at the preset's level and an .ic on the switch nodes each left the kick in place.
Each steering pair's two nodes are now bridged from the output of the side that is low at the
preset, one through an inverting bridge (hp::track::dac_bridges), and IREF then stays at 0.8802 V
from the operating point on. A band switched 150 ns into a static null deck left the period settled
within 0.1 ps at 200 ns, so the band bits are bridged as before.

## 21 The tracked window counted a period without an injection

The window's figures take the last two 16-period windows of samples, each sample read 15 ns after
its reference edge. The first tracked sample's pulse comes at the next edge, so a run stopped at 32
tracked samples held 31 injections and the window stopped with "31 injection(s) in two windows".
Tracked periods are now counted from the sample after the first tracked one, and the run stops 1.9
periods after the 32nd.

## 22 The tracked window stalls at ss_cold in ngspice's pipe mode

In the CI run on d79053c the tracked window at ss_cold made no progress for 40 CPU-minutes after its
first stop command (2.35e-07 s), while tt, ss_hot and ff_cold ran to their figures. The same deck run
in batch mode reached 240 ns in 2.5 minutes on a loaded machine, also with a stop at 235 ns and a
resume to 255 ns, and in pipe mode (`ngspice -p`, as the bench drives it) it had not reached 50 ns
after two minutes, with the DAC's switches bridged either way. The batch copy had run without the
project's start-up file, so without ngspice's HSPICE-compatible mode. With that mode the operating
point failed its gmin and source stepping at ss_cold and fell back to a transient operating point,
which made no progress. With rshunt=1e12 on the tracked window's deck (1.8 pA a node at the
supply) dynamic gmin stepping completed and the pipe-mode run reached 50 ns within a minute. The
tracked window at ss_cold, run alone, then settled (spe -2.9 then -2.6 ps, EARLY high 0.25 then
0.75, spur -52.9 dBc, 33 tracked periods, 11.4 CPU-minutes). In the same run ss_hot stopped in the
aiming step ("no reference edge meets the ring's rising crossing"): its ring sat half a cycle from
the pulse at the preset, and the capture's FINE offset slides it only 0.013 cycle a period there,
too slowly for the forecast over 32 periods. The start is now aimed one period ahead at a time,
for up to 64 periods from enable; run alone on the working tree, the ss_hot window then settled
(spe -1.8 then +0.8 ps, EARLY high 0.63 then 0.69, spur -50.9 dBc, 41 tracked periods).

## 23 The tracked window on the extracted core held the falling crossing

In the CI run on 89b7f49, the first with the extracted core in every bench, the tracked window at tt
stopped with 26 injections in its last 32 periods. The logic had read POL low on every period from
the second, and after 64 wrong reads it took the loss of lock and stopped injecting. The ring was
locked at 800.0 MHz, but on the falling crossing of a0 - b0. The aimed start had accepted an edge
whose pulse was forecast within 0.2 cycle of the rising crossing. Once FINE had left the capture
offset, the first pulse met the rising crossing 0.26 cycle early and the falling one 0.19 cycle
late, and the weak segment pulled the ring onto the nearer one. The aim now takes an edge within
0.1 cycle, for up to 96 periods from enable.

With the right crossing held, the window then crawled. The start code is the least code above the
detector zero, which the backdoor enters with a zero fraction, so that one period of EARLY high
takes FINE to the code below and the code dithers at once. On the extracted core the zero fell 0.2 ps
from the offset of the null run at FINE 384, and the interpolation put it a hair below 384 although
EARLY read low there. The window started at 384 with EARLY low, and at the tracking gear of 1/64 LSB
a period FINE needed 64 periods to reach 385. The held window, which the null session runs anyway,
now sits at the interpolated code rounded up, and the tracked window starts there, or one code up
where the held window read EARLY low (hp::held::above). A first repair that looked only at the null
runs' codes started ff_cold at FINE 249, where no run had been made, with the same slew (CI run on
83b9733). Run alone with that first repair (loop bench, tt, extracted), the window locked with spe
-9.9 then -8.1 ps, EARLY high 0.56 then 0.38, spur -43.0 dBc, 3.49 mW, in 19 minutes for the whole
bench.

## 24 With the new phase buffer on the unbalanced core the tracked window slewed for 96 periods

The loop bench at tt with the AC-coupled phase buffer, still on the drawn core before its balance
(signoff sim, tree of d7c9d31), ended with locked 0: the tracked window started at the held code
377, read EARLY high at 377, 376 and 375 for all of its 97 periods, and the tracking gear moved FINE
one code in 64 periods, so EARLY never took both signs (spe +9.5 then +6.3 ps, 55 CPU-minutes). The
null run of the same bench read EARLY low at 376 and 375 in a batch copy of its deck, with the held
difference at 376 within 0.2 mV of the tracked deck's, so the StrongARM decided the other way on the
tracked deck. The cause was not found. A backdoor that entered acquisition, in its own gear until
EARLY first changed sign, was tried on the balanced core: it reached the zero in four periods and
then spent about 48 periods at the tracking gear removing the last fraction of a code, which would
cost CI some 30 CPU-minutes, so it was dropped. On the balanced core the tracked deck and the null run
agree (EARLY low at 354, high at 355, zero between them), and the tracked window starts in the
tracking gear at the held code as before.
