==================================
holdphase FINE DAC step record
==================================

1 Design
========

hp_fdac sinks a floor of twice IREF and a fine current of 31 unary units of 16 LSB and four binary
bits of 8, 4, 2 and 1 LSB from the PMOS diode that the ring header copies, and every source is
steered between the diode and VDD by a switch pair that rtl/hp_fdec.sv drives on both sides. All
sources are the unit's device (w=1 in two fingers, l=20) or series stacks of it or of one of its
fingers, so a carry step depends on the unit's match (0.55 % sigma) and not on binary weighting.

2 Bench
=======

``tclsh bench/dacsteps.tcl --corner C --dir D`` runs hp_fdac alone with an ideal 23.65 uA into IREF
and VR held at 1.3 V, as design review finding R24 ran it. Each sample is one ngspice run with one
operating point a code, the code ports set by ``alter`` from hp::ring::fine_levels (or from the FINE
bits for the binary cell). One run has mismatch off and 20 runs have the kit's mismatch on at seeds
1 to 20, two runs at a time with one thread each. ``--cell FILE`` takes another cell file, and
``--seeds N`` another sample count.

The LSB of a sample is (I(511) - I(0)) / 511 of the header current, and a step is the change from one
code to the next in that LSB. The bench prints each sample's largest and least step with its code,
and then step_worst_lsb and step_least_lsb over the seeds, seeds_below_zero (the seeds with a step
below zero) and steps_within_limits, which is 1 when every step lies within 0 to 2 LSB. It writes
every step of every sample to steps.csv.

Every figure below is from the schematic netlist, on e3bfa52 with the segmented ip/hp_fdac.spice of
this change. The binary cell was run from ``git show HEAD:ip/hp_fdac.spice`` through the same bench
with ``--cell``.

3 Steps under mismatch
======================

The table gives the extremes over seeds 1 to 20 at the two corners of the limit.

=======  =========  ==========================  ===========================  ================
Corner   Cell       Largest step, LSB           Least step, LSB              Seeds below zero
=======  =========  ==========================  ===========================  ================
tt       binary     16.20 (255/256, seed 12)    -35.38 (255/256, seed 11)    18 of 20
tt       segmented  1.30 (495/496, seed 13)     0.76 (31/32, seed 1)         0 of 20
ss_hot   binary     13.82 (255/256, seed 12)    -30.11 (255/256, seed 11)    18 of 20
ss_hot   segmented  1.51 (495/496, seed 13)     0.94 (510/511, seed 6)       0 of 20
=======  =========  ==========================  ===========================  ================

The major carries are compared in the following table, as the mean and standard deviation of the
step over the 20 seeds.

=======  =========  ===============  ===============  ===============
Corner   Cell       127/128, LSB     255/256, LSB     383/384, LSB
=======  =========  ===============  ===============  ===============
tt       binary     1.02, 7.06       -3.66, 14.56     1.02, 7.06
tt       segmented  1.04, 0.06       1.00, 0.08       1.04, 0.08
ss_hot   binary     1.13, 6.01       -3.21, 12.42     1.15, 6.00
ss_hot   segmented  1.30, 0.05       1.26, 0.07       1.30, 0.07
=======  =========  ===============  ===============  ===============

The binary cell repeats the review's spread (255/256 sigma of 12.8 LSB, 127/128 and 383/384 of 7.0
LSB, 18 seeds with a step below zero at tt) and its nominal carries of 2.2, 2.1, 1.5 and 2.1 LSB.
Its extremes differ from the review's (255/256 from -15.8 to +34.8 LSB at tt). The deck that the
review ran is not in the repository, so the draws cannot be compared seed by seed.

4 Other corners
===============

The segmented cell was also run at the three corners below, with the same bench and seeds.

==========  ====================  ====================  ================
Corner      Largest step, LSB     Least step, LSB       Seeds below zero
==========  ====================  ====================  ================
ff_hot      1.68 (495/496)        0.91 (507/508)        0 of 20
ss_cold     1.15 (3/4)            0.44 (31/32)          0 of 20
ff_cold     1.25 (495/496)        0.58 (31/32)          0 of 20
==========  ====================  ====================  ================

With mismatch off, the unit carries are 1.04 LSB at tt, 1.31 at ss_hot and 1.45 at ff_hot, because
the stacks of the binary bits lose more current to the body effect when hot. At ss_cold the top unit
carry falls to 0.74 LSB, since the units lose more current than the stacks at high codes, where the
diode's gate and the units' drains sit lowest.

5 Transfer
==========

The nominal transfer of the two cells at tt is given in the following table (mismatch off).

==========  ============  ============  ==========  ==================
Cell        I(0), uA      I(511), uA    LSB, nA     Largest step, LSB
==========  ============  ============  ==========  ==================
binary      844.47        1174.95       646.7       2.28 (15/16)
segmented   841.38        1173.62       650.2       1.04 (15/16)
==========  ============  ============  ==========  ==================

A given header current therefore lands 2 to 5 codes above its old code over the whole range. The cell
bench (bench/cell/hp_fdac.sp, ring stand-in of 1.1 kOhm) gives a header VDS at FINE 511 and 28.5 uA
of IREF of at least 0.249 V over the eight corners of bench/lib/spice.tcl, the least at ff_hot.

6 Load on IREF
==============

The segmented cell puts 1494 um2 of gate on IREF against 362 um2 for the binary cell, and IREF sits
at 0.88 V at tt against 0.65 V. hp_bias's own bench loads IREF with one small diode and still starts
in 56 ns at tt and 88 ns at ss_cold. With hp_bias released from power-down into hp_fdac at FINE 256
and the 1.1 kOhm ring stand-in (scratch deck), the header current reaches 90 % of its final value
342 ns after release at tt and 367 ns at ss_cold, against 93 and 129 ns for the binary cell.

The start cases of bench/start.tcl that run while the bias starts do not settle in their windows
with this load (``tclsh bench/start.tcl``, SIGNOFF_DIR set so that one deck runs at a time). At tt
the cycle case, released from a 20 ns power-down at 40 ns, runs at 1287 MHz at 200 ns against 1409
MHz kicked, and at ss_cold the ramp_kick case gives 8 rising edges of a0 in 250 ns against 24
needed. The ring bench's own kicked start, with the bias running, reaches the wanted mode at tt and
ss_cold.

7 Header and diode with fingers
===============================

The diode and the ring header were m instances (m=5 and m=95), which the kit gives one threshold draw
for all their copies, so the header current of a sample spread about three times as much as drawn
devices of that area would (design review finding R30). Both are now single instances with their 4 um
fingers in nf (w=20 nf=5 and w=380 nf=95) and junction areas for shared diffusions. The nominal
transfer is unchanged to the printed digit, and the figures below are from ``make dacsteps`` at tt
and ss_hot on f370897 (schematic, seeds 1 to 20).

==========  ====================  ====================  ===================  ================
Corner      I(0) over seeds, uA   Largest step, LSB     Least step, LSB      Seeds below zero
==========  ====================  ====================  ===================  ================
tt          809.5 to 883.9        1.30 (495/496)        0.76 (31/32)         0 of 20
ss_hot      817.3 to 880.2        1.51 (495/496)        0.94 (510/511)       0 of 20
==========  ====================  ====================  ===================  ================

With m the review read I(0) from 774 to 906 uA over seeds 41 to 60 at tt; the steps, which depend
on the units alone, moved by less than 0.01 LSB.
