# Design failures in hp_bias, hp_phbuf and the lane load

## Start-up pull-up failed model checks at the slow corners

The start-up pull-up was first drawn as a pfet of w=0.42 and l=20 to keep its current under 1 uA. At
ss_hot and ss_cold the operating-point deck stopped before any analysis, because the kit's model bin
for that geometry has a negative Pclm and BSIM4 rejects it as fatal. The length was cut to 8 um, which
falls in a bin that passes at every corner and draws 1 to 2 uA.

## Supply parameter was not visible in the control block

The first hp_bias bench computed p_bias_uw from `{vdd}` inside `.control`, where the parameter is not
substituted. The figure was never printed, and the run still passed at tt, because the cell runner's
error pattern was written with `\b`, which Tcl reads as a backspace, so ngspice "Error:" lines were not
caught. The supply voltage is now measured from the source node, both benches check their own figures
and end with `quit 1` when one is missing or out of range, and the runner's pattern now uses `\y` and
also fails on a vector that is not available (tests/spice.test.tcl).

## Start-up time was read on a ringing current

hp_bias.sp first took t_start_ns at the first 90 % crossing of the current in a 0 V source in series
with the load. At ff_cold the current then fell back to 0.83 of its final value, and with the last
crossing t_start_ns became 626 ns, although every bias node had settled within 20 ns. The slow tail was
trap integration ringing in the load's capacitive current, which stopped only at the next breakpoint.
The bench now measures the channel current of the load device. At ff_cold t_start_ns is 10 ns, with a
peak of 53 uA against 19 uA final.

## Phase buffer duty cycle was pulled by the fixed first inverter

With the lane driver at nfet w=2 and pfet w=4, hp_phbuf.sp at tt gave duty_out = 0.45, with the
rising path 46 ps slower than the falling one. Nearly all of the skew is in the fixed first inverter,
whose threshold sits above the middle of a 0 to 1.4 V input (IN to X is 97 ps falling and 54 ps
rising). The lane driver was changed to nfet w=1 and pfet w=6, which gives duty_out = 0.48 against an
input duty of 0.49 and a skew of 7 ps at tt. The skew still depends on the ring supply. With VR = 1.2 V
it is 82 ps at tt and duty_out is 0.41 (scratch run of the same bench).
