=========================================
holdphase detector mismatch run record
=========================================

1 Result
========

The bang-bang detector (hp_bbpd) integrates a0 and b0 onto two 50 fF MIM holds over the injection
pulse, and a StrongARM with a PMOS input pair compares the holds after the pulse. Its random offset
is budgeted at 20 ps (3 sigma). The StrongARM's offset is now trimmed at every start. With CAL high
the holds are shorted between strobes, the StrongARM fires on CKPD every reference period, and
hp_cal searches a 6-bit trim of XMIN's well to the code at which OUT reads high in three or more of
five decisions (section 12).

Calibrated by the logic through d_cosim, 20 seeds at tt give 3 sigma of 6.0 ps after calibration
against at least 107 ps before it (from the deck logs), and at ss_hot 20.3 ps against at least 149 ps
(schematic, periodic cell bench, section 12). The tt figure meets the budget and the ss_hot figure
misses it by 0.3 ps, so budget_bbpd_mismatch stays listed. At ss_hot one trim code is 15.0 ps, and the
half-code residual alone gives a standard deviation of 4.3 ps of the 6.75 ps measured.

Sections 4 to 11 hold the earlier record of the untrimmed detector. At tt its 3 sigma was at least
130 ps and at ss_hot at least 167 ps, and four detectors with a zeroed two-stage preamplifier (section
9) missed the budget, the best with a standard deviation of 12.3 ps on four seeds.

Many untrimmed samples place the zero outside the range that the cell bench can bracket. Those
samples are reported and are not dropped. The lower bounds place every such sample at the nearest
value it can take, which is the least spread that the samples can have.

2 Mismatch in the kit
=====================

The header that bench/lib/spice.tcl writes sets the kit's switches as parameters before the model
files. MC_MM_SWITCH enables device mismatch and mismatch_factor scales it. In the 1.8 V transistors
(continuous/models_fet.spice) both enter the instance's delvto as::

  sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1.0, 1) / sqrt(l * w * mult)

with w and l in um. AGAUSS(0, 1, 1) is a unit normal draw. Each instance of the kit's subcircuit is
expanded on its own, so every transistor gets its own draw and only the threshold moves. For the
nfet the draw also passes through the size factors of the corner term, which raises it by 2.2
times at 0.42/0.5 um and by 2.4 times at 1/0.15 um. The MIM capacitor's model gives its area
capacitance a draw of sw_mm_cmim = 0.47 % / sqrt(w l) in the same way (0.09 % for a 5 x 5 um hold), which was read from
the model file and not printed.

The table lists the matching constants that apply to hp_bbpd (continuous/models_global.spice).

==========================  ==============  ===========================================
Device                      sw_mm_vth0      sigma of delvto, one device
==========================  ==============  ===========================================
sky130_fd_pr__nfet_01v8     3.356 mV um     16.1 mV at 0.42/0.5, 20.4 mV at 1/0.15
sky130_fd_pr__pfet_01v8     5.856 mV um     5.35 mV at 4/0.3, 10.7 mV at 2/0.15
==========================  ==============  ===========================================

ngspice draws AGAUSS from the seed of `.option seed=N` in the header. This was checked with a short
deck (two nfets at 0.42/0.5 um and one pfet at 4/0.3 um, operating point, tt, threshold magnitude
printed), run with mismatch on at seeds 1, 2 and 1 again, and with mismatch off. The table gives the
printed thresholds.

============  =============  =============  =============
Run           XN1 vth (V)    XN2 vth (V)    XP1 vth (V)
============  =============  =============  =============
seed 1        0.582738       0.601903       0.906092
seed 2        0.582550       0.636487       0.913681
seed 1 again  0.582738       0.601903       0.906092
off           0.612291       0.612291       0.915530
============  =============  =============  =============

The same seed gives the same draws, and two seeds give different ones. Note that seeds 1 and 2 drew
nearly the same value for the first device. A scan of 40 nfets at seeds 1, 2, 3, 4, 7 and 8 showed
this only for the first and fourth draw of seeds 1 and 2. Over the 30 samples of section 4, the
spread of delvto of each hp_bbpd transistor lies within 32 % of the kit's sigma, where the sampling
error of 30 samples is about 13 %. The sampler switches gave 14.97 and 17.36 mV against 16.1 mV, and
the input pair 4.84 and 5.64 mV against 5.35 mV.

3 Bench
=======

``tclsh bench/mismatch.tcl --corner C --samples 30 --dir D --window 60 --split 1`` builds the cell
bench bench/cell/hp_bbpd.sp as bench/cell.tcl does, once with mismatch off and once for each seed
from 1 to 30 with mismatch on, and runs the decks one at a time with one thread each (two at a
time for the runs of sections 4 to 6). The switch
is the `mismatch` argument of hp::spice::write_header and hp::spice::setup, which writes
MC_MM_SWITCH=1 and the seed into the header. The header written without it is unchanged. Every
transistor of the deck takes a draw, including the bench's own drivers and load.

The cell bench brackets the zero between an early and a late run and then bisects on the measured
offset (crossing minus pulse centre). Its bracket of +-30 ps could not hold every sample, so the
bench was run with a bracket of +-60 ps. Beyond that the samplers' draw on the 2 k sources moves the
crossing by more than the 3 ps that the bench's landing check allows (doc/failures/bbpd.md, note 5).
A sample fails when the bench counts any failure. The bench then prints every sample and gives no
statistics.

The wider bracket changes the nominal zero from 9.42 to 11.02 ps at tt. The same samples run with
both brackets differed by 0.07 to 2.6 ps (seeds 1 to 5), so the cell bench's zero repeats to within
about 3 ps. That is small against the spread measured here, but it is as large as the budget itself.

With --split 1, each sample is run twice more with mismatch off, once with only the sampler's
transistors (XMSP, XMSN and XMEQ) and once with only the other 23 transistors of hp_bbpd set to that
sample's delvto values by alter. The bench reads the values back and checks them. The holds and the
bench's own devices stay nominal in both.

4 First bench, typical corner (tt)
==================================

Sections 4 to 6 were run on the first cell bench, whose holds started near 0 V and whose stand-ins
ramped at 2.4 mV/ps (section 7), so their figures in ps are not those of the ring. Every figure in
sections 4 to 9 is from the schematic (transistor cells with junction areas and
`cw_` wire loads). The runs started at commits 8f4fe44 to f7c67cc, which do not differ in
ip/hp_bbpd.spice, bench/cell/hp_bbpd.sp, bench/lane_load.spice or bench/lib/spice.tcl, with
bench/mismatch.tcl and the switch in bench/lib/spice.tcl not yet committed. The tt samples were run
twice, without and with --split 1, and gave the same offsets.

The table gives the detector zero of each sample (``--corner tt --samples 30 --window 60``) against
the pulse centre.

======  ===============  ===============  ===============
Seed    All (ps)         Sampler (ps)     Rest (ps)
======  ===============  ===============  ===============
1                13.731           10.900           13.637
2                22.197            8.803           22.187
3                11.060           11.089           11.018
4                26.294           13.140           20.052
5               -16.482            5.763          -11.874
6                39.483           17.241           33.166
7                 5.888            3.399           12.787
8                41.494           26.716           26.070
9                 0.461           17.637           -8.400
10               34.548           13.021           33.166
11               -3.305            8.950           -1.605
12                6.432           13.784            3.736
13        above +57 (a)           20.964           45.953
14               17.445           14.868           12.787
15                2.716           20.790           -6.191
16               13.955            7.397           17.100
17           -6.236 (b)       -0.970 (b)            4.059
18                3.542            5.989            7.574
19               13.219           14.998            6.322
20               -6.333            3.485            1.095
21              -13.726            1.018           -6.016
22               16.970            8.044           17.100
23               -0.138            5.914            3.736
24              -28.089           11.079          -28.834
25                6.784           17.480            0.214
26              -16.152            7.334          -13.025
27              -10.765           10.994          -11.874
28               20.247           14.323           17.100
29               21.058            7.178           26.070
30        above +57 (a)            8.374    above +57 (a)
======  ===============  ===============  ===============

The notes in the table mark the samples that failed. (a) OUT read early at both ends of the
bracket, so the zero lies beyond the late end (57.3 to 57.6 ps measured). (b) The runs with the
+-60 ps bracket failed the bench's landing check, because their late runs landed at 56.97 and
56.99 ps (all devices and sampler only), and the value given is from the same sample run again with a +-50 ps bracket, which passed
(where the nominal zero is 10.08 ps).

The table gives the statistics at tt.

==============================  =============  ==================================================
Figure                          Value (ps)     Samples
==============================  =============  ==================================================
offset_nominal_ps               11.02          mismatch off, +-60 ps bracket
offset_mean_ps                  at least 11.0  27 measured, seed 17 at +-50 ps, 13 and 30 at +57
offset_sigma_ps                 at least 20.8  as above
offset_3sigma_ps                at least 62    as above
offset_sigma_ps, measured only  17.3           the 27 samples that passed with +-60 ps (mean 8.2)
==============================  =============  ==================================================

Seeds 13 and 30 lie above the mean, so placing them at +57 ps gives the least mean and spread that
they allow. The random part (3 sigma, at least 62 ps) is about 20 times the 3 ps budget, and the
systematic part (the mean, about 11 ps) is larger than the budget as well.

5 First bench, slow corner (ss_hot)
===================================

The table gives the detector zero of each sample at ss_hot (``--corner ss_hot --samples 30 --window
60``). The run with --split 1 gave the same offsets.

======  ================
Seed    Offset (ps)
======  ================
1                 22.162
2                 48.416
3                 16.332
4                 41.872
5                -53.782
6          above +58 (a)
7                 -2.844
8          above +58 (a)
9                -22.323
10         above +58 (a)
11               -36.123
12               -10.180
13         above +58 (a)
14                17.481
15               -16.936
16                22.074
17                -9.574
18                 4.721
19                10.912
20               -21.515
21               -53.880
22                29.165
23                 2.234
24       below -59.9 (c)
25               -11.135
26       below -59.9 (c)
27               -40.287
28                30.634
29                41.166
30         above +58 (a)
======  ================

The table gives the statistics at ss_hot.

==============================  =============  ==================================================
Figure                          Value (ps)     Samples
==============================  =============  ==================================================
offset_nominal_ps               8.12           mismatch off, +-60 ps bracket
offset_sigma_ps                 at least 38.3  23 measured, 5 at +58 and 2 at -59.9
offset_3sigma_ps                at least 115   as above
offset_sigma_ps, measured only  29.8           the 23 samples that passed (mean 0.4)
==============================  =============  ==================================================

The mean is not bounded here, because failed samples lie on both sides. The note (c) in the sample
table marks samples where OUT read late at both ends of the bracket, so that their zero lies before
the early end.

Every sample moves to the same side of its corner's nominal zero at both corners. Over the 22 seeds
measured at both, the shift from nominal at ss_hot is 2.4 times that at tt (correlation 0.96), so the
same draws set the offset at both corners. The larger shift points to a smaller held difference per
ps or a slower comparator at ss_hot, which were not separated.

6 First bench, offset by device group
=====================================

The group runs (section 3) separate the sampler from the rest of the detector, and the columns
Sampler and Rest of the table in section 4 give their zeros at tt. The table gives the statistics of
each group at both corners.

=======  ===============================  =============  =============  ================================
Corner   Group                            Mean (ps)      Sigma (ps)     Samples
=======  ===============================  =============  =============  ================================
tt       Sampler (XMSP, XMSN, XMEQ)       11.0           6.2            30, seed 17 at +-50 ps
tt       Rest (StrongARM, latch, buffer)  at least 10.1  at least 18.4  29 measured, seed 30 at +57
tt       All                              at least 11.0  at least 20.8  section 4
ss_hot   Sampler (XMSP, XMSN, XMEQ)       9.46           8.31           30
ss_hot   Rest (StrongARM, latch, buffer)  not bounded    at least 37.5  25 measured, 4 at +58, 1 at -59.9
ss_hot   All                              not bounded    at least 38.3  section 5
=======  ===============================  =============  =============  ================================

The StrongARM and its latch set most of the random offset at both corners. The sampler alone, at
3 sigma of 19 ps at tt and 25 ps at ss_hot, is also six to eight times the budget. At tt the two
groups add in quadrature to 19.4 ps against at least 20.8 ps for all devices together. The remainder comes from the holds, the bench's own devices and the
coupling of the two groups, which were not run on their own. No run split the rest further by
transistor, so the pair that dominates inside the StrongARM and latch is not known. Its
minimum-length devices (cross-coupled pairs, reset switches and the NOR latch) have 10.7 to 44 mV of
threshold sigma each, against 5.35 mV for the input pair.

Note that the Rest column repeats some values exactly (17.100 ps three times, 33.166, 26.070,
12.787, 3.736 and -11.874 twice). In those runs the sampler is nominal, so every sample lands at the
same measured offsets and two samples whose zeros fall between the same pair of landings give the
same figure. The repeats show that the bench's zero is resolved to a step of the order of its landing
error (1 to 3 ps), which agrees with the bracket comparison of section 3.

7 Revised cell bench
====================

The first cell bench left the holds at their operating point of about 3 mV, while the ring-node
stand-ins cross at 0.6 V, and it ramped each stand-in at 2.4 mV/ps. Its held difference was
0.63 mV/ps at tt, against the 0.11 to 0.17 mV/ps that the loop bench reads on the injected ring,
where the injection switch flattens a0 - b0 under the pulse. bench/cell/hp_bbpd.sp now starts the
holds at 0.6 V and ramps the stand-ins at 0.55 mV/ps, which gives 0.14 mV/ps of held difference at
tt (scratch sweep of the request from -70 to +10 ps). A zero in ps on this bench is therefore close
to one on the ring.

The holds pull the stand-ins towards the crossing level, so a landing falls short of its request by
about 5 % (3.2 ps at 60 ps). The landing check allows 3 ps plus 10 % of the request, and the runs
after the two signs scale their requests by the landing gain that those two runs measure. The bench
bisects 10 times, to about 0.1 ps at a 60 ps bracket. It then runs the early and late requests again
with RST held low, as on POL, and counts a failure unless OUT reads 1 and 0 there as well.

The table compares the two benches on the present detector at tt.

======================================  ==============  ==============
Figure                                  First bench     Revised bench
======================================  ==============  ==============
Held difference per ps                  0.63 mV         0.14 mV
offset_nominal_ps, 30 ps bracket        9.42            6.60
offset_nominal_ps, 60 ps bracket        11.02           6.94
t_resolve_ns                            0.64            1.12
Sampler alone, standard deviation       6.2 ps          0.55 ps
======================================  ==============  ==============

The sampler figures are from seeds 1 to 30 of each bench (section 6 and section 8). The first bench's sampler share was the 0.6 V common-mode step
on its holds, which the sampler switches' threshold mismatch turned into a difference.

8 Present detector on the revised bench
=======================================

The runs were ``make mismatch CORNER=tt`` (``--samples 30 --window 60 --split 1``) and the same at
ss_hot with ``--split 0``, on the tree of cf43e36. They took 26.9 and 9.9 CPU-minutes. The table
gives the zero of each sample at tt against the pulse centre, with every device drawn (All), with
only XMSP, XMSN and XMEQ drawn (Sampler), and with only the other 23 transistors of hp_bbpd drawn
(Rest).

======  ================  ================  ================
Seed    All (ps)          Sampler (ps)      Rest (ps)
======  ================  ================  ================
1                -16.166             6.682           -17.623
2                 25.085             7.104            25.041
3                -26.494             5.564           -26.493
4                 34.019             5.785            33.703
5          below -61 (b)             6.403     below -61 (b)
6                 40.888             5.387            45.782
7                 41.968             6.693            41.109
8          above +56 (a)             6.188     above +55 (a)
9                -56.150             5.512     below -60 (b)
10         above +55 (a)             5.665     above +55 (a)
11                18.604             5.830            17.264
12                 4.111             5.490             5.497
13         above +56 (a)             6.188     above +55 (a)
14                18.172             5.651            19.807
15         below -61 (b)             6.011     below -61 (b)
16                28.395             6.819            28.274
17               -53.602             6.357           -56.062
18               -44.504             6.748           -44.635
19               -17.328             5.758           -17.104
20               -36.166             6.871           -35.334
21                -5.840             6.463            -6.390
22                12.289             6.853            12.412
23         below -61 (b)             6.589     below -61 (b)
24         below -61 (b)             5.572     below -61 (b)
25               -28.387             5.696           -28.617
26               -38.001             6.798           -38.015
27         below -61 (b)             5.421     below -61 (b)
28                35.154             5.556            35.151
29         above +55 (a)             6.566     above +55 (a)
30         above +55 (a)             6.848     above +55 (a)
======  ================  ================  ================

The notes mark the samples that failed. (a) OUT read early at both ends of the bracket, so the zero
lies beyond the late run's landing, which is given. (b) OUT read late at both ends, so the zero lies
before the early run's landing.

The table gives the zero of each sample at ss_hot.

======  ================
Seed    Offset (ps)
======  ================
1                -53.729
2          above +58 (a)
3          below -61 (b)
4          above +58 (a)
5          below -61 (b)
6          above +58 (a)
7          above +57 (a)
8          above +59 (a)
9          below -61 (b)
10         above +58 (a)
11                33.280
12                -3.811
13         above +58 (a)
14                34.577
15         below -60 (b)
16         above +57 (a)
17         below -61 (b)
18         below -61 (b)
19               -50.592
20         below -61 (b)
21               -36.496
22                18.117
23         below -61 (b)
24         below -61 (b)
25         below -61 (b)
26         below -61 (b)
27         below -61 (b)
28         above +58 (a)
29         above +57 (a)
30         above +57 (a)
======  ================

The table gives the statistics. The bounds place every failed sample at its landing.

==========  ===================  =================  ====================  ===============================
Corner      offset_nominal_ps    Sigma (ps)         3 sigma (ps)          Samples
==========  ===================  =================  ====================  ===============================
tt          6.94                 at least 43.5      at least 130          20 measured (sigma 33.1), 10 out
tt sampler  6.94                 0.55               1.7                   30 measured
tt rest     6.94                 at least 43.9      at least 132          19 measured, 11 out
ss_hot      5.94                 at least 55.6      at least 167          7 measured (sigma 38.6), 23 out
==========  ===================  =================  ====================  ===============================

The StrongARM and its latch set the whole random offset, and the sampler's share is small enough to
leave out. At 0.14 mV/ps, a standard deviation of 43.5 ps is about 6 mV at the StrongARM's input.

9 Zeroed preamplifier attempts
==============================

Each attempt puts two gain stages between the holds and the StrongARM. A stage is a PMOS pair on
diode loads with a cross-coupled NMOS pair beside them, for a gain of about 7, and a 100 fF MIM
capacitor couples each hold to the first stage. The StrongARM fires on CKPD delayed by a chain of
slow inverters, about 1.9 ns at tt. The attempts differ in how the stages are zeroed.

1. While CKPD is low, each stage is shorted input to output and the capacitors' outer plates are
   shorted together. After CKPD rises, a switch connects each outer plate to its hold.
2. A node charged on every RST pulse tells the cell whether RST is in use. With RST in use (EARLY),
   the outer plates stay on the holds and the stages are shorted input to output while RST is high,
   when the holds are equal. With RST tied low (POL), the cell zeroes as in attempt 1.
3. As attempt 2, but the first stage's inputs are biased from a replica and shorted together while
   zeroing, so that the second stage stores the first stage's amplified offset.
4. As attempt 3, with the first stage's cross-coupled pair at 0.6 of the diode width in place of 0.8.

The table gives the zeros of seeds 1 to 4 at tt (``--samples 4 --window 60 --split 0``). Attempt 1
ran on the bench of its own commit, before the landing gain scaling and the RST-low runs. Attempt 3
was not committed, and differs from attempt 4 in two widths only.

=======  ========  ===================================  ============  ============  ===========
Attempt  Commit    Zeros, seeds 1 to 4 (ps)             Nominal (ps)  Sigma (ps)    CPU-minutes
=======  ========  ===================================  ============  ============  ===========
1        865d672   16.46, -12.89, 6.18, 6.45            6.15          12.3          3.9
2        674690a   24.82, 7.04, 0.60, -7.86             6.97          13.9          5.1
3        none      -10.21, 7.15, 30.96, 2.98            7.04          17.2          5.6
4        55ff57c   -15.98, 5.71, 33.84, -0.69           7.03          20.8          5.8
=======  ========  ===================================  ============  ============  ===========

Selected samples were run again with only one group of transistors set to the sample's draws. The
table gives each group's shift of the zero from nominal.

=======  ====  =====================================================  ===========
Attempt  Seed  Group mismatched                                       Shift (ps)
=======  ====  =====================================================  ===========
1        1     hold switches (XMICP, XMICN)                           +2.31
1        1     preamplifier with its zeroing switches                 +6.36
1        1     StrongARM, latch and buffer                            +1.25
1        2     hold switches (XMICP, XMICN)                           -13.62
1        2     preamplifier with its zeroing switches                 0.00
1        2     StrongARM, latch and buffer                            +2.31
2        1     zeroing switches                                       0.00
2        1     hold switches and XMEQ                                 0.00
2        1     preamplifier transistors                               +12.88
2        1     StrongARM, latch and buffer                            +1.20
2        4     zeroing switches                                       -1.42
2        4     hold switches and XMEQ                                 -1.44
2        4     preamplifier transistors                               -3.59
2        4     StrongARM, latch and buffer                            +0.07
4        3     first stage                                            +18.10
4        3     second stage                                           +6.67
4        3     switches                                               -0.02
4        3     replica bias                                           +0.01
4        3     StrongARM, latch and buffer                            +0.76
=======  ====  =====================================================  ===========

The group runs took 4.2, 8.3 and 6.3 CPU-minutes. For seed 4 of attempt 2 the groups add to
-6.4 ps against -14.8 ps with every device drawn. The rest lies in the clock, RST-sense and firing
inverters, which were not run as a group, or in the groups' interaction. The causes are given in
doc/failures/bbpd.md, notes 7 to 9. Attempt 1 resolved in 5.15 ns at ss_hot on its nominal deck, over
the 5 ns limit. Attempts 2 to 4 resolved in 4.1 ns at tt. At ss_hot the nominal deck of attempt 2
stopped 29 ps into its first transient with a time step too small (0.3 CPU-minutes), which was not
pursued, and attempts 3 and 4 were not run there.

10 Power and kickback
=====================

A scratch copy of the cell bench held the stand-ins at 0.6005 and 0.5995 V through their 2 k and
40 fF, ran three reference periods of 20 ns at tt with the detector on its own supply, and took its
figures from the third period. The detector acts once a reference period whatever N, so its power
does not depend on the ring's frequency, and the same figures hold at 800 MHz. The table compares the
present detector with attempt 2 (5.2 and 14.1 CPU-seconds).

==============================================  ==================  ==================
Figure                                          Present             Attempt 2
==============================================  ==================  ==================
Supply power, one detector                      6.2 uW              183 uW
Charge through each 2 k under INJ (INP, INN)    -0.077, -0.084 fC   -0.023, -0.030 fC
Charge through each 2 k after INJ, with firing  +0.057, +0.057 fC   +0.061, +0.060 fC
INP - INN under INJ (1.000 mV at rest)          0.902 mV            0.900 mV
INP - INN after INJ, with firing                at most 1.000 mV    at most 1.000 mV
==============================================  ==================  ==================

The holds are cut off from the ring when the StrongARM fires in either design, so the firing puts
less than 0.001 fC of difference on the inputs. Why attempt 2 draws less charge under INJ was not
examined. Two detectors as in attempt 2 would use
0.37 mW against the 0.2 mW that the power budget gives both detectors.

11 Planted pair offset
======================

tests/faults/bbpd_pair_offset.patch widens the StrongARM input device XMIP from 4 to 4.4 um. On a
copy of ip/ and bench/ at cf43e36 with the patch applied, the cell bench with a 60 ps bracket gave a
zero of -32.80 ps at tt against +6.94 ps without the patch, a shift of -39.7 ps (0.3 CPU-minutes
each, schematic). The patch now widens the trimmed detector's XMIP from 8 to 8.8 um. On a copy of 863babb with it
applied, the loop bench at tt (``tclsh bench/loop.tcl --corner tt``, schematic, 25.5 CPU-minutes)
calibrated both detectors to trim codes 28 and 28, two codes below the 30 and 30 of the unpatched
part in the CI run on c85bb68. Its settled tracked window read spe_ps -2.2 then -1.5 ps (EARLY high
0.25 then 0.75, 33 tracked periods, correction 0.4 ps, spur -53.4 dBc), against +0.6 ps unpatched,
where before calibration the same patch had moved the window to -48.5 ps. The held-difference zero,
which cannot see the comparator, stayed at 218.8 ps.

12 Calibration at start-up
==========================

The trim moves the threshold of XMIN through its own well, which an R-2R ladder of xhigh_po
resistors sets from CALB and TRIM0 to TRIM5, about 3.3 mV at the well a code. XMIP's well sits on a
fixed divider at the level of code 32. hp_cal keeps the largest code at which OUT still reads high,
which leaves the zero up to one code on the low side. CALB lifts the ladder's least leg by half a code
outside calibration, so the residual lies within half a code. With CAL high the holds are shorted by
XMEC, whose gate comes from NOR(CKPD, CALB), so the short opens as CKPD rises and the StrongARM
decides on equal floating holds, as at the zero in operation.

``make calibrate CORNER=C`` (``tclsh bench/mismatch.tcl --corner C --samples 20 --window 60
--calibrate 1 --jobs 4``) runs three decks for each seed from 1 to 20. The calibration deck is the
cell bench with its CAL and TRIM sources replaced by hp_cal through d_cosim (bench/cosim/
hp_cal_logic.sv), its OUT feeding the search's input, and runs 960 ns at steps of at most 25 ps. The
bench then measures the zero at code 32 (before) and at the code found with CAL low (after). Every
deck prints each transistor's threshold shift, and the bench checks that the calibration deck drew
the same devices as the measuring one. The cell bench repeats its stand-ins and strobes every 20 ns
and reads the third period's decision (detector failure notes, note 11).

The figures below come from a rerun after a repair to the cell bench. The cell was not at fault and
ip/hp_bbpd.spice is unchanged. On the landed tree the ss_hot run stopped in its nominal deck with a
time step too small, because the bench passed its pulse delays to alter with six digits (detector
failure notes, note 12). The bench now alters whole pulse vectors at full precision. Both runs are on
the schematic netlist, on 33778c6 with that bench change, and each was made with the command below,
with C set to ss_hot and to tt. The first record, on the earlier bench, gave 3 sigma after calibration
of 6.0 ps at tt and 21.3 ps at ss_hot.

::

  tclsh bench/mismatch.tcl --corner C --samples 20 --window 60 --calibrate 1 --jobs 2 \
      --dir build/work_calibrate/C

The table gives the statistics that the bench printed. The CPU time is user plus system time from
/usr/bin/time.

=======  ==========  ===========================  ==========================  =============  ==========
Corner   Nominal at  Before, code 32              After, code found           Codes found    CPU
         code 32     (ps)                         (ps)                                       minutes
=======  ==========  ===========================  ==========================  =============  ==========
tt       -1.06 ps    not printed, seed 13 failed  mean 6.76, sigma 1.99,      17 to 43       186
                     (see below)                  3 sigma 5.96, 2.60 to
                                                  10.32
ss_hot   -27.85 ps   sigma at least 49.6, 3       mean 5.08, sigma 6.75,      15 to 43       196
                     sigma at least 149 (13       3 sigma 20.3, -4.68 to
                     beyond +-60)                 +15.54
=======  ==========  ===========================  ==========================  =============  ==========

At ss_hot 3 sigma after calibration is 20.26 ps against the 20 ps budget. At tt the after figures and
the codes repeat the first record to within 0.05 ps. The tt run ended with an error and printed no
before statistics, because seed 13 at code 32 failed the bench's check that OUT reads high 0.2 ps on
the early side of the flip. Its bisection put the zero at 17.96 ps, and its last runs landed 0.9 ps
short of their requests, below the bracket. A sweep of that deck read OUT low at one landing (16.96
ps) between highs at 16.86 and 17.06 ps, with steps of at most 2 ps and of at most 0.5 ps alike, and
at 17.06 ps OUT read low in the second period and high in the third. Single decisions of this sample
therefore flip 1 to 2 ps from its zero, and the cause was not found. Placing seed 13 at 17.96 ps and
the two samples beyond the bracket at +-60 ps, the deck logs give a sigma of at least 35.6 ps before
calibration (3 sigma at least 107 ps), which the bench did not print.

The nominal part calibrates to code 30 at tt and at ss_hot. Its zero there reads 9.6 ps at tt and
about -1.6 ps at ss_hot (the mean of the zeros at codes 27 and 33), against -1.06 and -27.85 ps at
code 32, so the trim takes out a systematic StrongARM offset of about 11 ps at tt and 26 ps at ss_hot.

The trim's step in ps at each corner was read with the cell bench at three codes either side of the
nominal part's code (hp::bbpd::lsb). It follows the held difference per ps, which falls at the slow
corners.

========  ==============  ==============
Corner    Code found      Step (ps/code)
========  ==============  ==============
tt        30              5.92
ss_hot    30              15.04
ss_cold   32              9.20
ff_cold   31              2.81
========  ==============  ==============

Thirty-two codes either side reach 189 ps at tt and 481 ps at ss_hot, past the untrimmed 3 sigma, but
90 ps at ff_cold, where no mismatch record was run.

The trim's own cost was read on a deck of its own (bench/cell/hp_bbpd_trim.sp, tt, ss_hot and ff_cold,
on the cell with the calibration short held through the strobe, note 10, which leaves operation with
CAL low unchanged). The table gives the figures for one detector.

======================================  ===============================================
Figure                                  Value
======================================  ===============================================
Static current of the trim network      7.45 uA at code 32, 4.19 to 10.43 uA over the codes
                                        (tt), 3.46 to 12.88 uA over corners and codes
Power, both detectors                   15.1 to 37.5 uW at tt, 11.8 to 48.7 uW over corners
Hold difference before the decision     -3.07 to +3.22 mV from code 0 to 63 (tt), against
                                        the trim
INP - INN, peak, at any code            at most 11 uV (ff_cold)
INP or INN after a TRIM5 step           at most 0.68 mV, common mode (ff_cold)
Area, estimate from device dimensions   about 1000 um2, 94 % of it the resistor array
======================================  ===============================================

The area was estimated from the resistors' body lengths (887.65 um at 0.35 um) folded into 34 um
strips at a 0.83 um pitch with 2.16 um contact heads, and from the well capacitors and the widened
input pair. No layout was drawn.

13 Open items
=============

- At ss_hot 3 sigma after calibration is 20.3 ps against 20 ps. A finer step at the slow corners,
  a seventh trim bit or more held signal a picosecond would each reduce the half-code residual.
- At tt, seed 13 at code 32 fails the cell bench's 0.2 ps check, because its single decisions flip
  about 1 ps from its zero, so the bench prints no before statistics there.
- No mismatch record was run at ss_cold or ff_cold.
