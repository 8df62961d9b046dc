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
