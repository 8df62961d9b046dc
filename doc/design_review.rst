===========================================
holdphase design review of the architecture
===========================================

1 Scope
=======

The architecture was reviewed once before design work by readers who had no part in it. They worked
concrete cases by reading and arithmetic, and every finding below was checked by recomputing its numbers
before the architecture was fixed. No requirement or limit was eased. A second reading of the plan
(cases C1 to C5) came later and is entered in section 3.

The status column says what stands in the project now. "Run" names the bench or test that covers the
finding, and a finding without one is listed in signoff/pending under the key given.

2 First review
==============

The findings of the first review, with their fixes and coverage, are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The a0 to b0 switch holds either crossing, so half of all captures lock phase 0 falling and
       tracking then pushes the ring away.
     - serious
     - A second detector (POL) on aux2 and aux6. Injection starts only on an edge where POL reads the
       wanted half, tracking uses EARLY only then, and a wrong POL while locked is a loss of lock.
     - Logic bench case with POL wrong for 40 cycles (passes). Loop bench settling run on the model
       fitted at each corner, with the measured null: preset capture from eight start phases
       (datasheet, section 9). The null run raises INJ_EN only where the a0 - b0 crossing will meet
       the pulse, as the logic does on POL. The closed loop from 0.4 T on transistors is
       ``make loop-full`` (``run_loop_full``).
   * - R2
     - The band plan ignored extraction, so range_high fails on the drawn oscillator at ss_hot.
     - serious
     - Band 0 at full FINE at least 1.5 GHz on the schematic at tt, small fixed node capacitance.
     - Before the layout the ring bench printed f_high_prelayout_mhz with a quarter of each node's
       capacitance added, at every corner; it judges the drawn core itself now. The drawn core first kept 0.53 to 0.55 of band 0's schematic speed, and band 0 at
       1.0 mA missed 800 MHz at both slow corners (825.0, 758.3, 765.1, 889.0 MHz on the tree of
       2ef95d1). With its load set by wiring and plates, the ring was re-sized to run at a lower VR:
       lvt pull-downs, a main pull-down 1.5 times wider and a latch at the least lvt width. The osc
       bench then gives 951.0, 896.7, 867.3 and 1003.6 MHz and the ring bench f_high_mhz 1013,
       841.9, 839.5 and 1222 MHz (tt, ss_hot, ss_cold, ff_cold, extracted, CI run on a2ab594), so
       osc_band0 and range_high are met at every corner. The margin of range_high at the slow
       corners is 5 %, against 22 % or more for osc_band0, because hp_fdac's header runs short of
       headroom near full scale there (datasheet, section 5).
   * - R3
     - Relock steps summed to 9.6 us, and a bang-bang accumulator under 1 MHz is too slow to acquire.
     - serious
     - Secant fine search with a 64-cycle last window, K = 2 until EARLY first changes sign, then the
       tracking K of 6 or more.
     - Model bench at every corner. Windows of 16 + 6 periods as budgeted (they took 28), a divider of
       four quotient bits a period and a 64-period lock window brought relock_us from 10.2 to 11.4 us
       to 7.8 to 8.8 us and lock_us to 9.4 to 9.7 us (runs on 69632a3, datasheet section 10 for the CI
       figures).
   * - R4
     - The spacing bench held FINE preset under mismatch, so samples beyond the lock range fail for a
       reason the product does not have.
     - serious
     - ringil calibrates and tracks every sample, with a procedure shortened to 2 CPU-minutes a
       sample (no band search, secant fine search, two to six tracked periods).
     - ``make ringil``, 20 samples at tt on the extracted core (bench and core of 83b9733, seed 7
       rerun after a log-parsing repair of the same tree): tracked spacing worst 41.6 ps, sigma
       24.4 ps, free-running offset sigma 3.8 %, seed 9 beyond the fine range, spe worst 10.5 ps.
       spacing stays open. The samples cost 115 to 255 CPU-s, over the 2 CPU-minutes asked, so the
       bench is not in CI.
   * - R5
     - The band search left FINE next to a rail.
     - serious
     - One more window at the next slower band keeps the nearer band, fine range at least 20 %, rail
       limits judged at the band ends.
     - Logic bench case with the target 0.1 step above the next band, then a +/-3 % ramp while
       locked (passes).
   * - R6
     - Upper ripple stages rest for the whole window and a TSPC node decays at 125 C.
     - serious
     - Static flip-flops from the fourth stage up, keepers below, 400 ns clear-to-read at 125 C.
     - Counter bench at ss_hot and ff at 1.89 V and 125 C (section 4 of the datasheet).
   * - R7
     - EARLY is sampled on the edge that launches the next decision, so an update can tear.
     - serious
     - EARLY and POL are retimed on the falling CKR edge, and only those flops feed the logic.
     - hp_track retiming and its test. The flow's input delays: pending (``bench_flow``).
   * - R8
     - The agree bench compared a 50 ps step with start misfits of the same size.
     - serious
     - Settle 20 periods, pair each step run with a no-step run from the same state.
     - The loop bench steps the analog top from a settled periodic state, its reference period
       trimmed until the held code's correction is under 1 ps, against twins of the fitted model.
       step_err_pct 2.54 / 3.00 / 4.20 / 4.63 % (CI run on d7bcfaa, agree row met). ``make agree``
       pairs twins on both sides at 50 MHz: 5.98 % at tt and 3.33 % at ss_hot ("holdphase model
       agreement record").
   * - R9
     - Phase-error and spur budgets used nominal values.
     - moderate
     - Target offset of hp_pdclk within 10 ps, detector offset at most 3 ps, injection disturbance at
       most -45 dBc.
     - Loop bench prints spe_ps and spur_dbc at every corner. The detector's random offset under the
       kit's mismatch (``make mismatch``) is 3 sigma at least 130 ps at tt on the corrected cell
       bench, against 20 ps (``budget_bbpd_mismatch``, R23). ``make r9`` at ss_hot and ff_cold with a
       MIM capacitor on CKPD (strobe 62 and 34 ps later) moved spe_ps by 0.08 and 0.02 ps, so
       the spur at the held code, -51.8 and -53.3 dBc, is the injection's disturbance (datasheet,
       section 8).
   * - R10
     - The overlap budget was 0.42 step, not 0.5.
     - moderate
     - Fine range at least 20 % at every corner, header VDS at least 0.2 V at ss_hot.
     - Ring bench band_overlap at every corner.
   * - R11
     - A weak cross-coupled pair lets the ring sit in a dead latch state.
     - serious
     - Cross-coupled pair 1.0 to 1.4 times the feed-forward inverter, START holds a0 low. The
       re-sized ring of the drawn core (R2) brings the pair to about 0.6 of the feed-forward, so the
       start cases were run again on it.
     - Ring bench kicked start in CI at every corner (wanted_mode must print 1). The latch pattern,
       a_k = b_k, supply-bias ramp and power-down cases run by ``make start``, all in the wanted mode
       at tt, ss_hot, ss_cold and ff_cold on the schematic ring ("holdphase ring start record",
       section 3). On the re-sized, extracted ring all six reached the wanted mode at ss_cold and
       ff_cold (``make start``, tree of 83b9733); tt and ss_hot were not rerun, their kicked start
       is in CI.
   * - R12
     - One switch and one pulse cannot hold the injection strength over bands and corners.
     - moderate
     - Two switch segments, the second enabled by BAND[4].
     - beta from ``make zero`` at every corner (datasheet, section 8): 0.58 to 0.62 at 800 MHz and
       0.39 to 0.56 at 400 MHz, the lowest at ss_hot, band 10, where the second segment is off while
       tracking.

3 Second reading
================

The cases below came from a second reading of the plan. Each that held is entered with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run, status
   * - C1
     - The 8-LSB slide can cancel the residual left by the fine search, so the phase stands still and
       injection never starts.
     - The offset's sign is reversed every 16 reference cycles until POL reads the wanted half.
     - hp_track and its test (POL wrong for 40 cycles). The logic bench sweeps the fine residual over
       +/-0.4 % against the start phase (40 captures, all lock).
   * - C2
     - The first EARLY sign change comes from the capture transient and drops the gear too early.
     - EARLY is ignored for the first 16 injections, then K = 2 until the next sign change.
     - hp_track and its test. Model bench relock 400 to 800 MHz at tt, ss_cold and ff_cold locks.
   * - C3
     - spe_ps measured the correction, which is only the injection strength times the phase error.
     - spe_ps is the undisturbed phase-0 crossing, extrapolated from the N - 1 periods before the
       injection, against the injection pulse centre. The correction is printed beside it.
     - Loop bench and the tests of the measurement.
   * - C4
     - Tracking covers only 3 % of drift and nothing bounds the ring's drift over temperature and
       supply after calibration.
     - Drift at fixed codes is to be simulated over temperature and supply at each process corner and
       the fine range sized for it plus half a band step.
     - ``make drift`` on the drawn core, extracted, on 339680d: within 4.86 % (tt), 5.26 % (ss) and
       4.72 % (ff) over -40 to 125 C and 1.71 to 1.89 V, recorded in the drift record.
   * - C5
     - The allowed injection strength cannot give the 0.8 % lock range that the fine search relies on.
     - The last window is to be counted as one 64-cycle gate, and hp_injsw is to get a measured
       lock-range limit.
     - ``make lockrange`` at every corner (on ef9acb9, "holdphase injection run record", section 3):
       with SEG high the capture holds 0.33 to 0.41 % below the preset and slips at 0.64 to 0.78 %,
       and holds 0.58 to 0.77 % above it. The case stands: the slow side does not hold 0.8 %, though
       it holds the fine search's worst residual in the model (3 LSB, about 0.14 %). Listed
       (``run_lock_range``).

4 Review of the first closed loop
=================================

A later reading of the landed cells, benches, logic and figures, and runs of the ring rig at two
crossings, found the cases below. Each is entered with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R13
     - The injection null is not at the pulse centre, so spe_ps read against the centre can be 0
       while every injection corrects by 50 ps.
     - serious
     - spe_ps is the undisturbed PH0 edge minus the null. The null and the injection strength come
       from the bench's own null run: the injected ring without the logic, stepped through two or
       more FINE codes and the held code in one run, correction against undisturbed offset fitted
       by a line.
     - Loop bench at every corner prints null_ps, beta and correction_ps beside spe_ps
       (bench/lib/null.tcl, tests/null.test.tcl).
   * - R14
     - EARLY judges an edge that the pulse has already moved, so no fixed delay follows the null.
     - serious
     - The detector zero is aligned to the null without a per-part trim (section 5 of the datasheet
       gives the circuit).
     - ``make zero`` finds EARLY's flip point against the undisturbed offset at 400 and 800 MHz at
       every corner: zero minus null -4.1 to +1.6 ps, within the 15 ps asked (datasheet, section 8).
       With the detectors on SMP: -5.8 to +1.5 ps at tt and ss_cold (cd12bd7), -1.8 to +5.9 ps at
       ss_hot and ff_cold (3062bde). The tracked window at ss_hot parks 27.6 ps from the null, a
       comparator offset the held difference does not see (budget_bbpd_zero).
   * - R15
     - The loop bench's lock and settling checks could not fail, and the passing run started at
       -0.07 T.
     - serious
     - locked needs the lock flag over the last 64 periods, EARLY of both signs in the last 32, FINE
       within one code over the last 128, two successive 16-period spe windows within 5 ps, POL right
       throughout, and \|spe\| under T/16. The closed loop runs in steps of 16 reference periods until
       the rule holds, and a start error outside 0.4 +/- 0.1 T fails the bench.
     - Unit cases: a FINE ramp with one EARLY flip and a drifting phase error read unlocked
       (tests/measure.test.tcl). The closed loop from 0.4 T runs as ``make loop-full``.
   * - R16
     - spe and spur were taken on a0 - b0, not at PH0.
     - moderate
     - Both are taken from PH0 at the lane-load input, a0 - b0 stays as a diagnostic.
     - Loop bench and the figure tests (tests/figures.test.tcl). Against 200 steps a cycle at tt
       (``make spurstep`` calls, on ef9acb9): -53.3 dBc against -57.5 dBc at 50 steps, each at its
       own held code ("holdphase injection run record", section 2).
   * - R17
     - The second switch segment never acts inside 400 to 800 MHz, and its off half kicks a0 alone.
     - serious
     - Both segments symmetric on a0 and b0. SEG comes from the logic: high during capture and at
       BAND >= SEG_BAND while tracking.
     - bench/cell/hp_injsw.sp compares the a0 and b0 kicks at bands 3 and 12 in a stopped ring, and
       bench/cell/hp_injsw_held.sp holds a0 = b0: a0 - b0 moves by at most 4.3 mV with SEG low or high
       at tt, ss_hot and ff_cold (datasheet, section 4). beta at 400 and 800 MHz at every corner from
       ``make zero`` (datasheet, section 8).
   * - R18
     - The ring follows a bias current that rises with temperature, so band 0 reaches only 810 MHz
       at slow and cold.
     - serious
     - ss_cold is a locked corner. The bias current gets a temperature coefficient that holds the
       ring at fixed codes over temperature and supply.
     - Ring bench at ss_cold in CI, ``make drift`` recorded in "holdphase ring drift", section 3.

5 Review of logic, model and corners
====================================

A reading of the landed cells, logic, benches, model and records after the corners were closed found
the cases below, two of them run on transistors. No requirement or limit was eased, and the locked
limits gained the rows drift_hold and spe_mismatch. Each case is entered with its fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R19
     - POL was sampled on INJ, which INJ_EN holds low, so POL read 1 on all 30 reference edges while
       the ring slipped seven cycles, and on the circuit the logic could not aim its capture. A POL
       stuck low left the part in capture with no fail code.
     - serious
     - SMP from hp_pulsegen on every reference edge, matched to INJ, drives both detectors, the
       dummy samplers and the strobe, and POL's holds are equalized every period. The logic starts
       injection only after a whole run of unwanted POL reads, with an offset of 128 / N codes in
       128-period legs, and a capture not started within 512 periods ends in FAIL with STALL.
     - ``make polrun`` at tt and ss_cold: POL changed 12 and 11 times over 25 edges and every
       clear read agreed with the ring's phase. ``make capture`` at tt: both start phases, half a
       period apart, held the wanted crossing ("holdphase capture record"). Logic bench: POL stuck
       high and stuck low end in the reported STALL failure (4 and 3 failures on the earlier RTL).
   * - R20
     - The loop bench read the phase error from hold voltages at a code the bench chose, so a
       comparator offset of 30 ps could still print spe_ps near 0, and the tracking dither was in
       neither spe nor spur.
     - serious
     - spe, spur, power and EARLY's balance come from a tracked window: hp_ctrl through d_cosim
       captures at the held code and tracks on the transistors for at least 32 periods, the figures
       from the last 16 once the tracked rules hold. The held-difference zero stays as a diagnostic.
       The loop bench takes N from 8 to 16.
     - Loop bench at every corner in CI (on d7bcfaa: spe_ps -5.3, +27.6, -5.2 and -5.2 ps, locked 1).
       At ss_hot the tracked window shows a comparator offset of about 22 ps that the held
       difference missed (budget_bbpd_zero). With tests/faults/bbpd_pair_offset.patch (-39.7 ps in
       the detector's own bench) the held-difference zero stayed at 218.3 ps while the tracked
       spe_ps moved from -2.9 to -48.5 ps at tt (datasheet, section 9).
   * - R21
     - The model ran on stand-in injection figures (beta 0.5, null and zero 0) with edge-timed
       detectors, one beta, no SEG and one start phase, and 4 of 45 model captures held the other
       crossing at the edge of the wanted half.
     - serious
     - The model bench measures beta, null and zero at both SEG states on the analog top at its
       corner, its detectors integrate over SMP every period, SEG follows the logic, and lock and
       both relocks are the worst of eight start phases. The capture edge is mended in the logic.
     - Model bench prints injection_standin 0 at every corner, and on d7bcfaa the worst of eight
       phases was 9.50 to 9.86 us to lock and 6.94 to 7.22 us to relock. Logic bench capture-edge
       case: no second capture in 720 (16 on the earlier RTL). The agree row is met, 2.54 to 4.63 %
       (loop bench step, CI run on d7bcfaa).
   * - R22
     - Loss of lock fired 96 codes from the capture code while the ring drifts up to 6.5 % over
       temperature at fixed codes, and a part calibrated hot at ss, 1.71 V could not hold 800 MHz
       once cold.
     - serious
     - The bias current falls 8.6 % from -40 to 125 C at tt (a high_po section in its resistor),
       which flattens the loaded bands, and the loss-of-lock window resets to 240 codes.
     - ``make drift`` judged from either temperature end at the 400 and 800 MHz presets (drift
       record, all nine points, drawn core, extracted, on 339680d): largest move 5.26 %, largest
       shift 111.2 codes, every held code at least 71.9 codes inside the rails. Model bench
       drift_held 1 at every corner on d7bcfaa. Logic bench: a 7 % drift at fixed codes holds lock.
   * - R23
     - The detector's random offset, 3 sigma at least 62 ps at tt on the earlier cell bench, is
       larger than the phase-error limit, and tracking parks the ring at the detector's zero.
     - serious
     - Offset within 3 sigma 20 ps with no trim. Not met: on a cell bench that now gives the ring's
       held slope the present detector is at least 130 ps at tt and 167 ps at ss_hot, and four
       zeroed preamplifiers missed (best 12.3 ps sigma on 4 seeds).
     - ``make mismatch`` ("holdphase detector mismatch run record"), budget_bbpd_mismatch and
       spe_mismatch in signoff/pending.

6 Review of the capture, model and drift repairs
================================================

A reading of the CI run on d7bcfaa and a DAC step run under mismatch found the cases below. R24 to
R27 are repaired here, and R28 is open. No limit was eased. Each figure names its run and netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R24
     - Under the kit's mismatch the binary FINE DAC stepped by -35.4 to +16.2 LSB at 255/256, and
       18 of 20 seeds at tt had a step below zero, where one LSB moves the phase-0 offset by
       about 11 ps at 800 MHz.
     - serious
     - hp_fdac is 31 unary units of 16 LSB and four binary bits, all of the unit's device, decoded
       to a thermometer code in the logic (rtl/hp_fdec.sv), with the fine range and the floor of
       twice IREF kept.
     - ``make dacsteps`` at tt and ss_hot, 20 seeds ("holdphase FINE DAC step record", schematic):
       largest step 1.30 and 1.51 LSB, least 0.76 and 0.94 LSB, no seed below zero. Met.
       budget_fdac_lsb stays listed.
   * - R25
     - The detector's random offset was 3 sigma at least 130 ps at tt and 167 ps at ss_hot, with no
       trim, so about one part in eight would also fail the spur.
     - serious
     - hp_bbpd has CAL and a 6-bit trim of XMIN's well. hp_cal searches both trims by successive
       approximation (a majority of five decisions a bit) before the band search at every start
       from enable, and TRIM (register 8) reads the codes.
     - ``make calibrate`` at tt and ss_hot, 20 seeds, the search through d_cosim on the cell bench
       ("holdphase detector mismatch run record", schematic): 3 sigma after calibration 6.0 ps at tt
       (at least 115 ps before) and 21.3 ps at ss_hot (at least 149 ps before). Met at tt, missed by
       1.3 ps at ss_hot, where one code is 15.0 ps; budget_bbpd_mismatch stays listed. The
       trim's power, area and kickback are in the same record.
   * - R26
     - The tracked window ended while tracking was still slewing at ss_hot (EARLY high in 1 of 16,
       correction -17.2 ps), so its spe and the StrongARM offset read from it were not settled.
     - serious
     - The tracked window runs on in steps of 8 periods until two successive 16-period spe
       windows agree within 5 ps and EARLY is high in 25 to 75 % of the last, and fails after 96.
     - Loop bench, both windows printed at every corner (schematic), CI run on c85bb68: tt -2.4
       then +0.6 ps with EARLY high 0.38 then 0.56, ss_hot -1.8 then +0.7 ps with 0.62 then 0.69,
       ss_cold -2.8 then -2.6 ps with 0.25 then 0.75, ff_cold -3.7 then -6.1 ps with 0.00 then
       0.38 after 73 tracked periods. Settled at every corner, each within 10 ps of the null.
   * - R27
     - After a preset start an accepted RATIO write recaptured from the old rate's codes and
       reported lock with the ring at twice the wanted rate, because the lock flag never compared
       the count with 16 N.
     - serious
     - An accepted RATIO write clears PRESET, the lock flag needs a 16-period count of 16 N +- 1
       with injection on, a count outside it while locked is a loss, and a loss on POL needs two
       wrong reads in a row.
     - Logic bench cases "preset start, then a rate change" and "neighbouring harmonic", run on the
       RTL of b787a17, unchanged since: 6974 checks, 0 failures, neither case reports lock at the
       wrong rate. Met.
   * - R28
     - The fine search's residual and the model's injection were judged at N = 16 only, and the
       loop bench stopped before its figures at ratios between 8 and 16.
     - serious
     - Open, taken with the issue on every ratio from 8 to 16. The loop bench's logic wrapper took
       din[33:32] as the low bits of the same vector (vlnggen shifts 32-bit words), so no ratio
       but 16 reached the logic in d_cosim; the wrapper now splits every port at 32 bits.
     - Open.

7 Review of the real-part repairs and the drawn core
====================================================

A reading of the landed design after the segmented DAC, the detector calibration, the rate-change
repairs, the drawn hp_osc and the re-sized ring found the cases below (R29 to R32), with a free-running
run of the drawn core with its buffers and lane loads at seven seeds and a DAC run at 20 seeds. No
limit was eased. Each entry names its run and netlist. R29 and R32 are repaired in part, R30 and R31
are repaired in the benches, and the rows spacing and spe_mismatch stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R29
     - The phase buffers, not the ring, set the phase spacing under mismatch: on the drawn core at tt
       the crossings scattered with sigma 2.5 ps and the lane-load inputs with 13.6 ps, because each
       hp_phbuf's first inverter decided at 0.9 V, about 70 % up the node's slow rising edge. The
       nominal part was +8.1 ps off even spacing behind the buffers.
     - serious
     - hp_phbuf couples the node through 12.5 fF of MIM into a self-biased first inverter (lvt
       NMOS, a 270 kohm xhigh_po resistor from its output to its gate), which decides at the node's
       mean, 0.56 to 0.59 V, with three inverters after it. The drawn core's node tracks end at their
       last via, a0 and a1 moved, and a VSS shield runs between a0 and a3 (b0 and b3).
     - ``make phbuf`` at four corners, 20 seeds, the ring's own waveform, extracted core ("holdphase
       phase buffer record"): delay sigma 2.40 / 2.25 ps rising / falling at tt, 2.13 to 3.91 ps over
       the corners, against the 1.0 ps budget (budget_phbuf_sigma, six attempts in the phase buffer
       design failures); lane duty 0.533, lane edges 34.7 / 37.4 ps, 175 uW a buffer at tt.
       ``make balance`` on the new script ("holdphase drawn core balance run record"): nominal
       crossings within 0.59 ps of even spacing (4.19 ps before), ring sigma 2.25 ps about the
       nominal part, DRC and LVS clean, hp_osc SIGNOFF PASS. ``make phbuf PHBUF_SPREAD=1`` on
       fe3f204: pooled lane sigma 4.78 ps (14.5 ps with the old cell), nominal delay spread 1.72 ps
       against 1 ps (budget_phbuf_spread). Spacing over 20 samples: see R30. Open in part.
   * - R30
     - The ringil samples stopped as soon as the correction was within one LSB of drift, so every
       passing sample reported at most 12.7 ps of spe by the bench's own rule; they kept the nominal
       band, so seed 9 needed FINE 641 and was lost; and hp_fdac's header and diode were m
       instances with one threshold draw each.
     - serious
     - Each sample now runs the product's band search and fine search with shortened counting
       windows, its detectors calibrated by hp_cal on the cell deck with the sample's draws copied,
       the capture as after blanking, the tracked window settled by architecture section 7's rule
       (two 16-period windows within 5 ps, at least 32 and at most 96 tracked periods, no rule on a
       figure's value), and its own null run at three codes. hp_fdac's header and diode are single
       instances with fingers (nf=95 and nf=5).
     - ``make dacsteps`` at tt and ss_hot, 20 seeds (DAC step record, section 7): steps 0.76 to
       1.30 LSB at tt and 0.94 to 1.51 LSB at ss_hot, none below zero. The ringil record is
       ``tclsh bench/ringil.tcl --seeds 1-20 --nominal 1 --jobs 5 --dir D`` on fe3f204 (ringil
       record, extracted core): spacing within 9.93 ps at the lane-load inputs and 7.84 ps at the crossings over all 20 seeds; 12 seeds settled with spe -20.3 to +3.7 ps against their own nulls, and 8 failed the settled rule after 96 tracked periods with EARLY high throughout (spe down to -53.9 ps), so tracking, not the stop rule, now bounds the figure ("holdphase ringil record"). Not in CI (R32). Open.
   * - R31
     - One FINE code moves PH0 by about 10 ps at 800 MHz, and tracking dithers between two codes:
       a 3.1 ps rms in-band phase modulation that the jitter budget left out.
     - moderate
     - The model bench reads PH0 at every reference edge over at least 256 locked periods at 800
       MHz from a preset start, removes the mean and prints dither_ps, the rms within 10 kHz to 25
       MHz.
     - Model bench, CI run on bde37d6 (ss_hot: ``tclsh bench/model.tcl --corner ss_hot --dir D`` on 7f02e75) (model): dither_ps 2.65 / 2.94 / 2.75 / 2.82 ps (tt / ss_hot / ss_cold /
       ff_cold), against the 3 ps the architecture budgets. The jitter budget that adds it is not
       built (jitter_budget). Supply pushing of the drawn core at tt, ``make pushing``: 10.26 %/V
       at band 0 and 10.34 %/V at band 31 (FINE 256, extracted). Open in the jitter budget.
   * - R32
     - CI took 218 CPU-minutes at the review (246.6 on a2ab594) against 200, with no room for the
       20 mismatch samples.
     - serious
     - Every bench prints cpu_s. The extracted core is simulated with each device's fingers joined
       (288 MOSFET instances as 152, band 0 within 0.005 % of the unjoined netlist); hp_fdac's
       header and diode are single instances. Dropping every extracted wire capacitor of hp_osc
       left the null deck's equations and time unchanged (CI design failures, note 9), so the
       extraction keeps them.
     - ``.ci/run`` on a clean clone of bde37d6, machine otherwise idle: 231.8 CPU-minutes and 42.5
       minutes on 8 cores, against 200 and 45; the same benches had taken about 195 CPU-minutes in
       the run on 5ea2025, so the same work varies by up to a quarter between runs (budget_ci).
       Each bench prints cpu_s. ringil costs 1353 to 2646 CPU-seconds a sample against 150, so its
       20 samples are not in CI (run_ringil). Open.
