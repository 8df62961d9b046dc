=============================
holdphase phase buffer record
=============================

1 Design
========

hp_phbuf turns a ring node, which swings from 0 to about 1.28 V, into a full-swing clock for one lane
sampler (OUT) and one detector-input load (AUX). The old cell fed the node straight into an inverter on
VDD. That inverter decided near 0.9 V, and since the node never rises far enough to turn its PMOS off,
OUT rose only when the first NMOS won against it, so its threshold spread became delay (design review
finding R29).

The node is now coupled through a 12.5 fF MIM capacitor to the gate of the first inverter, and an
xhigh_po resistor of about 270 kohm from that inverter's output to its gate holds the gate at the
inverter's own trip point. The first inverter therefore decides where the node crosses its mean, at
0.56 to 0.59 V on the ring, where both edges are close to their steepest. Three inverters follow, the
last of them the old lane driver's PMOS with a wider NMOS, and AUX is driven from the stage before it.
The devices that set the rising PH edge are longer than the minimum, and the first NMOS is an lvt
device, which spreads least for its area. The node load is no larger than the old cell's (3.78 against
4.07 fF at 800 MHz and 4.09 fF for both at 400 MHz, tt).

The coupling bias needs some 15 ns after START before every delay is within 1 ps of its final value.
While the ring is stopped, the first inverter rests at its trip point and the cell draws 48 uA (tt),
against under 1 uA for the old cell, so eight buffers take 0.69 mW with the ring stopped.

2 Benches
=========

``tclsh bench/phbuf.tcl --corner C --dir D`` first finds the 800 MHz and 400 MHz preset codes with
hp::preset::search on the ring rig (the drawn core with hp_fdac, hp_bias, eight buffers and lane
loads). It then runs the rig at each preset for 40 cycles after START, at 250 steps a cycle, and folds
the last 8 whole periods of a0 into one period. That period, repeated as a PWL source through 1 kohm,
drives one buffer with its lane and aux loads, once with mismatch off and once for each kit seed from
1 to 20, two ngspice runs at a time. Each run settles for 40 periods and at least 60 ns and is read
over the next 8 periods. A delay runs from the middle of the source's swing to VDD/2 at the lane
input. The bench prints the delays of every seed, their sigma, and the nominal part's power (the
buffer's own supply, which charges the load gates), 20 to 80 % lane edges, lane duty cycle, node
capacitance (charge delivered on the rising parts over the rise) and the swing of OUT and AUX as
shares of VDD. It exits non-zero on a failed run, a missing figure or an OUT or AUX swing short of 5 %
of either rail. ``--codes "B800 F800 B400 F400"`` skips the search, ``--cell FILE`` swaps in another
hp_phbuf and ``--seeds N`` sets the sample count.

``--spread 1`` runs the check of R29: the drawn core alone from an ideal 1.0 mA into VR at band 2,
injection off, with the eight buffers, lane and aux loads, for the nominal part and seeds 1 to 7. It
reads 16 periods from 61 ns on, at 200 steps a cycle of 764 MHz, and prints the spacing errors
(hp::measure::spacing) at the differential crossings and at the lane inputs, each seed's worst and
sigma over its eight spacings, the sigma pooled over the seeds, every nominal buffer's delay from its
own differential crossing and from the middle of its node, and the nominal settling time after START.

The buffer is a schematic and the core is extracted in every run below. The extracted netlist is the
one bench/lib/spice.tcl names on this tree, build/extracted/hp_osc_fingers.spice, and hp_fdac is the
version with fingers. The old cell's figures were run on the same tree with
``--cell build/work_phbuf/old_hp_phbuf.spice``, the cell of 33778c6 (``git show
33778c6:ip/hp_phbuf.spice``).

3 Cell results
==============

The table below gives the nominal part and the delay sigma over seeds 1 to 20, at the 800 MHz and
400 MHz presets of each corner (``tclsh bench/phbuf.tcl --corner C --dir build/work_phbuf/cell_C``).

============================  ===============  ===============  ===============  ===============
800 MHz                       tt               ss_hot           ss_cold          ff_cold
============================  ===============  ===============  ===============  ===============
Preset, band / FINE           2 / 346          0 / 358          0 / 382          4 / 222
Node swing, V                 0 to 1.28        0 to 1.27        0 to 1.40        0 to 1.28
Rise / fall delay, ps         174.5 / 260.1    237.5 / 313.1    227.5 / 338.5    113.0 / 215.3
Rise / fall sigma, ps         2.40 / 2.25      2.66 / 2.66      3.14 / 3.91      2.13 / 1.79
Lane rise / fall, ps          34.7 / 37.4      42.3 / 50.5      42.8 / 40.3      29.5 / 30.0
Lane duty cycle               0.533            0.540            0.543            0.535
Power, uW                     175              161              150              194
Node capacitance, fF          3.78             3.90             3.72             3.67
============================  ===============  ===============  ===============  ===============

The same figures at the 400 MHz presets are given in the next table.

============================  ===============  ===============  ===============  ===============
400 MHz                       tt               ss_hot           ss_cold          ff_cold
============================  ===============  ===============  ===============  ===============
Preset, band / FINE           13 / 288         8 / 300          7 / 189          20 / 256
Node swing, V                 0 to 1.26        0 to 1.22        0 to 1.33        0 to 1.28
Rise / fall delay, ps         111.1 / 268.1    220.7 / 331.2    199.6 / 380.2    0.8 / 204.1
Rise / fall sigma, ps         3.69 / 3.02      3.94 / 3.43      5.14 / 4.84      3.36 / 2.81
Lane rise / fall, ps          34.8 / 37.5      42.4 / 50.5      42.8 / 40.3      29.6 / 30.0
Lane duty cycle               0.527            0.527            0.527            0.534
Power, uW                     93               85               76               108
Node capacitance, fF          4.09             4.14             3.96             4.17
============================  ===============  ===============  ===============  ===============

A delay runs from the middle of the node's swing, so it is negative where the buffer decides at the
node's mean before the middle is reached (ff_cold, 400 MHz, rising). The lane edges and OUT and AUX
swings are full at every corner, and OUT overshoots each rail by 2.3 to 5.1 % of VDD. Each
corner's run took 17.3 (tt), 15.9 (ss_hot), 16.6 (ss_cold) and 11.6 (ff_cold) CPU-minutes, the
preset search included except at ff_cold, which was run again with ``--codes "4 222 20 256"`` from
its first run's search after the delay measure was mended to take negative delays.

bench/cell/hp_phbuf.sp, the cell's own short deck, now drives IN from a stand-in on a 1.3 V rail with
slopes near the ring's, measures from 50 ns and passes at tt, ss_hot, ss_cold and ff_cold (``tclsh
bench/cell.tcl bench/cell/hp_phbuf.sp C D``, about 3.3 CPU-seconds each).

Against the old cell on the same bench and presets at tt, the new cell's delay sigma is a fifth as
large on the rising edge and three quarters on the falling edge, its duty cycle is 0.533 where the
old one was 0.385, and it draws about 45 % more. The old cell's run took 6.3 CPU-minutes.

=========================================  ==================  ==================
Figure at tt                               Old cell            New cell
=========================================  ==================  ==================
Rise / fall delay at 800 MHz               243.7 / 144.4 ps    174.5 / 260.1 ps
Rise / fall sigma at 800 MHz               11.91 / 3.00 ps     2.40 / 2.25 ps
Rise / fall sigma at 400 MHz               19.00 / 4.53 ps     3.69 / 3.02 ps
Lane rise / fall at 800 MHz                49.5 / 64.1 ps      34.7 / 37.4 ps
Lane duty cycle at 800 MHz                 0.385               0.533
Power at 800 / 400 MHz                     120 / 63 uW         175 / 93 uW
Node capacitance at 800 / 400 MHz          4.07 / 4.09 fF      3.78 / 4.09 fF
=========================================  ==================  ==================

Eight buffers at 800 MHz draw 0.44 mW more than before, which would take the product's 3.49 mW at tt
to about 3.93 mW (an estimate from these cell runs, not a loop run). The old cell's run took its
presets from the new cell's search (``--codes "2 346 13 288"``).

4 Ring context
==============

The table below compares both cells on the free-running core at tt (``tclsh bench/phbuf.tcl --spread 1
--corner tt --dir D``, with ``--cell`` for the old cell). Pooled sigma is over the 56 spacings of seeds
1 to 7.

=========================================  ==================  ==================
Figure                                     Old cell            New cell
=========================================  ==================  ==================
Nominal worst spacing, crossings           -4.78 ps            -4.76 ps
Nominal worst spacing, lane inputs         +8.12 ps            +6.05 ps
Worst spacing a seed, crossings            5.72 to 8.61 ps     5.73 to 8.68 ps
Worst spacing a seed, lane inputs          15.85 to 45.17 ps   7.28 to 15.10 ps
Pooled sigma, crossings                    4.49 ps             4.50 ps
Pooled sigma, lane inputs                  14.50 ps            6.51 ps
Nominal delays from the crossings          275.6 to 285.1 ps   198.3 to 200.7 ps
Nominal delay spread, from the crossings   9.47 ps             2.39 ps
Nominal delay spread, from node middles    8.35 ps             3.92 ps
Delay within 1 ps, after START             1.3 ns              14.2 ns
CPU time (user and system)                 3.3 minutes         4.7 minutes
=========================================  ==================  ==================

The crossings are the same for both cells, so the core sees the same load. The new cell's share of the
lane spacing, taken as the quadratic difference of the pooled sigmas over the two buffers of a
spacing, is 3.3 ps a buffer against 9.8 ps before. That is more than the cell bench's 2.4 ps, because
ring mismatch also changes each node's single-ended shape, which the crossings do not see. The review
found a pooled sigma of 2.5 ps at the crossings and 13.6 ps at the lane inputs on an earlier tree. On
this tree, whose extracted core joins each device's fingers, the crossings give 4.5 ps with either
cell. The cause of that difference was not run down.

5 Tuning range
==============

The node load did not grow, and the ring bench confirms band 0 at the slow corners with the new cell
(``SIGNOFF_DIR=build/work_phbuf/ring_C tclsh bench/ring.tcl --corner C``, where SIGNOFF_DIR makes the
bench run one ngspice at a time). The table below gives its figures on this tree, extracted.

=====================================  ==========  ==========  ==============
Figure                                 ss_hot      ss_cold     Row limit
=====================================  ==========  ==========  ==============
Band 0 at FINE 511 (f_high_mhz)        844.8 MHz   841.4 MHz   at least 800
Band 31 at FINE 0 (f_low_mhz)          148.3 MHz   138.4 MHz   at most 400
Worst overlap, 400 to 800 MHz          1.04        1.18        at least 0.25
Node capacitance at band 0             96.66 fF    92.71 fF
CPU time (user and system)             3.1 min     3.6 min
=====================================  ==========  ==========  ==============

6 Ring context on the balanced core
===================================

The spread run was made again at tt after the drawn core was balanced (``make phbuf CORNER=tt
PHBUF_SPREAD=1`` on fe3f204, the new cell, extracted core; 5.2 CPU-minutes and 3.2 minutes wall).
The crossings and lanes are PH0-1 to PH7-0, and the worst and sigma are over each sample's eight
spacings.

=========  ==========  ============  ============  ============  ============
Sample     f, MHz      Cross worst   Cross sigma   Lane worst    Lane sigma
=========  ==========  ============  ============  ============  ============
nominal    773.42      +0.55 ps      0.32 ps       -1.17 ps      0.61 ps
seed 1     774.45      -2.08 ps      1.18 ps       -9.41 ps      6.47 ps
seed 2     775.01      -3.66 ps      2.43 ps       -7.03 ps      4.66 ps
seed 3     772.03      +4.74 ps      2.90 ps       +3.00 ps      2.17 ps
seed 4     775.26      +2.63 ps      1.99 ps       +7.03 ps      4.84 ps
seed 5     772.57      +4.67 ps      2.59 ps       -2.55 ps      1.81 ps
seed 6     775.31      -5.23 ps      3.13 ps       -3.44 ps      2.41 ps
seed 7     774.60      -3.31 ps      2.64 ps       -13.06 ps     8.87 ps
=========  ==========  ============  ============  ============  ============

Pooled over the 56 spacings of seeds 1 to 7 the sigma is 2.35 ps at the crossings and 4.78 ps at the
lane inputs, against 4.50 and 6.51 ps on the unbalanced core (section 4). The eight nominal delays
from the crossings are 198.65 to 200.37 ps, a spread of 1.72 ps (2.39 ps before), and from the node
middles 2.33 ps (3.92 ps before). The nominal lane spacings lie within 1.17 ps. The bias settles
within 1 ps in 14.1 ns after START. Seed 7 still puts one lane spacing at -13.1 ps, past the 12 ps
of the spacing row, with its crossings within 3.3 ps, so the buffers' own spread remains the larger
share under mismatch.

7 Open items
============

The budget of 1.0 ps of delay sigma a buffer is missed, by 2.4 ps rising and 2.25 ps falling at tt. In
every cell tried the device that decides an edge gave 0.2 to 0.3 ps of delay per mV of threshold, and
within a node load of about 4 fF that device cannot be large enough to spread less than 10 mV (the
attempts are in doc/failures/phbuf.md).

The eight nominal delays are not within 1 ps. The nodes of stage 1 (a1 and b1, PH5 and PH1) cross
every level from 0.3 to 0.9 V 3 to 4 ps later against their differential crossings than the other
nodes, so no single-ended decision at a fixed level puts the eight within 3 ps. Deciding at each
node's mean brings the delays from the crossings within 2.39 ps, against 9.47 ps for the old cell,
and within 1.72 ps on the balanced core (section 6).
