// ---------------------------------------------------------------------------
// tb_hp_track.sv  self-checking testbench for hp_track and hp_lockdet
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_hp_track;

    // ------------------------------------------------------------------------
    // Stimulus and wiring
    // ------------------------------------------------------------------------
    localparam real PERIOD = 20.0;

    logic       ckr = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [8:0] fine_preset = 9'd200;
    logic [4:0] ratio = 5'd16;
    logic [3:0] k_track = 4'd8;
    logic [3:0] window_code = 4'd6;
    logic       early = 1'b0;
    logic       pol = 1'b0;
    logic       rate_ok = 1'b1;

    logic [8:0] fine;
    logic       inj_en;
    logic       stalled;
    logic       tracking;
    logic       acquiring;
    logic       early_q;
    logic       pol_q;
    logic       rail;
    logic       locked;
    logic       lost;

    int passed = 0;
    int failed = 0;
    int lost_count = 0;

    always #(PERIOD / 2) ckr = ~ckr;

    always @(posedge ckr) if (lost) lost_count++;

    hp_track dut (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .enable      (enable),
        .fine_preset (fine_preset),
        .ratio       (ratio),
        .k_track     (k_track),
        .early       (early),
        .pol         (pol),
        .fine        (fine),
        .inj_en      (inj_en),
        .stalled     (stalled),
        .tracking    (tracking),
        .acquiring   (acquiring),
        .early_q     (early_q),
        .pol_q       (pol_q),
        .rail        (rail)
    );

    hp_lockdet lockdet (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .inj_en      (inj_en),
        .tracking    (tracking),
        .early_q     (early_q),
        .pol_q       (pol_q),
        .fine        (fine),
        .fine_ref    (fine_preset),
        .rail        (rail),
        .rate_ok     (rate_ok),
        .window_code (window_code),
        .locked      (locked),
        .lost        (lost)
    );

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (fine=%0d inj_en=%b tracking=%b rail=%b locked=%b)",
                     $time, what, fine, inj_en, tracking, rail, locked);
        end
    endtask

    // Detector outputs change 2 ns after the rising edge, as the StrongARM
    // resolves, and the outputs are checked at the same moment.
    task automatic edge_then(input logic early_value, input logic pol_value);
        @(posedge ckr);
        #2;
        early = early_value;
        pol   = pol_value;
    endtask

    function automatic logic [20:0] acc();
        return dut.accumulator;
    endfunction

    // Starts a capture from idle with the detectors at the given values
    task automatic start_capture(input logic early_value, input logic pol_value);
        edge_then(early_value, pol_value);
        enable = 1'b0;
        edge_then(early_value, pol_value);
        edge_then(early_value, pol_value);
        enable = 1'b1;
    endtask

    // From a capture start: two wanted reads, a whole run of ten wrong reads,
    // then wanted reads until the injection starts
    task automatic timed_start(input logic early_value, output int took);
        took = -1;
        for (int k = 0; k < 40 && took < 0; k++) begin
            edge_then(early_value, (k < 2) || (k >= 12));
            if (inj_en) took = k;
        end
    endtask

    // Runs a capture with POL from a pattern of 200 reads: wrong inside the
    // two runs given, else wanted. Returns the cycle of the start or -1.
    task automatic pattern_start(input int first_from, input int first_to,
                                 input int second_from, input int second_to, output int took);
        took = -1;
        for (int k = 0; k < 200 && took < 0; k++) begin
            edge_then(0, !((k >= first_from && k < first_to) || (k >= second_from && k < second_to)));
            if (inj_en) took = k;
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    logic [20:0] held;
    logic        ok;
    int          first;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset
        #1 rst_n = 1'b0;
        #1;
        // Icarus can misjudge $isunknown of a concatenation, so the bits are
        // XOR-reduced, which gives x if any of them is x or z.
        check((^{fine, inj_en, tracking, acquiring, early_q, pol_q, rail, locked, lost}) !== 1'bx,
              "outputs known during reset");
        repeat (3) @(posedge ckr);
        check(inj_en == 0 && tracking == 0 && rail == 0 && locked == 0 && lost == 0, "reset values");
        edge_then(0, 0);
        rst_n = 1'b1;
        repeat (4) edge_then(0, 0);
        check(fine == 9'd200 && inj_en == 0 && !acquiring, "idle holds the preset");

        // Capture with POL wrong for 135 cycles: offset +8 at N = 16, reversed
        // after 128, and no start without a whole wrong run
        enable = 1'b1;
        ok = 1'b1;
        first = -1;
        for (int k = 0; k < 175 && first < 0; k++) begin
            edge_then(0, k >= 134);
            if (k < 135 && (fine != ((k < 128) ? 9'd208 : 9'd192))) begin
                ok = 1'b0;
                $display("capture cycle %0d: fine=%0d", k, fine);
            end
            if (inj_en) first = k;
        end
        check(ok && acquiring, "offset +8, reversed at 128, SEG wanted");
        check(first == -1, $sformatf("a wanted half after no whole run starts nothing (cycle %0d)", first));

        // The offset follows N, nearest to 128 / N codes.
        start_capture(0, 0);
        ratio = 5'd8;
        edge_then(0, 0);
        check(fine == 9'd216, $sformatf("offset +16 at N = 8 (fine=%0d)", fine));
        ratio = 5'd11;
        edge_then(0, 0);
        check(fine == 9'd212, $sformatf("offset +12 at N = 11 (fine=%0d)", fine));
        ratio = 5'd16;

        // Timed injection: 2 wanted reads, a whole run of 10 wrong reads,
        // then wanted. The middle is 5 reads in, so injection is enabled
        // 3 reads after the entry, which is read 15, seen at cycle 16.
        start_capture(0, 0);
        timed_start(0, first);
        check(first == 16, $sformatf("injection 3 reads after entering the wanted half (cycle %0d)", first));
        check(fine == 9'd200, "offset removed when injection starts");

        // Runs that are not timed: one across the reversal at 128, one that
        // begins on the read after it (the ring's own turning point), one a
        // read later, and one of two reads. The run from 150 then starts it,
        // and a run two reads clear of the turn is timed.
        start_capture(0, 0);
        pattern_start(120, 135, 150, 160, first);
        check(first == 164, $sformatf("run across a reversal ignored (cycle %0d)", first));
        start_capture(0, 0);
        pattern_start(128, 134, 150, 160, first);
        check(first == 164, $sformatf("run from the turning point ignored (cycle %0d)", first));
        start_capture(0, 0);
        pattern_start(129, 135, 150, 160, first);
        check(first == 164, $sformatf("run one read after the turn ignored (cycle %0d)", first));
        start_capture(0, 0);
        pattern_start(130, 140, 150, 160, first);
        check(first == 144, $sformatf("run two reads after the turn timed (cycle %0d)", first));
        start_capture(0, 0);
        pattern_start(20, 22, 150, 160, first);
        check(first == 164, $sformatf("run of two reads ignored (cycle %0d)", first));

        // A POL that never changes stalls at the bound, at either value.
        for (int v = 0; v < 2; v++) begin
            start_capture(0, v);
            first = -1;
            for (int k = 0; k < 600 && first < 0; k++) begin
                edge_then(0, v);
                if (stalled) first = k;
                if (inj_en) first = 1000 + k;
            end
            check(first == 511, $sformatf("POL held at %0d stalls after 512 periods (cycle %0d)", v, first));
        end
        start_capture(0, 0);
        check(!stalled, "stall cleared with the capture");
        timed_start(0, first);
        check(first == 16, $sformatf("capture after a stall (cycle %0d)", first));

        // Blanking of the first 16 injections
        held = acc();
        ok = 1'b1;
        for (int k = 1; k <= 16; k++) begin
            edge_then(1, 1);
            if (acc() != held) ok = 1'b0;
        end
        check(ok, "EARLY ignored for 16 injections");

        // Acquisition gear
        edge_then(1, 1);
        check(held - acc() == 21'd1024 && !tracking, "first step is 1/4 LSB down");
        edge_then(1, 1);
        edge_then(0, 1);
        check(fine == 9'd199 && held - acc() == 21'd3072 && !tracking, "K = 2 steps");

        // Gear change on the first sign change
        held = acc();
        edge_then(0, 1);
        check(tracking && !acquiring && acc() - held == 21'd16, "first sign change steps at k_track");
        check(fine == 9'd199, "no jump on gear change");
        repeat (10) edge_then(0, 1);
        check(acc() - held == 21'd176, "tracking steps of 1/256 LSB");

        // Lock once 64 cycles since injection have POL right, both EARLY
        // signs and FINE within one code. 30 of them are above.
        first = -1;
        for (int k = 0; k < 200 && first < 0; k++) begin
            edge_then(k % 2, 1);
            if (locked) first = k;
        end
        check(first == 33, $sformatf("locked with EARLY dithering (cycle %0d)", first));

        // The flag holds while FINE walks.
        k_track = 4'd6;
        repeat (200) edge_then(1, 1);
        check(locked && lost_count == 0 && fine < 9'd197, "lock held while FINE walks down");
        k_track = 4'd8;

        // One wrong POL read while locked is outvoted, two in a row are a loss.
        edge_then(0, 0);
        edge_then(0, 1);
        edge_then(0, 1);
        check(lost_count == 0 && locked, "one wrong POL read while locked keeps the lock");
        edge_then(0, 0);
        edge_then(0, 0);
        edge_then(0, 1);
        edge_then(0, 1);
        check(lost_count == 1 && !locked, "two wrong POL reads in a row give a loss");

        // Drift beyond the window code: 1 gives 16 codes from the preset.
        window_code = 4'd1;
        k_track     = 4'd6;
        first = -1;
        for (int k = 0; k < 1200 && first < 0; k++) begin
            edge_then(1, 1);
            if (lost) first = int'(fine);
        end
        check(first == 183, $sformatf("drift beyond 16 codes gives a loss (at FINE %0d)", first));
        window_code = 4'd6;
        k_track     = 4'd8;

        // Wrong crossing held before lock
        start_capture(0, 0);
        timed_start(0, first);
        lost_count = 0;
        first = -1;
        for (int k = 0; k < 100 && first < 0; k++) begin
            edge_then(0, 0);
            if (lost) first = k;
        end
        // The 64th wrong read passes the retiming flop and the loss flop.
        check(first == 65, $sformatf("64 wrong reads before lock give a loss (cycle %0d)", first));

        // Lock waits for the rate check, and a wrong count while locked is a
        // loss.
        enable = 1'b0;
        edge_then(0, 1);
        edge_then(0, 1);
        rate_ok = 1'b0;
        enable  = 1'b1;
        timed_start(0, first);
        check(inj_en, "injection starts with the rate check low");
        first = -1;
        for (int k = 0; k < 200 && first < 0; k++) begin
            edge_then(k % 2, 1);
            if (locked) first = k;
        end
        check(first < 0 && tracking, "no lock while the rate check fails");
        rate_ok = 1'b1;
        for (int k = 0; k < 10 && first < 0; k++) begin
            edge_then(k % 2, 1);
            if (locked) first = k;
        end
        check(first == 0, $sformatf("lock on the first edge with the rate check passed (cycle %0d)", first));
        lost_count = 0;
        rate_ok    = 1'b0;
        edge_then(0, 1);
        edge_then(1, 1);
        check(lost_count == 1 && !locked, "a wrong count while locked gives a loss");
        rate_ok = 1'b1;

        // Saturation at 511
        enable = 1'b0;
        fine_preset = 9'd509;
        window_code = 4'd0;
        edge_then(0, 1);
        edge_then(0, 1);
        enable = 1'b1;
        lost_count = 0;
        timed_start(0, first);
        repeat (50) edge_then(0, 1);
        check(inj_en && fine == 9'd511 && acc() == '1, "saturates at 511");
        check(rail && !locked && lost_count > 0, "rail at 511 is a loss");

        // Saturation at 0
        enable = 1'b0;
        fine_preset = 9'd2;
        edge_then(1, 1);
        edge_then(1, 1);
        enable = 1'b1;
        lost_count = 0;
        timed_start(1, first);
        repeat (50) edge_then(1, 1);
        check(inj_en && fine == 9'd0 && acc() == '0, "saturates at 0");
        check(rail && !locked && lost_count > 0, "rail at 0 is a loss");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #200000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
