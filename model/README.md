# holdphase behavioural model

## 1 Oscillator

hp_osc_model.va integrates the ring's phase in cycles on the internal node phi. The ring runs at
f = (f_zero + f_lsb FINE) / (1 + L + q_band L^2), with the band load L = c_b0 BAND0 + ... +
c_b4 BAND4. The curve is fitted at each corner from ring-rig runs: at nine codes in the model bench
(band 0 at both FINE ends, each band bit alone, bands 12 and 31), and from the preset search's own
runs in the loop bench, where q_band is 0. Both benches scale the curve to the analog top's
free-running frequency at the trimmed 800 MHz code, because the detector samplers load the ring
nodes there. While START is high the phase is held at start0.

While INJ is high the phase is pulled towards a target that advances with the pulse, so an offset e
from the null shrinks to (1 - beta) e over one pulse of the given width. The pull goes as
sin(4 pi x), so either crossing of phase 0 can be held, as the a0 to b0 switch does. SEG selects
the injection figures: beta_seg and null_seg with SEG high (both switch segments), beta and null
with SEG low. SEG comes from the logic, so it is high during capture and, while tracking, follows
the logic's band rule.

The detectors integrate over SMP, which is INJ without the INJ_EN gate and runs every reference
period. The EARLY hold integrates sin(2 pi x) of the undisturbed ring, x being the phase-0 offset
from the detector zero (zero or zero_seg) in cycles, so EARLY is the sign of that offset. The node
psi carries the undisturbed phase. It runs free while SMP is high and follows phi between pulses.
The POL hold integrates cos(2 pi x) of the ring as the pulse moves it, which is b2 - a2 of an ideal
ring, so POL is high on the wanted half-cycle. Both holds are cleared while CKR is low.

Each detector has an offset, given as a phase-0 offset (early_offset, pol_offset), and a 6-bit
offset-binary trim from the logic (TE5..TE0 and TP5..TP0). A trim code c corrects (c - 32) trim_lsb,
so the detector's x is taken from a zero moved by the offset less that correction. A positive offset
makes EARLY read high at the old zero, and raising the trim lowers the share of high decisions, as
hp_cal expects. While CAL is high the holds are equal, so each hold integrates the sign of the offset
left after its trim instead of the ring. An offset left of exactly zero reads high, so that a detector
without offset calibrates to code 32 and behaves exactly as an untrimmed one. The logic calibrates once from reset,
over 42 reference periods, and a rate change keeps the codes.

PH0..PH7 are smooth functions of the phase at k/8 of a cycle. The phase node keeps growing instead
of wrapping, because OpenVAF cannot compile idtmod. A step of the slip input moves the phase by as
many cycles.

The model parameters are listed in the table below.

| Parameter | Unit | Meaning |
| --- | --- | --- |
| f_zero, f_lsb | Hz, Hz per LSB | fitted tuning curve at band 0 |
| c_b0 .. c_b4 | 1 | fitted load of each band bit, against the ring's own capacitance |
| q_band | 1 | fitted growth of the load with itself, since a switched unit loads a slow ring more |
| offset | 1 | relative frequency offset, 0 in the benches |
| beta, beta_seg | 1 | share of the offset removed by one pulse, SEG low and high |
| null, null_seg | s | undisturbed edge offset, against the pulse centre, that gets no correction |
| zero, zero_seg | s | undisturbed edge offset at which EARLY changes sign |
| early_offset, pol_offset | s | detector offset, which moves the detector's zero before the trim |
| trim_lsb | s | zero shift of one trim code |
| width | s | injection pulse width, which the pull and the holds are scaled to |
| start0 | cycles | phase held while START is high |
| relax | s | time constant with which psi follows phi between pulses |

## 2 Loop around it

The bench deck (hp::model::deck in bench/lib/model.tcl) places XSPICE stand-ins for the reference
receiver, the pulse generator, the detector clock, the two detector latches and the 10-bit gated
ripple counter, with every delay set. INJ and SMP come from the same gates, and the latches take
the sign of each hold on a strobe after SMP falls. The logic is rtl/hp_ctrl.sv through Verilator
and d_cosim, together with hp_model_host, whose DPI-C tick runs the bring-up code in sw/ one host
clock (30 ns, unrelated to REF) at a time. CAL and both trims go from the logic to the oscillator
model through the same bridges as the codes. The host stops the reference 2 us after the bring-up
reports success, and must then report the silent register port.

ngspice's Verilator shim reads every port through a 32-bit mask, so a wider port loses its upper bits
without an error. The deck takes the logic's 38 outputs as one list (EARLY trim, POL trim, CAL and
then the 25 others). hp_model_logic gives them as a 6-bit and a 32-bit port, which Verilator lists in
that order because it lists narrower ports first. The model bench checks the built ports
(hp::model::check_ports) and stops on a port wider than 32 bits.

A deck may set relock_phase. Each fall of INJ_EN then toggles a phase step of that size, with
alternating sign, while the ring runs free, so that a relock starts from a chosen phase.

The figures that are not measured in the model bench are given in the table below.

| Figure | Value | Source |
| --- | --- | --- |
| CKR to INJ | 100 ps | stand-in; every injection figure is taken against the pulse centre |
| SMP fall to strobe | 164 ps | hp_pdclk cell bench, tt |
| beta, null and detector zero at both SEG states | measured | model bench's null run on the analog top at the 800 MHz codes |
| INJ width | measured | the same run; 121 ps from the hp_pulsegen cell bench where no null run is made |
| EARLY and POL offsets, model bench | +130 ps and -130 ps at tt, +167 ps and -167 ps elsewhere | three sigma of the detector mismatch record ("holdphase detector mismatch run record", section 8), whose ss_hot figure serves the corners it does not give |
| EARLY and POL offsets, loop bench | 0 | the nominal transistor part, whose calibrated zero the null run measures |
| trim_lsb | 6 ps | stand-in, flagged by detector_standin |

## 3 Build

`model/build.sh DIR [RTL_DIR]` compiles the oscillator with OpenVAF and the logic, host and
bring-up code into DIR/hp_model_logic.so. The bench builds into its own run folder.
