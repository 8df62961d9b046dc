==========================
holdphase crossings record
==========================

1 Runs
======

Every cell's own short bench (bench/cell/, `make cells CORNER=...`) and the ring bench with the real
bias were run at the crossings that the specification's ranges allow beyond the CI corners (tt,
ss_hot, ss_cold and ff_cold). Each cell bench checks its own figures and ends with a failure when one
is out of range. Every cell bench passed at all four crossings below.

The crossings are defined in the corner table of bench/lib/spice.tcl and are listed in the following
table.

===============  =======  =======  =======  ========  ========
Crossing         Process  VDD      Temp     Res       Cap
===============  =======  =======  =======  ========  ========
ff_hot           ff       1.71 V   125 C    low       low
ff_hot_hv        ff       1.89 V   125 C    low       low
ss_cold_lowrc    ss       1.71 V   -40 C    low       low
ff_cold_highrc   ff       1.89 V   -40 C    high      high
===============  =======  =======  =======  ========  ========

The two passive crossings set the kit's resistor and capacitor corners against the transistors
(rescap/res_low__cap_low and res_high__cap_high in the header that hp::spice::setup writes). The
slow and cold crossing at low supply is the CI corner ss_cold.

The cell benches at ff_hot and ff_hot_hv were run on the schematic at fe253d7, with the counter
bench's cleared-power bound of the commit after it (20 uW, see the counter design failure notes).
Every run at the passive crossings, and every ring bench run in section 3, was made on the schematic
at 7e4580c with the two passive crossings added to the corner table. The files under ip/ were those
of 7e4580c throughout. The runs were made outside signoff, with at most two ngspice processes at a
time and one thread each.

2 Cell results
==============

2.1 Fast and hot crossings
--------------------------

The main figure of each cell at the two fast and hot crossings is given below.

============  ======================================  ================  ================
Cell          Figure                                  ff_hot            ff_hot_hv
============  ======================================  ================  ================
hp_bias       IREF, start from power-down             27.4 uA, 56 ns    27.5 uA, 42 ns
hp_bias       bias power                              207 uW            234 uW
hp_fdac       worst DNL, monotonic                    1.48 LSB, yes     1.55 LSB, yes
hp_fdac       FINE step at FINE 0                     0.062 %           0.061 %
hp_osc        band 0 full and band 31 zero FINE       1635, 261 MHz     1673, 266 MHz
hp_osc        fine range at band 0, header VDS        20.7 %, 0.36 V    21.0 %, 0.52 V
hp_bbpd       zero from the pulse centre, OUT rise    7.7 ps, 98 ps     7.3 ps, 89 ps
hp_refpath    INJ width, INJ rise                     124 ps, 73 ps     110 ps, 67 ps
hp_phbuf      OUT and AUX rise minus fall delay       -14.0, 8.3 ps     5.8, 26.7 ps
hp_injsw      a0 - b0 kick at a0 = b0, SEG 0 / 1      -3.6 / -3.7 mV    -4.0 / -4.1 mV
hp_counter    counts at 800, 1500, 180 MHz            256, 480, 58      256, 480, 58
hp_counter    power in clear, gate closed, 800 MHz    see below         54.0, 57.0 uW
============  ======================================  ================  ================

The counter rows at ff_hot, and its counts at ff_hot_hv, come from the version of fe253d7, whose
clock stopped at its input in clear (6.9 and 10.3 uW in clear, leakage alone). That version let one
pulse through after a clear (see the counter design failure notes), and the counter now keeps its
front end running between windows. Its bench on f990806 at ff_hot_hv counted 256, 480 and 58 again
and drew 54.0 uW in clear against 57.0 uW with the gate closed. ff_hot was not run again.

2.2 Passive crossings
---------------------

The same figures at the two passive crossings are given below (runs on 7e4580c).

============  ======================================  ================  ================
Cell          Figure                                  ss_cold_lowrc     ff_cold_highrc
============  ======================================  ================  ================
hp_bias       IREF, start from power-down             29.6 uA, 79 ns    20.0 uA, 56 ns
hp_bias       bias power                              221 uW            175 uW
hp_fdac       worst DNL, monotonic                    1.00 LSB, yes     1.12 LSB, yes
hp_fdac       FINE step at FINE 0                     0.066 %           0.064 %
hp_osc        band 0 full and band 31 zero FINE       1350, 207 MHz     1682, 172 MHz
hp_osc        fine range at band 0, header VDS        22.1 %, 0.19 V    24.3 %, 0.47 V
hp_bbpd       zero from the pulse centre, OUT rise    15.2 ps, 121 ps   11.5 ps, 84 ps
hp_refpath    INJ width, INJ rise                     137 ps, 84 ps     84 ps, 59 ps
hp_phbuf      OUT and AUX rise minus fall delay       8.5, 22.7 ps      14.5, 32.3 ps
hp_injsw      a0 - b0 kick at a0 = b0, SEG 0 / 1      -4.1 / -4.2 mV    -3.8 / -4.1 mV
hp_counter    counts at 800, 1500, 180 MHz            256, 480, 58      256, 480, 58
hp_counter    power in clear, gate closed, 800 MHz    32.4, 32.4 uW     41.3, 41.0 uW
============  ======================================  ================  ================

The hp_osc rows run the oscillator on a 23.5 uA test current standing in for hp_bias, so they show
the oscillator's own margins, not the product's range. The product's range with the real bias is in
section 3.

The bias current moves with the resistor corner, not with the process. IREF is 29.6 uA at
ss_cold_lowrc and 20.0 uA at ff_cold_highrc, against 19.9 to 28.5 uA over the CI corners. The
hp_osc and hp_fdac benches cover 20 to 28.5 uA of bias, so the 29.6 uA at ss_cold_lowrc lies just
beyond them. At 28.5 uA the header has 0.15 V left at ss_cold_lowrc (band 0,
full FINE, hp_osc bench), against 0.19 V at the bench's own 23.5 uA.

The stopped-ring deck of hp_injsw (hp_injsw.sp, not in the table) rests at band 12 with a0 and b0
both near 0 V at ff_cold_highrc (55 and 32 mV), so its band 12 kicks are small and of the other sign
(-76 mV on a0 and +109 mV on b0 at SEG 0). The same deck at the CI corner ff_cold rests the same way
(80 and 38 mV), so the passive corner does not cause it. The deck passed at both.

3 Ring bench at the crossings
=============================

The ring bench (``tclsh bench/ring.tcl --corner C --dir DIR``) runs hp_osc with hp_bias, hp_fdac,
eight hp_phbuf and their lane loads, so its range follows the real bias current at each crossing.
It was run with SIGNOFF_DIR set to the run folder, so that ngspice ran one deck at a time with one
thread, as signoff runs it. Every run was on the schematic at 7e4580c (transistor cells with
junction areas and ``cw_`` wire loads).

The figures of the four runs are given in the following table. Every figure met its row limit and
every kicked start reached the wanted mode.

=====================================  ==========  ==========  =============  ==============  ==============
Figure                                 ff_hot      ff_hot_hv   ss_cold_lowrc  ff_cold_highrc  Row limit
=====================================  ==========  ==========  =============  ==============  ==============
Band 0 at FINE 511 (f_high_mhz)        1775 MHz    1827 MHz    1462 MHz       1525 MHz        at least 800
Band 31 at FINE 0 (f_low_mhz)          286.6 MHz   293.2 MHz   241.4 MHz      153.4 MHz       at most 400
Worst overlap, 400 to 800 MHz          1.24        1.30        0.65           0.70            at least 0.25
Band 0 with a quarter more node C      1420 MHz    1461 MHz    1170 MHz       1220 MHz
Node capacitance at band 0             53.2 fF     53.3 fF     51.6 fF        49.3 fF
Kicked start, band 0 at FINE 256       1642.8 MHz  1682.2 MHz  1397.2 MHz     1376.7 MHz
Kicked start in the wanted mode        1           1           1              1
CPU time (user plus system)            13.4 min    12.3 min    14.4 min       11.9 min
=====================================  ==========  ==========  =============  ==============  ==============

The passive corner alone moves band 0 at full FINE by 15 to 20 %. It runs at 1525 MHz at
ff_cold_highrc against 1898 MHz at ff_cold, and at 1462 MHz at ss_cold_lowrc against 1274 MHz at
ss_cold (CI run on f990806, whose ip/ files equal those of 7e4580c). The ring current follows IREF,
and IREF follows the bias resistor (section 2.2). At ff_cold_highrc the hp_osc bench gives 1518 MHz
on a 20 uA test current and 1891 MHz on 28.5 uA, close to the ring bench at the IREF of
ff_cold_highrc (20.0 uA) and of ff_cold (28.5 uA). The node capacitance at band 0 changes little
(49.3 fF against 49.6 fF at ff_cold). The lowest band 0 figure with a quarter more node capacitance
is 1170 MHz, at ss_cold_lowrc.

4 Not run
=========

The following checks were not made at the crossings.

* The five start cases of ``make start`` beyond the kicked one (latch, equal, ramp_kick, ramp and
  cycle) were not run at any of the four crossings.
* The hp_osc and hp_fdac benches were not run at the 29.6 uA that hp_bias gives at ss_cold_lowrc.
  Their highest test current is 28.5 uA. The ring bench at ss_cold_lowrc runs on the real bias.
* The cell benches at ff_hot and ff_hot_hv were not run again on 7e4580c, and the counter bench at
  ff_hot was not run after the counter's front-end change.
* No loop, injection, spur, lock-range or model bench was run at a crossing.
* Every figure here is from the schematic. The drawn hp_osc was not run at a crossing.
