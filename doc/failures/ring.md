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
