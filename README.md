# holdphase

holdphase is a multiphase receive clock for a SKY130 1.8 V serial-link chip. It is an injection-locked
clock multiplier that takes a 50 MHz reference and delivers eight phases 45 degrees apart at N times the
reference, N = 8 to 16 (400 to 800 MHz), to quarter-rate lanes running 1.6 to 3.2 Gb/s. Its oscillator is
a four-stage pseudo-differential multipath ring, tuned coarsely by a 5-bit MIM band bank on every node
and finely by a 9-bit current DAC on the ring's PMOS header. Every reference edge fires an injection
pulse across the first stage, and a bang-bang detector sampling phase 0 at the injection target drives a
fine-code tracking loop that holds the free-running frequency at N times the reference.

```
REF ──► hp_refrx ──CKR──┬──► hp_pulsegen ──INJ──► hp_injsw (a0–b0, two segments)
                        ├──► hp_pdclk ──CKPD──┬──► hp_bbpd ◄── aux0, aux4 ──► EARLY
                        │                     └──► hp_bbpd ◄── aux6, aux2 ──► POL
                        └──► logic: hp_track, hp_lockdet (SystemVerilog)
      BAND[4:0] ──► 8 × hp_capbank          FINE[8:0] ──► hp_fdac ──VR──┐
hp_bias ──IREF──► hp_fdac                                                ▼
                   hp_ring (a0..a3, b0..b3) ──► 8 × hp_phbuf ──► PH[0..7] ──► lane loads
                                                     └── aux ──► detectors, counter (hp_counter), dummies
```

## 1 Results

The table below gives every row of the specification with its limit and the figure that stands now.
"Schematic" figures come from transistor netlists with junction areas and estimated wire loads. No
block is drawn yet, so no figure comes from an extracted layout, and no model exists yet. Rows without
a figure are open and listed in signoff/pending with their reasons.

| Row | Limit | Figure (tt / ss_hot / ff_cold) | Run | Netlist | Status |
|-----|-------|--------------------------------|-----|---------|--------|
| range_high | at least 800 MHz | 1253 / 1182 / 1312 MHz | ring bench | schematic | met |
| range_low | at most 400 MHz | 166 / 145 / 192 MHz | ring bench | schematic | met |
| band_overlap | at least 0.25 step | 0.72 / 0.38 / 1.29 | ring bench | schematic | met |
| lock_tt | 1 at tt | 1 | loop bench | schematic | met |
| lock | 1 at every corner | 1 / 0 / not run | loop bench | schematic | pending |
| spe | at most 40 ps | -47.9 / +67.2 / not run | loop bench | schematic | pending |
| spur | at most -30 dBc | -25.7 / -29.1 / not run | loop bench | schematic | pending |
| power | at most 12 mW at tt | 3.02 mW | loop bench | schematic | met |
| spacing | at most 12 ps | none | ringil bench, not built | | pending |
| jitter | at most 8 ps rms at tt | none | jitter budget, not built | model | pending |
| lock_time, relock_time | at most 25 us, 10 us | none | model bench, not built | model | pending |
| ref_absent | 1 | none | model bench, not built | model | pending |
| agree | at most 20 % | none | agree bench, not built | | pending |
| logic_bench, logic_calfail, logic_reset | 0, 1, 0 | none | logic bench, not built | | pending |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | none | flow script, not built | | pending |
| spur_stretch, jitter_stretch, area | stretch | none | | | printed only |

The ring figures are from `make ring` at each corner. The loop figures are from one `signoff run` on a
clean clone, whose ff_cold loop was stopped before it finished. Every figure is from the schematic.

## 2 Use

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, Yosys, Tcl 8.6, gnuplot, and `signoff`, the project's sign-off command. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

On a fresh machine the main job is the closed loop at the typical corner. It prints the lock flag, the
static phase error, the reference spur and the power, and writes a lock-transient plot to
build/loop/tt/lock.png:

    make loop

The tests (Tcl measurement tests, the logic testbench, then `signoff run` on every configuration in
signoff/ and the pending list) run with:

    make test

`make ring CORNER=ss_hot` runs the free-running ring bench at one corner. Each cell's own short bench
runs with `tclsh bench/cell.tcl bench/cell/DECK.sp CORNER RUNDIR`.

## 3 Files

| Folder  | Contents                                                        |
|---------|-----------------------------------------------------------------|
| ip      | Analog cells, one subcircuit a file, and the levels hp_osc and hp_analog |
| rtl     | Tracking logic (hp_track, hp_lockdet)                           |
| bench   | ngspice decks, the Tcl benches and their measurement library    |
| signoff | Sign-off configuration, the locked limits, the pending list     |
| tests   | Tcl unit tests, the logic testbench, test inputs in tests/cases |
| doc     | Datasheet, design review table, design failures                 |
