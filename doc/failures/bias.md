# Design failures in hp_bias, hp_phbuf and the lane load

## Start-up pull-up failed model checks at the slow corners

The start-up pull-up was first drawn as a pfet of w=0.42 and l=20 to keep its current under 1 uA. At
ss_hot and ss_cold the operating-point deck stopped before any analysis, because the kit's model bin
for that geometry has a negative Pclm and BSIM4 rejects it as fatal. The length was cut to 8 um, which
falls in a bin that passes at every corner and draws 1 to 2 uA.

## Supply parameter was not visible in the control block

The first hp_bias bench computed p_bias_uw from `{vdd}` inside `.control`, where the parameter is not
substituted. The figure was never printed, and the run still passed at tt, because the cell runner's
error pattern was written with `\b`, which Tcl reads as a backspace, so ngspice "Error:" lines were not
caught. The supply voltage is now measured from the source node, both benches check their own figures
and end with `quit 1` when one is missing or out of range, and the runner's pattern now uses `\y` and
also fails on a vector that is not available (tests/spice.test.tcl).

## Start-up time was read on a ringing current

hp_bias.sp first took t_start_ns at the first 90 % crossing of the current in a 0 V source in series
with the load. At ff_cold the current then fell back to 0.83 of its final value, and with the last
crossing t_start_ns became 626 ns, although every bias node had settled within 20 ns. The slow tail was
trap integration ringing in the load's capacitive current, which stopped only at the next breakpoint.
The bench now measures the channel current of the load device. At ff_cold t_start_ns is 10 ns, with a
peak of 53 uA against 19 uA final.

## Phase buffer duty cycle was pulled by the fixed first inverter

With the lane driver at nfet w=2 and pfet w=4, hp_phbuf.sp at tt gave duty_out = 0.45, with the
rising path 46 ps slower than the falling one. Nearly all of the skew is in the fixed first inverter,
whose threshold sits above the middle of a 0 to 1.4 V input (IN to X is 97 ps falling and 54 ps
rising). The lane driver was changed to nfet w=1 and pfet w=6, which gives duty_out = 0.48 against an
input duty of 0.49 and a skew of 7 ps at tt. The skew still depends on the ring supply. With VR = 1.2 V
it is 82 ps at tt and duty_out is 0.41 (scratch run of the same bench).

## Beta-multiplier current rose with temperature

The ring runs from the header current, which followed the beta-multiplier's IREF. A DC sweep of that
hp_bias into the DAC's 40-unit diode gave 14.1, 19.6 and 24.6 uA at -40, 42.5 and 125 C at tt (12.3 to
20.7 uA at ss, 17.1 to 30.9 uA at ff), a rise of 75 %. With a fixed 20 uA stand-in reference the ring
itself moves much less: band 0 at FINE 511 rose 2.5 % from -40 to 125 C and 3.5 % from 1.71 to 1.89 V,
at tt, ss and ff alike (scratch ring rig runs, ideal reference). The reference was therefore replaced
by one whose current falls slightly with temperature.

## Threshold reference with a source follower had no headroom

The first threshold-referenced core put the resistor under an nfet_01v8_lvt source follower whose drain
was the PMOS mirror's diode. The pfet_01v8 diode at l=1 drops about 1.2 V at 20 uA, so its gate sat at
0.47 V, below the resistor node, and the operating point at tt latched with the follower in triode, the
VGS device off and 14 uA of the current flowing through the start-up transistor (w=0.42, l=1). A longer
start-up device (l=4) moved the point but did not free it. The resistor now has its own PMOS mirror
branch and the loop device is a common-source nfet, which needs only one VGS below the mirror.

## Core loop oscillated with 50 fF at the loop node

With a 5 um MIM square (about 50 fF) on the loop node and the loop device at w=2, l=1, hp_bias.sp at
ss_cold failed its start-up check (peak 84 uA, 5.4 uA at the end of the run). In the ring rig at ss the
ring's frequency fell from 1150 to 790 MHz after 30 ns as the bias swung. The loop gain (gm of MN1
times R, about 12) put the crossover above the poles at pg and vr. The loop device became w=2, l=2 and
the loop node got a 30 um MIM square (about 1.8 pF). hp_bias.sp then passed at ss_cold, ff_cold and tt
with a start-up overshoot of 11 to 14 % and start times of 108 to 236 ns.

## Long loop device starved the mirror at 1.71 V

The loop device was first made w=1, l=4 to lower its gain. Its gate then sat near 1.5 V, MP1 left
saturation at 1.71 V, and IREF at ss_cold was 16.4 uA against 21 uA in the DC sweep (hp_bias.sp). It
is now w=2, l=2, with its gate near 1.05 V.

## Temperature slope of the threshold reference

With MN1 at w=10 (two fingers) the current fell 7.8 % from -40 to 125 C at tt, twice the 4 % that
cancels the ring's own rise. A high_po section in series with the xhigh_po resistor, tried as a trim,
moved the slope by less than 0.5 %. MN1's current density sets the slope instead: at l=2 and one
finger, w=4 gave +1.3 %, w=5 -2.7 %, w=6 -4.4 % and w=7 -5.6 % (DC sweeps at tt, 1.8 V). w=6 was kept.

## Higher DAC floor lost the fine range

To cut the FINE step, the DAC floor was raised from 80 to 90 units (scratch ring rig runs with the
real bias, after the ring and bank changes of the same day). The fine range of band 0 then fell to
19.7 % at tt and 17.5 % at ss_hot, and the header VDS at band 0 and full FINE was 0.197 V at ss_cold.
The ring now gains less from its current (f rises as the current to the power 0.53 to 0.59 over the
FINE span), and at ss_hot the 76-unit header sat at the edge of saturation, which squeezed the top of
the range further. The floor went back to 80 units and the header and its diode grew to 95 and 5
units (ratio 19 kept). The same runs then gave a band 0 range of 24.6 % at ss_cold, 21.6 % at ss_hot
and 20.3 % at ff_hot_hv, band 31 ranges of 25.4, 22.3 and 21.1 %, and a header VDS of 0.216 V at
ss_cold and 0.283 V at ss_hot. The FINE step stays near 0.045 % of f, over the 0.04 % budget, since a
smaller step at a 20 % range needs a larger floor.

## One drift point stalled in ngspice

In the drift sweep, the deck for tt, 27 C, 1.71 V finished band 0 at FINE 511 and 256 in about
2 minutes and then made no progress on band 6 at FINE 256 for over 10 minutes, twice, while the same
code at every other point took about 1.5 minutes. Its cause was not found. The figure is missing from
doc/drift.rst, and the deviation of that code at tt is taken over the other eight points.

## Slow start of the threshold reference failed the ring's start from rest

The ring bench at ss_cold (bench/ring.tcl, run with three ngspice processes at once) stopped in its
start cases: in the case that starts from rest as the bias leaves power-down, a0 gave 2 rising edges
in 150 ns against 24 needed. hp_bias.sp had shown a start of 236 ns at ss_cold, because the weak kick
charged the 1.8 pF loop node with a few microamps. A stronger kick (w=0.42, l=1) still took 211 ns at
ss_hot and overshot by 54 % at ff_cold. An nfet from VDD, gated by the start-up node, now lifts the
loop node close to its working level while the kick lasts. hp_bias.sp then gave 88, 85 and 54 ns at
ss_cold, ss_hot and ff_cold, with overshoots of 12, 4 and 35 %.

## Threshold reference was balanced against band 0, not the loaded bands

The threshold reference with MN1 at w=6 and an xhigh_po resistor alone made IREF fall 4.4 % from -40
to 125 C at tt, which was chosen to cancel the rise of band 0. The loaded bands behave otherwise. On
the ring rig at tt and 1.8 V with a fixed 23.5 uA stand-in reference, band 5 at FINE 310 rose 6.5 %
over the span and band 14 at FINE 256 rose 8.2 %, and f followed the reference current as its 0.64
power in both bands (10 % more current gave 6.3 % and 6.3 %). With the real bias the two codes still
rose 3.4 % and 5.1 %, and at ss, 1.71 V the analog top at band 3, FINE 388 rose 4.9 %, so a part
calibrated hot at 800 MHz could not hold it once cold (design review finding R22). Band 0 falls with
temperature (2.6 % at FINE 511, tt), and a reference steep enough to null the loaded bands would move
band 0 by 8 % over temperature alone. The resistor became a series pair of xhigh_po (18.9 kOhm) and
high_po (14.2 kOhm), whose resistance rises with temperature. IREF then falls 8.6 % at tt, 8.9 % at ss
and 7.9 % at ff, and the same runs gave a rise of 0.5 % at band 5 and 2.2 % at band 14 (tt), and 2.2 %
at band 3, FINE 388 (ss, 1.71 V). These were scratch runs of the ring rig, 40 cycles each, and DC
sweeps of hp_bias into the DAC's 40-unit diode at -40, 42.5 and 125 C.

## Wider loop device and a short high_po section could not set the slope

MN1's current density was tried first as the slope control. At l=2, w=10, 16, 24 and 40 gave falls
of 8.0, 9.0, 7.3 and 5.6 % from -40 to 125 C at tt, and the current dropped to 21.2, 19.3, 17.3 and
14.1 uA, so no width gives both the slope and the current. A high_po section of 10, 20 and 30 % of the
resistance gave falls of 5.5, 6.5 and 7.5 %, about a third of the change that the body coefficients
of the two resistors predict, since VGS follows the current. The kept split (43 % high_po) sits where
band 0 stays within its own limit. A resistor of high_po alone gave 14.2 % (DC sweeps at tt, ss and
ff, scratch decks).
