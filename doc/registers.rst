===========================
holdphase control registers
===========================

1 Register port
===============

The control logic hp_ctrl runs on CKR and holds nine 16-bit registers, addressed by the 4-bit REG_ADDR.
A host on its own clock reaches them through a four-phase handshake. The host sets REG_ADDR, REG_WRITE
and REG_WDATA, then raises REG_REQ. hp_regs passes REG_REQ through two flops, makes the access, holds
REG_RDATA and raises REG_ACK. The host then drops REG_REQ, and hp_regs drops REG_ACK. The address,
direction and data must stay steady from the rise of REG_REQ until REG_ACK rises. An access takes about
four CKR periods.

Without CKR the port never answers. Bring-up code must treat a request that gets no REG_ACK as an
absent reference.

2 Register map
==============

The registers are listed below with their reset values. Writes to read-only registers are ignored.
Addresses 9 to 15 read 0 and ignore writes.

=======  ========  ======  ===========  ======================================================
Address  Name      Access  Reset        Content
=======  ========  ======  ===========  ======================================================
0        CTRL      R/W     0x0000       run, restart and mode bits (section 3)
1        RATIO     R/W     16           N, 8 to 16
2        BAND      R/W     16           writes the manual or preset band, reads the band in use
3        FINE      R/W     256          writes the manual or preset code, reads the code in use
4        TRACK     R/W     0x0cf6       tracking K, lock window code and SEG band (section 3)
5        STATUS    R/W1C   0x0000       state, lock and failure flags (section 3)
6        COUNT     R       0            last counting window, 12 bits
7        ID        R       0x4850       constant
8        TRIM      R       0x2020       detector offset codes (section 3)
=======  ========  ======  ===========  ======================================================

A RATIO write outside 8 to 16 is refused. The old value is kept and STATUS bit 9 is set. An accepted
RATIO write clears PRESET and starts both searches again at once, because the BAND and FINE registers
hold codes for the old rate. The detector codes are kept.

3 Bit fields
============

CTRL holds the run and mode bits below. A change of PRESET or MANUAL while EN is set starts the
sequence again.

====  =======  ============================================================================
Bit   Name     Function
====  =======  ============================================================================
0     EN       runs the sequence; low powers the analog down (PD high)
1     RESTART  write 1 to search again with the detector codes kept; reads 0
2     PRESET   skips the bias wait and both searches, captures from BAND and FINE, cleared by
               an accepted RATIO write
3     MANUAL   holds BAND and FINE from the registers, with no injection and no tracking
====  =======  ============================================================================

TRACK sets the tracking loop and the injection strength as follows.

=======  ===========  =======================================================================
Bits     Name         Function
=======  ===========  =======================================================================
3:0      K            tracking gain, FINE moves 2^-K LSB a period; writes are clamped to 6..12
7:4      WINDOW       loss-of-lock window of 16 x WINDOW codes about the capture code (section 5),
                      0 turns the test off
12:8     SEG_BAND     SEG is high while tracking at BAND >= SEG_BAND
=======  ===========  =======================================================================

STATUS reports the sequence as below. Writing 1 to bit 5 or bit 9 clears it. The fail bits 6 to 8
and 10 clear when EN falls, on RESTART or on an accepted RATIO write.

=====  =========  ===========================================================================
Bits   Name       Function
=====  =========  ===========================================================================
3:0    STATE      sequence state (section 4)
4      LOCKED     the lock flag
5      LOST       a loss of lock has occurred (sticky)
6      SLOW       calibration failed, too slow at band 0 with FINE 511
7      FAST       calibration failed, too fast at band 31 with FINE 0
8      RAIL       calibration failed, the fine search ended at FINE 0 or 511
9      REFUSED    a RATIO write was refused (sticky)
10     STALL      calibration failed, injection did not start within 512 periods of capture
=====  =========  ===========================================================================

TRIM holds the offset codes of the two detectors as below. The codes read 32 from reset until the first
detector calibration ends. A rail flag is set when a finished search left its code at 0 or 63, which
means the detector's offset may lie beyond the trim range, so the loop can lock with a static phase
error. No register writes the codes.

=====  ==========  ==========================================================================
Bits   Name        Function
=====  ==========  ==========================================================================
5:0    EARLY_CODE  offset code of the EARLY detector
6      EARLY_RAIL  EARLY_CODE ended at 0 or 63
13:8   POL_CODE    offset code of the POL detector
14     POL_RAIL    POL_CODE ended at 0 or 63
=====  ==========  ==========================================================================

4 Sequence
==========

After EN rises, the sequencer waits for the bias with PD low and START high for 100 CKR periods and then
runs the detector calibration. CAL is high for 42 periods while the holds are equalized and each
detector fires once a period. The two 6-bit codes are found side by side by successive approximation
from 32, the most significant bit first. Each bit takes seven reads, of which the first two are dropped
(the trim changes next to the strobe, and the holds settle as CAL rises) and the other five vote. A bit
is kept while the detector reads high in at least three of the five. A code at a rail is reported in
TRIM and the sequence goes on. When EN rises with PRESET set, the detector calibration runs at once and
the capture follows it. A restart, a loss of lock or a RATIO write keeps the codes, since the offset
does not depend on N. A restart written during the bias wait or the detector calibration takes effect
when they end.

The band search then runs with injection off and FINE at 256. It is a binary search over the five BAND
bits, each trial one 16-period counting window against a count of 16 x N. A window opens 4 periods after
its code is set (the counter is cleared for the first 2) and is read one period after it closes, or four
for the 64-period window, whose count can wrap past 1023. A last 16-period window at B + 1 keeps
whichever of B and B + 1 counts nearer 16 x N. The fine search makes one secant step from FINE 256 and
256 +/- 128 over 16-period windows and a last step from one 64-period window. Capture, tracking and lock
follow. The states read in STATUS are listed below.

=====  ===========  =========================================================================
Code   State        Activity
=====  ===========  =========================================================================
0      IDLE         EN low, PD high
1      BIAS         START high for 100 periods
2      BAND         binary band search
3      NEAR         band 0 and band 31 checks, then the B + 1 window
4      FINE         fine search
5      CAPTURE      injection being started, FINE offset from the capture code (section 4)
6      TRACKING     injection on, FINE tracking EARLY
7      LOCKED       the lock flag is set
8      MANUAL       codes from the registers
9      FAIL         calibration failed, STATUS bits 6 to 8 and 10 give the cause
10     RESTART      one period between a loss of lock or restart and the next search
11     CAL          detector calibration, CAL high
=====  ===========  =========================================================================

BAND and FINE change only where the sequence sets them. The bias wait and the restart state hold the
codes in use until the band search, a capture or MANUAL sets its own. A capture shows its band and
its capture code (the BAND and FINE registers in PRESET mode, the fine search's result otherwise) for
its first period. A capture that stalls leaves FINE at its capture code.

From the second period FINE is offset from the capture code by the nearest whole code to 128 / N
(16 at N = 8, 8 at N = 16), upwards for 128 periods and then reversed every 128 periods. At
0.039 % a code the ring then slides about 0.05 cycle a period past the reference at every N. Both
detectors read the ring on every reference edge, so POL alternates in runs of about ten reads.

Injection starts only after a whole run of wrong POL reads, one that begins after a wanted read, at
least two reads after an offset reversal, lasts three reads or more and ends in a wanted read with no
reversal in between. The injection is enabled two reads before the expected middle of the wanted
half, that is (L / 2) - 2 reads after the entry for a run of L reads, because the pulse acts two
periods after the reads that start it. A reversal before that read disarms the start. A capture that
has not started 512 periods after it began ends in FAIL with STALL set, because a POL that never
changes cannot aim the capture. A live POL starts it within 256 periods for a FINE step down to 0.28
of the nominal one, since the faster of two opposite legs slides at least 0.049 cycle a period. SEG
is high from the start of capture until tracking begins.

While injection is on, the counter runs 16-period windows back to back and compares each count with 16 x
N. The last window must lie within 16 x N +/- 1 for the lock flag, so a ring that injection holds on a
neighbouring harmonic, or at the codes of an old ratio, never reports lock. COUNT shows these windows
too.

The lock flag is set while tracking when the last window passed the count check and, over the last
64 periods, POL was right throughout, EARLY gave both signs and FINE stayed within two adjacent codes.
It then holds until a loss of lock.

5 Loss of lock
==============

Each loss of lock starts the searches again, or a new capture in PRESET mode, and sets LOST. The
conditions are listed below, with FINE in codes.

==========================  =============================================================
Condition                   Rule
==========================  =============================================================
Rail                        FINE reaches 0 or 511 while injection is on
Window                      FINE lies more than 16 x WINDOW codes from the capture code
                            while tracking, 240 codes at reset
Wrong half while locked     two wrong POL reads in a row (one is ignored)
Wrong rate while locked     a 16-period count outside 16 x N +/- 1
Wrong crossing before lock  64 wrong POL reads in a row
No lock                     4095 periods after injection starts
==========================  =============================================================

The ring moves up to 7 % over temperature at fixed codes, about 180 codes at 0.039 % a code, so a
part calibrated at either temperature end must hold lock through that drift. The reset window of
240 codes is 1.33 times it. A window code below 14 is narrower than 1.2 times that drift.
