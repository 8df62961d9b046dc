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

## 5 POL blind while injection was off

Both detectors sampled on INJ, which hp_pulsegen holds low while INJ_EN is low, and POL's holds kept a
running average. Before a capture POL therefore held its last value. On the analog top at tt with
INJ_EN low and the ring 1.6 % slow (review finding R19), POL read 1 on all 30 reference edges while
the ring slipped seven cycles against CKR, so the logic could not aim its capture from POL. The
detectors, the dummy samplers and the strobe now run on SMP, an ungated copy of the pulse, and POL's
holds are equalized by RST every period. ``make polrun`` then reads POL in step with the ring's phase
at tt and ss_cold ("holdphase capture record", section 1).

## 6 Sampling pulse late at half width

The first SMP path copied the INJ path from the NAND on at half its width, sharing the delay chain,
and SMP rose 9.9 ps and fell 10.8 ps after INJ at tt (bench/cell/hp_refpath.sp with the real switch,
detector and dummy sampler loads), with a 10 to 90 % rise of 56 ps against 47 ps. The SMP load (eight
sampler gates, the strobe input and 80 um of wire) is nearer 0.7 of the switch load than half.
Widening the last stage alone made it later (13.4 ps), because smpb then carried more gate. The whole
path was set to 0.7 of the INJ path and its last stage sized on the bench (n 3.8 um, p 8.2 um), which
puts both SMP edges within 0.7 ps of INJ's at tt and within 1.4 ps at ss_cold and ff_cold.

## 7 Injection pulse wider once the chain drove two NORs

With the SMP NOR on ckrd the INJ width rose from 119.2 ps (the earlier cell on the same bench loads)
to 134.7 ps at half width and 138.1 ps at 0.7, because ckrd's rise, which ends the pulse, carries the
second NOR's gates. Making the chain's last stage 1.5 times wider moved the delay into dl3 and gave
back less than 1 ps. The chain length was cut from 0.17 to 0.16 um, which gives 122.3 ps at tt.
