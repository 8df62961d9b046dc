=============================
holdphase ring start record
=============================

1 Start cases
=============

The ring must leave every start state in the wanted mode, with the eight phases in order and 45
degrees apart. Six start cases are run on the ring rig of the ring bench (hp_osc with the real bias,
DAC, phase buffers and their loads) at band 0 and FINE 256, at 50 steps a cycle of band 0 at full
FINE.

The cases are listed in the following table.

==========  =======================================================================  =======
Case        Start                                                                    Run
==========  =======================================================================  =======
kicked      START falls at 1 ns with the bias running (the product's own start)      75 ns
latch       START low, dead latch pattern as initial condition                       75 ns
equal       START low, a_k = b_k as initial condition                                75 ns
ramp_kick   power-down released at 1 ns, START held until 150 ns                     250 ns
ramp        power-down released at 1 ns, START low                                   250 ns
cycle       power-down from 20 to 40 ns with the ring running                        200 ns
==========  =======================================================================  =======

Each case is measured over its last 20 cycles of a0. A case is in the wanted mode when every node
of the phase map (a0 b1 a2 b3 b0 a1 b2 a3) rises within 1/32 of a period (11.25 degrees) of its
place, and its frequency is within 1 % of its reference. The reference is ramp_kick for ramp and
kicked for latch, equal and cycle. The two references are judged by their phase map alone.

2 Runs
======

``make start`` runs ``tclsh bench/start.tcl --corner C --dir build/start/C``. The bench first runs
the band 0 staircase of the ring bench to find the time step, then the six cases, and writes
start.txt. It prints f_high_mhz, the frequency of every case (f_kicked_mhz and so on) and
wanted_mode, and exits non-zero when a case is not in the wanted mode.

Every figure below is from the schematic (transistor cells with junction areas and ``cw_`` wire
loads), on 6a85dae with the bench files of the commit that adds this record (bench/start.tcl,
bench/ring.tcl and the start section of bench/lib/ring.tcl). The files under ip/ were those of
6a85dae throughout the runs. The runs were made outside signoff with SIGNOFF_DIR set to the run folder, so that ngspice
ran one deck at a time with one thread, as signoff runs it.

3 Results
=========

Every case reached the wanted mode at every corner run, and wanted_mode printed 1 at each. The
table gives the frequency of each case, its offset from its reference and the largest phase error
of the map.

=======  ==========  ==========  ============  ===========
Corner   Case        f, MHz      Offset, %     Phase, deg
=======  ==========  ==========  ============  ===========
tt       kicked      1410.93     (ref.)        1.4
tt       latch       1410.94     +0.001        1.4
tt       equal       1410.92     -0.001        1.4
tt       ramp_kick   1408.60     (ref.)        1.8
tt       ramp        1408.58     -0.001        1.4
tt       cycle       1410.59     -0.024        1.4
ss_hot   kicked      1156.55     (ref.)        1.4
ss_hot   latch       1156.56     +0.001        1.4
ss_hot   equal       1156.54     -0.001        1.4
ss_hot   ramp_kick   1153.00     (ref.)        1.8
ss_hot   ramp        1153.00     0.000         1.4
ss_hot   cycle       1155.70     -0.073        1.4
ss_cold  kicked      1157.18     (ref.)        2.2
ss_cold  latch       1157.18     0.000         2.2
ss_cold  equal       1157.18     0.000         2.2
ss_cold  ramp_kick   1153.14     (ref.)        2.5
ss_cold  ramp        1153.13     -0.001        2.2
ss_cold  cycle       1158.37     +0.103        2.2
ff_cold  kicked      1729.34     (ref.)        1.4
ff_cold  latch       1729.34     0.000         1.4
ff_cold  equal       1729.34     0.000         1.4
ff_cold  ramp_kick   1727.33     (ref.)        1.4
ff_cold  ramp        1727.32     -0.001        1.4
ff_cold  cycle       1728.21     -0.065        1.4
=======  ==========  ==========  ============  ===========

Every phase map was in order. The cycle case lies furthest from its reference (+0.10 % at ss_cold).
The start.txt of every corner equals that of the CI run on f990806, whose cells match these.

The start bench took the following time, user plus system of the bench and its ngspice processes.
The ff_cold cases run longest because the runs have a fixed length and the step follows the
fastest band 0 (1898 MHz against 1548 MHz at tt). The ff_cold run also shared the machine with the
ring bench run of section 4.

=======  ===========  ============
Corner   CPU, min     Wall, min
=======  ===========  ============
tt       12.2         12.8
ss_hot   9.6          10.2
ss_cold  10.4         10.9
ff_cold  16.1         16.3
=======  ===========  ============

4 Coverage in CI
================

CI runs only the kicked case, inside the ring bench at tt, ss_hot, ss_cold and ff_cold, and the
ring bench fails when it is not in the wanted mode. The six cases cost 9.6 to 16.1 CPU-minutes a
corner (section 3), and CI must stay under 200 CPU-minutes with more benches to come, so latch,
equal, ramp_kick, ramp and cycle run by ``make start`` and their results are recorded here.

The trimmed ring bench passed at tt (``tclsh bench/ring.tcl --corner tt``, schematic, same tree and
settings as above). It took 12.9 CPU-minutes and 13.0 wall-minutes and printed the figures below,
which equal those of the CI run on f990806, whose bands.csv it also matched.

=====================  =========
Figure                 tt
=====================  =========
f_high_mhz             1548
f_low_mhz              200
overlap_min            0.8631
node_cap_ff            52.39
f_high_prelayout_mhz   1239
wanted_mode            1
=====================  =========

5 Runs after the bias change
============================

The bias gained its high_po section (IREF falls 8.6 % from -40 to 125 C at tt), so the six start
cases ran again with ``make start CORNER=C`` at every corner on 6f31f7b, in a run folder of the
tree, one ngspice thread a run and four corners side by side. Every case reached the wanted mode at
every corner, and wanted_mode printed 1 at each. The table gives each case's frequency (schematic).

=======  =========  =========  =========  =========  =========  =========  ==========
Corner   kicked     latch      equal      ramp_kick  ramp       cycle      CPU, min
=======  =========  =========  =========  =========  =========  =========  ==========
tt       1411.15    1411.17    1411.15    1408.83    1408.82    1410.82    9.7
ss_hot   1145.43    1145.44    1145.43    1141.89    1141.88    1144.63    8.3
ss_cold  1177.31    1177.31    1177.31    1173.41    1173.43    1178.27    8.6
ff_cold  1734.19    1734.19    1734.19    1732.16    1732.15    1733.15    11.5
=======  =========  =========  =========  =========  =========  =========  ==========

Every phase map was in order, within 0.005 cycle of k/8. Against the runs of section 3, the kicked
case runs 0.02 % faster at tt, 0.96 % slower at ss_hot, 1.74 % faster at ss_cold and 0.28 % faster
at ff_cold, as the new bias current moves with temperature.

The hp_bias cell bench (``tclsh bench/cell.tcl bench/cell/hp_bias.sp C DIR``) ran at every corner
on the same tree. Its start-up and output-impedance checks passed at each. The figures are below
(schematic).

=======  ==========  ==============  ===========  ==================
Corner   IREF, uA    Start, ns       Power, uW    IREF change over
                                                  the pin range, %
=======  ==========  ==============  ===========  ==================
tt       23.65       56.2            191          0.036
ss_hot   19.62       85.3            149          0.061
ss_cold  21.55       88.3            163          0.063
ff_cold  28.58       53.8            245          0.022
=======  ==========  ==============  ===========  ==================
