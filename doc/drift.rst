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

The record below was made on 339680d with the drawn hp_osc, extracted (``make extract``), in the rig,
one bench run for each process and supply (``tclsh bench/drift.tcl --dir DIR --process P --vdd V``),
nine runs side by side, each running one ngspice at a time. The move is in per cent of the preset's
frequency, and the shift and the distance to the nearer rail are in codes.

=======  =======  ======  ==  ==========  =========  =======  =========  ======  =========
Process  VDD      Preset  N   Band, FINE  Other end  Move     Held code  Shift   From rail
=======  =======  ======  ==  ==========  =========  =======  =========  ======  =========
tt       1.71 V   -40 C   8   12, 270     125 C      +4.86 %  162.4      -107.5  162.4
tt       1.71 V   -40 C   16  1, 190      125 C      +2.86 %  125.4      -64.6   125.4
tt       1.71 V   125 C   8   13, 256     -40 C      -4.78 %  365.4      +109.4  145.6
tt       1.71 V   125 C   16  2, 324      -40 C      -3.06 %  397.8      +73.8   113.2
tt       1.80 V   -40 C   8   12, 243     125 C      +4.37 %  148.0      -95.0   148.0
tt       1.80 V   -40 C   16  1, 163      125 C      +2.38 %  110.4      -52.6   110.4
tt       1.80 V   125 C   8   13, 241     -40 C      -4.19 %  332.3      +91.3   178.7
tt       1.80 V   125 C   16  2, 309      -40 C      -2.48 %  365.5      +56.5   145.5
tt       1.89 V   -40 C   8   12, 222     125 C      +3.95 %  135.8      -86.2   135.8
tt       1.89 V   -40 C   16  2, 343      125 C      +1.94 %  295.4      -47.5   215.6
tt       1.89 V   125 C   8   13, 227     -40 C      -3.86 %  309.5      +82.5   201.5
tt       1.89 V   125 C   16  2, 296      -40 C      -2.14 %  343.4      +47.4   167.6
ss       1.71 V   -40 C   8   7, 177      125 C      +5.26 %  71.9       -105.1  71.9
ss       1.71 V   -40 C   16  0, 358      125 C      +1.07 %  330.6      -27.4   180.4
ss       1.71 V   125 C   8   8, 287      -40 C      -4.42 %  388.5      +101.5  122.5
ss       1.71 V   125 C   16  0, 330      -40 C      -1.23 %  359.6      +29.6   151.3
ss       1.80 V   -40 C   8   8, 353      125 C      +3.50 %  271.4      -81.6   239.6
ss       1.80 V   -40 C   16  0, 323      125 C      +0.54 %  309.2      -13.8   201.8
ss       1.80 V   125 C   8   8, 271      -40 C      -3.73 %  353.0      +82.0   158.0
ss       1.80 V   125 C   16  0, 309      -40 C      -0.65 %  323.8      +14.8   187.2
ss       1.89 V   -40 C   8   8, 330      125 C      +3.08 %  259.6      -70.4   251.4
ss       1.89 V   -40 C   16  0, 300      125 C      +0.28 %  292.9      -7.1    218.1
ss       1.89 V   125 C   8   8, 259      -40 C      -3.35 %  330.8      +71.8   180.2
ss       1.89 V   125 C   16  0, 293      -40 C      -0.35 %  300.4      +7.4    210.6
ff       1.71 V   -40 C   8   20, 299     125 C      +4.64 %  188.6      -110.5  188.6
ff       1.71 V   -40 C   16  4, 253      125 C      +3.75 %  164.5      -88.5   164.5
ff       1.71 V   125 C   8   21, 256     -40 C      -4.72 %  367.2      +111.2  143.8
ff       1.71 V   125 C   16  5, 295      -40 C      -3.59 %  382.5      +87.5   128.5
ff       1.80 V   -40 C   8   20, 269     125 C      +4.15 %  172.4      -96.6   172.4
ff       1.80 V   -40 C   16  4, 225      125 C      +3.30 %  150.0      -75.0   150.0
ff       1.80 V   125 C   8   21, 238     -40 C      -4.18 %  334.1      +96.1   176.9
ff       1.80 V   125 C   16  5, 279      -40 C      -3.06 %  351.1      +72.2   159.8
ff       1.89 V   -40 C   8   20, 249     125 C      +3.88 %  158.7      -90.3   158.7
ff       1.89 V   -40 C   16  4, 205      125 C      +2.97 %  137.7      -67.3   137.7
ff       1.89 V   125 C   8   22, 288     -40 C      -3.66 %  373.8      +85.8   137.2
ff       1.89 V   125 C   16  5, 264      -40 C      -2.77 %  328.3      +64.3   182.7
=======  =======  ======  ==  ==========  =========  =======  =========  ======  =========

The worst figures of each process corner are given below, with the limits.

=======  ===============  =============  ================  ======================
Process  Largest move     Largest shift  Least from rail   Supplies run
=======  ===============  =============  ================  ======================
tt       +4.86 %          +109.4 codes   110.4 codes       1.71, 1.80, 1.89 V
ss       +5.26 %          -105.1 codes   71.9 codes        1.71, 1.80, 1.89 V
ff       -4.72 %          +111.2 codes   128.5 codes       1.71, 1.80, 1.89 V
Limit    7 %                             8 codes
=======  ===============  =============  ================  ======================

Every held code lay at least 71.9 codes inside the rails, and the largest move was 5.26 % (ss,
1.71 V, 400 MHz, calibrated cold at band 7, FINE 177). The largest shift was 111.2 codes (ff, 1.71 V,
400 MHz, calibrated hot), and 1.2 times it (133 codes) lies inside the loss-of-lock window of 240
codes. The 400 MHz bands move further than the 800 MHz ones at every point, because their larger MIM
load makes them rise more with temperature at a fixed current. At ss the 800 MHz preset lies in band
0, with the least MIM load, and moves 1.23 % at most. The supply matters as much as the band. At ss the
400 MHz moves at 1.71 V are 1.3 to 1.7 times those at 1.89 V, and at tt the 400 MHz move is 4.86 %
at 1.71 V, 4.37 % at 1.8 V and 3.95 % at 1.89 V. Where both ends chose the same band, the code that
holds at one end lies within two codes of the preset found there, which checks the secant against
the search.

The nine runs took 14.0 to 15.9 CPU-minutes each, 132.6 in all (user and system time of each bench
run under /usr/bin/time, nine runs sharing 8 cores).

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
the FINE span the ring's frequency rises 25.4 to 26.7 % in every band that the tt ring bench on
339680d ran (bands 0 to 19, drawn core, extracted). In the schematic held runs of section 4, one code
moved it by 0.038 to 0.044 %.

The fine range must cover one band step plus twice the drift. The ring bench on 339680d
(``tclsh bench/ring.tcl --corner C --dir DIR``, drawn core, extracted) gives the band steps next to
the preset bands of section 3 and the fine range in them. At ss_cold, the slowest case, the 800 MHz
preset lies in band 0, whose step to band 1 is 11.2 %, and the 400 MHz presets in bands 7 and 8,
whose largest step (band 7 to 8) is 10.5 %. The fine range is 27.1 % in band 0 and 28.3 to 28.4 %
in bands 7 and 8. With the largest ss moves of section 3 (1.23 % at 800 MHz and 5.26 % at 400 MHz)
the rule asks for 13.6 and 21.0 %. At tt the largest steps next to the preset bands are 10.0 %
(band 1 to 2) and 4.3 % (band 11 to 12), against a fine range of 25.7 to 26.5 % in bands 1, 2, 12
and 13.

A step within 0.04 % with nine bits would leave a current range of about 20 %, or a frequency range
of about 13 % at the 0.64 power, below one band step plus twice the drift at 800 MHz. The drift was
therefore cut at the reference instead.

6 Runs not made
===============

The record of section 3 was run at all nine of its points on the drawn core, and the hp_bias cell
bench and the start cases ran at every corner on the new reference ("holdphase ring start record",
section 5). The figures of sections 1, 2 and 4 and the fdac cell bench are of the schematic on the
netlists they name and were not rerun on the drawn core. The ring bench was not run at ff_cold for
this section. No figure above comes from the model.
