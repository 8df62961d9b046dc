# Drawn core design failures

## 1 First floorplan ran at 0.43 of its schematic

The first hp_osc layout placed eight node tracks at 0.64 um pitch in met3 through four stage columns
10.8 um apart, the bank bit lanes on the outer edge of each bank and the injection group beside each
slice. Band 0 came out at 654 MHz against 1528 MHz on the schematic (osc bench, tt, extracted and
schematic). Removing groups of extracted capacitors from the netlist one at a time showed where the
load sat. Without the ring-to-ring coupling the extracted ring ran at 845 MHz, without the bank bottom
plate nets at 841 MHz, and with no wiring at all at 1618 MHz, so the devices themselves matched the
schematic. The steps below were taken in turn, each on the osc bench at tt (extracted).

| Step                                                              | Band 0 (MHz) |
|-------------------------------------------------------------------|--------------|
| First floorplan                                                   | 654          |
| Tracks at 1.0 um pitch, dummies on VSS, bit lanes inside the bank | 693          |
| Tracks a2 a0 a3 a1 out from the axis, 1.0 um pitch                | 722          |
| MIM bottom plate at the minimum surround (bot_surround 0.14)      | 743          |
| Top plate bars narrowed below the array                           | 748          |
| Ring source and drain stripes in li, met1 only under vias         | 764          |
| Glide of the b half 0.5 to 0.76 um                                | 767          |
| Bank switch stripes in li                                         | 775          |
| Injection switch stripes in li                                    | 805          |
| Node bar moved off the slice VSS rail                             | 818          |
| Bridge halves of the injection switch as nf=2, symmetric drains   | 819          |
| Ring gate heads without met1 pads                                 | 825          |

The li stripes add resistance that the sign-off extraction leaves out. With resistance extracted as
well (parasitics = "rc" in a scratch copy of signoff/hp_osc.toml, osc bench, tt) the layout of the
748 MHz step gave 722.6 MHz and the final layout 782.8 MHz, so the li steps are kept.

Track pitches of 0.85, 1.3 and 1.5 um, a wider gap at the axis, and gate lanes moved off the source
stripes each gave the same speed within 0.5 %, so they were not kept.

## 2 Unfilled plates broke the MIM spacing rule

To cut the bottom plate area, the plates of one bit were first left as separate units joined in met4.
Magic reported 1664 capm.11 errors, because a MIM must keep 1.34 um from any metal3 plate that is not
its own, and the rule takes a separate plate as another net. The row gaps within one bit were filled
in met3 again, and column 1 opens a 0.7 um wider gap wherever the bit changes.

## 3 Injection group under the lanes was slower

Placing the injection group under the slice lanes let the column pitch shrink from 10.8 to 9.0 um,
but band 0 fell from 743 to 698 MHz (osc bench, tt, extracted). The group's lanes sat 0.5 um from the
slice lanes and raised the coupling between a0 and b0 from 3.7 to 4.6 fF, and the banks at 9.0 um
coupled across their 1.27 um gap. With li stripes the same arrangement gave 759 MHz against 805 MHz
for the group beside the slice, so the group stays beside the slice.

## 4 The osc bench's period search was too short at ss_hot

The first osc deck took the period from a 12 ns run at 20 ps steps. On the extracted core at ss_hot
the eighth crossing came after 12 ns, the measure failed and the deck stopped with its start-up
message although the ring was running. The search run is now 25 ns long.

## 5 Band 0 misses 800 MHz at the slow corners

With every step of note 1 in place the locked row fails at ss_hot and ss_cold (signoff run
signoff/hp_osc.toml, extracted).

| Corner  | Extracted (MHz) | Schematic with cw_ (MHz) | Ratio |
|---------|-----------------|--------------------------|-------|
| tt      | 825.0           | 1527.6                   | 0.540 |
| ss_hot  | 758.3           | 1376.5                   | 0.551 |
| ss_cold | 765.1           | 1422.8                   | 0.538 |
| ff_cold | 889.0           | 1672.6                   | 0.532 |

On the last extraction, removing the bank bottom plate nets from the netlist gives 965 MHz at tt, the
ring-to-VSS coupling 912 MHz and the coupling between non-neighbouring ring nodes 931 MHz. The bottom
plates load the node at band 0 because the bridge PMOS and the MIM make each bottom plate follow its
node, so every plate's 9 to 11 fF to the substrate is charged on each edge. The schematic carries none
of this. The 31 MIM top plates also add about 3.4 fF to VSS on each node in Magic's extraction,
although the bottom plate lies under them. The 0.8 ratio of the plan is not reached by layout alone,
and the row is open until the schematic or the plan changes.

The same loads set the ring bench's range on the drawn core (`tclsh bench/ring.tcl --corner C` on
build/extracted/hp_osc.spice from `make extract`, and `signoff sim signoff/holdphase.toml ring
--corner ss_hot`, working tree after 6b32639). Band 0 at full FINE reaches 862.6, 699.4, 718.2 and
1055 MHz (tt, ss_hot, ss_cold, ff_cold) against 1547, 1240, 1312 and 1910 MHz on the schematic, a
ratio of 0.55 to 0.56, and the node capacitance the bench reads is 90 to 96 fF. range_high fails at
both slow corners, so neither has an 800 MHz preset. Band 31 at zero FINE is 122 to 235 MHz and
the least overlap 0.83 to 1.30 step, both with margin. Closing the slow corners needs a re-planned
ring (about 1.3 times the current at full FINE for 800 MHz with the planned margin, or the bank's
plate and track loads halved), which was not attempted in this change.

The fix was in the ring, not the layout. With the load set by wiring and plates, band 0 at a fixed
current depends on how low VR sits, and widening every device only traded a lower VR for more gate
load (the osc deck at tt on copies of the extracted netlist with every ring device 1.5 and 2 times
wider gave 836 and 817 MHz). Low-threshold pull-downs, a main
pull-down 1.5 times wider and a latch at the least lvt width (0.42 um fingers, p 0.66 um) lower VR
by about 0.1 V at 1.0 mA. Drawn in the same floorplan (the lvt n row fits under the same row
height, area unchanged), the extracted core runs band 0 at 951.0, 896.7, 867.3 and 1003.6 MHz
(`signoff sim signoff/hp_osc.toml osc` at tt, ss_hot, ss_cold and ff_cold, extracted), and the row
is met at every corner. On the scaled copy of the old extraction the phase spread under mismatch
did not grow: the eight differential crossings of the free-running core (1.0 mA, band 0) were at
most 3.0 to 5.2 ps from even spacing over seeds 1 to 4 at ss_cold and ff_cold, against 5.5 to
7.3 ps for the old ring over seeds 1 to 3 at tt.

## 6 Stage delays were unequal at the crossings

On the analog top at tt (`tclsh bench/balance.tcl`, band 2, FINE 384, free-running, extracted) the
adjacent spacing errors at the differential crossings were +3.81, -1.02, +1.48, -4.15, +3.55, -1.26,
+1.92 and -4.19 ps. Each error is the delay of the stage that drives the later phase less T/8, so
stage 1 ran 3.7 ps slow, stage 3 1.7 ps slow, stage 2 1.1 ps fast and stage 0 4.2 ps fast. With every
extracted capacitor removed the eight errors were within 0.08 ps, and with the couplings between
ring nodes replaced by 56 fF to VSS on every node within 0.8 ps, so the cause is the coupling between
the node tracks and not the devices, the detectors or the static load.

The loads were not unequal in the way the Miller-weighted sums suggested (stage 2 carried 57.5 fF and
ran fast). Runs with 2 fF added to VSS on one stage, or between one pair of nodes in both halves,
gave the sensitivities. A coupling to a node that switches later slows a node, and the other node
gains about as much, on top of the load that the coupling adds. In the table below (ps per fF, both
halves) the four figures are the changes of the stage 0, 1, 2 and 3 delay errors.

| Added 1 fF                 | Stage 0 | Stage 1 | Stage 2 | Stage 3 |
|----------------------------|---------|---------|---------|---------|
| to VSS on stage 0          | +0.61   | -0.31   | +0.06   | -0.36   |
| to VSS on stage 1          | -0.52   | +0.64   | -0.23   | +0.12   |
| between a0 and a2          | +1.48   | -0.77   | -0.10   | -0.60   |
| between a0 and a3          | -0.93   | +0.01   | -0.06   | +1.00   |
| between a1 and a3          | -0.68   | +1.56   | -0.69   | -0.19   |
| between a1 and b1          | -0.98   | +1.39   | -0.37   | -0.03   |

## 7 Track moves alone could not balance the stages

With the tracks at full length, 45 sets of positions (a2 0.8 or 1.0 um, a0 1.6 to 2.0, a3 2.8 to
3.2, a1 4.2 to 4.8, dummy 5.5) were drawn and extracted, and their errors were estimated from the
sensitivities of note 6. No set came below 1.8 ps. With a0 0.6 um from a2 the estimate reached 1.2 ps
but the Miller-weighted wiring grew by 1.1 %, because drawing a0 towards a2 trades coupling at 45
degrees for coupling at 90 degrees.

## 8 A dummy at 6 um left the injection dummies' gates open

The slices are lifted with the dummy track. With the dummy at 6.0 um the slice VSS rail rose above
the end of the INJ strip of each injection group (6.25 um), and LVS found the INJ gates of the three
dummy groups on a net of their own. The dummy was kept at 5.5 um or less.

## 9 Tracks trimmed to their vias

Every node track was drawn from its first via to its last instead of over the whole channel (stubs
of up to 14 um at the ends). The wiring fell by 2 to 3 fF a node and the ring at band 2 rose from
800.4 to 816.7 MHz, but stage 0 stayed 3.8 ps fast (errors +2.05, +0.17, +1.48, -3.74, +2.21, -0.04,
+1.96, -3.82 ps). All 24 orders of the four tracks, trimmed, were estimated as in note 7, and stage 0
came out at least 2.6 ps fast in every one, so the order a2 a0 a3 a1 was kept.

## 10 Trimmed tracks with a0 drawn in

With the tracks trimmed, a2 at 0.8 um, a0 at 1.5 um, a3 at 2.8 um, a1 at 4.2 um and the dummy at
5.5 um, the errors were +0.26, +0.83, +0.89, -2.18, +0.69, +0.57, +1.32 and -2.07 ps (815.0 MHz).
Stage 0 was still 2.1 ps fast and stage 3 1.1 ps slow, the pattern that the coupling between a0 and
a3 gives.

## 11 Shield between a0 and a3

A VSS track 0.3 um wide was drawn in the 1.3 um gap between a0 and a3 (b0 and b3), tied to the dummy
in met3 past the ends of the a3 and a1 tracks. Starting at x = 20 um it left a worst error of -0.99 ps
(809.9 MHz). Over the whole run that a0 and a3 share (from 13.5 um, 12.8 um in the b half) the errors
are -0.33, +0.15, +0.32, -0.16, +0.39, -0.31, +0.59 and -0.37 ps at 807.7 MHz, and this layout is
kept. The extracted wiring is 718.7 fF against 724.0 fF, osc_band0 rose by 1.0 to 1.1 % at every
corner, and the cell grew by 1.0 um in height to 6760.9 um2 (runs_balance.rst).

## 12 Seeds drew differently on two extractions

The kit draws each device's threshold in the order that ngspice reads the devices, and Magic numbers
the devices of a layout by position. On the old and the new extraction the same seeds 1 to 7 were two
different sets of samples, and the spread about the nominal part came out at 1.72 and 2.48 ps. The
balance bench now writes the core's devices in one order sorted by their nets and sizes, so that a
seed gives each device the same draw in both layouts, and then gives 2.31 and 2.25 ps.
