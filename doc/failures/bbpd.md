# hp_bbpd design failures

## 1 The bare StrongARM sampled 36 to 63 ps after the CKPD midpoint

With INP and INN on the input pair directly, OUT flipped when the CKPD midpoint came 36 ps before the
INP/INN crossing at tt and ff_cold and about 63 ps before it at ss_hot (scratch copy of the cell bench,
coarse dt sweep). The input pair integrates over the tail's turn-on and the discharge of sp/sn and dp/dn,
so the effective sampling instant lies well after the clock edge, and the clock cannot be moved earlier
without adding load to CKPD. Each input now passes through two inverters before the pair. Their delay
follows the aperture over corners because both are set by the same device speed.

## 2 The first input buffers overshot by about 10 ps

The first sizing (0.42/0.84 then 0.84/1.68, n/p in um) put the flip at +9.5 ps at tt, +11.5 ps at
ss_hot and +8.5 ps at ff_cold (same scratch sweep, 1 ps steps). The offset moved more with the p/n
ratio of each stage than with the overall size, and a larger second stage moved it later. Adding
junction areas to the buffer devices then moved tt by a further
6.5 ps. The first stage now has a 1.3 um pfet and the second stage a 0.84 um pfet, which gives
-0.9 ps at tt, +0.1 ps at ss_hot and -1.5 ps at ff_cold on the cell bench.

## 3 A comparison in a control-block let wrote a file

`let decision = v_out > half` was read by ngspice as output redirection, so the decision took the
value of v_out and a file named half appeared in the run folder. The bench uses gt, lt, eq and ne in
every expression and condition.

## 4 A timed strobe could not follow the injection null

The detector first sampled aux0 against aux4 at a CKPD edge made from CKR by a copy of the buffer path
and half the pulse chain. A strong switch holds the crossing until it releases it, so its null lies
near the end of the pulse, and the null also moves with the pulse width, the band and the ratio N,
while a copy of the buffer path follows none of them. The loop figures on record for that design were
a static phase error of -47.9 ps at tt and +67.2 ps at ss_hot (loop bench, not run again here). The
detector now integrates a0 - b0 over the pulse itself on two 50 fF holds, through switches gated by
INJ, and the StrongARM compares the holds after the pulse. The held difference has the sign of the
charge that the switch moves, so the decision flips at the null with no timed delay. In the first
null run (tt, 800 MHz, band 3, FINE 363 and 364 on the analog top) the zero fell 3.2 ps before the
null, with a strength of 0.69.


## 5 The cell bench's bracket could not hold every mismatch sample

The first 30-sample run at tt (`tclsh bench/mismatch.tcl --corner tt --samples 30 --split 1`, schematic,
seeds 1 to 30) used the cell bench's own bracket of -30 to +30 ps. It stopped at seed 6, where OUT read
early at both ends, so that sample's zero lay beyond +30 ps (39.5 ps with a wider bracket). A bracket
of +-100 ps then failed on the nominal deck itself, because the late calibration run landed at 96.7 ps
and the bench allows 3 ps (at +-80 ps, seed 6 landed at 76.9 ps). The samplers draw charge through the 2 k sources and move the crossing by
more than that when the pulse sits far from it. The bracket is now +-60 ps (`--window 60`), which the
nominal deck passes, and a sample whose zero lies outside it fails the run. With it, seeds 13 and 30
at tt still lie beyond +57 ps, and seed 17 failed the landing check of its late run (56.97 ps) with
its zero near -6 ps. That seed passed with +-50 ps. At ss_hot, 7 of 30 seeds lie outside +-58 ps.
These samples are reported as failed in doc/runs_mismatch.rst. The circuit was not changed.
