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

## The model's trimmed reference period was checked to 1e-18 s

The loop bench's step (release run on 0dd0bf7) stopped at ss_cold after its transistor step, with
"the model's reference period is not the trimmed one". The model deck writes the period with ten
significant digits, which holds it to about 1e-17 s, while the check compared it with the trimmed
period to 1e-18 s. tt and ss_hot passed by the chance of their digits. The check now allows 1 fs, and
a unit test reads a period of thirteen digits back from the deck.
