# Design failures: tracking logic

## A comment was read as a Verilator pragma

`verilator --lint-only -Wall` on bench/cosim/hp_loop_logic.sv stopped with BADVLTPRAGMA. A line
comment that began with the word "Verilator" was parsed as a `// verilator ...` directive. The
comment was reworded so that it no longer starts with that word, and the lint now passes clean.

## The co-simulation vectors were narrower than their fields

The same lint reported WIDTHEXPAND on the input unpacking. The input fields (k_track, fine_preset,
pol, early, enable, rst_n, ckr) add up to 18 bits and the outputs (locked, rail, tracking, inj_en,
pol_q, early_q, fine) to 15 bits, one more than the 17 and 14 first planned. din was widened to
[17:0] and dout to [14:0], and the bridge lists in bench/cosim/hp_loop_logic.inc follow that order.

## vlnggen gave the library no name

The first run of bench/cosim/build.sh found no verilated.so. vlnggen takes its output name from the
first argument that ends in ".v", and with only .sv sources it wrote a file named ".so". build.sh
now takes the single library that vlnggen leaves in its work folder and renames it to
hp_loop_logic.so, and it fails with the vlnggen log if there is none.

## The 64-period window read 0 at a count of 1024

In the logic bench (bench/logic/tb_logic.sv with the behavioural model, bring-up at N = 16), the fine
search's long window at band 9 counted exactly 1024 and hp_count returned 0, so the second secant step
pushed FINE to 511 and the calibration ended in FAIL with the rail flag. cnt[9] fell on the last ring
edges of the gate. The fall needs three CKR edges to pass the two synchroniser flops and the edge
detector, and the count was taken on the third edge after the gate closed, the same edge on which the
wrap counter stepped. The count is now taken four edges after the gate closes, and tests/rtl checks
64-period windows at 400 MHz, 800 MHz and 1.11 GHz.

## PD rose one period before injection stopped

The same bench's monitor flagged injection during power-down in every case that cleared EN while the
loop was locked. PD was decoded from the state, which went to IDLE on the same edge as the capture
enable fell, while INJ_EN fell one edge later in hp_track. PD and START are now flops that follow the
state one period late, so PD rises on the edge that ends the injection, and neither output can glitch
on a state change.

## Injection started on the first wanted POL read

The capture rule taken over from hp_track raised INJ_EN on the first edge where POL read the wanted
half. In the logic bench, N = 9, 10, 11 and 15 of the nine bring-ups each needed a second capture.
Injection held the wrong crossing (theta near 0.44 cycle) until the 4095-period lock timeout, about
4960 periods to lock against about 600. The first wanted read comes just after the phase crosses the
boundary of the wanted half, which is the injection null, and once the 8 LSB offset is removed the
residual drift can carry the phase back across it.

Two rules were tried before the present one. Waiting for four wanted reads in a row gave 26 failures
in the residual sweep (N = 16, residual +/-0.4 %, eight start phases), because with the offset and a
0.4 % residual the phase moves 0.11 cycle a period and had crossed the whole half. Starting at the
first change of EARLY between two wanted reads, the middle of the half, gave 22 failures in the same
sweep. The pulse acts two periods after the reads that start it (retiming, then INJ_EN, then the next
reference edge), and the phase had moved 0.18 to 0.24 cycle by then, close to the null again.

The rule now measures the drift from the last whole run of wrong POL reads, which lasts half a ring
cycle, and enables injection two reads before the expected middle of the wanted half. A run counts only
if it started at a wanted read and saw no offset reversal. Without such a run, the first wanted read
after 63 periods starts the injection. A run of 64 wrong POL reads before lock is now a loss, so a
wrong crossing is left after about 64 periods and not after the 4095-period timeout. The bench passes
with no second capture in any case, and the slowest lock in the sweep is 254 periods after the write.

## Margins seen outside the bench

The same bench was run with the model's settings changed from the command line. It passed with a weak
injection beta of 0.4 (nominal 0.6) and a strong beta of 0.9 (nominal 1.2). With a POL offset of
0.06 cycle (nominal 0.02), one of the 40 sweep captures (residual -0.2 %, start phase 3/8) needed a
second capture through the 64-read loss, and so did one (residual 0, start phase 5/8) with POL at
-0.04 and EARLY at 0.03 cycle. With an EARLY offset of -0.02 or 0.03 cycle (nominal 0.01), the loop
locked in every case but the free-running error exceeded the bench's 0.2 % check (up to 0.46 % at
N = 8), because tracking holds the phase at the detector's offset, where injection must pull. These
runs are not part of the bench.

## A reset check failed on known outputs

After the read default was dropped from hp_regs, tests/rtl/tb_hp_track.sv failed its reset check while
every output printed as 0 or 1. Icarus 13 returned 1 for $isunknown of the concatenation of the
outputs, and 0 for each output alone, when the compile held the unused hp_ctrl as a second top
module. The check now XOR-reduces the outputs, and both run scripts name their top module with -s.

## The fallback started injection on a ring turning back

With the shorter counting windows of the relock work below, the logic bench at N = 12 captured the
wrong crossing once (one capture expected, two seen) and relocked only after the 64-read loss, 878
periods after the write against about 500 for the other ratios. No whole wrong run had been seen in 63
periods, so the first wanted POL read started the injection. That read came one period after an offset
reversal: the ring had just crossed into the wanted half and was already drifting back out, and the
pulse, two periods later, met it at 0.28 of a cycle and held the other crossing. The fallback now starts
the injection only two reads into a wanted half that began at least three periods after the last
reversal, or once a wanted half has lasted 15 reads. tests/rtl/tb_hp_track.sv has the case; it fails on
the earlier rule (injection at cycle 66) and passes now (cycle 97). The bench then captured once at every
ratio.

## A POL that never changed could still start the capture, or never end it

Once POL reads the free-running ring, a POL that holds one value is a dead detector. With POL stuck
high the fallback started injection at period 63 on a "wanted half" read 15 times, and with POL stuck
low the capture never started and the part sat in CAPTURE with no fail code. Both new logic bench
cases (POL stuck high, POL stuck low) failed on the earlier RTL, with 4 and 3 failures. The fallback
is gone. Injection now starts only after a whole run of wrong reads that ends in an entry into the
wanted half, and a capture that has not started within 512 periods ends in FAIL with STALL (STATUS
bit 10). Both cases now reach FAIL 514 periods after the capture began (two edges to report), with no
injection.

## The 16-period offset legs did not carry the ring through both halves at N = 8

The capture offset of 8 codes slides the ring 0.025 cycle a period at N = 8, so a 16-period leg moved
it 0.4 cycle and the next leg moved it back. With a small residual the ring could stay inside one
half, and only the blind fallback started the injection. In the new capture-edge case of the logic
bench (15 FINE ranges from 0.3 to 2 times, N = 8 and 16, residual 0 and +/-0.1 %, eight start
phases, 720 captures) the earlier RTL took up to 385 periods to start at N = 8 with the nominal FINE
range, and up to 4641 at 1.25 times, where the ring stayed in the wrong half. The offset is now the
nearest code to 128 / N, which gives N x offset of 126 to 135 codes and about 0.05 cycle a period at
every N, and the offset reverses every 128 periods.

A first attempt held each leg 64 periods, with a 256-period bound. In the same sweep 21 of the 720
captures stalled at FINE ranges of 0.3 to 0.45 times, because a leg then slides less than the 1.75
cycles that a timed start may need (the rest of a wrong half, a wanted half, a whole wrong half and a
quarter). With 128-period legs and a 512-period bound none
stalls, and the slowest start is 202 periods at 0.3 times. At the nominal range the slowest start is
44 periods at N = 8 and 48 at N = 16. The residual sweep's slowest lock rose from 192 to 240
periods. That fits a 0.4 % residual, at which one leg slides only 0.09 % and may be used to its end,
but the slowest capture was not traced.

## The capture edge: starts at the edge of the wanted half

Model failure note 10 found 4 of 45 captures that started at the edge of the wanted half, held the
other crossing and calibrated again. The logic bench's capture-edge case reproduces this on the
earlier RTL. 16 of its 720 captures needed a second capture (FINE ranges 0.35 to 0.9 times, residuals
0 and +/-0.1 %), and 35 started later than 256 periods. With the model's FINE and BAND codes
reaching the ring one period late (code_lag 20 ns, run from the command line and not part of the
bench), 39 of 720 needed a second capture.

Two causes were mended. The fallback started at any wanted read once 63 periods had passed, which
put the start wherever the ring stood. The armed start took a short dip out of the wanted half for a
whole wrong run when the dip began on the read after an offset reversal. That read still shows the
phase at the reversal, so the dip is the ring's own turning point lying just outside the half, and the
start it timed fell at the edge. A wrong run is now timed only if it begins at least two reads after a
reversal (one period more than the logic's own lag, for a DAC or co-simulation delay), lasts three
reads or more and meets no reversal before the start. tests/rtl/tb_hp_track.sv has a run from the
turning point, one a read later and one two reads later, of which only the last is timed. These runs
replace the fallback test named in the note on the ring turning back, since the fallback is gone. With
the new RTL the capture-edge case gives no second capture with or without the code lag. The model
bench was not run on the new RTL, so its lock and relock figures are not yet measured.

## The loss-of-lock window was narrower than the drift at fixed codes

The TRACK window reset to 6, which is 96 codes about the capture code. The new temperature-drift case
of the logic bench ramps the model ring 7 % over 40000 periods after a preset capture at N = 16. On the
earlier RTL the loop lost lock when FINE had moved 97 codes, calibrated again five times and ended
6.2 % off frequency. The window now resets to 15, 240 codes, and the same case holds lock with FINE
183 codes from the capture code and no loss flagged. The rail check is unchanged.

## Margins of the capture seen outside the bench

The capture-edge case was run on a copy of the model that adds Gaussian noise to the phase POL reads.
At 0.01 cycle rms the new RTL needed a second capture in 1 of 720 captures and the earlier RTL in 40.
At 0.03 cycle rms the figures were 34 and 153, all of them recaptures. These runs are not part of the
bench.

## FINE showed a stale code as a capture began

In the tracked window of the CI run on 44a30b8 at tt, FINE read 256 for one reference period between
the manual codes and the capture offset, when the host moved CTRL from EN | PRESET | MANUAL to
EN | PRESET. tests/rtl/tb_hp_loop_logic.sv, which drives the same host, shows the period on the
earlier RTL as band 11, FINE 256 in the first capture period (state 5), not in the restart state.
hp_track loads its accumulator from the capture code while it is disabled, and the sequencer sets
that code on the same edge that starts the capture, so for one period FINE showed the previous
capture's code, 256 after reset. The restart state had a second fault. It showed the sequencer's own
FINE, which after a tracked capture was the old capture code and not the tracked one, and a stall in
PRESET mode left FINE at whatever code the sequencer last held.

The logic bench now checks every entry into a capture. From the restart state, or from the first
capture period after a fine search, until the first injection, BAND and FINE must show either the pair
in use before or the capture band with the capture code or the code plus or minus the offset. A
restart into the searches must hold until band 16 and FINE 256, tracking may move FINE one code a
period, and a stall must leave FINE at the capture code. A new case covers preset entries from
manual codes, after a loss of lock, after a ratio change with new codes and after a stall. On the
earlier RTL the bench gave 119 failures, 116 of its 809 entries and three stalls, and the wrapper
test gave one stray period.

The sequencer's FINE now follows the code in use through a capture, so the restart state, IDLE and
MANUAL's first period hold it. In PRESET mode the restart state loads FINE with the capture code
together with BAND, a stall returns FINE to the capture code, and hp_ctrl takes FINE from the
sequencer for the first capture period, before hp_track has loaded. The bench and the wrapper test
now pass with no failures, and no capture takes an extra period.

## A rate change after a preset start kept the old rate

Design review R27 found that a RATIO write after a preset start captured again from the BAND and FINE
registers of the old rate, and that nothing compared the ring's count with 16 x N once injection was on.
An accepted RATIO write now clears PRESET, and while injection is on the counter runs 16-period windows
back to back. The lock flag needs the last window within 16 x N +/- 1, and a window outside it while
locked is a loss. The logic bench has two new cases for it. In the first a preset start at N = 16 is
followed by a RATIO write of 8, and in the second the preset codes of one ratio are captured with the
next ratio set (a ring at 16 and at 12 times the reference, with N = 15 and 13). A monitor in every case
fails the bench when the lock flag stays up for 48 periods while the ring runs at a rate other than 16 x
N over the last 16 periods.

The cases were run on copies of the RTL with one repair taken out each. Without the count check the
neighbouring harmonic gave 8 failures, the flag up for more than 4500 of 4600 periods at each ratio.
With PRESET kept by a RATIO write the bench gave 11 failures, the rate change captured twice at the old
codes and never locked. With both taken out, as in the earlier RTL, it gave 18 failures, and the lock
flag came up with the ring at 16 cycles a period and N = 8.

## One wrong POL read was a loss of lock

A single wrong POL read while locked started a new capture. Two reads in a row are now needed, and the
other loss rules are unchanged. With the earlier rule the logic bench's case of one wrong read gave 3
failures.

## The counter was flagged outside the searches

The first run of the logic bench with the rate check gave 10 failures "counting in state 0" or "in state
10", one at each bring-up and ratio change. hp_count stops on the edge after the sequencer leaves a
state that counts, so CNT_EN stays high for one period in IDLE or RESTART. The monitor compared CNT_EN
with the state of the same period and now compares it with the state of the period before, the one that
ran the counter. The monitor that flagged a count during injection was removed, because the rate check
counts with injection on.

The same run failed "MANUAL with PRESET runs at the preset codes". The case looked at the codes 20
periods after EN rose, and the detector calibration now takes the first 44. It waits for the MANUAL
state instead.

## vlnggen could not build the wider vectors, and lost input bits above 31

With dout at 107 bits bench/cosim/build.sh stopped with "macro VL_DATA passed 5 arguments". Verilator
declares a port over 64 bits with VL_OUTW, which vlnggen's shim does not handle. The shim also sets and
reads port bits with `1 << (msb - index)` on an int, which wraps above bit 31. With the earlier 34-bit
din, rt4 and rt3 (din[33:32]) therefore landed on rst_n and ckr, and the wrapper read RATIO from its
lower three bits only. A copy of bench/cosim/demo.sp at N = 12 shows it. In the capture FINE stood 8
codes above the preset with the earlier wrapper, which is the offset of N = 16, and 11 codes above it
with the fix. At N = 16 the wrapper read 0, its RATIO write was refused and hp_ctrl kept its reset ratio
of 16, so the tracked window at 800 MHz ran at the right N.

The wrapper now splits din into ports of 14 and 32 bits and dout into ports of 11 and 3 x 32 bits.
Verilator lists ports by width class and then in declaration order, and the shim joins them in that
order, so the narrower upper part comes first and d_cosim still sees din[45:0] and dout[106:0] in the
order of hp_loop_logic.inc. model/hp_model_logic.sv splits its 38-bit dout the same way.

## A comment was read as a Verilator pragma again

A comment line in the calibration backdoor of bench/cosim/hp_loop_logic.sv began with the word
"Verilator", and the lint stopped with BADVLTPRAGMA as in the first note. It was reworded.
