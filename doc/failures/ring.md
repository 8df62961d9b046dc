# Ring core design failures

## 1 Band inputs shorted to the ring's b nodes

hp_osc first carried its band inputs as B0 to B4 beside the ring nodes b0 to b3. SPICE names are not
case sensitive, so B0 to B3 and b0 to b3 were one net each, the band drivers held half the ring, and a
scratch deck at tt showed the ring parked in a DC state. The band inputs of hp_osc were renamed BAND0 to
BAND4. The port order is unchanged, so instances that connect by position are not affected.

## 2 Twice the minimum length was too slow

With every ring device at l=0.3, the loaded ring ran at 0.71 GHz at band 0 from a fixed 1.5 V rail
(scratch deck at tt with an ideal rail), far below the 1.5 GHz needed. At l=0.15 the same deck gave
1.83 GHz at 1.5 V and 1.29 GHz at 1.3 V, so every ring device was kept at the minimum length.

## 3 Model parameter check failed at ss_hot

A capacitor-bank switch drawn as w=4 nf=4 (1 um fingers) at l=0.15 stopped the ss_hot run with
"Fatal: Pclm = -0.0686 is not positive", and w=6 nf=4 stopped it with a negative u0. The bank switches
were redrawn as w=0.5 nf=1, w=1 nf=1, w=2 nf=2, w=4 nf=2 and w=8 nf=4, which pass at every corner run.

## 4 Fine range short at band 31

With the DAC floor at 100 units (hp_osc bench, tt), band 31 gave a fine range of 19.8 %. The floor was
lowered to 90 units and the header ratio raised from 16 to 17.5, which gave 21.9 % at tt but 19.1 %
at ss_hot (hp_osc bench). The floor was then lowered to 80 units and the header ratio raised to 19.
The price is a larger FINE step, about 0.05 % of f at tt instead of 0.04 %.

## 5 Start from the latch pattern settles 1.6 % slow

Started from a0 = a2 = b0 = b2 high and the other nodes low, with START low, the ring reaches the wanted
mode with the right phase order (hp_osc bench at tt, ss_hot and ff_cold), but band 0 at mid FINE runs
1.6 % below a start from rest and stays there over 70 ns. The cause is the floating drain of each off
bank switch. A node that starts high pulls that drain below ground on its first fall, the junction
clamps it, and the MIM keeps the charge, which changes the off-state load. Only leakage removes it. No
circuit change was made, because the loop calibrates after every start. The bench check allows 2 %.

## 6 The floating drains also make the ring drift after start

The same floating drains move for microseconds after every start. At band 3, FINE 269, tt (ring rig of
the loop bench, 1.2 us from START release) the ring ran at 799.5 MHz over its first 25 ns, 801.1 MHz
after 100 ns and 802.4 MHz after 1.1 us, with VR steady to 0.1 mV. The off drain of bank a1 bit 4 swung
from -0.49 to 0.87 V at first and from -0.34 to 0.95 V after 0.5 us, so its junction is pumped on each
negative swing and recovers only by leakage. The loop bench now takes its preset code after 80 cycles,
and tracking follows the rest. A defined DC level on each off drain is still to be designed (pending,
capbank_drain_bias), because it needs a bias that the bank's pins do not carry.

## 7 Drain bias on the old switches slowed band 0

A minimum PMOS across each MIM unit, gated by its band bit with its nwell on VR, holds every off
bottom plate at the node's own level, because it conducts while the node is high. With it, band 0 at
FINE 256 held 1082.57 MHz to within 0.001 % from 20 ns to 1.1 us after release (ring rig with the
real bias and DAC, tt, schematic). The floating drains had moved the same rig 0.27 % between the 100
to 200 ns and the 1.0 to 1.1 us windows. With the switches at their old widths, however, band 0 at
full FINE fell from 1253 to 1194 MHz on that rig, because the PMOS junctions and its inverted
channel add 2 to 3 fF to each node. Every switch was halved (bit 0 at the 0.42 um minimum, bit 4 at
4 um), which keeps the estimated on-state R x C near 15 ps and gave 1291 MHz.

With the bias in place, the start from the latch pattern (note 5) runs within 0.01 % of the kicked
start (start cases on the ring rig at tt and ss_cold), so the hp_osc bench now checks it to 1 %.

With the PMOS gates tied to VR, so that they never conduct, band 0 ran 2.3 % faster (1406 against
1374 MHz, tt, start devices at 2 um). This is the cost of the bias, probably the PMOS channel charge
while the node is high. No other check for loss in the off bank was made.

## 8 Latch, ring scale and PMOS ratio for band 0

With the halved switches and the drain bias, band 0 at full FINE gave the following figures (ring
rig with the committed bias, DAC and injection switch, tt, schematic).

| Change                                   | Band 0, MHz | VR, V |
|------------------------------------------|-------------|-------|
| latch 1.2 x feed-forward (as before)     | 1291        | 1.374 |
| latch 1.4 x feed-forward                 | 1228        | 1.366 |
| latch 1.0 x feed-forward (kept)          | 1354        | 1.381 |
| all ring devices x 0.8, latch 1.2        | 1305        | 1.457 |
| PMOS 1.8 x NMOS, latch 1.0               | 1359        | 1.421 |
| start devices 2 um, latch 1.0            | 1374        | 1.381 |

The smaller ring and the lower PMOS ratio gained 1 % or less and raised VR by 40 to 80 mV, while the
header has only 0.23 V left at ss_cold (hp_osc bench, band 0, full FINE), so neither was kept. The
2 um start devices gained 1.4 %, but with START held (ff_hot_hv, band 0, full FINE) a0 rose to
0.50 V against 0.21 V with 4 um devices, so the 4 um devices stay. Band 0 is still short of the
1.5 GHz budget at tt (1354 MHz on the rig).
