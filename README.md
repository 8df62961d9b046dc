# holdphase

holdphase is a multiphase receive clock for a SKY130 1.8 V serial-link chip. It is an injection-locked
clock multiplier that takes a 50 MHz reference and delivers eight phases 45 degrees apart at N times the
reference, N = 8 to 16 (400 to 800 MHz), to quarter-rate lanes running 1.6 to 3.2 Gb/s. Its oscillator is
a four-stage pseudo-differential multipath ring, tuned coarsely by a 5-bit MIM band bank on every node
and finely by a 9-bit current DAC on the ring's PMOS header, segmented into 31 unary units and four
binary bits so that it is monotonic under mismatch. Every reference edge fires an injection
pulse across the first stage. A detector that integrates a0 - b0 over a matched sampling pulse, which
runs on every reference edge, tells whether phase 0 leads the injection null, and a fine-code tracking
loop holds the free-running frequency at N times the reference. At every start a control block first
trims each detector's offset with a 6-bit search, then calibrates band and fine code with a counter.

```
REF ──► hp_refrx ──CKR──┬──► hp_pulsegen ──INJ──► hp_injsw (a0–b0, two symmetric segments, SEG)
                        │         └──SMP (every edge)──┬──► hp_bbpd ◄── a0, b0 over the pulse ──► EARLY
                        │                               ├──► hp_bbpd ◄── b2, a2 over the pulse ──► POL
                        │                               └──► sampler dummies on stages 1 and 3
                        ├──► hp_pdclk ──CKPD, RST (strobe after SMP falls)
                        └──► hp_ctrl (SystemVerilog): sequencer, searches, capture, tracking, lock, registers
      BAND[4:0] ──► 8 × hp_capbank          FINE[8:0] ──► hp_fdac ──VR──┐
hp_bias ──IREF──► hp_fdac                                                ▼
                   hp_ring (a0..a3, b0..b3) ──► 8 × hp_phbuf ──► PH[0..7] ──► lane loads
                                                     └── aux ──► counter (hp_counter), dummies
```

## 1 Results

The table below gives every row of the specification with its limit and the figure that stands now,
per corner (tt / ss_hot / ss_cold / ff_cold unless stated). "Schematic" figures come from transistor
netlists with junction areas and estimated wire loads, "model" figures from the behavioural loop
fitted at the corner, "extracted" figures from the drawn hp_osc (ring, banks and injection switch),
which every transistor bench now simulates from its layout. Rows without a met figure are open and
listed in signoff/pending with their reasons.

| Row | Limit | Figure (tt / ss_hot / ss_cold / ff_cold) | Run | Netlist | Status |
|-----|-------|------------------------------------------|-----|---------|--------|
| osc_band0 (hp_osc) | at least 800 MHz | 961.3 / 906.7 / 876.3 / 1014.2 MHz | osc bench, CI run on bde37d6 | extracted | met |
| range_high | at least 800 MHz | 1027 / 853.8 / 850.0 / 1239 MHz | ring bench, CI run on bde37d6 | extracted | met |
| range_low | at most 400 MHz | 197.8 / 148.6 / 138.7 / 268.6 MHz | ring bench, CI run on bde37d6 | extracted | met |
| band_overlap | at least 0.25 step | 1.29 / 1.03 / 1.17 / 1.52 | ring bench, CI run on bde37d6 | extracted | met |
| lock_tt | 1 at tt | 1 | loop bench, CI run on bde37d6 | extracted and model | met |
| lock | 1 at every corner | 1 / 1 / 1 / 1 | loop bench, CI run on bde37d6 | extracted and model | met |
| spe | at most 40 ps | -8.0 / -17.8 / -10.3 / -6.1 ps | loop bench, settled tracked window, CI run on bde37d6 | extracted | met |
| spur | at most -30 dBc | -40.6 / -38.0 / -43.3 / -40.1 dBc | loop bench, tracked window, CI run on bde37d6 | extracted | met |
| power | at most 12 mW at tt | 3.89 mW | loop bench, tracked window, CI run on bde37d6 | extracted | met |
| lock_time | at most 25 us | 10.70 / 11.46 / 10.86 / 10.66 us | model bench, CI run on bde37d6; ss_hot: `tclsh bench/model.tcl --corner ss_hot --dir D` on 7f02e75 | model | met |
| relock_time | at most 10 us | 7.22 / 7.78 / 7.08 / 7.40 us | model bench, as lock_time | model | met |
| ref_absent | 1 | 1 / 1 / 1 / 1 | model bench, as lock_time | model | met |
| drift_hold | 1 | 1 / 1 / 1 / 1 | model bench, as lock_time | extracted | met |
| logic_bench, logic_calfail, logic_reset | 0, 1, 0 | 0, 1, 0 | logic bench, CI run on bde37d6 | RTL | met |
| spacing | at most 12 ps, 20 samples | worst 9.93 ps at the lane-load inputs, 7.84 ps at the crossings, over 20 seeds (8 not settled), tt | ringil record on fe3f204, not in CI | extracted | open |
| spe_mismatch | at most 40 ps, 20 samples | worst -20.3 ps over the 12 settled seeds; 8 seeds not settled after 96 periods (down to -53.9 ps), tt | ringil record on fe3f204, not in CI | extracted | open |
| jitter | at most 8 ps rms at tt | none; the tracking dither alone is 2.65 / 2.94 / 2.75 / 2.82 ps rms | jitter budget, not built; dither from the model bench, CI run on bde37d6 | model | pending |
| agree | at most 20 % | 6.57 / 5.99 / 9.33 / 14.17 % | loop bench, 50 ps reference step, CI run on bde37d6 | extracted and model | met |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | none | flow script, not built | | pending |
| spur_stretch, jitter_stretch, area | stretch | spur -40.6 / -38.0 / -43.3 / -40.1 dBc; none; hp_osc 6760.9 um2 | loop bench and hp_osc sign-off, CI run on bde37d6 | extracted | printed only |

Every figure but ringil's and the model bench's at ss_hot is from one `.ci/run` on a clean clone of
bde37d6 (42.5 minutes on 8 cores with the machine otherwise idle, 231.8 CPU-minutes). That run ended
red: the model bench at ss_hot stopped in its drift check, whose secant had measured FINE 389 one code
from 390 and read it 0.03 MHz faster, below what a short count resolves ("Design failures in the
behavioural model and the bring-up code", note 22). The secant's first step is now at least 16 codes, and it
stops within 4 codes of a measured one, and the ss_hot figures come from the model bench rerun on the
repaired tree (`tclsh bench/model.tcl --corner ss_hot --dir D` on 7f02e75). A clean clone of 7f02e75, which holds the repair, ran `.ci/run` green (holdphase SIGNOFF OPEN, hp_osc SIGNOFF PASS) with every figure above as printed here, while the ringil record ran beside it on 5 cores, so its 69.9 minutes and 303.4 CPU-minutes measure the shared machine, not the run; the idle run on bde37d6 gives the cost, 231.8 CPU-minutes against the 200 aimed (budget_ci in signoff/pending). The loop rows come from two runs, as the specification allows
for a loop over 30 minutes a corner: a tracked window in which hp_ctrl through d_cosim tracks on the
transistors until two successive 16-period windows agree within 5 ps, and the settling run on the model
fitted at the corner (datasheet, section 9). The detectors are calibrated by the logic's own search on
the detector cell before every run. The closed loop from a 0.4 T start error on transistors is
`make loop-full`.

## 2 Use

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator,
Icarus Verilog, Yosys, gcc, Tcl 8.6 with tcllib, gnuplot, and `signoff`, the project's sign-off
command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failure is on the pending list.

On a fresh machine the main job is the loop at the typical corner. It prints the preset codes, the
null windows and the held window, then the tracked window in which hp_ctrl captures and tracks on the
transistors, the model's settling times, the response of both to a 50 ps reference step, and the
lock flag, the static phase error, the reference spur and the power from the tracked window
(`--ratio N` in the bench's arguments picks another N):

    make loop

The tests (Tcl measurement tests, the logic unit testbenches, then `signoff run` on every
configuration in signoff/ and the pending list) run with:

    make test

Single benches outside sign-off run at one corner, for example `make ring CORNER=ss_cold`, `make model`,
`make logic`, `make start` (all six ring start cases), `make capture` (hp_ctrl captures on the
transistors from two start phases), `make polrun` (POL on the free-running ring), `make agree` (twins of the model and of the analog top
on a 50 ps reference step, with the logic in one model pair, about 40 CPU-minutes), `make zero` (detector zero against the null at 400
and 800 MHz), `make spurstep` (the held spur at 50 and 200 steps a cycle), `make spurwindow` (the held
spur over 32 reference periods), `make lockrange` (the capture's lock range), `make r9` (the null
run with a capacitor on the detector clock), `make drift` (every process over temperature and supply)
and `make loop-full` (the closed loop from 0.4 T on transistors, about 90 CPU-minutes). `make layout` draws hp_osc into build/layout with Magic, and `make extract` writes its
extracted netlist to build/extracted/hp_osc.spice, which the benches run outside signoff then take
in place of the ring, bank and switch schematics. `make ringil` runs the mismatch samples of the
spacing bench (RINGIL_NETLIST=schematic for the schematic core). Each cell's own short bench runs with
`tclsh bench/cell.tcl bench/cell/DECK.sp CORNER RUNDIR`.

## 3 Files

| Folder  | Contents                                                        |
|---------|-----------------------------------------------------------------|
| ip      | Analog cells, one subcircuit a file, and the levels hp_osc, hp_clockgen and hp_analog |
| rtl     | Control logic (hp_ctrl and its modules)                          |
| model   | Verilog-A oscillator and the co-simulated logic of the model    |
| sw      | C bring-up code and its host for the model                      |
| bench   | ngspice decks, the Tcl benches and their measurement library, the logic bench |
| signoff | Sign-off configuration, the locked limits, the pending list     |
| tests   | Tcl unit tests, logic unit testbenches, test inputs in tests/cases, planted faults |
| doc     | Datasheet, registers, drift, injection, mismatch, start, agreement and crossings records, design review table, design failures |
