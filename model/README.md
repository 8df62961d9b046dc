# holdphase behavioural model

## 1 Oscillator

hp_osc_model.va integrates the ring's phase in cycles on the internal node phi. The ring runs at
f = (f_zero + f_lsb FINE) / (1 + L + q_band L^2), with the band load L = c_b0 BAND0 + ... +
c_b4 BAND4. The curve is fitted at each corner from ring-rig runs: at nine codes in the model bench
(band 0 at both FINE ends, each band bit alone, bands 12 and 31), and from the preset search's own
runs in the loop bench, where q_band is 0 and the curve is scaled to the analog top's measured
frequency at the preset. While START is high the phase is held at start0. While INJ is high the
phase is pulled towards a target that advances with the pulse, so an offset e from the null
shrinks to (1 - beta) e over one pulse of the given width. The pull goes as sin(4 pi x), so either
crossing of phase 0 can be held, as the a0 to b0 switch does. PH0..PH7 are smooth functions of the
phase at k/8 of a cycle. The phase node keeps growing instead of wrapping, because OpenVAF cannot
compile idtmod, and ngspice's time step is bounded by the deck.

The model parameters are listed in the table below.

| Parameter | Unit | Meaning |
| --- | --- | --- |
| f_zero, f_lsb | Hz, Hz per LSB | fitted tuning curve at band 0 |
| c_b0 .. c_b4 | 1 | fitted load of each band bit, against the ring's own capacitance |
| q_band | 1 | fitted growth of the load with itself, since a switched unit loads a slow ring more |
| offset | 1 | relative frequency offset, 0 in the bench |
| beta | 1 | share of the offset removed by one pulse |
| null | s | undisturbed edge offset, against the pulse centre, that gets no correction |
| width | s | injection pulse width the pull is scaled to |
| start0 | cycles | phase held while START is high |

## 2 Loop around it

The bench deck (hp::model::deck in bench/lib/model.tcl) places XSPICE stand-ins for the reference
receiver, the pulse generator, the detector clock, the two detectors and the 10-bit gated ripple
counter, with every delay set. The logic is rtl/hp_ctrl.sv through Verilator and d_cosim, together
with hp_model_host, whose DPI-C tick runs the bring-up code in sw/ one host clock (30 ns, unrelated
to REF) at a time. The host stops the reference 2 us after the bring-up reports success, and must
then report the silent register port.

The delays and injection figures that are not yet measured on transistors in this bench are
stand-ins, printed as such by the bench. They are given in the table below.

| Figure | Value | Source |
| --- | --- | --- |
| CKR to INJ | 100 ps | stand-in |
| INJ width | 121 ps | hp_pulsegen cell bench, tt |
| detector offset | -0.89 ps | hp_bbpd cell bench, tt |
| beta | 0.5 | stand-in until the null run is affordable |
| null, detector zero | 0 ps | stand-in, both at the pulse centre |

## 3 Build

`model/build.sh DIR [RTL_DIR]` compiles the oscillator with OpenVAF and the logic, host and
bring-up code into DIR/hp_model_logic.so. The bench builds into its own run folder.
