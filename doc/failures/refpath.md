# Reference path failures

## 1 Injection pulse three times too wide

The first pulse chain used four inverters at l = 0.3 um, and the pulse width was 325 ps at tt
(bench/cell/hp_refpath.sp, tt), against 100 to 150 ps. SKY130 inverters at that length were far slower
than the hand estimate. At l = 0.15 um the width fell to 93 ps, so the chain length was set to 0.17 um,
which gives 121 ps at tt, 170 ps at ss_hot and 86 ps at ff_cold.

## 2 Detector clock late with a plain half chain

The first replica delayed CKR by two stages copied from the pulse chain, and CKPD rose 29 ps after the
pulse centre with the 0.15 um chain, then 14 ps after it with the 0.17 um chain (same bench, tt). The
pulse width is the chain delay less about 45 ps, because the NAND fall and the slow NOR rise start the
pulse while only the NOR fall ends it. Half the chain is therefore longer than half the width. The two
replica stages were widened to n 1.6 um and p 3.9 um at the same 0.17 um length, which puts the offset at
+1.5 ps at tt and between -3.4 and +4.8 ps over the five corners.

## 3 Receiver jitter too close to its budget

With a first stage of n 2 um and p 5 um the jitter estimate was 0.17 ps at tt on 0.5 ns edges
(same bench, tt), and it scales with the edge time, so 1 ns edges would have used most of the 0.3 ps.
The first stage was doubled to n 4 um and p 10 um. The estimate is now 0.11 ps at tt and 0.15 ps at
ss_hot on 0.5 ns edges, and 0.17 ps at tt and 0.23 ps at ss_hot in a copy of the deck with 1 ns edges.

## 4 Slope measure failed

`meas tran ... deriv v(pad) at=t_ref` failed at tt when AT was given the name of an earlier measure
result. The bench now takes the derivative as a vector and finds its value where the pad crosses the
receiver threshold.
