# Injection switch and null run failures

## 1 Segment 2 kicked a0 alone while SEG was low

The second segment was a 12 um device from a0 gated by INJ in series with a 12 um device to b0 gated
by SEG. With SEG low, INJ still switched the a0-side device into the floating series node, so every
pulse moved charge on a0 and not on b0. The review put this at about 10 fC per edge. Each segment is
now symmetric: segment 1 is one 6 um device between a0 and b0, and segment 2 is a 12 um device on a0
and one on b0, both gated by INJ, with a 24 um device gated by SEG between them. A segment held off
by SEG therefore kicks a0 and b0 alike. The dummies on stages 1 to 3 copy the same four devices.

## 2 The ring-rig preset ran slow on the analog top

The detector samplers and their 10 um wires load every ring node of hp_analog, and the ring rig
that hp::preset::search uses does not carry them. The first null run (tt, band 3, FINE 336 from the
rig at 800.25 MHz, no preset floating-node voltages) ran free at 787.5 MHz and slipped a cycle every
few reference periods instead of locking. hp::null::run now sets FINE again on the analog top from
two free-running runs 32 codes apart, before any injection. At tt with the preset floating-node
voltages, FINE 336 gave 790.9 MHz and FINE 368 gave 801.2 MHz, so the run used FINE 364.

## 3 EARLY majorities missed a zero inside one run

The first null run at tt and 800 MHz placed the detector zero between runs whose EARLY majorities
differ. The settled offset drifted by 8 to 10 ps within each run (floating bank drains), and at
FINE 364 EARLY changed sign halfway through the run (share 0.44), so neither run had a majority of
ones and no zero was reported. Each injection is now paired with the detector decision that follows
it, and the zero is where a line of the held difference against offset crosses zero, provided
EARLY takes both values over the points and the crossing lies inside their span.

## 4 A deck mixed two versions of the oscillator

The third FINE offset of the first tt null run stopped with "Too many parameters for subcircuit type
hp_capbank": hp_osc.spice, which the deck includes from ip/, had changed in the working tree after
the cell netlist was written. Runs of this block now take every cell from one copy made at the start,
with the blocks of other owners at the last commit.

## 5 Moving START did not choose the crossing at ss_hot

At ss_hot and 800 MHz (band 2, FINE 254 to 256 on the analog top) every null run held the falling
a0 crossing (POL share 0, undisturbed PH0 edge about -400 ps from the pulse centre). Releasing START
half a ring period later left the PH0 edges within 25 ps of the first run's by 30 ns, and a run with
no strong capture phase held the same crossing. Holding INJ_EN low and FINE 32 codes up for 52 ns
after START (half a period of slip at the measured step) moved the phase at the first pulse by only
230 ps, and the run held the falling crossing again. Holding INJ_EN low for the same 52 ns at the
run's own FINE and with no strong capture did give the wanted crossing, and the retry now does that.
The phase that this start meets is set by the ring's start-up drift, so the retry is not certain to
work at other corners.

## make zero stopped before its first figure

`make zero` at ss_hot, ss_cold and ff_cold stopped twice before printing anything. The null run's aim
counted the ring's edges over the last 12 ns, eight of which a 400 MHz ring cannot give, and once the
aim ran on longer, bench/zero.tcl had not loaded the held-code procedure that the null run now calls
for its held window. The aim now runs the free ring on in 24 ns steps until its span holds eight
cycles (the span is 12 ns at 800 MHz, as before), and bench/zero.tcl loads bench/lib/held.tcl.

## The 200-step spur taken at the 50-step held code

The first version of bench/spurstep.tcl held the ring at the code that the 50-step null windows had
found (tt, band 5, FINE 347) and repeated only the aimed capture and the held window, once at 50 and
once at 200 steps a cycle (schematic, commit ef9acb9). At 50 steps the held window gave a correction
of 0.0 ps and a spur of -57.50 dBc. At 200 steps the same code gave an offset of 192.0 ps, a correction
of 15.7 ps every period, EARLY high throughout and -37.32 dBc. The ring's frequency at fixed codes
moves with the time step, here by about 15.7 ps in 20 ns (0.08 %). A steady correction of that size
is a sawtooth of phase whose first harmonic is about -38 dBc, so the figure measured how far the code
was from the 200-step zero, not the step's effect on the spur. The bench now finds the held code at
each step size from that size's own null windows and compares the spurs there.

## The capture does not hold 0.8 % below the preset

bench/lockrange.tcl (schematic, commit ef9acb9) captured the ring at the trimmed preset with SEG high
and stepped FINE by 8 codes a step, 8 reference periods each. Below the preset the ring held -8 codes
and slipped at -16 codes at every corner, which is -0.670 % at tt, -0.641 % at ss_hot, -0.777 % at
ss_cold and -0.663 % at ff_cold against 800 MHz. The fine search may leave the ring 0.8 % from N fREF,
so a capture on the slow side can fail. The settled offsets suggest the cause: the preset holds the
PH0 edge about 200 to 270 ps after the pulse centre, and a slow ring moves it further from the pulse,
where the correction is weaker. No fix has been made. The pulse strength (hp_injsw), the pulse timing
against the held edge, or a tighter fine search are the places to act, and each needs the bench run
again.
