// ---------------------------------------------------------------------------
// tb_hp_cal.sv  known answers for the detector calibration
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_hp_cal;

    // ------------------------------------------------------------------------
    // Clock and wiring
    // ------------------------------------------------------------------------
    localparam real PERIOD = 20.0;

    logic ckr   = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic stop  = 1'b0;
    logic early_q;
    logic pol_q;
    logic cal;
    logic done;
    logic [5:0] trim_early;
    logic [5:0] trim_pol;

    always #(PERIOD / 2) ckr = ~ckr;

    int passed = 0;
    int failed = 0;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    hp_cal cal_unit (
        .ckr        (ckr),
        .rst_n      (rst_n),
        .start      (start),
        .stop       (stop),
        .early_q    (early_q),
        .pol_q      (pol_q),
        .cal        (cal),
        .done       (done),
        .trim_early (trim_early),
        .trim_pol   (trim_pol)
    );

    // ------------------------------------------------------------------------
    // Detector stand-ins
    // ------------------------------------------------------------------------
    // Each decides on the rising edge with the trim from before the edge, the
    // worst case of the race with a trim change, reads high while its offset
    // (in trim codes) lies above the trim, and is retimed on the falling edge
    // as hp_track does. A flip count makes a few decisions the wrong way.
    real  offset_early = 0.0;
    real  offset_pol   = 0.0;
    int   flip_every   = 0;
    int   decisions    = 0;
    logic out_early    = 1'b0;
    logic out_pol      = 1'b0;
    logic flip;

    assign flip = (flip_every != 0) && (decisions % flip_every == 0);

    always @(posedge ckr) begin
        decisions <= decisions + 1;
        out_early <= (offset_early > real'(trim_early)) ^ flip;
        out_pol   <= (offset_pol > real'(trim_pol)) ^ flip;
    end

    always @(negedge ckr) begin
        early_q <= out_early;
        pol_q   <= out_pol;
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    task automatic calibrate(input real early_at, input real pol_at, input int expect_early,
                             input int expect_pol, input string what);
        int periods;
        offset_early = early_at;
        offset_pol   = pol_at;
        @(negedge ckr) start = 1'b1;
        @(negedge ckr) start = 1'b0;
        check(cal === 1'b1 && done === 1'b0, {what, ": CAL high while searching"});
        periods = 0;
        while (cal && periods < 100) begin
            @(negedge ckr);
            periods++;
        end
        check(done === 1'b1 && cal === 1'b0, {what, ": search ends"});
        check(periods == 42, $sformatf("%s: 42 periods, took %0d", what, periods));
        check(trim_early == 6'(expect_early),
              $sformatf("%s: EARLY trim %0d, expected %0d", what, trim_early, expect_early));
        check(trim_pol == 6'(expect_pol),
              $sformatf("%s: POL trim %0d, expected %0d", what, trim_pol, expect_pol));
    endtask

    initial begin
        repeat (2) @(negedge ckr);
        check(trim_early == 6'd32 && trim_pol == 6'd32 && !cal && !done, "reset: mid codes, idle");
        rst_n = 1'b1;
        repeat (2) @(negedge ckr);

        // unequal offsets in both orders
        calibrate(37.4, 12.6, 37, 12, "offsets 37.4 and 12.6");
        calibrate(12.6, 37.4, 12, 37, "offsets 12.6 and 37.4");

        // the rails
        calibrate(70.0, -5.0, 63, 0, "offsets past both rails");
        calibrate(0.5, 62.5, 0, 62, "offsets next to both rails");

        // one wrong decision in seven is outvoted
        flip_every = 7;
        calibrate(21.3, 44.8, 21, 44, "one decision in seven flipped");
        flip_every = 0;

        // a stop ends CAL and keeps the codes found so far
        offset_early = 50.0;
        offset_pol   = 50.0;
        @(negedge ckr) start = 1'b1;
        @(negedge ckr) start = 1'b0;
        repeat (10) @(negedge ckr);
        stop = 1'b1;
        @(negedge ckr) stop = 1'b0;
        check(!cal && !done, "stop: CAL low and not done");
        repeat (10) @(negedge ckr);
        check(!cal && !done, "stop: stays idle");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
