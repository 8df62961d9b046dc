# Measurement procedures: failures met during development

## 1 The correction check could not see which edge was used

The first synthetic injection case put the whole correction on the edge under the pulse (crossing m),
with crossing m + 1 one fitted period later. A deliberate variant of hp::measure::spe that took the
correction from crossing m instead of m + 1 therefore still passed all 132 checks of
`tclsh tests/run.tcl`. The edge under the pulse now takes half of the correction and the following edge
all of it, which is closer to a pulse that straddles the crossing. The variant then reads -6 ps instead of
-12 ps and fails spe.late_correction.

## 2 An adjacent phase swap sat on the T/4 order limit

With PH2 and PH3 exchanged, the PH1 to PH2 spacing is exactly T/4, and rounding placed it at
312.50000000005 ps, just outside the limit. The test expected the error at PH2 to PH3 and failed on the
message. The adjacent swap is now only required to raise the out-of-order error, and a second case
exchanges PH2 and PH5 so that the first flagged pair (PH1 to PH2 at 625.00 ps) is certain.

## 3 Leading-zero fields read as octal

Tcl 8.6 reads an integer field with a leading zero as octal in expr (010 is 8), so a hand-edited waveform
could be read without error and with a wrong value. hp::wave::read now refuses such a field
(tests/cases/wave_octal.txt). ngspice itself always writes a mantissa and exponent.

## 4 Repeated time points at a band switch

At ss_cold a band staircase of the ring bench stopped in the waveform reader: ngspice had written four
rows at 68.3705 ns whose values differed in the tenth digit, where it cut its step at the band
switch's source edge. The reader refused any time that did not increase. It now keeps the last row of
a repeated time and still refuses a time that goes back (tests/cases/wave_repeated_values.txt).

## 5 A reversed band pair stopped the ring bench

The planted ring fault (tests/faults/ring_msb_cap.patch, the band MSB's MIM count copied from bit 3)
makes band 16 faster than band 15. Run at tt, the ring bench measured every band and then stopped in
the overlap measure, which refused a band not slower than the one before, so the fault gave no figure
instead of a failing one. A reversed pair is a step of the wrong sign, and the overlap formula then
reads negative, as a gap does: the measure now returns it (only two bands at exactly the same
frequency are refused). The bands of that run give band_overlap -1.54 at tt, against the
specification's 0.25.
