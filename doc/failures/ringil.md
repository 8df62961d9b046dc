# ringil bench design failures

## 1 Two Verilator models in one ngspice process crashed

The first sample deck held hp_ctrl (hp_loop_logic.so) and the detector search (hp_cal_logic.so) as
two d_cosim models, so that the calibration and the tracking could share one transient. ngspice died
with a general protection fault on the first time step, every time, and ran the same deck with the
second model commented out. The calibration now runs on a deck of its own (note 2), and the sample deck
holds one co-simulated model.

## 2 The ring held by START is no condition to calibrate in

With START high the ring is not static: a0 sits at 0.05 V while b0 swings between 0.07 and 1.3 V and
VR between 1.29 and 1.46 V (seed 1, tt). On a cut-down deck with the ring nodes held at their START
levels, the detectors' shorted holds still took -65 mV at every strobe, and the search ran both codes
to 0 on the nominal part. The whole rig with the ring held also cost 174 s at 100 ps steps
(16969 time points), more than the sample's budget. The product calibrates with the ring running (START
is low in the calibration state), and the detector's hold short relies on a0 and b0 sitting at the
ring's common mode. The bench now calibrates on the detector cell bench that hp::bbpd::calibrate uses,
with both detectors under their sample-deck names and each device's mismatch (threshold, and the value
of every capacitor) copied from the sample deck and read back before the run.

## 3 The first frequencies were the extracted core's

The first free-running runs gave 458 MHz (nominal) and 497 MHz (seed 1) at the 800 MHz preset, against
798 and 827 MHz later. hp::spice::setup takes build/extracted/hp_osc.spice in place of the drawn cells
once the core has been extracted, which had happened in the work tree. The bench's `--netlist
schematic` writes the run's cell netlist from ip/ alone, and every sample prints which core it ran on.

## 4 The loop bench's wrapper cannot hand over a running ring

hp_loop_logic loads its registers once after reset, after which the DAC follows the sequencer's FINE,
which sits at mid code until the manual state, about 90 codes from the 800 MHz preset. Its tracking
start also forces the K = 6 gear. hp_ringil_logic keeps the DAC on the FINE preset inputs until
TRACK_GO, and TRACK_GO puts the sequencer straight into its capture state with hp_track in the
acquisition gear, so that the bench's fine search runs on the same deck and the logic takes over the
locked ring on the next edge.

## 5 The injections of a short run do not lie on one null line

The null was first fitted to every injection of the sample's run, from the first aimed injection on.
Those points came from a ring still settling from the aim and from FINE steps, and gave beta of 1.07
and 1.32 from 4 to 6 points, with the correction flat at 31 to 34 ps over 30 ps of offset (seed 1).
A settled null run at three codes costs some 24 periods. spe_ps now comes from the tracked window's
correction through the nominal part's beta (0.599 at tt), which is the same as offset less null on a
line of that slope.

## 6 The held window ended before its second pulse

Its length was counted from the tracked window's end instead of from the reference edge that opens it,
so the second pulse fell after the run and the window reported -1 slips. The held window is now placed
on the reference edges.

## 7 Three samples' detectors sat on a false operating point

In the first 20-sample run seeds 7, 11 and 20 tracked with POL reading the unwanted half in every
tracked period, while every injection held N PH0 edges, so hp_track held FINE. A rerun of seed 11 with
the detector nodes saved showed POL low with +135 mV on its holds at every strobe, EARLY low with
+120 mV, the POL detector's trim well at 29 V and its TRIM0 pin at 2.96 V against a 1.8 V source. The
kit's poly resistors are behavioural sources whose resistance falls at tens of volts, so the trim
ladder had a second, false solution that held itself up, and the operating point had found it. The
sample deck and the calibration deck now set both detectors' wells to 1.7 V for the operating point
and check them (1.59 to 1.70 V on seeds 2 and 11), and seed 11 then tracked with POL right in every
period. Every sample of that first run was run again.

## 8 The schematic changed under the first 20-sample run

ip/hp_ring.spice lost its cw_ wire loads in the work tree (an uncommitted change) while the first
20-sample run was going, so its samples ran on two different rings (seed 2 ran at
1238.5 ps before the change and at 1198.5 ps after it, both steady for 300 ns). The reported run uses
the schematics committed at 6b32639, unpacked into a scratch folder with the bench files beside them.

## 9 The first look read its own command back

The reworked bench stopped at its first look on the nominal part with "curplot.time: no such
variable". It took the transient's plot name from the answer to `echo hp_plot $curplot`, and the
first line of that answer is the command itself as ngspice echoes it in pipe mode, so the name read
was the literal `$curplot`. The plot names are now read from a line that begins with the marker.

## 10 Acquisition ended on the capture transient

The first whole run of the nominal part (band 1, FINE 179) left the acquisition gear 9 periods after
the aimed pulse and then read EARLY high in every one of the last 32 of 96 tracked periods, with FINE
moving from 181 to 179 at the tracking gear's 1/64 code a period. It failed unsettled at spe -21.9 ps
against its own null. hp_ringil_logic started hp_track as at the end of its blanking, so the
acquisition gear read EARLY while the phase was still settling from the aimed pulse, saw a sign change
there and handed over to the slow gear two codes from the detector zero. The wrapper now starts
hp_track as on the edge at which its capture fires, blanking included, as the product does. The same
part then left acquisition after 22 periods and settled after 80 tracked periods at -9.4 ps.

## 11 The nominal beta does not stand for a sample's own null

Note 5 read spe as the tracked correction divided by the nominal beta. With a null run of their own
(FINE at -4, 0 and +4 codes from the tracked code, 4 settling and 4 measured periods each) the nominal
part and seed 9 gave beta 0.765 and 0.768, yet their tracked points lay 3 to 4 ps off their own null
lines: spe -9.41 ps against the null and -13.52 ps through the beta (nominal), -17.19 and -13.73 ps
(seed 9). At the same FINE code the null run and the tracked window gave the same correction within
0.6 ps but offsets 4.2 ps apart (seed 9, FINE 236). The spread of beta therefore does not bound the
error of the shortcut. Every sample now runs its own null after the tracked window (about 180 CPU-s),
and spe through the nominal beta is printed beside it. Where the 4 ps comes from has not been found.

## 12 Eight of the 20 samples were still slewing after 96 tracked periods

In the record on fe3f204 ("holdphase ringil record") seeds 1, 3, 5, 8, 9, 17 and 19 read EARLY high in
every period of both last 16-period windows, with spe -11.6 to -53.9 ps against their own nulls, and
seed 16 differed by more than 5 ps between its windows. Each sample leaves the acquisition gear two
codes or more from its detector zero, and at the tracking gear's 1/64 code a period it needs longer
than the 96 periods the settled rule allows; the spacing of those samples (within 9.93 ps at the
lanes) is read from the unsettled windows. Not repaired in this stop: the hand-over from the
acquisition gear, or a settled rule with a longer limit at the product's own cost, is the next
attempt. The samples stay in the table as failed.
