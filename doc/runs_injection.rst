================================
holdphase injection run record
================================

1 Runs
======

Both benches run the analog top (hp_analog with its eight lane loads) without the logic, on the null
deck of bench/lib/null.tcl in ngspice's pipe mode, at 800 MHz (N = 16). The preset codes come from
the product's search order on the ring rig, and FINE is set again on the analog top from two
free-running windows 32 codes apart, as in the loop bench. The ring then runs free until its a0 - b0
rising crossing will meet a pulse centre within a tenth of a cycle, and INJ_EN rises with SEG high for
the 6-period capture.

Every figure below is from the schematic (transistor cells with junction areas and ``cw_`` wire loads),
at commit ef9acb9 with the bench files of this record added (the steps setting of the null run,
bench/spurstep.tcl and bench/lockrange.tcl, committed later with small changes that leave the runs
alike). The benches ran from a copy of that tree, so that the cells could not change under a run,
with one ngspice thread a run. That commit still had the counter in the null deck, and its clock ran
in clear (0.16 mW more, see the counter design failure notes). CPU minutes are user
plus system time of the bench and its ngspice processes.

2 Spur at 200 steps a cycle
===========================

``tclsh bench/spurstep.tcl --corner tt`` runs the loop bench's null windows (FINE offsets -4 and +4
from the trimmed preset, 4 settling and 4 measured reference periods each) and the held window at the
code of the detector zero (5 settling and 8 measured periods), once at 50 and once at 200 steps a
cycle. Each step size finds its own held code, because the ring's frequency at fixed codes moves with
the time step. The spur is 20 log10(\|Phi(fREF)\|/2) of the PH0 rising crossings over the 8 measured
periods.

The recorded figures come from two runs of the same calls at tt, because the whole bench would not
have finished within the time of this record. The 50-step half is the null search of the bench's
first version, which ran the same hp::null::stepped call with the trim inside it. The 200-step half
is a script in the run folder, not kept in the project, which made the preset search, the trim and
the 200-step hp::null::stepped call of the present bench. Null, strength and zero at 50 steps were fitted again
from the points that run printed (0.1 ps resolution). The first version's run took 64.1 CPU-minutes
with its two shortened runs, and the 200-step half 64.4. The bench itself has not been run whole.

The table gives the figures of both halves.

==============================  ============  ============
Figure                          50 steps      200 steps
==============================  ============  ============
Null                            218.9 ps      217.8 ps
Injection strength beta         0.570         0.571
Detector zero                   218.1 ps      217.9 ps
Held FINE code                  347           345
Offset at the held code         217.0 ps      214.3 ps
Correction at the held code     0.3 ps        1.7 ps
spur_dbc, held window           -57.48        -53.31
==============================  ============  ============

The 200-step spur is 4.2 dB above the 50-step one, and both lie more than 23 dB under the -30 dBc
limit. The 200-step held window kept a correction of 1.7 ps a period against 0.3 ps at 50 steps,
because its code lay further from its own zero, and that may account for part of the difference. It
was not separated. At 200 steps the held code is two codes lower, so the ring runs about 0.08 % faster
at fixed codes than at 50 steps. Null, strength and zero agree within 1.1 ps and 0.002.

3 Lock range
============

``tclsh bench/lockrange.tcl --corner C`` aims and captures the ring at the trimmed preset as in
section 1, keeps SEG high throughout, and steps FINE away from the preset in steps of 8 codes, each
held for 8 reference periods, until the ring slips. The up side runs first, and the down side runs in
a fresh session from a new capture. A step slips when the PH0 crossing nearest one injection centre is
not N crossings after the one nearest the centre before (checked over the step's eight injections and
the last one of the step before), or when the settled offset of the last two whole injections moves by
more than a quarter of the ring period. Each side is capped at 12 steps. The preset itself must hold
for 8 periods, with POL reading the wanted crossing.

After the slip, INJ_EN falls in the same session and the ring runs free at the first slipped code,
the last held code and the preset (20 settling and 12 measured cycles each). The detune of a code is
its free-running frequency against 800 MHz, in percent. These short free-running runs replace the
trim's two windows, because the bracket codes lie up to 37 codes outside them.

The table gives, for each corner, the detune of the last code that held and of the first that
slipped on each side, as magnitudes.

==========  =========  =============  ==========  ===============  ===========
Corner      Held up    First slip up  Held down   First slip down  CPU minutes
==========  =========  =============  ==========  ===============  ===========
tt          0.600 %    0.931 %        0.334 %     0.670 %          43.0
ss_hot      0.577 %    0.858 %        0.357 %     0.641 %          42.5
ss_cold     0.768 %    1.132 %        0.408 %     0.777 %          47.0
ff_cold     0.677 %    0.990 %        0.350 %     0.663 %          52.7
==========  =========  =============  ==========  ===============  ===========

Every side slipped well inside the 12-step cap, at +24 codes above the preset and at -16 codes below
it at every corner, so one step of 8 codes (0.28 to 0.37 % here) brackets each limit only coarsely.
The preset code itself ran free within 0.04 % of 800 MHz at every corner.

No corner is shown to hold 0.8 %. Below the preset the ring slipped at 0.64 to 0.78 % at every
corner, so the capture with SEG high does not hold the +/-0.8 % that the fine search may leave. Above
the preset the last held and the first slipped detune straddle 0.8 % at every corner, and the bench
does not decide that side at this step size.

The range is lopsided. At the preset the undisturbed PH0 edge settles 200 to 267 ps after the pulse
centre, close to the null. A fast ring moves the edge towards the pulse centre (-18 ps at +16 codes at
tt), while a slow ring moves it away, to 336 ps at -8 codes at tt and 431 ps at ss_cold, where less
of the crossing lies under the pulse. This reading rests on the settled offsets alone and was not
tested separately.

Two steps held only by the quarter-period rule. At +16 codes the settled offset was still moving by
62 ps (ss_cold) and 175 ps (ff_cold) in the step's last period, so those rings were drifting and would
probably have slipped in a longer step. Every other held step moved by less than 11 ps in its last
period.

4 Open items
============

The items below remain open after these runs.

- The capture slips under 0.8 % below the preset at every corner. The pulse strength, the pulse
  timing against the held edge or the fine search must change, and the lock-range bench must then
  run again.
- Above the preset a step of 8 codes does not decide 0.8 %. Steps of 2 codes between the last held
  and the first slipped code would.
- Commit 0bf5f04 changed the null deck (the idle counter left out) and the aim after these runs, so
  both benches must run again at the current commit before their figures are used as limits.
- bench/spurstep.tcl has not been run whole, and ff_hot and ff_hot_hv were not run by either bench.

5 Spur over 32 reference periods
================================

``tclsh bench/spurwindow.tcl --corner C`` (``make spurwindow``) runs the loop bench's preset search,
trim and null windows at 50 steps a cycle (FINE offsets -4 and +4, 4 settling and 4 measured reference
periods each). It then holds the ring at the code of the detector zero for 5 settling and 32 measured
periods, set by the held_count setting of hp::null::stepped, which stays at 8 in the loop bench. The
spur is taken from the PH0 rising crossings of that one held window, over all 32 periods, over the last
8 and over each block of 8 in turn. The first block covers the same periods after the step to the held
code as the 8-period window that CI reads, so it stands for the CI figure within the same transient.
The 32-period spur computed from the waveform file agreed with the null run's own held figure.

Both runs were made from a copy of commit 6a85dae with the bench files of this section added, on the
schematic with the null deck of that commit (the counter's stages left out and its front end kept).
The two corners ran side by side, each with one ngspice process at a time and one thread, while other
jobs shared the machine. Wall time and CPU minutes (user plus system) are for the whole bench.

The table gives the held window at each corner, spurs in dBc.

===================================  ============  ============
Figure                               tt            ss_hot
===================================  ============  ============
Preset band, FINE on the analog top  5, 346        3, 388
Held FINE code                       347           389
Offset at the held code              216.7 ps      242.1 ps
Correction at the held code          0.4 ps        0.6 ps
Spur, periods 1 to 8                 -57.48        -51.77
Spur, periods 9 to 16                -57.40        -51.76
Spur, periods 17 to 24               -57.35        -51.78
Spur, periods 25 to 32               -57.33        -51.79
Spur over all 32 periods             -57.41        -51.78
CI figure (8 periods)                -57.5         -51.8
Wall time                            25.0 min      24.7 min
CPU minutes                          24.9          24.6
===================================  ============  ============

The 8-period reading stands for the 32-period one at both corners. CI's window (periods 1 to 8) reads
0.07 dB under the 32-period spur at tt and 0.01 dB above it at ss_hot. The last 8 periods read 0.08 dB
above it at tt and 0.02 dB under it at ss_hot. At ss_hot the blocks lie within 0.03 dB of each other.
At tt the spur rises by 0.15 dB from the first block to the last, while the held offset moves from
217.1 to 216.5 ps and the correction from 0.2 to 0.5 ps a period, so the held ring is still drifting
slowly there. Both corners lie more than 21 dB under the -30 dBc limit.

Note that the held window enters the null line with 32 points instead of 8, so the null and zero that
this bench prints are not the loop bench's figures and are not recorded here. ss_cold and ff_cold were
not run with the 32-period window.
