=======================
holdphase ring drift
=======================

1 Design
========

The ring is current-starved from the top, so its frequency at fixed BAND and FINE follows the header
current, which hp_fdac mirrors from IREF. At a fixed reference current the loaded bands run faster hot
than cold, and band 0 runs slower. The ring rig at tt and 1.8 V with a fixed 23.5 uA reference gave the
figures below (scratch runs of 40 cycles on 9548fd0, schematic).

=====================  ==============  ==============  ===========================
Code                   -40 C           125 C           Change from -40 to 125 C
=====================  ==============  ==============  ===========================
Band 5, FINE 310       770.2 MHz       820.2 MHz       +6.5 %
Band 14, FINE 256      403.5 MHz       436.7 MHz       +8.2 %
=====================  ==============  ==============  ===========================

At 27 C a reference 10 % higher raised both codes by 6.3 %, so f follows the reference as its 0.64
power there. hp_bias makes IREF as the VGS of a long nfet (MN1, w=6, l=2) over a resistor of an
xhigh_po section (18.9 kOhm) and a high_po section (14.2 kOhm) in series. VGS and the xhigh_po section
fall with temperature at nearly the same rate, while the high_po section rises, so its share sets how
fast IREF falls. The share is chosen so that the 400 and 800 MHz preset bands move by a few per cent at
most over temperature, while band 0, which falls with temperature, stays within 5 % of the centre of
its spread over temperature and supply. At ff, band 0 at FINE 511 ran at 1903.0 MHz at -40 C and
1.89 V and at 1739.7 MHz at 125 C and 1.71 V, the two ends of its old spread, which is 4.48 % from the
centre (scratch runs of the ring rig on 9a3dac5, 40 cycles each). Band 0 at tt and ss was not
rerun. A common-source loop device and a separate mirror branch for the resistor leave one VGS under
the PMOS mirror, which keeps the core working at 1.71 V. The loop node carries a 1.8 pF MIM capacitor
for stability.

The supply enters through the header only. Its VDS grows with VDD, and in the record before the
resistor change the ring gained 3 to 5 % from 1.71 to 1.89 V at fixed codes, while IREF moved by less
than 0.5 %.

2 Reference current
===================

The table below gives IREF into the DAC's 40-unit diode from DC sweeps of hp_bias at each process
corner and its own supply (1.8 V at tt, 1.71 V at ss, 1.89 V at ff), on the netlist of 9a3dac5
(scratch decks, schematic).

=======  ========  ========  ========  ======================
Process  -40 C     42.5 C    125 C     Change over the span
=======  ========  ========  ========  ======================
tt       24.46 uA  23.46 uA  22.35 uA  -8.6 %
ss       21.55 uA  20.63 uA  19.62 uA  -9.0 %
ff       28.59 uA  27.53 uA  26.34 uA  -7.9 %
=======  ========  ========  ========  ======================

The hp_bias cell bench (bench/cell/hp_bias.sp, schematic, 9a3dac5) gave the following at tt. The start
time runs from the fall of PD to 90 % of the final current, and the ramp time from the start of a 1 us
supply ramp. The pin change is the change of IREF as its pin moves from 0.5 to 1.0 V.

==========  ========  ==========  ==========  ===========  ========  ========
Corner      IREF      Start time  Ramp time   Pin change   Peak      Power
==========  ========  ==========  ==========  ===========  ========  ========
tt          23.65 uA  56 ns       853 ns      0.04 %       28.7 uA   191 uW
==========  ========  ==========  ==========  ===========  ========  ========

The cell bench was not rerun at the other corners after the resistor change. The spread over process
comes mostly from the sheet resistance of the two poly sections. It leaves ss slower than tt, which
the band plan must cover, but it does not enter the drift at fixed codes.

The ring bench on 9a3dac5 (bench/ring.tcl, schematic) gave the figures below.

==========================================  ==========  ==========  ==========  =============
Figure                                      tt          ss_cold     ss_hot      Row limit
==========================================  ==========  ==========  ==========  =============
Band 0 at FINE 511 (f_high_mhz)             1548 MHz    1293 MHz    1250 MHz    at least 800
Band 31 at FINE 0 (f_low_mhz)               200.1 MHz   137.8 MHz   145.8 MHz   at most 400
Worst overlap, 400 to 800 MHz               0.86        0.55        0.67        at least 0.25
Band 0 with a quarter more node C           1239 MHz    1035 MHz    999.9 MHz   at least 900
Kicked start in the wanted mode             1           1           1
CPU time                                    8.4 min     6.5 min     6.7 min
==========================================  ==========  ==========  ==========  =============

At tt the bench ran four decks side by side, the library's default outside sign-off, and at ss_cold
and ss_hot one at a time. Against the bias before the change, band 0 with a quarter more node
capacitance rose from 1019 to 1035 MHz at ss_cold and fell from 1009 to 999.9 MHz at ss_hot. ff_cold
was not run.

3 Drift at the preset codes
===========================

bench/drift.tcl (``make drift``) judges the drift that tracking must hold after a calibration at
either end of -40 to 125 C. At each process corner (tt, ss and ff with their own resistor and
capacitor corners) and each supply (1.71, 1.8 and 1.89 V) it runs the ring rig (hp_osc with hp_fdac,
hp_bias, eight hp_phbuf and their lane loads) at -40 and at 125 C. At each end the presets of N = 8 and
16 are found as the logic finds them (bench/lib/preset.tcl): the binary band search at FINE 256, the
nearer of two bands, then secant steps on FINE, each on one free-running ring whose codes change while
it runs. The ring is then started at the other end at each preset code, and hp::drift::held (section
4) measures its frequency there and steps FINE by secant until the code that holds N x 50 MHz is known.

The move is the frequency at the other end over the preset's own frequency, less one. The shift is
the held code at the other end less the preset code. Both are judged as the largest magnitude over the
two ends, both N and the three supplies of a process corner. The move must stay within 7 %, and every
held code must lie at least 8 codes inside the rails (0 and 511). The record is written to drift.csv
in the run folder.

The runs below were made on 9a3dac5 (schematic), one bench run for each process and supply
(``tclsh bench/drift.tcl --dir DIR --process P --vdd V``), one ngspice at a time. ss and ff at 1.8 V
and tt at 1.89 V were run later, on 6f31f7b, whose ring rig cells are those of 9a3dac5 (hp_bias
differs in a comment only), three points side by side. The move is in per
cent of the preset's frequency, and the shift and the distance to the nearer rail are in codes.

=======  =======  ======  ==  ==========  =========  =======  =========  ======  =========
Process  VDD      Preset  N   Band, FINE  Other end  Move     Held code  Shift   From rail
=======  =======  ======  ==  ==========  =========  =======  =========  ======  =========
tt       1.71 V   -40 C   8   14, 223     125 C      +3.19 %  148.1      -74.9   148.1
tt       1.71 V   -40 C   16  4, 167      125 C      +1.54 %  132.9      -34.1   132.9
tt       1.71 V   125 C   8   15, 262     -40 C      -3.03 %  335.8      +73.8   175.2
tt       1.71 V   125 C   16  5, 356      -40 C      -1.27 %  388.5      +32.5   122.5
tt       1.80 V   -40 C   8   15, 283     125 C      +2.12 %  229.9      -53.1   229.9
tt       1.80 V   -40 C   16  5, 335      125 C      +0.40 %  324.9      -10.1   186.1
tt       1.80 V   125 C   8   15, 230     -40 C      -2.32 %  283.5      +53.5   227.5
tt       1.80 V   125 C   16  5, 325      -40 C      -0.44 %  335.5      +10.5   175.5
tt       1.89 V   -40 C   8   15, 244     125 C      +1.65 %  204.7      -39.3   204.7
tt       1.89 V   -40 C   16  5, 298      125 C      -0.08 %  300.2      +2.2    210.8
tt       1.89 V   125 C   8   15, 205     -40 C      -1.81 %  244.4      +39.4   244.4
tt       1.89 V   125 C   16  5, 300      -40 C      +0.09 %  297.8      -2.2    213.2
ss       1.71 V   -40 C   8   9, 192      125 C      +3.76 %  110.9      -81.1   110.9
ss       1.71 V   -40 C   16  3, 425      125 C      +2.14 %  368.9      -56.1   142.1
ss       1.71 V   125 C   8   10, 270     -40 C      -3.56 %  355.7      +85.7   155.3
ss       1.71 V   125 C   16  3, 369      -40 C      -2.15 %  424.9      +55.9   86.1
ss       1.80 V   -40 C   8   10, 299     125 C      +2.46 %  239.6      -59.4   239.6
ss       1.80 V   -40 C   16  3, 367      125 C      +0.96 %  342.8      -24.2   168.2
ss       1.80 V   125 C   8   10, 239     -40 C      -2.69 %  299.3      +60.3   211.7
ss       1.80 V   125 C   16  3, 343      -40 C      -1.01 %  366.9      +23.9   144.1
ss       1.89 V   -40 C   8   10, 261     125 C      +1.91 %  215.3      -45.6   215.3
ss       1.89 V   -40 C   16  3, 329      125 C      +0.34 %  320.4      -8.6    190.6
ss       1.89 V   125 C   8   10, 215     -40 C      -2.08 %  260.7      +45.7   250.3
ss       1.89 V   125 C   16  3, 320      -40 C      -0.38 %  329.5      +9.5    181.5
ff       1.71 V   -40 C   8   22, 270     125 C      +2.14 %  212.3      -57.7   212.3
ff       1.71 V   -40 C   16  8, 323      125 C      +0.65 %  304.6      -18.4   206.3
ff       1.71 V   125 C   8   23, 297     -40 C      -2.09 %  351.4      +54.4   159.6
ff       1.71 V   125 C   16  8, 305      -40 C      -0.70 %  323.0      +18.0   188.0
ff       1.80 V   -40 C   8   22, 222     125 C      +1.59 %  181.3      -40.7   181.3
ff       1.80 V   -40 C   16  8, 274      125 C      +0.04 %  272.9      -1.1    238.1
ff       1.80 V   125 C   8   23, 262     -40 C      -1.47 %  298.0      +36.0   213.0
ff       1.80 V   125 C   16  8, 273      -40 C      -0.02 %  273.5      +0.5    237.5
ff       1.89 V   -40 C   8   23, 258     125 C      +0.92 %  233.4      -24.6   233.4
ff       1.89 V   -40 C   16  8, 237      125 C      -0.40 %  246.5      +9.5    246.5
ff       1.89 V   125 C   8   23, 233     -40 C      -1.03 %  257.7      +24.7   253.3
ff       1.89 V   125 C   16  8, 247      -40 C      +0.45 %  236.7      -10.3   236.7
=======  =======  ======  ==  ==========  =========  =======  =========  ======  =========

The worst figures of each process corner are given below, with the limits.

=======  ===============  =============  ================  ======================
Process  Largest move     Largest shift  Least from rail   Supplies run
=======  ===============  =============  ================  ======================
tt       +3.19 %          -74.9 codes    122.5 codes       1.71, 1.80, 1.89 V
ss       +3.76 %          +85.7 codes    86.1 codes        1.71, 1.80, 1.89 V
ff       +2.14 %          -57.7 codes    159.6 codes       1.71, 1.80, 1.89 V
Limit    7 %                             8 codes
=======  ===============  =============  ================  ======================

Every held code lay at least 86 codes inside the rails, and the largest move was 3.76 % (ss, 1.71 V,
400 MHz, calibrated cold). The 400 MHz bands move up to twice as far as the 800 MHz ones, because
their larger MIM load makes them rise more with temperature at a fixed current. The supply matters as
much. At ss the moves at 1.71 V are nearly twice those at 1.89 V, with 1.8 V between them (2.69 %),
and at tt the move is 3.19 % at 1.71 V, 2.32 % at 1.8 V and 1.81 % at 1.89 V. Where both ends chose the same band, the code that holds at one end
lies within a code of the preset found there, which checks the secant against the search.
The largest shift, 85.7 codes, is under the 96 codes of the present loss-of-lock window, but 1.2
times it (103 codes) is not, so the window must grow as planned (at least 224 codes).

The six runs took 17.3 (tt, 1.8 V), 18.8 (tt, 1.71 V), 14.5 (ss, 1.71 V), 20.5 (ss, 1.89 V), 22.5
(ff, 1.71 V) and 18.4 (ff, 1.89 V) CPU-minutes, 112.0 in all (user and system time of each bench run, with other jobs
sharing the machine). The three later runs took 17.3 (ss, 1.8 V), 16.9 (ff, 1.8 V) and 16.6 (tt,
1.89 V) CPU-minutes. About three quarters of each run went to its eight searches.

4 Held check
============

hp::drift::held (bench/lib/drift.tcl) gives drift_held for the model bench. It takes the ring rig of
the corner, the corner's temperature, the presets of N = 8 and 16, and the logic's loss-of-lock window
in codes either side of the capture code. The far end is 125 C for a corner at -40 C, -40 C for one at
125 C, and both ends for one in between (tt). There the rig's header is copied with its temperature
changed. The ring starts at the preset code, and FINE is stepped as tracking would step it: the first
step from a gain of 0.045 % a code, then secant steps through the two measured codes nearest the
target. The search stops once the held code lies within one code of a measured one, after at most
four windows of 20 settling and 12 measured cycles. drift_held is 1 when every held code lies at least
8 codes inside the rails and within the window.

The check at tt on 9a3dac5 with a window of 224 codes gave the figures below (schematic). The presets
were found by ``tclsh bench/drift.tcl --dir DIR --corner tt`` (band 15, FINE 239 and band 5, FINE 310).

=====  ========  ============  ===============  ==========  ===========  ============
N      Far end   At preset     Move             Held code   From rail    From capture
=====  ========  ============  ===============  ==========  ===========  ============
8      -40 C     392.26 MHz    -1.94 %          283.4       227.6        +44.4
16     -40 C     791.46 MHz    -1.07 %          335.3       175.7        +25.3
8      125 C     401.36 MHz    +0.34 %          229.9       229.9        -9.1
16     125 C     795.34 MHz    -0.58 %          324.9       186.1        +14.9
=====  ========  ============  ===============  ==========  ===========  ============

drift_held was 1. The check made 11 ring runs in four free-running rings and took 3.7 CPU-minutes,
measured from the user and system time of its ngspice runs. The two searches before it took 6.1
CPU-minutes, which the model bench does not spend, since it takes its presets from its own fit.

5 Fine DAC
==========

hp_fdac mirrors IREF into a 40-unit diode and sums a floor of 80 units with the FINE bits (31 and
15/16 units at full code) into a PMOS diode, which the header copies 19 times. The floor sets the
fine range against the step, and it is unchanged. The fdac cell bench at tt (bench/cell/hp_fdac.sp,
9a3dac5) gave a step of 0.063 % of the header current at FINE 0, over the 0.04 % budget, a worst DNL
of 1.38 LSB, monotonic, and a header VDS of 0.51 V at full FINE into its resistive stand-in. Over
the FINE span the ring's frequency rose 24.1 to 24.7 % in every band of the tt ring bench, and one
code moved it by 0.038 to 0.044 % between the codes of the held runs in section 4.

The fine range must cover one band step plus twice the drift. At ss_cold, the slowest case, the band
step next to the 800 MHz preset band (band 3) is 14.5 % and next to the 400 MHz bands (9 and 10)
7.4 %, and the fine range in those bands is 25.5 to 26 % (ring bench, section 2). With the largest
moves of section 3 (2.15 % at 800 MHz and 3.76 % at 400 MHz) the rule asks for 18.8 and 14.9 %. At
tt the steps are 9.7 % (band 4 to 5) and 4.8 % (band 14 to 15) against a range of 24.3 to 24.6 %.

A step within 0.04 % with nine bits would leave a current range of about 20 %, or a frequency range
of about 13 % at the 0.64 power, below one band step plus twice the drift at 800 MHz. The drift was
therefore cut at the reference instead.

6 Runs not made
===============

The record was run at all nine of its points, and the hp_bias cell bench and the start cases ran at
every corner on the new reference ("holdphase ring start record", section 5). The ring bench was not
run at ff_cold for this section. No figure above comes from the model.
