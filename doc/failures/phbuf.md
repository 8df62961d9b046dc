# Design failures in hp_phbuf

The scratch figures below come from one period of a0 recorded on the ring rig at tt (band 2, FINE
384, the buffer of 33778c6 on every node, extracted core), repeated as a PWL source through 1 kohm
into one buffer with its lane and aux loads, as bench/phbuf.tcl now runs it. A threshold
sensitivity is the change of a delay for a 10 mV shift of one device's threshold, added as a
delvto term to a copy of the kit's subcircuit, and a predicted sigma combines the sensitivities
with the kit's own threshold sigma of each device. Twenty kit seeds were also run for the first
two cells, and they agreed with the prediction within the sampling spread of 20 seeds.

## The old buffer lost its rising edge in a fight between its first devices

The cell of 33778c6 gave a rise delay sigma of 11.6 ps and a fall delay sigma of 3.0 ps over 20
seeds, with 239 and 145 ps nominal delays and a duty cycle of 0.39 at the lane. The ring node tops
out at 1.29 V, so the first PMOS keeps a source-gate voltage of 0.51 V and is never off, and OUT
rises only once the NMOS wins against it. The first NMOS alone gave 0.415 ps/mV of rise delay,
8.5 ps for its 20.4 mV sigma. Deciding at the middle of the swing helps less than its slope
suggests, because the rising slope at 0.9 V (3.3 mV/ps) is only 13 % below the steepest (3.9 mV/ps
near 0.5 V). The fight, not the level, made the spread.

## A self-biased inverter on the node kept most of the NMOS spread

The first coupled cell put a 2 um MIM square between IN and a self-biased inverter (nfet 0.84,
pfet 1.68, l=0.15, xhigh_po feedback of about 540 kohm), followed by three inverters. Twenty
seeds gave a rise sigma of 6.1 ps and a fall sigma of 3.0 ps at 3.2 fF of node load. The first
NMOS still gave 0.23 ps/mV of rise delay. The feedback moves the bias by only some 40 % of a
threshold shift, because the output is a square wave and the loop holds its average, not the trip
point, at the gate's level. The remaining 60 % is divided by the gate's slope, which is the ring's
slope times the coupling ratio (0.67 here). The fix kept the coupling and gave the first NMOS
more area at lower spread (lvt, w=1.2, l=0.25, 10.0 mV), with every device that sets the rising
PH edge longer than the minimum.

## Larger first devices behind a smaller capacitor gave nothing

With the first inverter at nfet w=1 l=0.5 and pfet w=2 l=0.5 behind a 1.6 um square, the
coupling ratio fell to about 0.3, the sensitivity rose as its inverse, and the delays grew to
360 and 500 ps (rise and fall sigma 5.3 and 9.5 ps over 10 seeds). At a fixed node load the
coupled area and the spread trade one for one, so the first inverter was kept small and the
capacitor large (2.5 um square, 12.5 fF).

## A second coupled stage loaded the first

A cell with a second MIM and feedback resistor between the first and second inverters, to take
the second stage's threshold out as well, put 18 fF on the first inverter's output. Its edge
slowed until the first stage saturated late, and 10 seeds gave 4.7 and 5.3 ps. Stages behind
the first are now plain inverters sized for their own spread on the fast edge they see.

## An inverter on VR did no better

With an ideal source at VR as the first inverter's supply (lvt nfet 0.84, pfet 1.68, l=0.15), so
that the top of the swing turns the PMOS off, the first NMOS gave 0.32 ps/mV and the predicted
sigma was 5.0 ps rising and 4.2 ps falling at 2.9 fF. The edge is still decided by one device
turning on along the ring's slope, and a real supply at VR would also take current from the
ring. It was not pursued.

## No inverter on the node reached 1.0 ps

Every cell tried gave a rising-edge sensitivity of the deciding device between 0.19 and 0.32
ps/mV, close to 0.6 to 1.2 over the slope at its gate. Within the old node load of about 4 fF
the deciding NMOS cannot be larger than about 0.3 um2, whose threshold sigma is 10 mV (lvt) or
more, so the buffer's share is some 2 ps. The best cell at 4.0 fF predicted 2.2 ps rising and
2.4 ps falling. Twice the node load would buy a factor of about 1.4 and would take band 0 at
the slow corners below 800 MHz. The 1.0 ps budget stays missed with inverters at this node
load.

## The delay measure wrapped a period at ff_cold

The first record run at ff_cold gave a 400 MHz rise delay sigma of 1274 ps, with seeds from 1.05 to
2500.27 ps. There the buffer decides at its node's mean before the middle of the swing is reached, so
OUT rises within a few ps either side of the input's middle crossing, and the measure took the next
output edge after the input's, a whole period later for some seeds. A delay is now taken to the
output edge within half a period of the input edge, so it can be negative, and the rerun from the
same codes gave 3.36 ps (nominal +0.8 ps, seeds -4.2 to +7.4 ps).

## The cell deck's fixed input levels missed at ss_cold

bench/cell/hp_phbuf.sp first read the stand-in node's edges between fixed levels of 0.26 and 1.04 V
and its delays from 0.65 V. At ss_cold the stand-in did not reach 1.04 V on one edge, the measure
failed and the deck stopped. Its levels are now 20, 50 and 80 % of the swing measured in the same
window.
