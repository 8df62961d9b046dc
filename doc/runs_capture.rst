==========================
holdphase capture record
==========================

1 POL on the free-running ring
==============================

The logic aims its capture from POL reads taken while INJ_EN is low, so POL must follow the
free-running ring. Both detectors now sample on SMP, a pulse that hp_pulsegen makes on every
reference edge with the timing of INJ but without its enable, and POL's holds are equalized by RST
every period, as EARLY's are.

With equalized holds each POL read is the sign of b2 - a2 integrated over one SMP pulse, with no
memory of earlier periods, so a restart finds the holds equal whatever the ring did before. The
pulse spans about 35 degrees of an 800 MHz cycle and 18 degrees at 400 MHz, so a read is in doubt
only within about half a pulse width of a b2 - a2 crossing, and the logic aims at the middle of the
wanted half. In lock the sample falls at the peak of stage 2, 90 degrees from the a0 - b0 crossing,
where the held difference is largest. The charge that the equalized holds draw there pulls b2 and a2
towards each other symmetrically about the peak, where a node's timing is least sensitive to charge,
so it changes stage 2's swing rather than its crossings. The dummy samplers on stages 1 and 3 keep
running averages, because those stages are mid-transition at the null, where equalized holds would
kick them in opposite directions every period.

``make polrun`` runs ``tclsh bench/polrun.tcl --corner C --dir build/polrun/C``. The bench finds the
800 MHz preset by the product's search order on the ring rig, sets FINE again on the analog top from
two free-running windows 32 codes apart (as the loop bench does), and moves FINE down by the codes
that those windows give for 1.5 % of 800 MHz. The analog top (hp_clockgen on the null deck of
bench/lib/null.tcl, with the counter's front end and eight lane loads) then runs with INJ_EN low from
START's release at 20 ns. The 25 CKR rising edges from 70 ns are read, at 50 steps a cycle of 800 MHz.

For each edge the bench takes the ring's phase at the CKR edge and at the SMP pulse centre, in cycles
from the last a0 - b0 rising crossing, and POL half a reference period after the edge, where the
logic retimes it. POL should be high while the SMP centre lies within a quarter cycle of the a0 - b0
rising crossing, where b2 is above a2. A read is clear when its phase lies more than 0.05 cycle from
a quarter-cycle boundary. The bench prints every read, the number of high reads and of POL changes,
the share of reads that agree with the phase, the share of clear reads that agree, and the ring's
slip against CKR. It exits non-zero when POL keeps one value or a clear read disagrees.

Both runs are on the schematic (transistor cells with junction areas and ``cw_`` wire loads), on
a591a16, outside signoff, one ngspice at a time with one thread. CPU minutes are the user and system
time of ``make polrun`` under /usr/bin/time, preset search and trim included.

The results are given in the following table.

=========================  ============  ============
Figure                     tt            ss_cold
=========================  ============  ============
Band, trimmed FINE         5, 347        2, 198
FINE of the run            309           167
Ring over the reads        787.95 MHz    788.12 MHz
Offset from 800 MHz        -1.51 %       -1.49 %
Slip against CKR           -5.79 cycles  -5.71 cycles
INJ at most                2.0 mV        1.9 mV
POL high, of 25 reads      12            13
POL changes                12            11
Reads that agree           1.000         0.960
Clear reads, agreeing      21, 1.000     20, 1.000
CPU minutes                9.0           10.2
=========================  ============  ============

POL took both values at both corners and changed in step with the ring's phase, about once every
half cycle of slip. The one read that disagreed (ss_cold, edge 7) lay at phase 0.742 at the SMP
centre, 0.008 cycle (10 ps) before the boundary at which b2 rises above a2. The held difference there
integrates b2 - a2 across its crossing, and the sampler weights the late part of the pulse more, so
a read that close to a boundary can go either way. On the earlier circuit, where the detectors
sampled on INJ, review finding R19 records POL high on all 30 edges of a like run at tt while the ring
slipped seven cycles. That run was not repeated here.

2 Sampling pulse on the cell bench
==================================

bench/cell/hp_refpath.sp drives hp_refrx, hp_pulsegen and hp_pdclk from the 50 ohm, 0.5 pF pad with
0.5 ns edges. INJ drives the real hp_injsw, and SMP drives two hp_bbpd, the four dummy samplers with
their holds and the strobe input, with the wires of hp_clockgen. Every ring node sits at 0.6 V through
2 k with 50 fF, except stage 2, which is driven 0.4 V apart and flips between reference periods so
that POL must read 1, 0, 1. The deck runs with INJ_EN high and SEG high (0.5 ps steps), with SEG low,
and with INJ_EN low (1 ps steps). Skews are SMP less INJ at half supply, edge times are 10 to 90 %.

The runs were made with ``tclsh bench/cell.tcl bench/cell/hp_refpath.sp C build/cells/C/hp_refpath``
on the schematic with the cells of cd12bd7, ss_hot after the other runs. Their figures are given in
the following table.

=================================  ==========  ==========  ==========  ==========
Figure                             tt          ss_cold     ff_cold     ss_hot
=================================  ==========  ==========  ==========  ==========
INJ width                          122.3 ps    138.7 ps    86.7 ps     174.5 ps
SMP width                          121.9 ps    139.0 ps    86.5 ps     172.1 ps
Rise skew, SEG high                -0.23 ps    +0.53 ps    +0.10 ps    +1.78 ps
Fall skew, SEG high                -0.67 ps    +0.87 ps    -0.05 ps    -0.60 ps
Rise skew, SEG low                 -0.11 ps    +0.67 ps    +0.23 ps    +1.90 ps
Fall skew, SEG low                 -0.19 ps    +1.35 ps    +0.36 ps    -0.05 ps
INJ rise, SMP rise (ps)            47.2, 46.2  54.0, 53.5  38.9, 37.6  58.8, 58.7
INJ fall, SMP fall (ps)            36.3, 31.8  38.3, 34.0  28.6, 25.0  47.6, 42.9
SMP width with INJ_EN low          122.4 ps    139.9 ps    86.9 ps     172.7 ps
SMP rise, INJ_EN low less high     -0.57 ps    -0.86 ps    -0.54 ps    -0.62 ps
INJ with INJ_EN low, at most       0.54 mV     0.53 mV     0.49 mV     0.53 mV
CKPD after SMP falls               166 ps      231 ps      127 ps      209 ps
RST falls before SMP rises         136 ps      175 ps      106 ps      175 ps
POL, INJ_EN high and low           1, 0, 1     1, 0, 1     1, 0, 1     1, 0, 1
Pulse generator supply, EN high    31.7 uW     27.3 uW     34.1 uW     29.8 uW
Pulse generator supply, EN low     16.0 uW     13.8 uW     17.2 uW     15.2 uW
CPU minutes                        4.4         4.7         8.5         3.8
=================================  ==========  ==========  ==========  ==========

The INJ_EN low run uses 1 ps steps against 0.5 ps with INJ_EN high, which accounts for part of the
shift of the SMP rise between the two.

The power that the SMP path adds was measured at tt on a copy of the deck without the noise and SEG
low parts, once with this cell and once with the cell of 9548fd0 with every SMP load on INJ, as the
earlier hp_clockgen wired it. The whole deck drew 70.0 against 60.8 uW with INJ_EN high and 54.1
against 44.5 uW with INJ_EN low, so SMP adds about 9.3 uW with injection on and 9.6 uW with it off,
0.3 % of the 3.29 mW of the power row.

3 Detector zero with SMP
========================

EARLY now integrates a0 - b0 over SMP rather than over INJ, so its zero must still follow the
injection null. ``make zero`` (bench/zero.tcl, unchanged) runs the injected analog top at 400 and
800 MHz with FINE stepped -4 and +4 codes from the trimmed preset and then held at the code of the
detector zero, and fits the null, beta and the zero from every window. The runs are on the schematic,
outside signoff, one ngspice at a time with one thread, on the cells of cd12bd7 (tt on 4d92126,
ss_cold on 9979b96, which differ from it only in documents and the POL run's report line). The
earlier figures are those of the datasheet, from the circuit in which the detectors sampled on INJ.

The results are given in the following table.

===================  ============  ====  ========  =====  ===========  ===================
Case                 Band, FINE    SEG   null      beta   zero - null  Earlier zero - null
===================  ============  ====  ========  =====  ===========  ===================
tt, 400 MHz          15, 258       1     304.5 ps  0.587  -5.8 ps      -1.9 ps
tt, 800 MHz          5, 347        0     220.0 ps  0.590  -1.6 ps      -1.6 ps
ss_cold, 400 MHz     9, 253        0     362.1 ps  0.431  -2.9 ps      -3.0 ps
ss_cold, 800 MHz     2, 198        0     266.5 ps  0.652  +1.5 ps      -4.1 ps
===================  ============  ====  ========  =====  ===========  ===================

POL read 1 in every window at both frequencies and both corners, so the equalized POL holds keep
the wanted half while the ring is injected. The analog top drew 2.70 and 3.30 mW at tt (400 and
800 MHz) and 2.17 and 2.58 mW at ss_cold in the null windows. The runs took 25.4 CPU-minutes at tt
and 27.6 at ss_cold, both frequencies included. ss_hot and ff_cold were not rerun.

Beta at ss_cold and 800 MHz rose from 0.622 to 0.652, nearer its upper limit of 0.7, with the pulse
138.7 ps wide there on the cell bench.

At tt and 400 MHz the zero moved 3.9 ps further from the null than on the earlier circuit, and at
ss_cold and 800 MHz 5.6 ps the other way, while the cell bench puts the SMP centre within 1.1 ps of
INJ's at every corner run. These runs do not separate the other changes (a pulse 3 ps wider at tt,
the wire loads added on INJ and SMP, and the charge that POL's equalized holds now draw from stage
2), and the earlier runs stepped FINE by -2 and +2 codes, so the cause is open. Every case stays
within the 15 ps that the project works to and the 10 ps aimed at later.

4 Capture through hp_ctrl on the transistors
============================================

``make capture`` (bench/capture.tcl) runs hp_ctrl through d_cosim against the clock generator on
transistors, with the counter's front end and eight lane loads. The bench finds the 800 MHz preset by
the product's search order on the ring rig and sets FINE again on the analog top from two
free-running windows, as the loop bench does. A bench-side host writes BAND, FINE and CTRL = EN |
PRESET | MANUAL after reset, so the ring stands at the preset codes with injection off, and then CTRL
= EN | PRESET, which starts the capture with the logic's FINE offset. The second run releases START
half a ring period later than the first, so the ring's phase at every reference edge differs by half
a cycle between the two. Each run goes on until the logic has tracked for 16 periods, and no null
run is made, so the phase is read as PH0 less the pulse centre.

Both runs are on the schematic at tt, on dbab72f, outside signoff, one ngspice at a time with one
thread. The whole bench took 53.8 CPU-minutes (user plus system time under /usr/bin/time), on a
machine shared with other simulations. The two capture runs took 23.5 and 26.1 minutes of wall time,
the preset search and trim the rest. The runs are given in the following table.

=====================================  ============  ============
Figure                                 Run a         Run b
=====================================  ============  ============
START release                          600.000 ns    600.625 ns
Capture begins (FINE offset applied)   730 ns        730 ns
First injection                        1250 ns       1390 ns
Periods from injection to tracking     20            20
Tracked periods                        17            17
POL wrong over the last 16             0             0
Injections without 16 PH0 edges        0             0
EARLY high over the last 16            0.94          0.94
FINE at the end                        348           348
PH0 less pulse centre                  207.7 ps      207.7 ps
Crossing held                          wanted        wanted
=====================================  ============  ============

Both captures waited for a whole run of unwanted POL reads, started injection inside the following
wanted half and held the wanted crossing. Run b waited seven periods longer, as its start phase puts
the ring half a cycle elsewhere when the offset begins. Neither run fell back to a blind start, and
the stuck-POL cases of the logic bench end in the STALL failure within 512 periods. In 16 tracked
periods EARLY was still mostly high, because tracking moves FINE by 1/64 LSB a period from a
fraction of one half, so the dither about the detector zero had not begun. The loop bench therefore
reads its figures after at least 32 tracked periods (datasheet, section 9).

FINE read 256 for one period as the capture began (0.40 us in the tracked window of the CI run on
44a30b8 at tt), between the manual codes and the capture offset. hp_track showed the previous
capture's code, 256 after reset, in the first capture period, before it had loaded the new code. The
capture aims afterwards from POL, so the runs above are not affected. The RTL is mended on f9cbb06,
where the logic bench checks every capture entry, and the tracked window of the next CI run is the
first transistor run on it.
