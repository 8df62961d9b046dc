# Design failures in hp_counter

## 1 Stage 0 stopped counting at 1.5 GHz at tt

The first hp_counter had a full static latch on every TSPC node, with the feedback inverter at
w=0.42 and l=0.6. In bench/cell/hp_counter.sp at tt with CLK at 1500 MHz the count was 3 instead of
480, although the same deck counted 480 at ss_hot. The x keeper fought the two series pfets of the
input stage while the clock was low, so x reached only 0.85 V in the 330 ps low phase and the
precharge stage never evaluated again. The x keeper was reduced to one nfet, and the y pull-down
keeper to another, both returning through the clocked foot of the precharge stage, so neither is on
while the clock is low. In a scratch deck at tt and 1500 MHz, x then rose to 1.7 V within 200 ps.
The bench counts 256, 480 and 57 at 800, 1500 and 180 MHz at ss_hot, tt, ff_hot_hv and ff_cold.

## 2 The count decode printed no value

The first bench decoded the bits with `(b0 > half)` inside `let`. ngspice reads `>` in a control
line as an output redirect, so the line wrote a file named `half)`, cnt was never defined and
cnt_800 printed empty. The run still exited zero, because the runner does not catch ngspice
"Error:" lines. The decode now uses `gt`, and the bench ends with `quit 1` when a figure is missing,
the count is more than one from the expected count, or the idle power at 800 MHz exceeds 100 uW.

## 3 The cleared counter drew 71 uA

Between counting windows the logic holds CNT_CLR high, which is all of tracking. An operating point
of the counter with CNT_CLR high and CNT_EN low at tt drew 71 uA. The clear pulls stage 0's y node low
through the clocked foot, which is the state a cleared stage holds with its clock high, but with the
gate closed the gated clock rests low, so the precharge pfet fought the clear. On the analog top at
tt the counter added 0.16 mW while tracking, against its 0.1 mW budget, although it counted nothing.
The stage-0 clock driver is now a NAND with clrb, so the gated clock is forced high in clear, and the
cleared counter drew 9.5 nA at the same operating point with its clock stopped.

The clock was first also stopped at the counter's input by a second NAND with clrb, so that the
whole counter would be static in clear. The cell bench, which now holds CNT_CLR high for its first
39 ns, then counted 59 instead of 58 at 180 MHz at ff_cold. The synchroniser had rested since the
operating point, in the enabled state, and its first clock after the clear let one pulse through to
stage 0 at 42 ns, two nanoseconds after the clear fell; the same deck with the earlier counter
counted 58. After power-up that would add one count to the first window. The input gate was taken
out, so the front end (clock and clear buffers, synchroniser and clock gate) runs between windows as
before and flushes the disabled state, and only the ten stages hold still in clear. The counter is
split into hp_counter_front and hp_counter_stages for that reason. The cell bench checks that the
power in clear exceeds the power with the gate closed by no more than 10 uW: at 800 MHz they are
37.5 and 37.2 uW at tt and 41.3 and 41.0 uW at ff_cold, where the contention added 128 uW.
