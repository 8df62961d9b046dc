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
b0 for about 120 ps.

Every figure in this datasheet comes from a transistor schematic with junction areas and estimated
wire loads, run on ngspice 45 with the kit's models. No block is drawn yet and no behavioural model
exists yet.

2 Pins
======

The analog top hp_analog has the pins below. The logic (hp_track and hp_lockdet) drives FINE and
INJ_EN and reads EARLY and POL. BAND, PD, START, CNT_EN and CNT_CLR are static in the present benches.

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
VDD, VSS    supply     1.8 V +/- 5 %
REF         in         50 MHz reference from the pad (0.3 to 1 ns edges, 50 Ohm)
PD          in         bias power-down, high is off
START       in         holds a0 low, released after the bias and codes settle
INJ_EN      in         enables the injection pulse
BAND[4:0]   in         band code, 0 fastest, 31 slowest
FINE[8:0]   in         fine code, 511 fastest
CNT_EN      in         counter gate, synchronised to the ring inside
CNT_CLR     in         clears the counter, high is clear
CKR         out        received reference, clocks the logic
EARLY       out        1 when phase 0 leads the injection target
POL         out        1 when phase 0 sits in the wanted half-cycle
PH[7:0]     out        the eight phases, PH0..PH7 = a0 b1 a2 b3 b0 a1 b2 a3
CNT[9:0]    out        ring cycles counted in the gate window
==========  =========  ==========================================================

3 Operation
===========

The ring is current-starved from the top. hp_fdac mirrors a floor current plus FINE times an LSB
into the header that supplies VR, so the frequency follows the header current, and the band bank sets
the node capacitance. The capacitor-bank switches sit on the node side of each MIM unit and are driven
at full VDD, so an off switch leaves only its drain junction on the node.

The injection switch (6 um, with a second 6 um-equivalent segment enabled by BAND4 for the slow
bands) shorts a0 to b0 at every reference edge for the pulse width. Either crossing of a0 and b0 can be
held, so a second detector samples aux6 against aux2 (POL) and injection starts only on an edge where
POL reads the wanted half-cycle. While POL reads the other half, FINE is offset by 8 LSB so that the ring
slides, and the offset's sign is reversed every 16 reference cycles.

The detectors are clocked by CKPD, a replica of the injection path plus a replica of the phase buffer's
aux path, so the loop's zero lies where the ring crossing meets the injection pulse centre. EARLY steps
an accumulator whose integer part is FINE. It is ignored for the first 16 injections, then steps by a
quarter LSB until its first sign change, then by 2^-K LSB with the tracking K (6 in the benches).

4 Cells
=======

Each cell has a short bench of its own in bench/cell/. The figures below are from `make cells
CORNER=tt` (schematic, tt, 1.8 V, 27 C), which runs every cell bench side by side through
bench/cell.tcl. Stimuli that stand in for a neighbouring block are named in each deck.

The oscillator core (hp_osc bench, ring with banks, switch and hp_fdac, 20 uA stand-in reference)
gives the following figures.

=======================================  ==========  =======================================
Figure                                   Value       Budget
=======================================  ==========  =======================================
Band 0, FINE 0 / 511                     1059 / 1335 MHz   at least 1.5 GHz at full FINE
Band 4, FINE 0 / 511                     641 / 804 MHz
Band 31, FINE 0 / 511                    172 / 215 MHz     at most 270 MHz at zero FINE
Fine range, band 0 / 31                  26.1 / 24.8 %     at least 20 %
FINE step, band 0                        0.051 %           at most 0.04 %
Ring current, band 0 mid FINE            0.853 mA
Header VDS, band 0 full FINE             0.40 V            at least 0.2 V at ss_hot
Phase step error, free running           3.3 ps
Start from the latch pattern             wanted mode, 1180 MHz against 1197 MHz kicked
=======================================  ==========  =======================================

Band 0 misses its 1.5 GHz schematic budget since the injection switch was widened to 6 um (section 6),
and the FINE step misses 0.04 % because the DAC floor was lowered to keep a 20 % fine range at band 31.
Both are open in signoff/pending.

The other cells give these figures.

============  ==========================================  =============================
Cell          Figure                                      Value
============  ==========================================  =============================
hp_fdac       VR at FINE 0 / 511 (1.35 kOhm stand-in)      0.998 / 1.335 V
hp_fdac       worst DNL, monotonic                         1.27 LSB, yes
hp_bias       IREF, start from PD, supply-ramp start       19.0 uA, 14.8 ns, 837 ns
hp_bias       IREF change, pin at 0.5 to 1.0 V             0.034 %
hp_phbuf      delay to OUT / AUX, power with lane load     134 / 136 ps, 0.120 mW
hp_phbuf      OUT duty cycle (input 0.488)                 0.484
hp_refrx      REF to CKR, added jitter estimate            91 ps, 0.11 ps rms
hp_pulsegen   INJ width, rise / fall                       121 ps, 34 / 25 ps
hp_pdclk      CKPD after the INJ pulse centre              138 ps
hp_bbpd       timing offset, kickback                      -0.89 ps, 1.2 mV
hp_counter    counts at 800 / 1500 / 180 MHz               256 / 480 / 57, exact
hp_counter    idle power at 800 MHz                        37 uW
============  ==========================================  =============================

The receiver jitter is an estimate from .noise at the first stage's threshold divided by the
transient slope there, because ngspice devices are silent in transient. CKPD lies 138 ps after the
pulse centre by design. It carries a copy of the phase buffer's aux path, so that the detectors decide
on the ring crossing and not on its buffered image.

5 Tuning range
==============

The ring bench (bench/ring.tcl) runs hp_osc with hp_fdac, hp_bias, eight hp_phbuf and their lane loads,
every band at FINE 0 and 511, each after 20 settled cycles at 50 time steps a cycle, and five start
cases (kicked by START, from the dead latch pattern, from a_k = b_k, from rest as the bias starts, and
after a power-down), each of which must end in the wanted phase order within 1 % of the kicked
frequency. The figures below are from `make ring CORNER=tt`, `ss_hot` and `ff_cold` on the schematic.

=====================================  ==========  ==========  ==========  ==============
Figure                                 tt          ss_hot      ff_cold     Row limit
=====================================  ==========  ==========  ==========  ==============
Band 0 at FINE 511 (f_high_mhz)        1253 MHz    1182 MHz    1312 MHz    at least 800
Band 31 at FINE 0 (f_low_mhz)          166 MHz     145 MHz     192 MHz     at most 400
Worst overlap, 400 to 800 MHz          0.72        0.38        1.29        at least 0.25
Band 0 with a quarter more node C      1003 MHz    946 MHz     1050 MHz
Node capacitance at band 0             55 fF       59 fF       52 fF
Start cases in the wanted mode         5 of 5      5 of 5      5 of 5
=====================================  ==========  ==========  ==========  ==============

The band plan assumed a spread of 0.68 to 1.4 over corners. The current-starved ring follows the bias
current, which rises with temperature, so the measured spread is only 0.94 to 1.05 at band 0. The
tuning curves at tt are plotted in doc/plots/tuning_tt.png.

.. image:: plots/tuning_tt.png

6 Closed loop
=============

The loop bench (bench/loop.tcl) runs hp_analog on transistors with the eight lane loads, the reference
through 50 Ohm and 0.5 pF, and the tracking logic (hp_track, hp_lockdet) through d_cosim at N = 16. It
finds its preset band and FINE with the product's search order on the ring rig, starts the floating
bank drains from their state after 2 us of running, trims the START release so that phase 0 is 0.4 T
late at the first detector clock after enable, and runs 2.4 us. Figures are taken over the last 16
(phase error) or 32 (spur, power, lock) reference periods. spe_ps is the phase-0 crossing extrapolated
from the N - 1 undisturbed periods before each injection, against the injection pulse centre.

The figures below are from the loop bench inside one `signoff run` of this configuration on a clean
clone (schematic). The ff_cold run of that pass was stopped before it finished, so ff_cold has no
loop figure yet.

=====================================  ==========  ==========  ==============
Figure                                 tt          ss_hot      Row limit
=====================================  ==========  ==========  ==============
Preset band / FINE                     3 / 336     2 / 224
locked                                 1           0           1
spe_ps                                 -47.9       +67.2       at most 40
correction at each injection           59.9 ps     41.3 ps
spur_dbc                               -25.7       -29.1       at most -30
power_mw                               3.02        2.84        at most 12 (tt)
Lock flag after enable                 1.52 us     never
start_error_t                          -0.07       +0.44       0.4 aimed
=====================================  ==========  ==========  ==============

At ss_hot the injection holds the ring, but the tracking gear does not pull the phase error inside
the lock window before the run ends. Both the phase error and the spur come from the detector zero,
which sits off the injection target, so each injection makes a correction of 40 to 60 ps. The start
phase was trimmed to 0.4 T on a short probe of the loop deck, and the full run reached -0.07 T at tt,
so the trim does not yet carry over to the full run.

The lock transient at tt is plotted below.

.. image:: plots/lock_tt.png

7 Open items
============

Every row, cell, bench and fault not built or not met is listed in signoff/pending with its reason,
and CI prints that list. The model, the bring-up code, the logic's sequencer and flow, the mismatch
bench and the drawn oscillator are not built yet.
