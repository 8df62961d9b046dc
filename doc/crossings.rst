=========================
holdphase crossings record
=========================

1 Runs
======

Every cell's own short bench (bench/cell/, `make cells CORNER=...`) was run at the two fast and hot
crossings below, on the schematic at fe253d7, with the counter bench's cleared-power bound of the
commit after it (20 uW, see the counter design failure notes). The CI corners are tt, ss_hot, ss_cold
and ff_cold. Each bench checks its own figures and ends with a failure when one is out of range, and
every bench passed at both crossings.

==========  =======  =======  =======  ========  ========
Crossing    Process  VDD      Temp     Res       Cap
==========  =======  =======  =======  ========  ========
ff_hot      ff       1.71 V   125 C    low       low
ff_hot_hv   ff       1.89 V   125 C    low       low
==========  =======  =======  =======  ========  ========

2 Results
=========

The main figure of each cell at the two crossings is given below.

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
and drew 54.0 uW in clear against 57.0 uW with the gate closed; ff_hot was not run again.

The hp_osc rows run the oscillator on a 23.5 uA test current standing in for hp_bias (the bias bench
gives 27.4 uA at ff_hot), so they show the oscillator's own margins, not the product's range.

3 Not run
=========

The passive crossings (slow devices with low resistance and capacitance, fast devices with high) need
corners that the benches do not define yet, and the ring bench with the real bias has not been run at
any of the crossings. Both stay listed (run_crossings).
