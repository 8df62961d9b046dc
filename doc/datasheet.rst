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
