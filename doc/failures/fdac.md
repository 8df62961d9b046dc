# Design failures in the segmented hp_fdac

Every figure below comes from scratch runs of bench/dacsteps.tcl with `--cell` on a variant of the
cell (schematic, ideal 23.65 uA into IREF, VR held at 1.3 V), mismatch off unless a seed is named.

## Fingers of 0.42 um had no model bin

The first reference was drawn as w=16.8 nf=40 l=10, fingers of 0.42 um. ngspice stopped with "could
not find a valid modelname", because 16.8 / 40 came out just under the 0.42 um lower edge of the
kit's narrowest bin. Every source now uses fingers of 0.5 um, which sit inside the 0.42 to 0.55 um
bin at any count.

## A single finger for 8 LSB drifted at ss and ff

The first segmented cell took its 8 LSB bit from one finger of the unit's device (w=0.5 nf=1 against
w=1 nf=2, both l=20). At tt the bit was 8.01 LSB, but it was 7.90 LSB at ss_hot and 8.21 LSB at
ff_cold, and the 15/16 carry reached 1.42 LSB at ss_hot with mismatch off. The kit multiplies its
corner threshold shift (15 mV at ss and ff) by a size factor of the instance's total w, not of the
finger, so a w=0.5 device shifts 1.2 times as far as a w=1 device. The 8 and 4 LSB bits became
stacks of the unit's own two-finger device, and only the 2 and 1 LSB stacks keep one finger.

## Series stacks ran low

With the 8 and 4 LSB bits as stacks of two and four unit devices, and the 2 and 1 LSB bits as stacks
of four and eight single fingers, the bits came to 0.967, 0.938, 0.938 and 0.920 of their weight at
tt. The upper devices of a stack sit above ground and lose current to the body effect. The 15/16
carry was 1.76 LSB at tt and 2.16 LSB at ss_hot with mismatch off. The stack devices were widened
by 4.5, 8.5, 8 and 9 %, which brought the carry to 1.04 LSB at tt and 1.31 LSB at ss_hot.

## Units at half the length did not track the 8 LSB device

To keep the 8 LSB bit a single device, the units were made l=10 at twice the current (floor and
header diode doubled, header ratio 9.5) against an 8 LSB device of l=20. The bit was 8.16 LSB at tt
and 8.37 LSB at ss_cold, since the current does not follow 1/L exactly and the error moves with
temperature. The unit carries fell to 0.56 LSB at ss_cold, and to 0.12 LSB on seed 1. The units went
back to l=20 at the first current, with the stacks of the note above.

## Printed currents were broken by ngspice's notes

The first dacsteps deck printed each code's current into the log. On the binary cell at tt, seed 1,
the note "Starting dynamic gmin stepping" from stderr landed inside a printed number, and the bench
stopped on a missing code. Each deck now appends its codes and currents to its own file with
`print header >> currents.txt`, and the bench still fails on a missing or garbled code.
