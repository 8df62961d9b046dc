# Design failures in the agreement bench

## 1 Model twins with the logic are not comparable

The first model twins ran the fitted model as the loop bench's settling run does, from the preset
capture with the logic moving FINE, stepped 20 reference periods after the lock flag. In a trial
with a made-up tuning curve (not fitted at any corner), FINE toggled between two codes three
times within the ten measured periods in the unstepped twin and once in the stepped one. Their error overshot to 59.7 ps against a 50 ps step, while the same curve at static
codes settled to 50.0 ps. The transistor twins hold FINE static and have no logic, because a
closed loop on transistors costs about 90 CPU-minutes a run. The model twins that are compared
now hold the codes static too (the logic still runs but its codes and INJ_EN no longer reach the
oscillator). The twins with the logic are kept as a check. In the bench runs with the fitted
curve they tracked three codes above the held code and changed FINE twice within the ten periods
(both tt twins, the unstepped ss_hot twin), so the bang-bang tracking does act over this window,
and the row covers the injection's response alone.

## 2 The model's reference line has unit suffixes

The first parser of the Vref pulse took plain numbers only and stopped on the model deck's "20n"
(trial run, made-up curve). hp::agree::pulse now reads the SPICE scale suffixes, and its unit
test covers both deck forms.
