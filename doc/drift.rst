=======================
holdphase ring drift
=======================

1 Design
========

The ring is current-starved from the top, so its frequency at fixed BAND and FINE follows the header
current, which hp_fdac mirrors from IREF. hp_bias makes IREF as the VGS of a long nfet (MN1, w=6,
l=2) over an xhigh_po resistor. The resistor falls about 0.25 %/K and MN1's VGS falls at nearly the
same rate, and MN1's width sets the balance. IREF is made to fall about 4 % from -40 to 125 C, because
with a fixed reference band 0 ran 2.5 % faster hot than cold. A common-source loop device and
a separate mirror branch for the resistor leave one VGS under the PMOS mirror, which keeps the core
working at 1.71 V. The loop node carries a 1.8 pF MIM capacitor for stability.

The supply enters through the header only. Its VDS grows with VDD, and the ring gains 3 to 5 % from
1.71 to 1.89 V. IREF itself moves by less than 0.5 % over that span.

2 Reference current
===================

The hp_bias cell bench (bench/cell/hp_bias.sp, schematic) gave the figures below at each corner. The
start time runs from the fall of PD to 90 % of the final current, and the ramp time from the start of
a 1 us supply ramp. The pin change is the change of IREF as its pin moves from 0.5 to 1.0 V.

==========  ========  ==========  ==========  ===========  ========
Corner      IREF      Start time  Ramp time   Pin change   Power
==========  ========  ==========  ==========  ===========  ========
tt          23.6 uA   56 ns       853 ns      0.04 %       191 uW
ss_hot      19.9 uA   85 ns       899 ns      0.06 %       152 uW
ss_cold     21.0 uA   88 ns       952 ns      0.06 %       159 uW
ff_cold     28.5 uA   54 ns       811 ns      0.02 %       244 uW
ff_hot      27.4 uA   56 ns       825 ns      0.07 %       207 uW
ff_hot_hv   27.5 uA   42 ns       758 ns      0.03 %       234 uW
==========  ========  ==========  ==========  ===========  ========

The spread over process comes mostly from the xhigh_po sheet resistance (2000 Ohm/sq, +/-15 % at the
res corners). It leaves ss slower than tt, which the band plan must cover, but it does not enter the
drift at fixed codes. With PD high the current is under 0.1 nA at every corner. The start overshoots
by up to 47 % (ff_cold).

The ring bench at ss_cold (bench/ring.tcl, schematic) gave band 0 at FINE 511 at 1274 MHz, 1019 MHz
with a quarter more node capacitance (51.6 fF a node), band 31 at FINE 0 at 135.2 MHz and a worst band
overlap of 0.56. Its start from rest as the bias leaves power-down ran 2.7 % under the kicked start
in the last 20 cycles of its 150 ns run, against the 1 % allowed, because IREF is still settling
there.

3 Drift at fixed codes
======================

bench/drift.tcl runs the ring rig (hp_osc with hp_fdac, hp_bias, eight hp_phbuf and their loads) at
each process corner over -40, 27 and 125 C and 1.71, 1.8 and 1.89 V, at three fixed codes: band 0 at
FINE 511 and 256, and band 6 at FINE 256, which runs at 700 MHz at tt (520 to 960 MHz over process). Each frequency is measured over 20
cycles after 20 settling cycles. The deviation of a set is its largest distance from the centre of its
spread, (max - min) / (max + min), and must stay within 5 % at every process corner. The figures below
are from the schematic, from the decks that bench/drift.tcl wrote for the netlists of this revision,
after the ring and bank changes, and the decks were finished by a second pass over the same files.
These runs predate the start-up device MS5 in hp_bias, which is off once the reference runs, and were
not repeated with it. One point (tt, 27 C, 1.71 V) stalled in ngspice twice on band 6. It was run
again alone on 0bf5f04, after the lane load's floating tail node was removed (the cause of slow
convergence at ff_cold, see the design failure notes on CI), and finished in 3 CPU-minutes. Its band 0
figures equal the earlier run's to 0.1 MHz.

The frequencies at each point follow, in MHz.

=======  =======  =======  ===============  ===============  ===============
Process  Temp     VDD      Band 0 FINE 511  Band 0 FINE 256  Band 6 FINE 256
=======  =======  =======  ===============  ===============  ===============
tt       -40 C    1.71 V   1520.2           1383.6           686.1
tt       -40 C    1.80 V   1556.1           1410.6           700.0
tt       -40 C    1.89 V   1581.6           1432.2           711.3
tt       27 C     1.71 V   1518.7           1389.7           705.7
tt       27 C     1.80 V   1548.1           1411.4           716.6
tt       27 C     1.89 V   1569.4           1429.4           725.8
tt       125 C    1.71 V   1491.8           1372.7           721.0
tt       125 C    1.80 V   1515.6           1390.3           729.4
tt       125 C    1.89 V   1533.4           1405.3           736.6
ss       -40 C    1.71 V   1273.8           1157.6           522.9
ss       -40 C    1.80 V   1308.2           1182.1           534.2
ss       -40 C    1.89 V   1330.9           1200.9           543.1
ss       27 C     1.71 V   1277.9           1166.9           540.7
ss       27 C     1.80 V   1305.2           1186.1           549.5
ss       27 C     1.89 V   1323.8           1201.5           556.6
ss       125 C    1.71 V   1260.6           1157.1           557.1
ss       125 C    1.80 V   1281.7           1172.3           563.4
ss       125 C    1.89 V   1296.9           1184.8           568.8
ff       -40 C    1.71 V   1827.1           1673.2           909.0
ff       -40 C    1.80 V   1868.4           1704.2           926.5
ff       -40 C    1.89 V   1897.9           1729.6           940.9
ff       27 C     1.71 V   1816.2           1672.3           928.6
ff       27 C     1.80 V   1851.3           1697.9           942.8
ff       27 C     1.89 V   1876.6           1719.3           954.7
ff       125 C    1.71 V   1775.1           1643.2           939.9
ff       125 C    1.80 V   1805.1           1664.6           951.1
ff       125 C    1.89 V   1826.7           1682.6           960.6
=======  =======  =======  ===============  ===============  ===============

The worst deviation from the centre at each process corner is given below, with the limit of 5 %.

=======  ===============  ===============  ===============  ==========
Process  Band 0 FINE 511  Band 0 FINE 256  Band 6 FINE 256  Worst
=======  ===============  ===============  ===============  ==========
tt       2.92 %           2.12 %           3.54 %           3.54 %
ss       2.71 %           1.88 %           4.20 %           4.20 %
ff       3.35 %           2.56 %           2.76 %           3.35 %
=======  ===============  ===============  ===============  ==========

At band 0 the supply moves the ring most (3 to 5 % from 1.71 to 1.89 V), and the temperature moves
it by 1 to 3 %. At band 6 the bank adds a rise of 5 to 7 % from -40 to 125 C at ss and tt that the
reference does not cancel, which makes it the worst code at ss. A reference that falls faster would
trade band 6 against band 0.

4 Fine DAC
==========

hp_fdac mirrors IREF into a 40-unit diode and sums a floor of 80 units with the FINE bits (31 and
15/16 units at full code) into a PMOS diode, which the header copies 19 times. The floor sets the fine
range against the step. The ring's frequency rises only as the 0.53 to 0.66 power of its current over
the FINE span, so a floor of 80 units is the highest that keeps the range above 20 % at every corner
measured. The FINE step at FINE 0 is 0.063 % of the header current at tt (bench/cell/hp_fdac.sp),
and the DAC stays monotonic with a worst DNL of 1.38 LSB. The step in frequency was not measured on
the ring here. The header and its diode are 95 and 5 units
of w=4, l=0.5, so that the header stays saturated at full FINE at ss_cold.

The ring rig with the real bias gave the following at band 0 and 31 (schematic, one run of the four
codes at each corner, after the ring and bank changes of this revision).

==========  =====================  ===========  =====================  ===========  ==========
Corner      Band 0, FINE 0 / 511   Fine range   Band 31, FINE 0 / 511  Fine range   Header VDS
==========  =====================  ===========  =====================  ===========  ==========
ss_cold     1022 / 1274 MHz        24.6 %       135.2 / 169.6 MHz      25.4 %       0.216 V
ss_hot      1037 / 1261 MHz        21.6 %       147.3 / 180.2 MHz      22.3 %       0.283 V
ff_hot_hv   1519 / 1827 MHz        20.3 %       293.2 / 355.1 MHz      21.1 %       0.451 V
==========  =====================  ===========  =====================  ===========  ==========

The header VDS is taken at band 0 and full FINE, where it is smallest, and must be at least 0.2 V at
ss_hot and ss_cold. Band 31 at FINE 0 stays under 400 MHz at ff_hot_hv with 27 % to spare. The range
at ff_hot_hv is the tightest, so the floor cannot rise further without a change to the DAC's
weighting.
