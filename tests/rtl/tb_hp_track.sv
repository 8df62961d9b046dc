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
    logic [3:0] k_track = 4'd8;
    logic       early = 1'b0;
    logic       pol = 1'b0;

    logic [8:0] fine;
    logic       inj_en;
    logic       tracking;
    logic       early_q;
    logic       pol_q;
    logic       rail;
    logic       locked;

    int passed = 0;
    int failed = 0;

    always #(PERIOD / 2) ckr = ~ckr;

    hp_track dut (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .enable      (enable),
        .fine_preset (fine_preset),
        .k_track     (k_track),
        .early       (early),
        .pol         (pol),
        .fine        (fine),
        .inj_en      (inj_en),
        .tracking    (tracking),
        .early_q     (early_q),
        .pol_q       (pol_q),
        .rail        (rail)
    );

    hp_lockdet lockdet (
        .ckr     (ckr),
        .rst_n   (rst_n),
        .inj_en  (inj_en),
        .early_q (early_q),
        .pol_q   (pol_q),
        .fine    (fine),
        .rail    (rail),
        .locked  (locked)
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

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    logic [20:0] held;
    logic        ok;
    int          first_lock;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset
        #1 rst_n = 1'b0;
        #1;
        check(!$isunknown({fine, inj_en, tracking, early_q, pol_q, rail, locked}),
              "outputs known during reset");
        repeat (3) @(posedge ckr);
        check(!$isunknown({fine, inj_en, tracking, early_q, pol_q, rail, locked}),
              "outputs known after clocks in reset");
        check(inj_en == 0 && tracking == 0 && rail == 0 && locked == 0, "reset values");
        edge_then(0, 0);
        rst_n = 1'b1;
        repeat (4) edge_then(0, 0);
        check(fine == 9'd200 && inj_en == 0, "idle holds the preset");

        // Capture with POL wrong for 40 cycles
        enable = 1'b1;
        ok = 1'b1;
        for (int k = 0; k < 40; k++) begin
            edge_then(0, k == 39);
            if (fine != (((k / 16) % 2 == 0) ? 9'd208 : 9'd192) || inj_en) begin
                ok = 1'b0;
                $display("capture cycle %0d: fine=%0d inj_en=%b", k, fine, inj_en);
            end
        end
        check(ok, "offset +8, reversed at 16 and 32");
        edge_then(1, 1);
        check(inj_en == 1 && fine == 9'd200, "injection on POL wanted, offset removed");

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
        check(tracking && acc() - held == 21'd16, "first sign change steps at k_track");
        check(fine == 9'd199, "no jump on gear change");
        repeat (10) edge_then(0, 1);
        check(acc() - held == 21'd176, "tracking steps of 1/256 LSB");

        // Lock after 32 good cycles
        for (int k = 0; k < 40; k++) edge_then(k % 2, 1);
        check(locked, "locked with EARLY dithering");
        edge_then(1, 0);
        check(locked, "lock held until POL wrong is sampled");
        edge_then(0, 1);
        check(!locked, "lock drops on the first POL wrong");
        first_lock = 0;
        for (int k = 1; k <= 40; k++) begin
            edge_then(k % 2, 1);
            if (locked && first_lock == 0) first_lock = k;
        end
        check(first_lock == 32, $sformatf("relock after 32 good cycles (got %0d)", first_lock));
        check(tracking && inj_en, "still tracking");

        // Return to idle
        edge_then(0, 0);
        enable = 1'b0;
        edge_then(0, 0);
        edge_then(0, 0);
        check(!inj_en && !tracking && !locked && fine == 9'd200, "enable low returns to idle");

        // Saturation at 511
        fine_preset = 9'd509;
        edge_then(0, 1);
        enable = 1'b1;
        repeat (50) edge_then(0, 1);
        check(inj_en && fine == 9'd511 && acc() == '1, "saturates at 511");
        check(rail && !locked, "rail at 511 and no lock");

        // Saturation at 0
        enable = 1'b0;
        fine_preset = 9'd2;
        edge_then(1, 1);
        edge_then(1, 1);
        enable = 1'b1;
        repeat (50) edge_then(1, 1);
        check(inj_en && fine == 9'd0 && acc() == '0, "saturates at 0");
        check(rail && !locked, "rail at 0 and no lock");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #100000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
