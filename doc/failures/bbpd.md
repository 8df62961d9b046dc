# hp_bbpd design failures

## 1 The bare StrongARM sampled 36 to 63 ps after the CKPD midpoint

With INP and INN on the input pair directly, OUT flipped when the CKPD midpoint came 36 ps before the
INP/INN crossing at tt and ff_cold and about 63 ps before it at ss_hot (scratch copy of the cell bench,
coarse dt sweep). The input pair integrates over the tail's turn-on and the discharge of sp/sn and dp/dn,
so the effective sampling instant lies well after the clock edge, and the clock cannot be moved earlier
without adding load to CKPD. Each input now passes through two inverters before the pair. Their delay
follows the aperture over corners because both are set by the same device speed.

## 2 The first input buffers overshot by about 10 ps

The first sizing (0.42/0.84 then 0.84/1.68, n/p in um) put the flip at +9.5 ps at tt, +11.5 ps at
ss_hot and +8.5 ps at ff_cold (same scratch sweep, 1 ps steps). The offset moved more with the p/n
ratio of each stage than with the overall size, and a larger second stage moved it later. Adding
junction areas to the buffer devices then moved tt by a further
6.5 ps. The first stage now has a 1.3 um pfet and the second stage a 0.84 um pfet, which gives
-0.9 ps at tt, +0.1 ps at ss_hot and -1.5 ps at ff_cold on the cell bench.

## 3 A comparison in a control-block let wrote a file

`let decision = v_out > half` was read by ngspice as output redirection, so the decision took the
value of v_out and a file named half appeared in the run folder. The bench uses gt, lt, eq and ne in
every expression and condition.

## 4 A timed strobe could not follow the injection null

The detector first sampled aux0 against aux4 at a CKPD edge made from CKR by a copy of the buffer path
and half the pulse chain. A strong switch holds the crossing until it releases it, so its null lies
near the end of the pulse, and the null also moves with the pulse width, the band and the ratio N,
while a copy of the buffer path follows none of them. The loop figures on record for that design were
a static phase error of -47.9 ps at tt and +67.2 ps at ss_hot (loop bench, not run again here). The
detector now integrates a0 - b0 over the pulse itself on two 50 fF holds, through switches gated by
INJ, and the StrongARM compares the holds after the pulse. The held difference has the sign of the
charge that the switch moves, so the decision flips at the null with no timed delay. In the first
null run (tt, 800 MHz, band 3, FINE 363 and 364 on the analog top) the zero fell 3.2 ps before the
null, with a strength of 0.69.


## 5 The cell bench's bracket could not hold every mismatch sample

The first 30-sample run at tt (`tclsh bench/mismatch.tcl --corner tt --samples 30 --split 1`, schematic,
seeds 1 to 30) used the cell bench's own bracket of -30 to +30 ps. It stopped at seed 6, where OUT read
early at both ends, so that sample's zero lay beyond +30 ps (39.5 ps with a wider bracket). A bracket
of +-100 ps then failed on the nominal deck itself, because the late calibration run landed at 96.7 ps
and the bench allows 3 ps (at +-80 ps, seed 6 landed at 76.9 ps). The samplers draw charge through the 2 k sources and move the crossing by
more than that when the pulse sits far from it. The bracket is now +-60 ps (`--window 60`), which the
nominal deck passes, and a sample whose zero lies outside it fails the run. With it, seeds 13 and 30
at tt still lie beyond +57 ps, and seed 17 failed the landing check of its late run (56.97 ps) with
its zero near -6 ps. That seed passed with +-50 ps. At ss_hot, 7 of 30 seeds lie outside +-58 ps.
These samples are reported as failed in doc/runs_mismatch.rst. The circuit was not changed.

## 6 The cell bench started the holds at 0 V and ramped the inputs too fast

The holds took their operating point of about 3 mV, while the ring-node stand-ins cross at 0.6 V,
and the stand-ins ramped at 2.4 mV/ps each. The held difference was 0.63 mV/ps, against the 0.11 to
0.17 mV/ps that the loop bench reads on the injected ring. The sampler's share of the random offset
(19 ps at 3 sigma at tt on that bench) was the 0.6 V common-mode step on the holds, converted by the
sampler switches' threshold mismatch, and every comparator error in ps was understated by about 4.4
times. With the holds started at 0.6 V and ramps of 0.55 mV/ps (0.14 mV/ps held at tt), the sampler
alone gives a standard deviation of 0.55 ps over seeds 1 to 30 at tt, and the present detector gives
3 sigma of at least 130 ps at tt and 167 ps at ss_hot (doc/runs_mismatch.rst, section 8). The holds
also pull the stand-ins towards the crossing level, so a landing at 60 ps falls 3 to 3.5 ps short of
its request. The bench now allows 3 ps plus 10 % in its landing check and scales later requests by
the landing gain measured on its two first runs.

## 7 A preamplifier zeroed on CKPD left the hold switches' charge in the offset

The first attempt (commit 865d672) put two zeroed stages between the holds and the StrongARM. Each
stage is a PMOS pair on diode loads with a cross-coupled pair at 0.8 of their width (gain about 7),
shorted input to output while CKPD is low. The input capacitors' outer plates were shorted together
while zeroing and switched onto the holds after CKPD rose, so that POL (RST tied low) still saw its
whole running average. Over seeds 1 to 4 at tt the zeros were 16.5, -12.9, 6.2 and 6.5 ps against
6.15 ps nominal (standard deviation 12.3 ps), and OUT resolved 5.15 ns after CKPD at ss_hot, over the
5 ns limit. In seed 2 the two hold switches alone moved the zero by -13.6 ps, from a threshold
difference of 128 mV between the two 0.42/0.15 um devices. The channel charge that each switch takes
from its hold when it closes is not zeroed, and it moves the zero by about 0.1 ps per mV of threshold
difference. The minimum nfets of that run drew thresholds spread by about 60 mV (sigma).

## 8 A stage zeroed input to output keeps a seventh of its offset

The second attempt (674690a) keeps the outer plates on the holds on EARLY and zeroes while RST is
high, when the holds are equal, so that no switch acts between the zeroing and the decision. A node
charged on every RST pulse and drained by a 20 um long nfet tells the cell whether RST is in use,
and with RST tied low (POL) the cell falls back to the CKPD scheme of note 7. The cell bench checks
both modes. Over seeds 1 to 4 at tt the zeros were 24.8, 7.0, 0.6 and -7.9 ps against 6.97 ps nominal
(standard deviation 13.9 ps). Run with only the preamplifier's transistors mismatched, seed 1 gave
+12.9 ps from nominal, and the switches and the StrongARM gave 0 and +1.2 ps. A stage shorted input
to output stores its offset divided by one plus its gain, so a first-stage offset of about 15 mV
leaves about 2 mV at the input, 14 ps at 0.14 mV/ps. The cell also draws 183 uW at tt against 6.2 uW
for the present detector.

## 9 A first stage with shorted inputs runs away from balance

The third and fourth attempts (commit 55ff57c holds the fourth) bias the first stage's inputs from a
replica and short them together while zeroing, so that the second stage stores the first stage's
whole amplified offset. The bias switches open two gates before the short, so that their charge is
shared evenly. With the cross-coupled pair at 0.8 of the diode width (third attempt) the zeros over
seeds 1 to 4 at tt were -10.2, 7.2, 31.0 and 3.0 ps against 7.04 ps nominal (standard deviation 17.2
ps). At the operating point the first stage's outputs differed by 405 mV in seed 3 and 148 mV in
seed 1, close to latching. At 0.6 of the diode width (fourth attempt) the zeros were -16.0, 5.7, 33.8
and -0.7 ps against 7.03 ps (standard deviation 20.8 ps). Seed 3 run by device group gave +18.1 ps
from the first stage's transistors alone, +6.7 ps from the second stage's, +0.8 ps from the
StrongARM and latch, and 0 from the switches and the replica. With a large output offset the two
halves of the first stage sit at different bias points and turn the common-mode steps at their
inputs (switch charge, and the sampler's own step under INJ) into a differential error after the
zeroing ends. A fully differential first stage with a current-source tail and common-mode feedback,
or more held signal per ps, which divides every error after the holds, was not tried. The detector in
ip/ is the one from before these attempts.

## 10 A calibration short held through the strobe soaked up the kickback

The first trimmed detector shorted the holds with XMEC for as long as CAL was high, strobe included.
The search through d_cosim found codes 16 to 41 over seeds 1 to 20 at tt, but the cell bench at the
code found still gave a standard deviation of 14.7 ps (3 sigma 44.0 ps, mean 25.6 ps), with seeds 13
and 15 at +55.7 and +51.4 ps. The zero moved by the trim's 5.4 ps a code as expected, so the search
was not the fault. In operation the StrongARM decides on floating holds, and a pair's mismatch turns
its kickback into a differential step on them within the decision, while the short took that step
away during calibration. XMEC's gate now comes from NOR(CKPD, CALB), so the short opens as CKPD rises
and the calibration decides on equal floating holds. On the periodic bench of note 11, seeds 13, 15,
2 and 7 then gave 5.8, 8.8, 8.2 and 7.9 ps against 9.6 ps for the nominal part (codes 34, 34, 22, 25
and 30).

## 11 The single-shot cell bench read the detector before its wells had settled

The cell bench ran one 8 ns period from the operating point. The wells of the trimmed pair sit on
high-value dividers close to VDD, and every strobe moves them through the source junctions: in the
calibration deck of seed 13 at tt, XMIP's well fell from 1.693 V before the first strobe to 1.686 V
after five, about two codes. A zero read on the first strobe is therefore not the zero of a detector
strobed every period, as in the product and in the calibration, and the nominal zero at code 30 read
19 ps on the single-shot bench against 9.6 ps periodic. The ring-node stand-ins now repeat every
reference period and the decision is read in the third period, 48 ns a run, which costs six times the
earlier bench.

## 12 Pulse delays passed to alter with six digits stopped the cell bench

`make calibrate CORNER=ss_hot` stopped in its first deck, the nominal part at code 32, with "Timestep
too small" at 21.683 ns and trouble with node vcal#branch. The stop came in bisection run 12, with CAL
low, at the RST edge of the second period. The control block passed each run's INJ, RST and CKPD delays
to alter through `$&`, which writes six significant digits, so an RST delay of 1.6829989 ns went in as
1.683 ns. After the stand-ins' edge at 20.9 ns the steps grow to the 2 ps maximum from 20.903 ns, so an
edge on an odd picosecond falls on that step grid. The time summed over 390 steps reached the edge 4e-22
s short, which is more than the 100 ulps within which ngspice takes a time point as the breakpoint, and
a step that short does not converge. ngspice then cut the step below its minimum.

The detector is not the cause. The same run stopped at the same time with XDUT removed, with linear
resistors in place of the trim's xhigh_po ladder, with trapezoidal integration and with 1 fF on CAL, and
the node named in the message moved between vcal#branch, vrs#branch, vck#branch and the drain of the
bench's own XIKN. With the shift set by hand, -15, -17, -19 and -21 ps stopped at the RST edge and -16,
-18 and -22 ps passed. The bench now keeps each pulse in a vector and passes it to alter whole, at full
precision, and the failed run passes with Gear and with trapezoidal integration. A shift 1e-19 s from an
odd picosecond still stops and one 5e-19 s from it passes, so a shift that is not rounded meets the
fault about once in a few million edges. The trapezoidal stops at the second period's RST edge that
first led the bench to Gear fit the same fault. A hand sweep at tt stopped the same way at a shift of
exactly -47 ps. The cell was not changed. The rerun figures are in doc/runs_mismatch.rst, section 12.
