=======================================
holdphase drawn core balance run record
=======================================

1 Design change
===============

The stage delays of the drawn core are set by the coupling between its node tracks, and at an even
1 um pitch stage 0 ran about 4 ps fast and stage 1 about 4 ps slow. Three changes to
layout/hp_osc.tcl balance them, and the track order a2 a0 a3 a1 out from the axis is kept.

- Every node track runs from its first via to its last. The stubs beyond them, up to 14 um long,
  coupled the tracks unequally and added 2 to 3 fF to each node.
- a0 is drawn in to 0.7 um from a2 and a1 out to 1.4 um from a3, and the dummy and the slices move out
  by 0.5 um.
- A VSS shield, 0.3 um wide, runs between a0 and a3 (b0 and b3) over the length that the two tracks
  share and is tied to the dummy in met3 past the ends of the a3 and a1 tracks.

The table below gives the track centres of the a half. The b half is the same about the axis.

==========  ==========================================================================================
Run   Command
====  ==========================================================================================
R1    ``tclsh bench/balance.tcl --corner tt --dir D --seeds 1-7 --cells BEFORE``
R2    ``tclsh bench/balance.tcl --corner tt --dir D --seeds 1-7 --cells AFTER``
R3    ``signoff run`` on a copy of signoff/hp_osc.toml whose layout is the GDS of f370897's script
R4    ``signoff run signoff/hp_osc.toml`` after ``make layout``, on this change's script
R5    band 0 at FINE 511 on the ring bench's rig at ss_cold, from a one-deck copy of the ring bench
====  ==========================================================================================

The table below gives the figures before and after the change. The spacing errors are listed PH0-1
to PH7-0.

======================================  ===========================================  ===========================================  ======  ==========
Figure                                  Before                                       After                                        Run     Netlist
======================================  ===========================================  ===========================================  ======  ==========
Crossings, nominal (ps)                 +3.81 -1.02 +1.48 -4.15 +3.55 -1.26 +1.92    -0.33 +0.15 +0.32 -0.16 +0.39 -0.31 +0.59    R1, R2  extracted
                                        -4.19                                        -0.37
Crossings, worst (ps)                   -4.19                                        +0.59                                        R1, R2  extracted
Lanes, nominal (ps)                     +7.05 -1.93 -5.74 -0.15 +7.75 -2.08 -4.89    -0.15 +3.47 -5.05 +2.63 -0.89 +3.52 -6.24    R1, R2  extracted
                                        +0.14                                        +2.98
Lanes, worst (ps)                       +7.75                                        -6.24                                        R1, R2  extracted
Ring at band 2, FINE 384                800.37 MHz                                   807.68 MHz                                   R1, R2  extracted
Crossing sigma about nominal, 7 seeds   2.31 ps                                      2.25 ps                                      R1, R2  extracted
Crossing sigma about even, 7 seeds      4.11 ps                                      2.28 ps                                      R1, R2  extracted
Crossings, worst a seed                 3.81 to 10.16 ps                             2.00 to 6.43 ps                              R1, R2  extracted
osc_band0, tt                           951.0 MHz                                    961.3 MHz                                    R3, R4  extracted
osc_band0, ss_hot                       896.7 MHz                                    906.7 MHz                                    R3, R4  extracted
osc_band0, ss_cold                      867.3 MHz                                    876.3 MHz                                    R3, R4  extracted
osc_band0, ff_cold                      1003.6 MHz                                   1014.2 MHz                                   R3, R4  extracted
Band 0 at FINE 511, ss_cold             841.1 MHz                                    849.7 MHz                                    R5      extracted
Wiring (hp_osc.wiring_fF)               724.0 fF                                     718.7 fF                                     R3, R4  extracted
Area (hp_osc.area_um2)                  6710.3 um2                                   6760.9 um2                                   R3, R4  extracted
DRC (KLayout deck and Magic)            no violation                                 no violation                                 R3, R4
LVS                                     192 devices and 18 ports match               192 devices and 18 ports match               R3, R4
======================================  ===========================================  ===========================================  ======  ==========

Both sign-off runs end in SIGNOFF PASS. The cell grows by 1.0 um in height. The lane errors after the
change are those of the old hp_phbuf, which decides far up the node's slow edge. With the
redesigned phase buffer of d7c9d31 (``tclsh bench/balance.tcl --corner tt --dir D`` after ``make
extract``, leaves from ip/) the new core gives crossing errors within 0.63 ps and lane errors within 0.97 ps, nominal.

4 Planted fault
===============

tests/faults/layout_feed_wrap.patch keeps its slip (the feed-forward lanes of stages 2 and 3 from
the same half's tracks) and was made again against the new script, whose lines it meets without
offset. Applied to a copy of the new script and drawn, it fails LVS in
``signoff run --only lvs`` with the feed-forward devices of stages 2 and 3 wired differently.
