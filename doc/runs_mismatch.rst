=========================================
holdphase detector mismatch run record
=========================================

1 Result
========

The bang-bang detector (hp_bbpd) integrates a0 and b0 onto two 50 fF MIM holds over the injection
pulse, and a StrongARM with a PMOS input pair compares the holds after the pulse. Its random offset
is budgeted at 3 ps (3 sigma) inside the 26 ps static phase error budget. With the kit's device
mismatch on, the offset of the detector on its own cell bench spreads far beyond that budget. At tt
the standard deviation over seeds 1 to 30 is at least 20.8 ps, so 3 sigma is at least 62 ps, about
20 times the budget. At ss_hot it is at least 38 ps (3 sigma at least 115 ps). The StrongARM and its latch set most of
it, and the sampler alone gives 19 ps at 3 sigma at tt (section 6). The budget row
budget_bbpd_mismatch is therefore not met, and the circuit was not changed here.

Neither corner gives a complete 30-sample figure, because some samples place the zero outside the
range that the cell bench can bracket (section 3). Those samples are reported as failed and are not
dropped. The lower bounds in this section place every failed sample at the nearest value it can take,
which is the least spread that the 30 samples can have.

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
from 1 to 30 with mismatch on, and runs the decks two at a time with one thread each. The switch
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

4 Typical corner (tt)
=====================

Every figure in sections 4 to 6 is from the schematic (transistor cells with junction areas and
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

5 Slow corner (ss_hot)
======================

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

6 Offset by device group
========================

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

7 Open items
============

- The detector's random offset is about 20 times its 3 ps budget at tt and more at ss_hot. Meeting
  the budget needs a change to the circuit (larger StrongARM and latch devices, offset calibration,
  or a larger held difference per ps), which was not part of this run.
- Seeds 13 and 30 at tt and 7 seeds at ss_hot lie outside the +-60 ps bracket, which the cell
  bench's landing check limits. A complete 30-sample figure needs a bench whose late runs land
  within its check, for example by driving the ring stand-ins through a lower impedance.
- The cell bench bisects on measured landings that differ from the requested ones by 1 to 3 ps, so
  its zero repeats only to about 3 ps. That is the size of the budget itself.
- The ff corners were not run, and the holds' own mismatch was not run on its own.
