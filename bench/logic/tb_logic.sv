// ---------------------------------------------------------------------------
// tb_logic.sv  hp_ctrl in closed loop with the behavioural analog model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_logic;

    // ------------------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------------------
    localparam real PERIOD       = 20.0;   // 50 MHz reference
    localparam real HOST_STEP    = 7.0;    // host clock, unrelated to CKR
    localparam int  HOST_POLLS   = 40;
    localparam int  LOCK_LIMIT   = 6000;   // cycles from enable to lock
    localparam int  HOLD_CYCLES  = 300;
    localparam int  MAX_CYCLES   = 900000;
    localparam int  STALL_LIMIT  = 512;    // capture periods before a stall fail
    localparam int  START_LIMIT  = 256;    // capture periods to a start, live POL
    localparam int  WINDOW_CODES = 240;    // loss-of-lock window at reset
    localparam real RESIDUAL_MAX = 0.004;  // fine search error at capture
    localparam real ERROR_MAX    = 0.002;  // free-running error when locked
    localparam real THETA_MAX    = 0.1;    // phase error when locked, cycles

    // Sequencer states that the monitors follow
    localparam logic [3:0] SEQ_BAND    = 4'd2;
    localparam logic [3:0] SEQ_FAIL    = 4'd9;
    localparam logic [3:0] SEQ_RESTART = 4'd10;
    localparam logic [3:0] SEQ_CAL     = 4'd11;

    // ------------------------------------------------------------------------
    // Wiring
    // ------------------------------------------------------------------------
    logic        ckr       = 1'b0;
    logic        clock_on  = 1'b1;
    logic        rst_n     = 1'b1;
    logic        reg_req   = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_ack;
    logic [15:0] reg_rdata;
    logic [4:0]  band;
    logic [8:0]  fine;
    logic        inj_en;
    logic        seg;
    logic        cnt_en;
    logic        cnt_clr;
    logic        pd;
    logic        start;
    logic        locked;
    logic        cal;
    logic [5:0]  trim_early;
    logic [5:0]  trim_pol;
    logic [30:0] fdac_unit_on;
    logic [30:0] fdac_unit_off;
    logic [3:0]  fdac_low_on;
    logic [3:0]  fdac_low_off;
    logic        early;
    logic        pol;
    logic [9:0]  cnt;

    always #(PERIOD / 2) if (clock_on) ckr = ~ckr;

    hp_ctrl dut (
        .ckr           (ckr),
        .rst_n         (rst_n),
        .early         (early),
        .pol           (pol),
        .cnt           (cnt),
        .reg_req       (reg_req),
        .reg_write     (reg_write),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_ack       (reg_ack),
        .reg_rdata     (reg_rdata),
        .band          (band),
        .fine          (fine),
        .inj_en        (inj_en),
        .seg           (seg),
        .cnt_en        (cnt_en),
        .cnt_clr       (cnt_clr),
        .pd            (pd),
        .start         (start),
        .locked        (locked),
        .cal           (cal),
        .trim_early    (trim_early),
        .trim_pol      (trim_pol),
        .fdac_unit_on  (fdac_unit_on),
        .fdac_unit_off (fdac_unit_off),
        .fdac_low_on   (fdac_low_on),
        .fdac_low_off  (fdac_low_off)
    );

    hp_model model (
        .ckr        (ckr),
        .band       (band),
        .fine       (fine),
        .inj_en     (inj_en),
        .seg        (seg),
        .cnt_en     (cnt_en),
        .cnt_clr    (cnt_clr),
        .pd         (pd),
        .cal        (cal),
        .trim_early (trim_early),
        .trim_pol   (trim_pol),
        .early      (early),
        .pol        (pol),
        .cnt        (cnt)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int    failures = 0;
    int    checks   = 0;
    string case_name = "reset";

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL [%s] at %0t: %s", case_name, $time, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Host
    // ------------------------------------------------------------------------
    // A four-phase access from a host on its own clock. A port that gives no
    // acknowledge within HOST_POLLS steps is reported as not answering.
    task automatic access(input bit write, input logic [3:0] addr, input logic [15:0] data,
                          output logic [15:0] value, output bit answered);
        reg_addr  = addr;
        reg_write = write;
        reg_wdata = data;
        #(HOST_STEP);
        reg_req  = 1'b1;
        answered = 1'b0;
        for (int k = 0; k < HOST_POLLS && !answered; k++) begin
            #(HOST_STEP);
            answered = reg_ack;
        end
        value   = reg_rdata;
        reg_req = 1'b0;
        for (int k = 0; k < HOST_POLLS && reg_ack; k++) #(HOST_STEP);
        #(HOST_STEP);
    endtask

    task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
        logic [15:0] value;
        bit          answered;
        access(1'b1, addr, data, value, answered);
        check(answered, $sformatf("write of register %0d answered", addr));
    endtask

    task automatic read_reg(input logic [3:0] addr, output logic [15:0] value);
        bit answered;
        access(1'b0, addr, 16'd0, value, answered);
        check(answered, $sformatf("read of register %0d answered", addr));
    endtask

    // ------------------------------------------------------------------------
    // Model helpers
    // ------------------------------------------------------------------------
    function automatic real target(input int ratio);
        return ratio * 0.05;
    endfunction

    function automatic real ln(input real x);
        return $ln(x);
    endfunction

    // Band whose mid-FINE frequency is nearest the target, and the margin of
    // that choice over the runner-up (log ratio)
    task automatic ideal_band(input int ratio, output int best, output real margin);
        real error;
        real best_error;
        real second;
        best_error = 1.0e9;
        second     = 1.0e9;
        best       = 0;
        for (int b = 0; b < 32; b++) begin
            error = ln(model.scale * model.f_of(b, 256) / target(ratio));
            error = (error < 0) ? -error : error;
            if (error < best_error) begin
                second     = best_error;
                best_error = error;
                best       = b;
            end else if (error < second) begin
                second = error;
            end
        end
        margin = second - best_error;
    endtask

    function automatic int fine_for(input int b, input real f_target);
        real best_error;
        real error;
        int  code;
        best_error = 1.0e9;
        code       = 256;
        for (int c = 0; c < 512; c++) begin
            error = model.scale * model.f_of(b, c) - f_target;
            error = (error < 0) ? -error : error;
            if (error < best_error) begin
                best_error = error;
                code       = c;
            end
        end
        return code;
    endfunction

    function automatic real abs_real(input real x);
        return (x < 0) ? -x : x;
    endfunction

    function automatic int capture_offset(input int ratio);
        return int'(128.0 / ratio);
    endfunction

    // Band and code that reach the target nearest mid FINE
    task automatic preset_codes(input int ratio, output int b_out, output int f_out);
        int  code;
        real error;
        b_out = 0;
        f_out = 0;
        for (int b = 0; b < 32; b++) begin
            code  = fine_for(b, target(ratio));
            error = abs_real(model.scale * model.f_of(b, code) / target(ratio) - 1.0);
            if (error < 0.001 && code > 16 && code < 495
                    && (f_out == 0 || abs_real(code - 256) < abs_real(f_out - 256))) begin
                b_out = b;
                f_out = code;
            end
        end
    endtask

    // Trim code that the calibration should find for a detector offset: the
    // highest code whose zero still lies below the equal-hold point, or 0
    function automatic int expected_trim(input real offset);
        int code;
        code = 0;
        for (int t = 0; t < 64; t++) if (model.zero_of(offset, 6'(t)) < 0.0) code = t;
        return code;
    endfunction

    function automatic bit at_rail(input int code);
        return code == 0 || code == 63;
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // Rules that hold in every case, checked 1 ns after each rising edge.
    int         captures   = 0;
    int         cap_band   = 0;
    int         cap_fine   = 0;
    real        cap_error  = 0.0;
    int         ratio_now  = 16;
    bit         last_inj   = 1'b0;
    logic [3:0] last_state = '0;
    int         rule_fails = 0;

    int cycle        = 0;
    int cap_cycle    = 0;
    int start_wait   = 0;
    int inj_starts   = 0;

    always @(posedge ckr) cycle++;

    always @(posedge inj_en) begin
        inj_starts++;
        start_wait = cycle - cap_cycle;
    end

    always @(posedge dut.capture) begin
        captures++;
        cap_cycle = cycle;
        cap_band  = dut.band;
        cap_fine  = dut.fine_start;
        cap_error = model.scale * model.f_of(cap_band, cap_fine) / target(ratio_now) - 1.0;
        $display("  [%s] capture %0d at %0t: band %0d fine %0d residual %.3f %%",
                 case_name, captures, $time, cap_band, cap_fine, 100.0 * cap_error);
    end

    bit verbose = 1'b0;

    // Model settings can be changed from the command line to explore margins.
    initial begin
        verbose = $test$plusargs("verbose");
        void'($value$plusargs("early_offset=%f", model.early_offset));
        void'($value$plusargs("pol_offset=%f", model.pol_offset));
        void'($value$plusargs("beta_weak=%f", model.beta_weak));
        void'($value$plusargs("beta_strong=%f", model.beta_strong));
    end

    always @(posedge dut.seq.measured) begin
        if (verbose)
            $display("    window: state %0d step %0d band %0d fine %0d count %0d at %0t",
                     dut.seq.state, dut.seq.step, dut.band, dut.seq.fine, dut.seq.window_count, $time);
    end

    real trace_from = 0.0;
    real trace_to   = 0.0;

    initial begin
        if ($value$plusargs("trace_from=%f", trace_from)) void'($value$plusargs("trace_to=%f", trace_to));
    end

    always @(posedge ckr) begin
        #2;
        if ($realtime >= trace_from && $realtime < trace_to)
            $display("    cycle %0t: inj %b seg %b trk %b e %b p %b fine %0d acc %0d theta %.4f locked %b good %0d low %0d high %0d run %0d %0d",
                     $time, inj_en, seg, dut.tracking, dut.track.early_q, dut.track.pol_q, fine,
                     dut.track.accumulator, model.theta, locked, dut.lockdet.good_run,
                     dut.lockdet.age_low, dut.lockdet.age_high, dut.lockdet.run[0], dut.lockdet.run[1]);
    end

    always @(posedge ckr) begin
        #1;
        if (rst_n && rule_fails < 10) begin
            if (inj_en && !last_inj && !dut.track.pol_q) begin
                rule_fails++;
                check(1'b0, "INJ_EN rose while POL read the wrong half");
            end
            if (dut.capture && !dut.tracking && !seg) begin
                rule_fails++;
                check(1'b0, "SEG low during capture");
            end
            if (inj_en && pd) begin
                rule_fails++;
                check(1'b0, "injection during power-down");
            end
            if (cal && (dut.seq_state != SEQ_CAL || inj_en || cnt_en)) begin
                rule_fails++;
                check(1'b0, $sformatf("CAL high in state %0d, INJ_EN %b, CNT_EN %b", dut.seq_state, inj_en,
                                      cnt_en));
            end
            // The counter stops on the edge after the state that used it.
            if (cnt_en && (last_state < 4'd2 || last_state > 4'd5)) begin
                rule_fails++;
                check(1'b0, $sformatf("counting after state %0d", last_state));
            end
            if (fdac_unit_on != 31'((64'd1 << fine[8:4]) - 64'd1) || fdac_unit_off != ~fdac_unit_on
                    || fdac_low_on != fine[3:0] || fdac_low_off != ~fine[3:0]) begin
                rule_fails++;
                check(1'b0, $sformatf("DAC switches %h %h for FINE %0d", fdac_unit_on, fdac_low_on, fine));
            end
        end
        last_inj   = inj_en;
        last_state = dut.seq_state;
    end

    // ------------------------------------------------------------------------
    // Rate under the lock flag
    // ------------------------------------------------------------------------
    // The ring's advance over the last 16 periods is compared with 16 x N.
    // The flag may stay up at a wrong rate only for as long as the loss
    // detector takes to see a slip.
    localparam int RATE_GRACE = 48;

    real phase_seen [16];
    real advance_16      = 0.0;
    int  wrong_rate      = 0;
    int  rate_fails      = 0;
    int  cal_cycles      = 0;
    int  band_entries    = 0;
    bit  last_band_state = 1'b0;

    always @(posedge ckr) begin
        real phase_now;
        #1;
        phase_now  = model.phase + model.freq * ($realtime - model.t_last);
        advance_16 = phase_now - phase_seen[cycle % 16];
        phase_seen[cycle % 16] = phase_now;
        if (cycle > 16 && locked && abs_real(advance_16 - 16.0 * dut.ratio) > 2.0) wrong_rate++;
        else                                                                      wrong_rate = 0;
        if (wrong_rate == RATE_GRACE && rate_fails < 10) begin
            rate_fails++;
            check(1'b0, $sformatf("lock flag up for %0d periods with the ring at %.2f cycles a period, N = %0d",
                                  RATE_GRACE, advance_16 / 16.0, dut.ratio));
        end
        if (cal) cal_cycles++;
        if (dut.seq_state == SEQ_BAND && !last_band_state) band_entries++;
        last_band_state = dut.seq_state == SEQ_BAND;
    end

    // ------------------------------------------------------------------------
    // BAND and FINE as a capture begins
    // ------------------------------------------------------------------------
    // An entry runs from the restart state, or from the first capture period
    // after a fine search, to the first injection. In every period of it the
    // ports show either the pair in use before the entry, or the capture band
    // with the capture code or that code plus or minus the capture offset.
    // The capture code is the FINE register in PRESET mode and the fine
    // search's result otherwise. The first injected period shows the capture
    // code, and tracking then moves FINE by at most one code a period. An
    // entry that leads into the searches ends with band 16 and FINE 256, and
    // a stalled capture leaves FINE at its capture code.
    int    entries        = 0;
    int    entry_faults   = 0;
    bit    entering       = 1'b0;
    bit    entry_bad      = 1'b0;
    string entry_note     = "";
    int    before_band    = 0;
    int    before_fine    = 0;
    int    last_band      = 0;
    int    last_fine      = 0;
    int    last_code      = 0;
    bit    last_capture   = 1'b0;
    bit    injected       = 1'b0;
    bit    step_bad       = 1'b0;

    function automatic int clamp_code(input int code);
        return (code < 0) ? 0 : (code > 511) ? 511 : code;
    endfunction

    task automatic entry_end(input string how);
        if (!entry_bad) entry_note = "clean";
        check(!entry_bad, $sformatf("capture entry %0d from band %0d FINE %0d %s: %s", entries,
                                    before_band, before_fine, how, entry_note));
        if (entry_bad) entry_faults++;
        entering  = 1'b0;
        entry_bad = 1'b0;
    endtask

    always @(posedge ckr) begin
        int  code;
        int  code_band;
        int  offset;
        bit  waiting;
        bit  old_pair;
        bit  new_pair;
        #1;
        code    = dut.preset ? int'(dut.fine_reg) : int'(dut.fine_start);
        offset  = capture_offset(int'(dut.ratio));
        waiting = dut.seq_state == SEQ_RESTART || (dut.capture && !inj_en);

        if (!dut.reset_n) begin
            entering = 1'b0;
            injected = 1'b0;
        end else begin
            // Entry periods
            if (waiting && !entering) begin
                entering    = 1'b1;
                entries++;
                before_band = last_band;
                before_fine = last_fine;
            end
            if (waiting) begin
                code_band = dut.preset ? int'(dut.band_reg) : before_band;
                old_pair = band == 5'(before_band) && fine == 9'(before_fine);
                new_pair = (dut.preset || dut.capture) && band == 5'(code_band)
                        && (fine == 9'(code) || fine == 9'(clamp_code(code + offset))
                            || fine == 9'(clamp_code(code - offset)));
                if (!old_pair && !new_pair && !entry_bad) begin
                    entry_bad  = 1'b1;
                    entry_note = $sformatf("band %0d FINE %0d at %0t, capture code %0d band %0d", band,
                                           fine, $time, code, code_band);
                end
            end else if (entering) begin
                if (dut.capture && inj_en) begin
                    if (fine != 9'(dut.fine_start) && !entry_bad) begin
                        entry_bad  = 1'b1;
                        entry_note = $sformatf("first injected period at FINE %0d, capture code %0d",
                                               fine, dut.fine_start);
                    end
                    entry_end("into injection");
                end else if (dut.seq_state == SEQ_BAND) begin
                    if ((band != 5'd16 || fine != 9'd256) && !entry_bad) begin
                        entry_bad  = 1'b1;
                        entry_note = $sformatf("band search begins at band %0d FINE %0d", band, fine);
                    end
                    entry_end("into the searches");
                end else begin
                    entry_end($sformatf("into state %0d", dut.seq_state));
                end
            end

            // Tracking steps
            if (dut.capture && inj_en) begin
                if (injected && (int'(fine) - last_fine > 1 || last_fine - int'(fine) > 1) && !step_bad) begin
                    step_bad = 1'b1;
                    check(1'b0, $sformatf("tracking moved FINE from %0d to %0d", last_fine, fine));
                end
                injected = 1'b1;
            end else begin
                injected = 1'b0;
                step_bad = 1'b0;
            end

            // A stall keeps the capture code
            if (last_capture && dut.seq_state == SEQ_FAIL)
                check(fine == 9'(last_code),
                      $sformatf("a stalled capture leaves FINE at %0d, capture code %0d", fine, last_code));
        end

        last_band    = band;
        last_fine    = fine;
        last_code    = dut.fine_start;
        last_capture = dut.capture;
    end

    // ------------------------------------------------------------------------
    // Sequence helpers
    // ------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge ckr);
    endtask

    task automatic restart_logic();
        reg_req = 1'b0;
        #1 rst_n = 1'b0;
        cycles(3);
        @(negedge ckr);
        rst_n = 1'b1;
        cycles(3);
    endtask

    task automatic wait_lock(input int limit, output int took);
        took = -1;
        for (int k = 1; k <= limit && took < 0; k++) begin
            @(posedge ckr);
            if (locked) took = k;
        end
    endtask

    task automatic wait_unlocked(input int limit);
        for (int k = 0; k < limit && locked; k++) @(posedge ckr);
    endtask

    task automatic wait_state(input logic [3:0] code, input int limit, output int took);
        took = -1;
        for (int k = 1; k <= limit && took < 0; k++) begin
            @(posedge ckr);
            if (dut.state == code) took = k;
        end
    endtask

    // Holds for a number of cycles and counts cycles without lock or with a
    // phase error beyond THETA_MAX at the wanted crossing
    task automatic hold(input int count, output int unlocked, output int off_phase);
        unlocked  = 0;
        off_phase = 0;
        repeat (count) begin
            @(posedge ckr);
            #1;
            if (!locked) unlocked++;
            if (abs_real(model.theta) > THETA_MAX) off_phase++;
        end
    endtask

    // Checks a locked loop: phase, free-running error and the status word
    task automatic check_locked(input string what);
        int          unlocked;
        int          off_phase;
        real         error;
        logic [15:0] value;
        hold(HOLD_CYCLES, unlocked, off_phase);
        error = model.freq / target(ratio_now) - 1.0;
        check(unlocked == 0, $sformatf("%s: lock held (%0d cycles without)", what, unlocked));
        check(off_phase == 0, $sformatf("%s: phase at the wanted crossing (%0d cycles off, theta %.3f)",
                                        what, off_phase, model.theta));
        check(abs_real(error) < ERROR_MAX, $sformatf("%s: free-running error %.3f %%", what, 100.0 * error));
        read_reg(3'd5, value);
        check(value[3:0] == 4'd7 && value[4] && value[8:6] == 3'd0 && !value[10],
              $sformatf("%s: STATUS %h reads locked", what, value));
        $display("  [%s] %s: locked, fine %0d, error %.3f %%, theta %.3f", case_name, what, fine,
                 100.0 * error, model.theta);
    endtask

    // Full bring-up at one ratio, with the band and residual checks
    task automatic bring_up(input int ratio, input string what, output int took);
        int  best;
        int  earlier;
        real margin;
        earlier   = captures;
        ratio_now = ratio;
        write_reg(3'd1, 16'(ratio));
        write_reg(3'd0, 16'h0001);
        wait_lock(LOCK_LIMIT, took);
        check(took > 0, $sformatf("%s: locks within %0d cycles", what, LOCK_LIMIT));
        check(captures == earlier + 1, $sformatf("%s: one capture (%0d)", what, captures - earlier));
        ideal_band(ratio, best, margin);
        check(cap_band == best || margin < 0.01,
              $sformatf("%s: band %0d chosen, nearest is %0d (margin %.4f)", what, cap_band, best, margin));
        check(abs_real(cap_error) < RESIDUAL_MAX,
              $sformatf("%s: fine search residual %.3f %%", what, 100.0 * cap_error));
    endtask

    // Capture from the BAND and FINE registers with a set residual and
    // start phase
    task automatic preset_capture(input int ratio, input int b, input int f, input real phase0,
                                  output int took);
        ratio_now = ratio;
        write_reg(3'd0, 16'h0000);
        write_reg(3'd1, 16'(ratio));
        write_reg(3'd2, 16'(b));
        write_reg(3'd3, 16'(f));
        @(negedge ckr);
        model.set_phase(phase0, PERIOD / 2);
        write_reg(3'd0, 16'h0005);
        wait_lock(LOCK_LIMIT, took);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    int          took;
    int          calfail_slow;
    int          calfail_fast;
    int          count_before;
    int          best;
    int          unlocked;
    int          off_phase;
    int          start_high;
    int          fine_seen [0:134];
    int          calfail_stall [2];
    real         margin;
    real         base_scale;
    real         step_ratio;
    real         ramp;
    logic [15:0] value;
    bit          answered;
    int          trace [3];
    int          lock_time [3];
    int          cal_high;
    int          bands_before;
    int          start_last;
    int          cal_first;
    int          cal_last;
    int          band_first;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // ---- bring-up at every ratio ----
        restart_logic();
        case_name = "bring-up";
        for (int n = 8; n <= 16; n++) begin
            write_reg(3'd0, 16'h0000);
            start_high = 0;
            cal_high   = 0;
            start_last = -1;
            cal_first  = -1;
            cal_last   = -1;
            band_first = -1;
            fork
                bring_up(n, $sformatf("N = %0d", n), took);
                for (int k = 0; k < 400; k++) begin
                    @(posedge ckr);
                    #1;
                    if (start) begin
                        start_high++;
                        start_last = k;
                    end
                    if (cal) begin
                        cal_high++;
                        if (cal_first < 0) cal_first = k;
                        cal_last = k;
                    end
                    if (dut.seq_state == SEQ_BAND && band_first < 0) band_first = k;
                end
            join
            check(start_high == 100, $sformatf("N = %0d: START high for %0d cycles", n, start_high));
            check(cal_high == 42, $sformatf("N = %0d: CAL high for %0d cycles", n, cal_high));
            check(start_last >= 0 && start_last < cal_first && cal_last < band_first,
                  $sformatf("N = %0d: bias wait, calibration, band search in turn (%0d, %0d to %0d, %0d)", n,
                            start_last, cal_first, cal_last, band_first));
            check(dut.band == cap_band, $sformatf("N = %0d: band held", n));
            check_locked($sformatf("N = %0d", n));
            $display("  [%s] N = %0d locked in %0d cycles", case_name, n, took);
        end

        // ---- ratio change ----
        case_name = "ratio 16 to 8";
        write_reg(3'd5, 16'h0220);
        count_before = captures;
        write_reg(3'd1, 16'd8);
        ratio_now = 8;
        wait_lock(LOCK_LIMIT, took);
        check(took > 0, "relocks at N = 8");
        check(captures == count_before + 1, "one calibration after the write");
        ideal_band(8, best, margin);
        check(cap_band == best || margin < 0.01, $sformatf("band %0d for N = 8, nearest %0d", cap_band, best));
        check_locked("N = 8 after the change");

        case_name = "ratio 8 to 16";
        write_reg(3'd1, 16'd16);
        ratio_now = 16;
        wait_lock(LOCK_LIMIT, took);
        check(took > 0, "relocks at N = 16");
        ideal_band(16, best, margin);
        check(cap_band == best || margin < 0.01, $sformatf("band %0d for N = 16, nearest %0d", cap_band, best));
        check_locked("N = 16 after the change");
        read_reg(3'd5, value);
        check(!value[5], "no loss of lock flagged for a ratio change");

        // ---- calibration that cannot succeed ----
        case_name = "too slow";
        write_reg(3'd0, 16'h0000);
        model.set_scale(0.5);
        count_before = captures;
        write_reg(3'd1, 16'd16);
        ratio_now = 16;
        write_reg(3'd0, 16'h0001);
        wait_state(4'd9, LOCK_LIMIT, took);
        read_reg(3'd5, value);
        calfail_slow = (took > 0 && value[3:0] == 4'd9 && value[8:6] == 3'b001);
        check(calfail_slow, $sformatf("STATUS %h reports too slow", value));
        check(captures == count_before && !inj_en, "no capture after a failed calibration");

        case_name = "too fast";
        write_reg(3'd0, 16'h0000);
        model.set_scale(2.5);
        write_reg(3'd1, 16'd8);
        ratio_now = 8;
        write_reg(3'd0, 16'h0001);
        wait_state(4'd9, LOCK_LIMIT, took);
        read_reg(3'd5, value);
        calfail_fast = (took > 0 && value[3:0] == 4'd9 && value[8:6] == 3'b010);
        check(calfail_fast, $sformatf("STATUS %h reports too fast", value));
        check(captures == count_before && !inj_en, "no capture after a failed calibration");

        // ---- loss of lock ----
        case_name = "loss of lock";
        write_reg(3'd0, 16'h0000);
        model.set_scale(1.0);
        bring_up(12, "N = 12", took);
        check_locked("before the step");
        count_before = captures;
        @(negedge ckr);
        model.set_scale(1.08);
        wait_state(4'd2, 200, took);
        check(took > 0, "a step of 8 % starts a calibration");
        wait_lock(LOCK_LIMIT, took);
        check(took > 0 && captures == count_before + 1, "relocks after the step");
        read_reg(3'd5, value);
        check(value[5] == 1'b1, "STATUS flags the loss");
        write_reg(3'd5, 16'h0020);
        read_reg(3'd5, value);
        check(value[5] == 1'b0, "loss flag cleared by writing 1");
        check_locked("after the step");

        // ---- POL wrong for 135 cycles ----
        case_name = "POL wrong";
        model.set_scale(1.0);
        ideal_band(12, best, margin);
        begin
            int f0;
            int offset;
            f0     = fine_for(best, target(12));
            offset = capture_offset(12);
            write_reg(3'd0, 16'h0000);
            write_reg(3'd1, 16'd12);
            write_reg(3'd2, 16'(best));
            write_reg(3'd3, 16'(f0));
            ratio_now = 12;
            fork
                write_reg(3'd0, 16'h0005);
            join_none
            // POL goes wrong once the calibration has its code.
            @(negedge cal);
            force model.pol = 1'b0;
            @(posedge dut.capture);
            for (int k = 0; k < 135; k++) begin
                @(posedge ckr);
                #1;
                fine_seen[k] = fine;
                if (k == 134) release model.pol;
            end
            // The first sample follows the edge that starts the capture.
            for (int k = 0; k < 135; k++) begin
                check(fine_seen[k] == f0 + ((k < 128) ? offset : -offset),
                      $sformatf("capture cycle %0d: FINE %0d, preset %0d", k, fine_seen[k], f0));
            end
            wait_lock(LOCK_LIMIT, took);
            check(took > 0, "locks after POL returns");
            check(dut.fine_start == 9'(f0), "capture from the FINE register");
            check_locked("after POL returns");
        end

        // ---- POL stuck at either value ----
        for (int v = 1; v >= 0; v--) begin
            int f0;
            int starts_before;
            case_name = v ? "POL stuck high" : "POL stuck low";
            write_reg(3'd0, 16'h0000);
            model.set_scale(1.0);
            ideal_band(16, best, margin);
            f0 = fine_for(best, target(16));
            write_reg(3'd1, 16'd16);
            write_reg(3'd2, 16'(best));
            write_reg(3'd3, 16'(f0));
            ratio_now       = 16;
            model.pol_stuck = v;
            starts_before   = inj_starts;
            fork
                write_reg(3'd0, 16'h0005);
            join_none
            @(posedge dut.capture);
            wait_state(4'd9, STALL_LIMIT + 40, took);
            $display("  [%s] FAIL state %0d periods after the capture began", case_name, took);
            check(took > 0 && took <= STALL_LIMIT + 2,
                  $sformatf("capture stalls within %0d periods (%0d)", STALL_LIMIT, took));
            check(inj_starts == starts_before, "no injection on a POL that never changes");
            read_reg(3'd5, value);
            calfail_stall[v] = (took > 0 && value[3:0] == 4'd9 && value[10] && value[8:6] == 3'd0);
            check(calfail_stall[v], $sformatf("STATUS %h reports the stall", value));
            read_reg(4'd8, value);
            check(value[13:8] == (v ? 6'd63 : 6'd0) && value[14],
                  $sformatf("TRIM %h: POL code at the rail it was stuck towards", value));
            cycles(20);
            check(dut.state == 4'd9 && !inj_en, "the stall holds without injection");
            model.pol_stuck = -1;
            write_reg(3'd0, 16'h0000);
            read_reg(3'd5, value);
            check(value[10:6] == 5'd0, $sformatf("EN low clears the fail code (STATUS %h)", value));
        end

        // ---- EARLY delay after the rising edge ----
        case_name = "EARLY delay";
        for (int d = 0; d < 3; d++) begin
            model.detect_delay = 1.0 * d;
            restart_logic();
            model.set_scale(1.0);
            ideal_band(16, best, margin);
            preset_capture(16, best, fine_for(best, target(16) * 1.002), 0.3, took);
            lock_time[d] = took;
            trace[d]     = fine;
            check(took > 0, $sformatf("locks with the detectors %0d ns late", d));
        end
        check(lock_time[0] == lock_time[1] && lock_time[1] == lock_time[2]
              && trace[0] == trace[1] && trace[1] == trace[2],
              $sformatf("same lock for 0, 1 and 2 ns (%0d %0d %0d cycles)",
                        lock_time[0], lock_time[1], lock_time[2]));
        model.detect_delay = 1.0;

        // ---- target just above the next slower band, then a ramp ----
        case_name = "near band";
        write_reg(3'd0, 16'h0000);
        model.set_scale(1.0);
        ideal_band(12, best, margin);
        if (model.f_of(best, 256) < target(12)) best = best - 1;
        step_ratio = model.f_of(best, 256) / model.f_of(best + 1, 256) - 1.0;
        base_scale = target(12) / (model.f_of(best + 1, 256) * (1.0 + 0.1 * step_ratio));
        model.set_scale(base_scale);
        bring_up(12, "0.1 step above B + 1", took);
        check(cap_band == best + 1, $sformatf("band %0d chosen, B + 1 is %0d", cap_band, best + 1));
        check(cap_fine > 256 && cap_fine < 256 + 0.25 * step_ratio / 0.00039,
              $sformatf("FINE starts at %0d, just above mid", cap_fine));
        check_locked("before the ramp");
        count_before = captures;
        unlocked  = 0;
        off_phase = 0;
        for (int k = 0; k < 48000; k++) begin
            @(negedge ckr);
            if (k < 12000)      ramp = 0.03 * k / 12000.0;
            else if (k < 36000) ramp = 0.03 - 0.06 * (k - 12000) / 24000.0;
            else                ramp = -0.03 + 0.03 * (k - 36000) / 12000.0;
            model.set_scale(base_scale * (1.0 + ramp));
            if (!locked) unlocked++;
            if (abs_real(model.theta) > THETA_MAX) off_phase++;
        end
        check(unlocked == 0 && off_phase == 0 && captures == count_before,
              $sformatf("ramp of +/-3 %%: %0d cycles unlocked, %0d off phase, %0d calibrations",
                        unlocked, off_phase, captures - count_before));
        check_locked("after the ramp");

        // ---- temperature drift at fixed codes ----
        // The ring moves 7 % from a capture at one temperature end, which
        // tracking must follow without a loss. FINE is ramped towards mid.
        case_name = "temperature drift";
        write_reg(3'd0, 16'h0000);
        model.set_scale(1.0);
        begin
            int  b0;
            int  f0;
            int  moved;
            real drift;
            preset_codes(16, b0, f0);
            drift = (f0 >= 256) ? 0.07 : -0.07;
            write_reg(3'd5, 16'h0220);
            preset_capture(16, b0, f0, 0.0, took);
            check(took > 0, "locks before the drift");
            check_locked("before the drift");
            count_before = captures;
            unlocked  = 0;
            off_phase = 0;
            moved     = 0;
            for (int k = 0; k < 40000; k++) begin
                @(negedge ckr);
                model.set_scale(1.0 + drift * k / 40000.0);
                if (!locked) unlocked++;
                if (abs_real(model.theta) > THETA_MAX) off_phase++;
                if (int'(fine) - f0 > moved)  moved = int'(fine) - f0;
                if (f0 - int'(fine) > moved)  moved = f0 - int'(fine);
            end
            check(unlocked == 0 && off_phase == 0 && captures == count_before,
                  $sformatf("drift of %.0f %%: %0d cycles unlocked, %0d off phase, %0d calibrations",
                            100.0 * drift, unlocked, off_phase, captures - count_before));
            check(moved > 160 && moved <= WINDOW_CODES,
                  $sformatf("FINE moved %0d codes from the capture code %0d, window %0d", moved, f0,
                            WINDOW_CODES));
            read_reg(3'd5, value);
            check(!value[5], "no loss of lock flagged over the drift");
            check_locked("after the drift");
            $display("  [%s] FINE moved %0d codes from %0d with the lock held", case_name, moved, f0);
        end
        write_reg(3'd0, 16'h0000);
        model.set_scale(1.0);

        // ---- fine residual against start phase ----
        case_name = "residual sweep";
        write_reg(3'd0, 16'h0000);
        model.set_scale(1.0);
        ideal_band(16, best, margin);
        begin
            int  f0;
            int  worst;
            f0    = fine_for(best, target(16));
            worst = 0;
            base_scale = target(16) / model.f_of(best, f0);
            for (int r = -2; r <= 2; r++) begin
                for (int p = 0; p < 8; p++) begin
                    model.set_scale(base_scale * (1.0 + 0.002 * r));
                    count_before = captures;
                    preset_capture(16, best, f0, p / 8.0, took);
                    check(took > 0 && captures == count_before + 1,
                          $sformatf("residual %0.1f %%, start phase %0d/8: locks once", 0.2 * r, p));
                    hold(100, unlocked, off_phase);
                    check(unlocked == 0 && off_phase == 0,
                          $sformatf("residual %0.1f %%, start phase %0d/8: holds the wanted crossing",
                                    0.2 * r, p));
                    if (took > worst) worst = took;
                end
            end
            $display("  [%s] slowest lock %0d cycles", case_name, worst);
        end

        // ---- capture edge: FINE range, start phase and residual ----
        // The ring crosses the wanted half at a speed set by N, the FINE step
        // and the residual, and a start at the edge of that half holds the
        // other crossing and needs a second capture.
        case_name = "capture edge";
        begin
            real gains [15] = '{0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5, 1.75, 2.0};
            int  ratios [2] = '{8, 16};
            real residuals [3] = '{0.0, 0.001, -0.001};
            int  b0;
            int  f0;
            int  worst_wait;
            int  missed;
            worst_wait = 0;
            missed     = 0;
            foreach (ratios[i]) begin
                foreach (residuals[r]) begin
                    foreach (gains[g]) begin
                        write_reg(3'd0, 16'h0000);
                        model.fine_gain = gains[g];
                        model.set_scale(1.0);
                        preset_codes(ratios[i], b0, f0);
                        model.set_scale(1.0 + residuals[r]);
                        for (int p = 0; p < 8; p++) begin
                            string where;
                            bit    once;
                            count_before = captures;
                            preset_capture(ratios[i], b0, f0, p / 8.0, took);
                            hold(100, unlocked, off_phase);
                            where = $sformatf("N = %0d, FINE range x%.2f, residual %.1f %%, phase %0d/8",
                                              ratios[i], gains[g], 100.0 * residuals[r], p);
                            once  = took > 0 && captures == count_before + 1 && unlocked == 0 && off_phase == 0;
                            if (!once) missed++;
                            check(once, $sformatf("%s: one capture, held (%0d captures)", where,
                                                  captures - count_before));
                            check(start_wait <= START_LIMIT,
                                  $sformatf("%s: start after %0d periods", where, start_wait));
                            if (start_wait > worst_wait) worst_wait = start_wait;
                        end
                    end
                end
            end
            $display("  [%s] %0d of 720 captures missed, slowest start %0d periods", case_name, missed,
                     worst_wait);
            write_reg(3'd0, 16'h0000);
            model.fine_gain = 1.0;
            model.set_scale(1.0);
        end

        // ---- relock through a full capture ----
        case_name = "relock";
        write_reg(3'd0, 16'h0000);
        write_reg(3'd5, 16'h0220);
        model.set_scale(1.0);
        bring_up(16, "N = 16", took);
        count_before = captures;
        write_reg(3'd0, 16'h0003);
        check(!locked, "RESTART drops the lock");
        read_reg(3'd0, value);
        check(value == 16'h0001, $sformatf("RESTART clears itself (CTRL %h)", value));
        wait_lock(LOCK_LIMIT, took);
        check(took > 0 && captures == count_before + 1, "relocks after RESTART");
        read_reg(3'd5, value);
        check(!value[5], "no loss flagged for a restart");
        check_locked("after RESTART");

        // ---- register port ----
        case_name = "registers";
        count_before = captures;
        for (int k = 0; k < 4; k++) begin
            logic [15:0] bad;
            bad = (k == 0) ? 16'd7 : (k == 1) ? 16'd17 : (k == 2) ? 16'd0 : 16'hffff;
            write_reg(3'd1, bad);
            read_reg(3'd1, value);
            check(value == 16'd16, $sformatf("RATIO %0d refused, reads %0d", bad, value));
        end
        read_reg(3'd5, value);
        check(value[9], "STATUS flags the refused ratio");
        write_reg(3'd5, 16'h0200);
        read_reg(3'd5, value);
        check(!value[9], "refused flag cleared by writing 1");
        check(locked && captures == count_before, "refused writes leave the loop locked");
        read_reg(3'd7, value);
        check(value == 16'h4850, $sformatf("ID reads %h", value));
        write_reg(3'd7, 16'h0000);
        write_reg(3'd6, 16'h0000);
        read_reg(3'd7, value);
        check(value == 16'h4850, "ID is read-only");
        read_reg(3'd6, value);
        check(value != 16'h0000 && value[15:12] == 4'd0, $sformatf("COUNT is read-only (%h)", value));
        check(value >= 16'(16 * ratio_now - 1) && value <= 16'(16 * ratio_now + 1),
              $sformatf("COUNT reads %0d from the rate check, 16 x N is %0d", value, 16 * ratio_now));
        begin
            logic [15:0] trim_word;
            read_reg(4'd8, trim_word);
            check(trim_word[5:0] == trim_early && trim_word[13:8] == trim_pol && trim_word[7] == 1'b0
                  && trim_word[15] == 1'b0,
                  $sformatf("TRIM %h reads codes %0d and %0d", trim_word, trim_early, trim_pol));
            write_reg(4'd8, ~trim_word);
            read_reg(4'd8, value);
            check(value == trim_word && trim_early == trim_word[5:0] && trim_pol == trim_word[13:8],
                  $sformatf("TRIM is read-only (%h)", value));
            for (int a = 9; a < 16; a++) begin
                write_reg(4'(a), 16'hffff);
                read_reg(4'(a), value);
                check(value == 16'h0000, $sformatf("address %0d reads %h", a, value));
            end
        end
        write_reg(3'd4, 16'hff02);
        read_reg(3'd4, value);
        check(value == 16'h1f06, $sformatf("TRACK K = 2 clamped to 6 (%h)", value));
        write_reg(3'd4, 16'h100f);
        read_reg(3'd4, value);
        check(value == 16'h100c, $sformatf("TRACK K = 15 clamped to 12 (%h)", value));
        write_reg(3'd4, 16'h0cf6);
        read_reg(3'd2, value);
        check(value == 16'(band), "BAND reads the code in use");
        // Tracking can move FINE by a code during the access.
        read_reg(3'd3, value);
        check(int'(value) - int'(fine) <= 1 && int'(fine) - int'(value) <= 1,
              $sformatf("FINE reads the code in use (%0d, now %0d)", value, fine));
        check(locked && captures == count_before, "register traffic leaves the loop locked");

        // Manual codes, no injection
        write_reg(3'd2, 16'd5);
        write_reg(3'd3, 16'd300);
        write_reg(3'd0, 16'h0009);
        cycles(20);
        check(band == 5'd5 && fine == 9'd300 && !inj_en && !locked, "MANUAL holds BAND and FINE");
        write_reg(3'd3, 16'd301);
        cycles(4);
        check(fine == 9'd301, "MANUAL follows the FINE register");
        write_reg(3'd0, 16'h0000);
        cycles(4);
        check(pd && !inj_en && !start, "EN low powers down");

        // An absent reference leaves the port silent.
        @(negedge ckr);
        clock_on = 1'b0;
        #(PERIOD);
        access(1'b0, 3'd7, 16'd0, value, answered);
        check(!answered, "no answer without CKR");
        clock_on = 1'b1;
        cycles(8);
        read_reg(3'd7, value);
        check(value == 16'h4850, "port answers again with CKR");

        // ---- preset entries: from manual codes, a loss, a ratio change and a stall ----
        // The logic starts from reset, as in the tracked window, and the preset
        // codes lie well above mid-range so that a pass through 256 shows.
        case_name = "preset entries";
        begin
            int b16;
            int f16;
            int b12;
            int f12;
            int entries_before;
            b16 = -1;
            b12 = -1;
            for (int b = 0; b < 32; b++) begin
                int code;
                code = fine_for(b, target(16));
                if (b16 < 0 && code >= 300 && code <= 450
                        && abs_real(model.f_of(b, code) / target(16) - 1.0) < 0.001) begin
                    b16 = b;
                    f16 = code;
                end
                code = fine_for(b, target(12));
                if (b12 < 0 && code >= 300 && code <= 450
                        && abs_real(model.f_of(b, code) / target(12) - 1.0) < 0.001) begin
                    b12 = b;
                    f12 = code;
                end
            end
            check(b16 >= 0 && b12 >= 0, $sformatf("preset codes found (band %0d and %0d)", b16, b12));
            entries_before = entries;
            restart_logic();
            model.set_scale(1.0);
            write_reg(3'd1, 16'd16);
            write_reg(3'd2, 16'(b16));
            write_reg(3'd3, 16'(f16));
            ratio_now = 16;
            write_reg(3'd0, 16'h000d);
            wait_state(4'd8, 100, took);
            cycles(4);
            check(took > 0 && band == 5'(b16) && fine == 9'(f16) && !inj_en,
                  "MANUAL with PRESET runs at the preset codes after the calibration");

            // From the manual codes
            count_before = captures;
            write_reg(3'd0, 16'h0005);
            wait_lock(LOCK_LIMIT, took);
            check(took > 0 && captures == count_before + 1, "locks once from the manual codes");
            check_locked("from the manual codes");

            // One wrong POL read while locked is outvoted.
            write_reg(3'd5, 16'h0020);
            count_before = captures;
            @(posedge ckr);
            #3 force model.pol = 1'b0;
            @(posedge ckr);
            #0.5 release model.pol;
            hold(200, unlocked, off_phase);
            check(unlocked == 0 && captures == count_before, "one wrong POL read keeps the lock");
            read_reg(3'd5, value);
            check(!value[5], "no loss flagged for one wrong POL read");

            // Two in a row are a loss.
            @(posedge ckr);
            #3 force model.pol = 1'b0;
            repeat (2) @(posedge ckr);
            #0.5 release model.pol;
            check(!locked, "two wrong POL reads in a row drop the lock");
            wait_lock(LOCK_LIMIT, took);
            check(took > 0 && captures == count_before + 1, "relocks to the preset after a loss");
            read_reg(3'd5, value);
            check(value[5], "STATUS flags the loss");
            check_locked("after the loss");

            // A new ratio clears PRESET and goes through the searches.
            write_reg(3'd2, 16'(b12));
            write_reg(3'd3, 16'(f12));
            count_before = captures;
            bands_before = band_entries;
            ratio_now    = 12;
            write_reg(3'd1, 16'd12);
            wait_unlocked(20);
            wait_lock(LOCK_LIMIT, took);
            check(took > 0 && captures == count_before + 1 && band_entries == bands_before + 1,
                  $sformatf("relocks at N = 12 through the searches (%0d band searches)",
                            band_entries - bands_before));
            read_reg(3'd0, value);
            check(value == 16'h0001, $sformatf("the RATIO write cleared PRESET (CTRL %h)", value));
            check_locked("after the ratio change");

            // PRESET set again captures from the new codes.
            count_before = captures;
            write_reg(3'd0, 16'h0005);
            wait_unlocked(20);
            wait_lock(LOCK_LIMIT, took);
            check(took > 0 && captures == count_before + 1, "relocks to the new preset at N = 12");
            check(dut.fine_start == 9'(f12) && band == 5'(b12), "capture from the new codes");
            check_locked("PRESET at N = 12");

            // A stall, then RESTART with POL live again
            model.pol_stuck = 1;
            write_reg(3'd0, 16'h0007);
            wait_state(4'd9, STALL_LIMIT + 40, took);
            check(took > 0, "POL stuck high stalls the capture");
            model.pol_stuck = -1;
            count_before = captures;
            write_reg(3'd0, 16'h0007);
            wait_lock(LOCK_LIMIT, took);
            check(took > 0 && captures == count_before + 1, "relocks after the stall");
            check_locked("after the stall");
            $display("  [%s] %0d capture entries", case_name, entries - entries_before);
            write_reg(3'd0, 16'h0000);
        end

        // ---- detector calibration ----
        // Offsets of both signs, one pair past the top and bottom rails and
        // one past the opposite rails. A code at a rail is flagged in TRIM,
        // and the sequence goes on to the capture.
        case_name = "detector calibration";
        begin
            real early_set [6] = '{0.0545, -0.0415, 0.1013, -0.1107, 0.15, -0.15};
            real pol_set   [6] = '{-0.0615, 0.0237, -0.0882, 0.0051, -0.14, 0.14};
            real early_default;
            real pol_default;
            int  b0;
            int  f0;
            early_default = model.early_offset;
            pol_default   = model.pol_offset;
            model.set_scale(1.0);
            preset_codes(16, b0, f0);
            foreach (early_set[k]) begin
                int    expect_early;
                int    expect_pol;
                int    cal_before;
                bit    rails;
                string where;
                write_reg(3'd0, 16'h0000);
                model.early_offset = early_set[k];
                model.pol_offset   = pol_set[k];
                expect_early = expected_trim(early_set[k]);
                expect_pol   = expected_trim(pol_set[k]);
                rails        = at_rail(expect_early) || at_rail(expect_pol);
                where        = $sformatf("offsets %.4f and %.4f", early_set[k], pol_set[k]);
                cal_before   = cal_cycles;
                count_before = captures;
                preset_capture(16, b0, f0, 0.0, took);
                read_reg(4'd8, value);
                check(cal_cycles - cal_before == 42,
                      $sformatf("%s: CAL high for %0d periods", where, cal_cycles - cal_before));
                check(value[5:0] == 6'(expect_early) && value[13:8] == 6'(expect_pol),
                      $sformatf("%s: TRIM %h, codes %0d and %0d expected", where, value, expect_early,
                                expect_pol));
                check(value[6] == at_rail(expect_early) && value[14] == at_rail(expect_pol),
                      $sformatf("%s: TRIM %h flags the rails", where, value));
                check(captures > count_before, $sformatf("%s: the capture follows", where));
                $display("  [%s] %s: codes %0d and %0d, residual %.4f and %.4f cycles, lock after %0d periods",
                         case_name, where, value[5:0], value[13:8], model.zero_of(early_set[k], value[5:0]),
                         model.zero_of(pol_set[k], value[13:8]), took);
                if (rails) check(took > 0, $sformatf("%s: locks with the codes at the rails", where));
                else       check_locked(where);
            end
            model.early_offset = early_default;
            model.pol_offset   = pol_default;
            write_reg(3'd0, 16'h0000);
        end

        // ---- preset start, then a rate change ----
        // The RATIO write must clear PRESET, so the loop searches for the new
        // rate instead of capturing at the old codes, and the lock flag stays
        // low until the ring runs at 16 x N. The detector codes are kept.
        case_name = "preset then ratio change";
        begin
            int b0;
            int f0;
            int cal_before;
            int wrong_lock;
            model.set_scale(1.0);
            preset_codes(16, b0, f0);
            preset_capture(16, b0, f0, 0.0, took);
            check(took > 0, "preset capture at N = 16 locks");
            check_locked("preset at N = 16");
            count_before = captures;
            bands_before = band_entries;
            cal_before   = cal_cycles;
            wrong_lock   = 0;
            write_reg(3'd1, 16'd8);
            ratio_now = 8;
            wait_unlocked(20);
            took = -1;
            for (int k = 1; k <= LOCK_LIMIT && took < 0; k++) begin
                @(posedge ckr);
                #1;
                if (locked && abs_real(model.freq / target(8) - 1.0) > 0.01) wrong_lock++;
                if (locked) took = k;
            end
            check(took > 0 && wrong_lock == 0, $sformatf("locks at N = 8 only (%0d periods at a wrong rate)",
                                                         wrong_lock));
            check(band_entries == bands_before + 1 && captures == count_before + 1,
                  $sformatf("one band search and one capture after the write (%0d, %0d)",
                            band_entries - bands_before, captures - count_before));
            check(cal_cycles == cal_before, "the detector codes are kept over the rate change");
            ideal_band(8, best, margin);
            check(cap_band == best || margin < 0.01, $sformatf("band %0d for N = 8, nearest %0d", cap_band, best));
            read_reg(3'd0, value);
            check(value == 16'h0001, $sformatf("PRESET cleared (CTRL %h)", value));
            check_locked("N = 8 after the preset start");
            read_reg(3'd6, value);
            check(value >= 16'd127 && value <= 16'd129, $sformatf("COUNT reads %0d at N = 8", value));
            write_reg(3'd0, 16'h0000);
        end

        // ---- a ring held on a neighbouring harmonic ----
        // The preset codes of one ratio are captured with the next ratio set.
        // Injection holds the ring at its own harmonic, which the detectors
        // cannot tell from the wanted one, so only the count keeps the flag
        // low. The run covers the no-lock timeout and the capture after it.
        case_name = "neighbouring harmonic";
        begin
            int rings  [2] = '{16, 12};
            int ratios [2] = '{15, 13};
            foreach (rings[i]) begin
                int    b0;
                int    f0;
                int    lock_periods;
                int    held;
                string where;
                where = $sformatf("ring at %0d x 50 MHz, N = %0d", rings[i], ratios[i]);
                write_reg(3'd0, 16'h0000);
                write_reg(3'd5, 16'h0020);
                model.set_scale(1.0);
                preset_codes(rings[i], b0, f0);
                count_before = captures;
                ratio_now    = ratios[i];
                fork
                    preset_capture(ratios[i], b0, f0, 0.0, took);
                join_none
                lock_periods = 0;
                held         = 0;
                @(posedge dut.capture);
                for (int k = 0; k < 4600; k++) begin
                    @(posedge ckr);
                    #1;
                    if (locked) lock_periods++;
                    if (inj_en && dut.tracking && abs_real(advance_16 - 16.0 * rings[i]) < 0.5) held++;
                end
                disable fork;
                check(lock_periods == 0, $sformatf("%s: no lock (%0d periods with the flag)", where, lock_periods));
                check(held > 3000, $sformatf("%s: held at the ring's harmonic for %0d periods", where, held));
                check(captures >= count_before + 2, $sformatf("%s: the no-lock timeout captures again (%0d)",
                                                              where, captures - count_before));
                read_reg(3'd6, value);
                check(value >= 16'(16 * rings[i] - 1) && value <= 16'(16 * rings[i] + 1),
                      $sformatf("%s: COUNT reads %0d", where, value));
                read_reg(3'd5, value);
                check(value[5] && !value[4], $sformatf("%s: STATUS %h flags the loss, not lock", where, value));
                $display("  [%s] %s: held %0d of 4600 periods, %0d captures, no lock", case_name, where, held,
                         captures - count_before);
            end
            write_reg(3'd0, 16'h0000);
            write_reg(3'd5, 16'h0020);
        end

        // ---- verdict ----
        $display("  %0d capture entries, %0d with a FINE or BAND value outside the rule", entries,
                 entry_faults);
        check(captures > 0 && entries >= captures,
              $sformatf("every capture seen as an entry (%0d entries, %0d captures)", entries, captures));
        $display("  %0d checks", checks);
        $display("failures = %0d", failures);
        $display("calfail_reported = %0d",
                 (calfail_slow && calfail_fast && calfail_stall[0] && calfail_stall[1]) ? 1 : 0);
        $finish;
    end

    // Cycle cap
    initial begin
        repeat (MAX_CYCLES) @(posedge ckr);
        $display("FAIL cycle cap of %0d reached in case %s", MAX_CYCLES, case_name);
        $display("failures = %0d", failures + 1);
        $display("calfail_reported = 0");
        $finish;
    end

endmodule
