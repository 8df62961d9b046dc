===================
holdphase datasheet
===================

1 Description
=============

holdphase is an injection-locked clock multiplier for SKY130 at 1.8 V. It multiplies a 50 MHz reference
by N = 8 to 16 and delivers eight phases 45 degrees apart, 400 to 800 MHz, to quarter-rate lane samplers.
The oscillator is a four-stage pseudo-differential multipath ring. Each stage is driven by the stage
before it and, through a feed-forward inverter, by the stage two before it, as in multipath ring
oscillator TDCs ("An 11-bit, 50 MS/s multipath gated ring oscillator TDC", section "Multipath Gated
Ring Oscillator Core"). A 5-bit binary MIM bank on every node sets the band, a 9-bit current DAC on the
ring's PMOS header tunes within it, and every reference edge fires an injection pulse that shorts a0 to
b0 for about 120 ps. A control block calibrates the band and fine code with a counter, starts
injection on the wanted crossing and tracks the fine code with a bang-bang detector.

Transistor figures come from netlists run on ngspice 45 with the kit's models. hp_osc (ring, banks
and injection switch) is drawn, and figures marked "extracted" come from its layout, extracted for
capacitance; the other cells are schematics with junction areas and estimated wire loads. Figures
marked "schematic" predate the drawn core or come from the schematic on purpose. Figures marked
"model" come from the behavioural loop of section 9, fitted at the corner.

2 Pins
======

The analog top hp_analog has the pins below. The control logic hp_ctrl drives every input except REF
and reads EARLY, POL and CNT.

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
VDD, VSS    supply     1.8 V +/- 5 %
REF         in         50 MHz reference from the pad (0.3 to 1 ns edges, 50 Ohm)
PD          in         bias power-down, high is off
START       in         holds a0 low while the bias settles
INJ_EN      in         enables the injection pulse
SEG         in         adds the second switch segment
BAND[4:0]   in         band code, 0 fastest, 31 slowest
FINE[8:0]   in         fine code, 511 fastest
CNT_EN      in         counter gate, synchronised to the ring inside
CNT_CLR     in         clears the counter and holds its stages, high is clear
CKR         out        received reference, clocks the logic
EARLY       out        1 when phase 0 leads the injection null
POL         out        1 when injection holds the wanted crossing
PH[7:0]     out        the eight phases, PH0..PH7 = a0 b1 a2 b3 b0 a1 b2 a3
CNT[9:0]    out        ring cycles counted in the gate window
==========  =========  ==========================================================

The register port of hp_ctrl and its sequence are described in "holdphase control registers".

3 Operation
===========

The ring is current-starved from the top. hp_bias makes its reference as the gate voltage of a long
NMOS across an xhigh_po and a high_po resistor in series. The high_po share makes the current fall
8.6 % from -40 to 125 C at tt, which offsets most of the loaded bands' own rise. hp_fdac sinks a
floor of twice IREF and a fine current from a PMOS diode that the header copies 19 times, so the
ring's frequency follows the header current and the band bank sets the node capacitance. The fine
current is 31 unary units of 16 LSB, which the logic turns on as a thermometer code of FINE[8:4]
(rtl/hp_fdec.sv), and four binary bits of 8, 4, 2 and 1 LSB built from the unit's device, so the DAC
is monotonic whatever the mismatch ("holdphase FINE DAC step record"). Each bank switch has a minimum PMOS across its
MIM unit, gated by the same band bit, so that an off unit's bottom plate follows its node and keeps no
charge from earlier cycles.

The injection switch has two segments, each symmetric on a0 and b0. Segment 1 is one 6 um device from
a0 to b0. Segment 2 is a 12 um device on each of a0 and b0, gated by INJ, with a 24 um device gated by
SEG between them. SEG is high while injection is being started and, while tracking, at BAND >= 12,
so that the switch strength follows the node load over 400 to 800 MHz.

Both detectors integrate ring nodes over SMP, a pulse that hp_pulsegen makes on every reference edge
whether or not INJ_EN is high. SMP is the INJ path from the NAND on at 0.7 of its width with the
enable tied high, and it shares the delay chain, so its edges lie within 2 ps of INJ's at tt, ss_hot,
ss_cold and ff_cold with either SEG state. Switches gated by SMP charge two 50 fF holds from a0 and b0
(EARLY) or from b2 and a2 (POL), and a StrongARM compares the holds on a strobe that hp_pdclk makes
after SMP falls. The held difference has the sign of the charge that the injection switch moves, so
EARLY flips where the injection makes no correction, with no delay to match over corners, bands or
N. Both detectors' holds are equalised by RST every reference period, so POL reads the free-running
ring before a capture and starts from equal holds at every restart. Dummy samplers with
running-average holds sit on stages 1 and 3.

Each StrongARM has an offset trim of six bits on the well of one input device. At every start from
enable, after the bias wait, the sequencer raises CAL for 42 reference periods. The holds are then
shorted between strobes, the short opening as CKPD rises, and hp_cal searches both trims side by
side by successive approximation, keeping a bit while OUT reads high in three or more of five
decisions after two dropped reads. The codes are kept over restarts, losses and rate changes, and
read in TRIM (register 8).

Injection starts on a reference edge judged to fall in the middle of the wanted half-cycle, after a
whole run of POL reads in the other half. While it waits, FINE is offset by 128 / N codes (8 at
N = 16, 16 at N = 8), reversed every 128 periods, so that the ring slides past the reference. A
capture that has not started 512 periods after it began ends in FAIL with STALL set in STATUS. EARLY steps
an accumulator whose integer part is FINE, first by a quarter LSB until its first sign change, then by
2^-K LSB with the tracking K (6 in the benches).

4 Cells
=======

Each cell has a short bench of its own in bench/cell/, run with `tclsh bench/cell.tcl DECK CORNER DIR`.
The figures below are from those benches on the schematic at tt, from the runs made for this
revision. A stand-in for a neighbouring block is named in each deck.

============  ==========================================  =============================
Cell          Figure                                      Value
============  ==========================================  =============================
hp_bias       IREF, start from power-down, bias power      23.65 uA, 56 ns, 191 uW
hp_bias       IREF at ss_hot / ss_cold / ff_cold           19.6 / 21.6 / 28.6 uA
hp_bias       start at ss_hot / ss_cold / ff_cold          85 / 88 / 54 ns
hp_fdac       steps over 20 mismatch seeds, tt / ss_hot    0.76 to 1.30 / 0.94 to 1.51 LSB
hp_fdac       FINE step at FINE 0                          0.063 % of the header current
hp_osc        band 0, FINE 0 / 511 (20 uA stand-in)        1125 / 1395 MHz
hp_osc        band 31, FINE 0 / 511 (20 uA stand-in)       178.6 / 223.2 MHz
hp_osc        drift after START, 103 ns against 1 us       -0.0004 %
hp_bbpd       zero, 0.55 mV/ps ramp, at the code found     9.6 ps (code 30)
hp_bbpd       3 sigma after calibration, tt / ss_hot       6.0 / 20.3 ps
hp_bbpd       trim step, tt / ss_hot / ss_cold / ff_cold   5.92 / 15.04 / 9.20 / 2.81 ps
hp_bbpd       resolve time, OUT rise (code 30)             0.88 ns, 100 ps
hp_injsw      a0 - b0 kick at a0 = b0, SEG 0 / 1            -4.2 / -4.3 mV
hp_pulsegen   INJ width, INJ rise                          122.3 ps, 47 ps
hp_pulsegen   SMP less INJ, rise and fall                  -0.23 ps, -0.67 ps
hp_pulsegen   power of the SMP path                        9.3 uW
hp_pdclk      CKPD after SMP falls, RST before SMP rises   166 ps, 136 ps
hp_phbuf      delay sigma, 800 MHz, 20 seeds, rise/fall    2.40 / 2.25 ps
hp_phbuf      lane rise / fall, duty at 800 MHz            34.7 / 37.4 ps, 0.533
hp_phbuf      power at 800 / 400 MHz, node load            175 / 93 uW, 3.8 fF
============  ==========================================  =============================

The first hp_bias row comes from the bias bench of the drift record ("holdphase ring drift", section
2), the second from DC sweeps of hp_bias into the DAC's diode there, and the third from the cell
bench at those corners on 6f31f7b ("holdphase ring start record", section 5).
INJ rise is measured on the real hp_injsw ("holdphase capture record", section 2). The hp_bbpd rows
come from its cell bench with the holds at 0.6 V and the ring's held slope of 0.14 mV/ps at tt, run
every period with the decision read in the third ("holdphase detector mismatch run record", section
12, where the 3 sigma figures come from 20 seeds calibrated through the logic's search). The hp_fdac
row is the step record ("holdphase FINE DAC step record"), on the header and diode drawn with
fingers. The hp_phbuf rows come from its bench driven by the ring's own waveform at the corner's
presets (``make phbuf``, "holdphase phase buffer record", extracted core, schematic buffer), which also
gives them at the other corners. The buffer couples its node through a 12.5 fF MIM capacitor into a
self-biased first inverter, so it decides at the node's mean. Its delay sigma misses the 1.0 ps
budgeted a buffer (budget_phbuf_sigma in signoff/pending) and each buffer draws 48 uA with the ring
stopped.
The hp_injsw row (bench/cell/hp_injsw_held.sp, on 2c5b243) holds every ring node at mid supply through
2 k with 50 fF, so only the switch's own charge moves a0 and b0. Both move together by about 110 mV
during the pulse and apart by at most 4.3 mV at tt, ss_hot and ff_cold, about 0.5 ps at an 800 MHz
crossing, and 300 ps after the pulse 0.4 to 0.6 mV of a0 - b0 is left. The first segment's drain
on a0 has half the junction area of its source on b0 (0.87 against 1.74 um2, two fingers), a skew
that the drawn switch can remove.
The hp_osc rows were run with a 20 uA stand-in reference, before the reference was raised to 23.5 uA.

5 Tuning range
==============

The ring bench (bench/ring.tcl) runs hp_osc with hp_fdac, hp_bias, eight hp_phbuf and their lane loads.
It measures band 0 at FINE 511 and band 31 at FINE 0 first, then only the bands that reach 400 to 800
MHz and one beyond each end, at FINE 0 and 511. A band switch on a running ring settles within two
cycles, so each FINE code steps through a tier of bands in one run: 20 cycles of start-up, then 2
settling and 4 measured cycles a band, at 50 time steps a cycle of the tier's fastest band. At tt this
agrees with one run a band within 0.04 %, and with 8 measured cycles a band within 0.02 % in every
band (ring bench on a copy of d90e10b, schematic). The bench then took 9.5 CPU-minutes at tt
against 12.9, each run while other jobs shared the machine. The ring is then started by START with the bias running, as
the product starts it, and must end in the wanted phase order. Five more start cases (from the dead
latch pattern, from a_k = b_k, from rest as the bias starts, the same with START held until 150 ns,
and after a power-down) cost 10 to 16 CPU-minutes a corner, so they run by ``make start``. All six
reached the wanted mode at every corner, before the bias change of this revision and again after
it ("holdphase ring start record", sections 3 and 5). On the re-sized ring of the drawn core
(below) all six reached the wanted mode at ss_cold and ff_cold (``make start``, tree of 83b9733,
extracted). The table below gives the figures of the CI run on bde37d6, on the extracted core of the
balanced layout with the redesigned phase buffers.

=====================================  ==========  ==========  ==========  ==========  ==============
Figure                                 tt          ss_hot      ss_cold     ff_cold     Row limit
=====================================  ==========  ==========  ==========  ==========  ==============
Band 0 at FINE 511 (f_high_mhz)        1027 MHz    853.8 MHz   850.0 MHz   1239 MHz    at least 800
Band 31 at FINE 0 (f_low_mhz)          197.8 MHz   148.6 MHz   138.7 MHz   268.6 MHz   at most 400
Worst overlap, 400 to 800 MHz          1.29        1.03        1.17        1.52        at least 0.25
Node capacitance at band 0             92.1 fF     95.7 fF     91.8 fF     89.0 fF
CPU time of the bench                  272.5 s     190.7 s     213.4 s     385.2 s
Kicked start in the wanted mode        1           1           1           1
=====================================  ==========  ==========  ==========  ==========  ==============

Band 0 at full FINE clears 800 MHz by 6 % at both slow corners, against 9 % or more for the core fed
1.0 mA (osc_band0), because hp_fdac's header runs short of headroom near full scale there. The last
schematic figures (CI run on d7bcfaa) were 1548, 1250, 1293 and 1903 MHz for band 0 at FINE 511.
The tuning curves are plotted below (`tclsh bench/plots.tcl bands RUNDIR PNG TITLE` on the ring bench
folders of the CI run on bde37d6).

.. image:: plots/tuning_tt.png
.. image:: plots/tuning_ss_hot.png
.. image:: plots/tuning_ss_cold.png
.. image:: plots/tuning_ff_cold.png

The detector samplers of the analog top are not in this rig, because their off switches stalled
ngspice at ff_cold. They slow the ring by about 1.5 % (section 8). The check of band 0 with a quarter
more node capacitance was a pre-layout margin and is no longer run: the drawn core is extracted in
every bench (design review, R2).

Drawn core
----------

hp_osc is drawn by layout/hp_osc.tcl (``make layout``), one Magic script that places the kit's device
generators. Four stage columns 11.1 um apart carry the a nodes above a channel of ten met3 tracks and
the b nodes below it, the b half mirrored and shifted 0.76 um so that the lanes of the two halves
interleave. The tracks run a2 a0 a3 a1 out from the axis, with a VSS dummy at each edge, so every node
track has equal length and neighbours at most 90 degrees apart in phase. Each half column holds, from
the channel outwards, the ring slice, the bank's switch strip and its 31 MIM units. The injection
switch of each stage sits beside its slice at the axis, mirror-symmetric, the dummies' gates on VSS.
The ring slice draws every pull-down as an lvt device,
and the lvt implant clears every regular device nearby by more than its rule. Each node track ends at its last via, a0 and a1 sit 0.7 and 1.4 um from their
neighbours, and a VSS shield runs between a0 and a3 (b0 and b3), so that the nominal differential
crossings lie within 0.59 ps of even spacing at tt ("holdphase drawn core balance run record"). The
cell is 6760.9 um2 (hp_osc.area_um2), passes the kit's KLayout deck and Magic's full rules with no
error and matches its schematic in LVS (192 devices, 18 ports), all from ``signoff run
signoff/hp_osc.toml`` in the CI run on bde37d6. Its extracted wiring is 718.7 fF. Every bench
simulates the extracted netlist with each device's fingers joined into one instance
(layout/fingers.tcl, 288 MOSFET fingers as 152 devices), which moves band 0 by 0.001 % at tt and
0.005 % at ss_cold against the unjoined netlist and makes each run cheaper. The picture below is
drawn from the CI run's GDS (``$PYTHON_EXE bench/plots_layout.py GDS PNG``).

.. image:: plots/hp_osc_layout.png

The table below gives band 0 of the core alone, with injection off and 1.0 mA fed into VR (osc
bench, the row osc_band0), extracted and on the schematic, in the CI run on bde37d6 (extracted) and
from ``signoff sim signoff/hp_osc.toml osc --schematic --corner C`` on the same tree. The schematic of the drawn
core carries no wire loads, since LVS takes it as it is.

=====================================  ==========  ==========  ==========  ==========  ==============
Figure                                 tt          ss_hot      ss_cold     ff_cold     Row limit
=====================================  ==========  ==========  ==========  ==========  ==============
osc_band0, extracted                   961.3 MHz   906.7 MHz   876.3 MHz   1014.2 MHz  at least 800
osc_band0, schematic                   1911.4 MHz  1744.6 MHz  1756.3 MHz  2082.3 MHz
Extracted to schematic, band 0         0.503       0.520       0.499       0.487
=====================================  ==========  ==========  ==========  ==========  ==============

The plan kept at least 0.8 of band 0 after extraction, and the drawn core keeps about 0.5. With no
wiring the extracted devices run at the schematic's speed, so the loss is wiring and the banks'
plates. At band 0 the bridge PMOS and the MIM make each bottom plate follow its node, so the plate's
9 to 11 fF to the substrate is charged on every edge, and the tracks couple the nodes to each other
(drawn core design failures, notes 1 and 5). Drawn with the first ring, band 0 ran at 825.0, 758.3,
765.1 and 889.0 MHz and missed 800 MHz at both slow corners. Since the node load is wiring, band 0
at a fixed current is set by how low VR sits, so the ring was re-sized: lvt pull-downs, a main
pull-down 1.5 times wider and a latch at the least lvt width lower VR by about 0.1 V at 1.0 mA and
raise band 0 by 15 to 18 % at every corner with the same floorplan and area. Widening every device
instead only traded the lower VR for more gate load. The phase spread of the free-running core
under mismatch did not grow (note 5 of the drawn core design failures).

Supply pushing
--------------

``make pushing CORNER=tt`` (bench/pushing.tcl on 7f02e75, extracted core, 247.6 CPU-s) runs the ring
rig, with its bias, DAC, header and buffers on the same supply, at 1.71, 1.80 and 1.89 V. At FINE 256
band 0 runs at 918.15, 927.65 and 935.27 MHz and band 31 at 222.70, 225.01 and 226.89 MHz, a pushing
of 10.26 and 10.34 % per V (the end points against the middle). The jitter budget, not built yet, is
to turn this into the supply noise term.

6 Drift
=======

hp_bias makes a reference current that falls 8.6 % from -40 to 125 C at tt, which holds the loaded
bands nearly still over temperature. `make drift` finds the 400 and 800 MHz presets at each
temperature end and judges the ring's move at those codes to the other end, at tt, ss and ff and
1.71, 1.8 and 1.89 V. On the drawn core, extracted, the largest move is 5.26 % (ss, 1.71 V, 400 MHz,
calibrated cold) and the largest shift 111.2 FINE codes (ff, 1.71 V, 400 MHz, calibrated hot), and
every code that holds the target at the other end lies at least 71.9 codes inside the rails
(``make extract``, then ``tclsh bench/drift.tcl --dir DIR --process P --vdd V`` at each of the nine
points on 339680d, "holdphase ring drift", section 3). The loss-of-lock window resets to 240 codes
either side of the capture code, 2.2 times the largest shift, and the model bench judges drift_held
at every corner (section 10).

7 Control logic
===============

hp_ctrl holds the sequencer, the counting window, the band and fine searches, capture, tracking, lock
detection and the registers. Its bench (bench/logic/run.sh) closes the loops around a behavioural
model of the analog in Icarus Verilog, whose POL reads the ring on every edge whether or not
injection is on. It passed 6753 checks with no failure on f9cbb06: bring-up at every N from 8 to 16
(lock 427 to 462 reference periods after the enable write), both ratio changes, the three calibration failures,
loss of lock, POL wrong for 135 cycles, POL stuck high and stuck low (FAIL with STALL 514 periods
after the capture began), EARLY changing 0 to 2 ns after the edge, a target 0.1 step above the next
band followed by a +/-3 % ramp, a 7 % drift at fixed codes held with FINE 183 codes from the capture
code, the residual swept against the start phase, 720 captures over FINE ranges of 0.3 to 2 times
with no second capture, relock and bad register writes. BAND and FINE go straight from the codes in
use to the capture's own in each of its 809 capture entries, including preset entries from manual
codes, after a loss, after a ratio change and after a stall, where the RTL before f9cbb06 gave 119
failures. The earlier RTL gave 197 failures on the rest of the bench. A reset test finds no unknown output. A planted fault in the nearer-band window gives 9
failures. Yosys synthesises hp_ctrl with no latch.

A counting window opens 4 reference periods after its code is set, with the counter cleared for the
first 2, and a 16-period window is read one period after it closes (four for the 64-period window,
whose count can wrap). The divider of the secant steps takes four quotient bits a period. Once
injection is on, the counter runs 16-period windows back to back. The lock flag needs 64 periods of
tracking with POL right, both EARLY signs, FINE within two codes and a last count of 16 N +- 1, so
a ring held on a neighbouring harmonic never reads as locked. A count outside 16 N +- 1 while locked
is a loss of lock, and so are two wrong POL reads in a row, where one is not. An accepted RATIO write
clears PRESET, so the new rate starts from the searches and not from the old rate's codes.

At every start from enable, after the bias wait (and before a preset capture), the sequencer runs
the detectors' calibration (state 11) for 42 reference periods. hp_cal searches both trims side by
side from bit 5 down: each trial bit is set on a reference edge, the next two decisions are dropped
while the trim and the holds settle, and the bit stays while OUT reads high in three or more of the
next five. The codes are kept over restarts, losses and rate changes, and TRIM (register 8) reads
them with a rail flag each.

8 Injection null and detector zero
==================================

The loop bench and `make zero` run the injected ring without the logic at two or more FINE codes on
the analog top, after setting FINE again from the free-running analog top at the preset and 32 codes
up, because the ring rig's preset runs about 1.5 % fast there (its detector samplers load the ring
nodes). From every injection they take the undisturbed PH0 edge at the lane-load input, extrapolated
from the N - 1 periods before it, against the pulse centre, and the correction the injection makes. A
line of correction against undisturbed offset gives the null (its zero) and the injection strength
beta (its slope). The detector zero is where a line of the held difference against undisturbed
offset crosses zero. The table gives the `make zero` runs (bench/zero.tcl) at both ends of the range
at every corner, on the schematic at 63e3439. tt, ss_cold and ff_cold stepped FINE by -2 and +2
codes from the trimmed preset. At ss_hot that span left the detector zero at
400 MHz outside the runs, which the held window refuses, so ss_hot ran with -4 and +4, as the loop
bench does. The test asks zero minus null within 15 ps.

===================  ============  ========  ========  ===============  ========
Case                 Band, FINE    SEG       null      beta             zero - null
===================  ============  ========  ========  ===============  ========
tt, 400 MHz          15, 258       1         300.2 ps  0.560            -1.9 ps
tt, 800 MHz          5, 346        0         217.9 ps  0.591            -1.6 ps
ss_hot, 400 MHz      10, 265       0         317.0 ps  0.394            +1.6 ps
ss_hot, 800 MHz      3, 388        0         244.0 ps  0.576            +0.9 ps
ss_cold, 400 MHz     9, 253        0         351.7 ps  0.449            -3.0 ps
ss_cold, 800 MHz     2, 197        0         262.4 ps  0.622            -4.1 ps
ff_cold, 400 MHz     23, 280       1         280.2 ps  0.536            -1.9 ps
ff_cold, 800 MHz     8, 273        0         200.2 ps  0.617            -1.3 ps
===================  ============  ========  ========  ===============  ========

FINE is the code on the analog top after the trim. At 400 MHz SEG follows the logic's rule while
tracking (high from band 12), so beta falls to 0.39 at ss_hot, band 10, where only the first segment
acts. The loop bench makes the same measurement at 800 MHz at every corner in every CI run (section 9).
With the detectors on SMP (cd12bd7), `make zero` gave zero minus null of -5.8 and -1.6 ps at tt and
-2.9 and +1.5 ps at ss_cold, at 400 and 800 MHz ("holdphase capture record", section 3). On 3062bde
(the circuits of d7bcfaa) it gave -1.8 and +5.9 ps at ss_hot (beta 0.394 and 0.590; 20.9
CPU-minutes) and -2.0 and -1.7 ps at ff_cold (beta 0.594 and 0.610; 23.8 CPU-minutes), within the
10 ps budgeted for the detector's zero at every corner. This is the held difference's zero: at
ss_hot the tracked window parks 27.6 ps from the null (section 9), so the comparator's own
systematic offset there is not in this figure (listed as budget_bbpd_zero).

A kit MIM capacitor (3 by 3 um) on CKPD, `make r9` on 98e078e at 800 MHz, delayed the detector's
strobe from 208 to 270 ps after INJ falls at ss_hot and from 125 to 159 ps at ff_cold. The detector
zero stayed where the CI run of section 9 (the same circuit without the capacitor) puts it: 244.8 and
201.7 ps, spe_ps +0.81 and +0.96 ps against +0.89 and +0.98 ps. The samplers integrate over the pulse
and CKPD only strobes the held charge, so the strobe's timing does not enter the static phase error.
The spur at the held code (-51.8 and -53.3 dBc, with corrections of 0.5 and 2.1 ps, the same with and
without the capacitor) is then the injection's own disturbance, under the -45 dBc budgeted for it.

The spur was checked once against a run at 200 steps a cycle at tt: -53.3 dBc there against -57.5 dBc
at 50 steps, each held at the detector-zero code its own null windows found ("holdphase injection run
record", section 2). CI reads the spur over 8 held reference periods. Held for 32 periods
(``make spurwindow``), the spur over all 32 was -57.41 dBc at tt and -51.78 dBc at ss_hot, within
0.07 dB of the 8-period reading, and no 8-period block differed from it by more than 0.15 dB (same
record, section 5). The capture's lock range with SEG high, measured in steps of 8 FINE codes at every
corner in the same record (section 3), is 0.58 to 0.77 % above the preset and 0.33 to 0.41 % below
it, where the ring slips at 0.64 to 0.78 %. The fine search's worst residual in the model is 3 LSB,
about 0.14 %, but the 0.8 % that the architecture allows it is not held on the slow side (listed).

9 Loop figures
==============

A closed loop on transistors from a 0.4 T start error takes about 90 CPU-minutes a corner, so the loop
bench gives its figures from two runs, as the specification allows for a loop over 30 minutes a
corner. On transistors, at each corner, the bench first runs the analog top without the logic at
800 MHz: FINE steps through two null windows of section 8 (4 settling and 4 measured reference
periods each) and then to the code of the detector's held-difference zero, where it is held for 5
settling and 8 measured periods. These give the null and beta, the held window being one more point
of the null line, and the held-difference zero, which is printed as a diagnostic.

Both detectors are calibrated first, as at every start of the product: hp_cal runs through d_cosim
on the detector's cell bench at the corner (hp::bbpd::calibrate), and every later run holds the codes
it finds. The null run and the tracked window start from those codes, as they start from the preset
codes.

The figures come from a tracked window. hp_ctrl runs through d_cosim against the whole analog top on
transistors, with the counter's ten stages, whose counts the lock flag reads, and the lane loads. The
wrapper of the logic loads BAND, FINE and RATIO and CTRL = EN | PRESET | MANUAL on the first edge
after reset, with the DAC's switches at the preset from the operating point on, and holds the
calibrated codes. START is released 190 ns in, the logic starts its capture, and on the first edge
whose pulse meets the wanted crossing the wrapper puts it straight into tracking at the code just
above the held-difference zero, with the accumulator's fraction at zero, so that FINE dithers at once
(bench code only). Tracking runs at the reset gear (K = 6). The window is settled when two successive
16-period windows give spe_ps within 5 ps and EARLY is high in 25 to 75 % of the last 16. Once 32
periods have been tracked the bench checks this, and the run goes on in steps of 8 periods while it
fails, or while FINE spans more than one code, POL reads the other half or an injection finds other
than N edges, up to 96 tracked periods. spe_ps is the undisturbed PH0 edge at the lane-load input,
extrapolated from the N - 1 periods before each injection, less the null. The spur and the power
come from the last 32 periods. On the model, fitted at the corner to the preset search's ring runs
and scaled to the analog top's free-running frequency, with the measured null and strength, the
preset capture from eight start phases must raise the lock flag and hold it for 64 reference periods.
locked is 1 only when both hold.

The agree row comes from a 50 ps reference step. The null run goes on from its held window in the
same transient, with FINE held: a quarter period before a reference edge the source's period is
trimmed by the held window's correction, so that the injection no longer pulls the ring, and after
10 periods the bench reads the correction over five injections. Under 1 ps, the reference moves
50 ps later from the next edge on, and the run goes on for 11 periods (else it trims again, at most
twice). The unstepped response is the settled periodic state, the PH0 edges of the period before
the step repeated at the trimmed period, and e[k] is the mean difference over the PH0 edges of
period k. The fitted model, with the measured beta, null and zero, runs as two twins at the same
codes and trimmed period, one stepped, at a 5 ps time step. step_err_pct is the largest
\|e_model[k] - e_transistor[k]\| for k = 1 to 10, in percent of the step. The table gives the
figures of the CI run on bde37d6 (extracted core with the redesigned phase buffers and the balanced
drawn core, and model for the settling row and e_model), with
the detectors calibrated on their cell at the corner and the window judged settled. The tracked
window starts at the held window's code, the interpolated zero rounded up, or one code higher where
the held window read EARLY low (loop design failures, note 23).

=====================================  =============  =============  =============  =============  ===============
Figure                                 tt             ss_hot         ss_cold        ff_cold        Row limit
=====================================  =============  =============  =============  =============  ===============
Preset band / FINE, ring rig           2 / 324        0 / 330        0 / 358        4 / 205
Detector trims EARLY / POL             30 / 30        30 / 30        32 / 32        31 / 31
FINE on the analog top                 355            369            396            228
Null, from PH0 to the pulse centre     234.5 ps       298.3 ps       304.7 ps       174.1 ps
Injection strength beta                0.692          0.624          0.719          0.677
Held-difference zero less null         -9.0 ps        -9.5 ps        -7.2 ps        -5.7 ps
Held FINE code                         355            369            395            228
Start in lock, tracking from           310 ns         290 ns         510 ns         370 ns
Tracked periods read                   33             41             33             33
FINE at the end                        355            370            396            228
EARLY high, last two windows           0.44 / 0.44    0.50 / 0.50    0.44 / 0.50    0.25 / 0.75
spe_ps, last two windows               -7.6 / -8.0    -17.6 / -17.8  -8.6 / -10.3   -6.8 / -6.1    at most 40
Correction, last window                7.2 ps         11.9 ps        8.7 ps         6.9 ps
spur_dbc, tracked window               -40.6          -38.0          -43.3          -40.1          at most -30
power_mw, tracked window               3.89           3.33           3.32           4.49           at most 12 (tt)
Model settling, worst of 8 phases      3.8 us         4.2 us         3.7 us         3.9 us
locked                                 1              1              1              1              1
Step: reference period trim            -9.04 ps       -8.67 ps       -7.66 ps       -7.59 ps
Correction before the step             -0.89 ps       0.05 ps        0.19 ps        -0.39 ps       under 1 ps
e_transistor / e_model, k = 1          36.6 / 34.7    34.3 / 31.3    40.7 / 36.0    34.8 / 33.5
step_err_pct                           6.57 %         5.99 %         9.33 %         14.17 %        at most 20 %
=====================================  =============  =============  =============  =============  ===============

The tracked window at tt is plotted below (`tclsh bench/plots.tcl track RUNDIR PNG 220.6 TITLE` on
the loop bench's folder). The plot is from the CI run on d7bcfaa, before the detectors were
calibrated and the window started in lock, and shows a capture from FINE offset by 8 codes: the
first injection at 0.97 us pulled PH0 to within 5 ps of the null, and tracking began at 1.38 us.

.. image:: plots/tracked_tt.png

In every tracked window POL read the wanted half throughout, every injection found 16 PH0 edges and
FINE dithered between two codes. In the CI run on bde37d6 the settled windows park 6.1 to 17.8 ps
early of the null, with 6.9 to 11.9 ps of correction, and the spur is -38.0 to -43.3 dBc; the
schematic core (CI run on c85bb68) parked within 6.1 ps at -49.9 to -56.2 dBc. The held-difference
zero lies 5.7 to 9.5 ps early of the null, and the rest is the dither of one FINE code at the
tracking gear: at ss_hot the run on a2ab594, with the old phase buffers and the same trims, parked
10.2 ps early with 6.1 ps of correction, so the figure moves by up to 8 ps between runs with the
code the window settles around. The 10 ps that the phase-error budget gives the detector's zero is
exceeded at ss_hot and ss_cold (budget_bbpd_zero), although the spe row, at most 40 ps, is met with
22 ps of margin at the worst corner. Before calibration the ss_hot
window parked 27.6 ps late (CI run on d7bcfaa), 21.7 ps beyond the held-difference zero, from the
StrongARM's own offset, and every injection corrected by 17.2 ps (spur -36.6 dBc). The
held-difference zero cannot see the comparator, and a deliberate test patch shows the same at tt:
tests/faults/bbpd_pair_offset.patch widens one StrongARM input device by 10 %, which moves the
detector's zero by -39.7 ps in its own bench. With it, a loop bench run at tt (on dbab72f, before
calibration and the 200 MHz setup, 49 tracked periods) read the held-difference zero at 218.3 ps,
as without it, while the tracked window's spe_ps moved from -2.9 to -48.5 ps. With calibration the
same patch moves the trims by two codes and the settled window reads -1.5 ps (loop bench at tt on a
copy of 863babb, schematic; detector mismatch run record, section 11).

The model follows the transistors' step response within 3.0 to 4.7 ps at tt, ss_hot and ss_cold and
within 7.1 ps at ff_cold (step_err_pct 5.99 to 14.17 %, extracted core, CI run on bde37d6). With the
first pulse the transistors take 0.69 to 0.81 of the step and the model 0.63 to 0.72. At ff_cold the
model settles on 50 ps from k = 5 on, while the transistors' e[k] swings between 49.7 and 56.5 ps
from k = 4 to 10, alternating period by period, which the model has no term for. The step costs
about 23 more
reference periods of the null run on transistors and about 18 CPU-seconds on the model.

10 Model
========

The model bench (bench/model.tcl) fits a Verilog-A phase integrator to the ring rig at nine codes at
the corner (band 0 at both FINE ends, each band bit alone, bands 12 and 31), with a weight for each
band bit and a term in the square of the band load, because a switched bank unit loads a slow ring
more than a fast one. It runs hp_ctrl through Verilator and d_cosim with XSPICE counter and
detectors. The C bring-up code (sw/) is the host, on a four-phase handshake from its own 33 MHz
clock. It brings the loop up at 800 MHz, changes to 400 MHz and back, and reports the stopped
reference when the port no longer answers. The bench measures the injection strength, null and
detector zero at both SEG states, and the pulse width, on the analog top at its corner. A short null
run at the 800 MHz codes provides them (two windows with SEG high, two with SEG low, no held window),
within about 0.02 in beta and 2.5 ps in null and zero of the loop bench's full run at tt. SEG in the
model follows the logic, and its detectors integrate over SMP, which runs every reference period.
Each model detector carries an offset and the 6-bit trim. EARLY starts at plus and POL at minus the
untrimmed 3 sigma of the detector record (115 ps at tt and 149 ps at ss_hot, and at ss_cold and
ff_cold the tt figure in trim codes), the trim step is the cell bench's at the corner (5.92, 15.04,
9.20 and 2.81 ps), and the bring-up runs the calibration, so lock_us includes it. The null run on the
analog top holds the codes that the search finds on the detector cell at the corner.
lock_us and relock_us are the worst over eight start phases, each phase also setting the step the
ring's phase takes at every rate change. The bench then runs the ring at the far end of -40 to 125 C
at the 400 and 800 MHz presets and prints drift_held. Captures from the preset codes over eight
start phases are the loop bench's settling run (section 9). The bench also holds a preset start in
lock for at least 256 periods at 800 MHz and reads PH0 at every reference edge: dither_ps is the rms
of that phase, less its mean, within 10 kHz to 25 MHz, the in-band phase modulation of the one-code
dither of tracking (design review, R31), which the jitter budget is to add. The table gives the
figures of the CI run on bde37d6 at tt, ss_cold and ff_cold and of ``tclsh bench/model.tcl --corner
ss_hot --dir D`` on 7f02e75 at ss_hot, where the CI run stopped in its drift check (model design
failures, note 22): model, with the injection figures and drift runs on the extracted core. Lock
includes the 42 periods of calibration after the bias wait, about 0.84 us.

=====================================  ==========  ==========  ==========  ==========  ==============
Figure                                 tt          ss_hot      ss_cold     ff_cold     Row limit
=====================================  ==========  ==========  ==========  ==========  ==============
lock_us, worst of 8 phases             10.70       11.46       10.86       10.66       at most 25
relock_us, 800 to 400 MHz, worst       7.22        7.78        7.08        7.40        at most 10
relock_up_us, 400 to 800 MHz, worst    7.24        7.98        7.38        7.22
ref_absent_reported                    1           1           1           1           1
Phases locked, of 8                    8           8           8           8
Reference stop to report               3.52 us     3.52 us     3.52 us     3.52 us
Trim codes EARLY / POL                 51 / 12     41 / 22     51 / 12     51 / 12
Offset left, EARLY / POL               2.52 /      13.64 /     3.70 /      1.11 /
                                       3.40 ps     1.40 ps     5.50 ps     1.70 ps
beta, SEG low / high                   0.709 /     0.640 /     0.716 /     0.711 /
                                       0.779       0.709       0.836       0.759
Null, SEG low / high                   235.2 /     297.6 /     306.0 /     173.5 /
                                       241.3 ps    305.5 ps    308.1 ps    175.4 ps
Zero, SEG low / high                   228.8 /     290.9 /     300.0 /     169.9 /
                                       227.3 ps    291.1 ps    300.4 ps    169.2 ps
INJ width                              126.2 ps    174.4 ps    135.5 ps    91.1 ps
injection_standin                      0           0           0           0
drift_held                             1           1           1           1           1
Fine residual (LSB), lock from 0.4 T   3, 4.64 us  3, 4.16 us  3, 4.14 us  3, 4.36 us
dither_ps, 800 MHz                     2.65        2.94        2.75        2.82        3 (budget)
Tuning fit, worst point                0.31 %      0.01 %      0.27 %      0.45 %      2 % (bench)
CPU time of the bench                  1104.8 s    1175.4 s    959.2 s     1113.7 s
=====================================  ==========  ==========  ==========  ==========  ==============

The captures wait for a whole run of unwanted POL reads and then start injection inside the wanted
half, and no capture in these runs held the other crossing. Before the capture rule and the 128 / N
offset, one start phase at ss_hot relocked in 12.61 us, because the 8 LSB offset moved the ring only
a third of a cycle in a 16-period leg at 400 MHz ("Design failures in the behavioural model and the
bring-up code", note 15). The injection figures are measured at the 800 MHz codes only, and the 400
MHz relock uses them by SEG state, although beta at 400 MHz is 0.39 to 0.56 (section 8).

When the bring-up code gives up (calibration failed or no lock), the loop will not lock again in
that run. The step that found no lock flag, the first lock or a rate change, is then printed as the
rest of the bring-up run, whose whole length is 150 us, and the later figures are not printed. The
planted fault below uses this.

Three planted faults guard the circuits and the logic. Each is a patch applied to a copy. CI runs
the first, and the other two run with ``signoff run --release`` because each reruns a bench at every
corner.

=========================  ========================================================  ==================
Patch (tests/faults)       Slip                                                      Caught by
=========================  ========================================================  ==================
logic_near_band.patch      the nearer-band window measures band B - 1, not B + 1     logic_bench
fdac_floor.patch           the fine DAC's floor mirror has m=160 for m=80            lock_time (model)
ring_msb_cap.patch         the band MSB unit has bit 3's MIM count                   band_overlap
=========================  ========================================================  ==================

``signoff run --release`` ran on a clean clone of d7bcfaa (62.3 minutes and 328.4 CPU-minutes on 8
cores, with two ``make zero`` runs beside it for its first 30 minutes). It ends in SIGNOFF FAIL, as a
release run must while rows are open, and its faults check passed 3 of 3 in 16.8 minutes.
ring_msb_cap was caught at every corner: band_overlap read -1.538, -1.496, -1.521 and -1.572 (tt,
ss_hot, ss_cold, ff_cold; limit at least 0.25). logic_near_band gave 9 failures. With fdac_floor the
ring has no 800 MHz preset at any corner: at tt, ss_hot and ss_cold the ring rig's fit needs FINE
533, -143 and 750, and lock_us read 149.9 us, the run's length, where the host reports a failed
calibration. At ff_cold the ring rig still reached 800 MHz at FINE 370, but the analog top needed
FINE 639 there, so the bring-up ran on stand-in injection figures, flagged. It locked at 800 MHz in
13.4 us, within the lock_time row, and failed its relock to 400 MHz in all eight phases (relock_us
138.8 us, limit 10), since 400 MHz then needs a FINE code below zero in band 31. signoff counts the
catch on lock_time at three corners; at ff_cold the fault shows in relock_us, a row this fault entry
does not judge. The release run on 0dd0bf7 had stopped at ff_cold on a trim past the rail, which
the model bench now reports as a part with no 800 MHz preset ("Design failures in the behavioural
model and the bring-up code", note 18).

11 Open items
=============

Every row, cell, bench and fault that is not built or not met is listed in signoff/pending with its
reason, and CI prints that list. The jitter budget and the flow of the logic are not built yet.

The spacing bench, ``make ringil``, runs 20 mismatch samples at tt on the extracted core with hp_fdac,
hp_bias, the reference path, both detectors, the eight phase buffers with their lane loads and the
tracking logic through d_cosim. Each sample goes through the product's start with shortened windows:
hp_cal calibrates both detectors with one vote a bit on the detector cell bench, into which each
detector transistor's threshold and each capacitor's value are copied from the sample; the band
search and the fine search follow the sequencer's rules and constants (rtl/hp_seq.sv), each count
read from one reference period and scaled to the 16- or 64-period window the product counts; injection starts on a pulse the bench aims at, as after blanking, and hp_ctrl tracks
in its acquisition gear and then its tracking gear until architecture section 7's settled rule holds
(two 16-period windows within 5 ps, at least 32 and at most 96 tracked periods); a sample that does
not settle fails and keeps its row. Every sample then runs its own null at three FINE codes, and spe
is read against it. The spacing is read at the ring's differential crossings and at the lane-load
inputs. In the record on fe3f204 ("holdphase ringil record") every one of the 20 seeds lies
within 9.93 ps at the lane-load inputs and 7.84 ps at the crossings, inside the spacing row's 12 ps;
12 seeds settled with spe -20.3 to +3.7 ps against their own nulls, and 8 did not settle within 96
tracked periods, EARLY high throughout and FINE still slewing at the slow gear (spe down to -53.9
ps). A sample cost 1353 to 2646 CPU-s on a shared machine, against the 150 s that CI could hold, so
ringil is not in CI and both rows stay open. The samples' spacings are plotted below (``tclsh bench/plots.tcl ringil D PNG
TITLE`` on the record's folder).

.. image:: plots/ringil_spacing.png

The longer agreement bench, ``make agree``, pairs
twins of the analog top and of the fitted model at 50 MHz, with the held code's correction, and
gave 5.98 % at tt and 3.33 % at ss_hot; with its logic the model moves FINE twice in the ten periods
after the step and differs from the transistors by 13.8 and 17.0 % ("holdphase model agreement
record"). It is not in CI.

Four findings stand against the design and are not fixed. With the offset calibration, the
detector's random offset under the kit's mismatch is 3 sigma 6.0 ps at tt and 20.3 ps at ss_hot
after calibration (``make calibrate``, 20 seeds, schematic, rerun after the cell bench repair of
d790b64), so ss_hot misses the 20 ps budgeted by 0.3 ps, one trim code being 15.0 ps there ("holdphase detector mismatch run record"). The capture
with the strong pulse slips at 0.64 to 0.78 % below the preset, where the fine search may leave the
ring 0.8 % away (section 8). The closed loop from 0.4 T on transistors has not reached its start
phase at tt and was not rerun with the sampling pulse. The settled tracked windows of the CI run on
bde37d6 park 6.1 to 17.8 ps early of the null, past the 10 ps budgeted for the detector's zero at
ss_hot and ss_cold (budget_bbpd_zero), where the schematic core had parked within 6.1 ps.

The CI run on bde37d6 took 42.5 minutes and 231.8 CPU-minutes (user plus system time of ``.ci/run``)
on 8 cores with the machine otherwise idle, within the 45 minutes but over the 200 CPU-minutes aimed
(budget_ci in signoff/pending). Each bench printed its CPU time: the ring 190.7 to 385.2 s a corner,
the model 959.2 to 1113.7 s, the loop 1866.5 to 2437.3 s and the logic 35.0 s. The same benches had
taken 172.7 to 380.4, 885.4 to 946.5 (three corners) and 1605.2 to 1891.5 s in the run on 5ea2025, so the same work
varies by up to a quarter between runs on this machine. Where the loop and model benches spend their
time, and why dropping the extracted wire capacitors saves nothing, is in "Sign-off run time:
failures met during development", note 9. A clean clone of 7f02e75, with the drift repair, ran ``.ci/run`` green (holdphase SIGNOFF OPEN, hp_osc SIGNOFF PASS), each figure as in the run on bde37d6 and the model at ss_hot as in its rerun; it shared the machine with five ringil samples, and its 69.9 minutes and 303.4 CPU-minutes say nothing of the run alone.
