// ---------------------------------------------------------------------------
// tb_hp_parts.sv  known answers for hp_div, hp_count and hp_regs
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_hp_parts;

    // ------------------------------------------------------------------------
    // Clocks and wiring
    // ------------------------------------------------------------------------
    localparam real PERIOD = 20.0;

    logic ckr   = 1'b0;
    logic rst_n = 1'b1;
    logic ring  = 1'b0;
    real  ring_half = 0.625;
    bit   ring_on   = 1'b1;

    always #(PERIOD / 2) ckr = ~ckr;
    always #(ring_half) if (ring_on) ring = ~ring;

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

    // Divider
    logic        div_start = 1'b0;
    logic [17:0] numerator = '0;
    logic [10:0] denominator = '0;
    logic        div_done;
    logic [17:0] quotient;

    hp_div #(.NUM(18), .DEN(11)) divider (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .start       (div_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (div_done),
        .quotient    (quotient)
    );

    // Counting window against a gated ring counter
    logic        count_start = 1'b0;
    logic        count_stop  = 1'b0;
    logic        long_window = 1'b0;
    logic [9:0]  cnt = '0;
    logic        cnt_en;
    logic        cnt_clr;
    logic        count_done;
    logic [11:0] count;

    hp_count counter (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .start       (count_start),
        .stop        (count_stop),
        .long_window (long_window),
        .cnt         (cnt),
        .cnt_en      (cnt_en),
        .cnt_clr     (cnt_clr),
        .done        (count_done),
        .count       (count)
    );

    always @(posedge ring or posedge cnt_clr) begin
        if (cnt_clr)     cnt <= '0;
        else if (cnt_en) cnt <= cnt + 10'd1;
    end

    // Registers
    logic        reg_req = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_ack;
    logic [15:0] reg_rdata;
    logic        enable;
    logic        preset;
    logic        manual;
    logic        restart;
    logic [4:0]  ratio;
    logic [4:0]  band_reg;
    logic [8:0]  fine_reg;
    logic [3:0]  k_track;
    logic [3:0]  window_code;
    logic [4:0]  seg_band;
    logic        lost = 1'b0;
    logic [5:0]  trim_early = 6'd19;
    logic [5:0]  trim_pol = 6'd46;
    logic        trim_done = 1'b0;
    int          restarts = 0;

    hp_regs regs (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .reg_req     (reg_req),
        .reg_write   (reg_write),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_ack     (reg_ack),
        .reg_rdata   (reg_rdata),
        .enable      (enable),
        .preset      (preset),
        .manual      (manual),
        .restart     (restart),
        .ratio       (ratio),
        .band_reg    (band_reg),
        .fine_reg    (fine_reg),
        .k_track     (k_track),
        .window_code (window_code),
        .seg_band    (seg_band),
        .state       (4'd7),
        .fail        (3'b010),
        .locked      (1'b1),
        .lost        (lost),
        .count       (12'd1234),
        .band        (5'd9),
        .fine        (9'd301),
        .trim_early  (trim_early),
        .trim_pol    (trim_pol),
        .trim_done   (trim_done)
    );

    always @(posedge ckr) if (restart) restarts++;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic divide(input int top, input int bottom, output int result);
        @(negedge ckr);
        numerator   = 18'(top);
        denominator = 11'(bottom);
        div_start   = 1'b1;
        @(negedge ckr);
        div_start = 1'b0;
        result = -1;
        for (int k = 0; k < 40 && result < 0; k++) begin
            @(negedge ckr);
            if (div_done) result = int'(quotient);
        end
    endtask

    task automatic window(input bit long_gate, output int result);
        @(negedge ckr);
        long_window = long_gate;
        count_start = 1'b1;
        @(negedge ckr);
        count_start = 1'b0;
        result = -1;
        for (int k = 0; k < 100 && result < 0; k++) begin
            @(negedge ckr);
            if (count_done) result = int'(count);
        end
    endtask

    task automatic access(input bit write, input logic [3:0] addr, input logic [15:0] data,
                          output logic [15:0] value);
        reg_addr  = addr;
        reg_write = write;
        reg_wdata = data;
        #7 reg_req = 1'b1;
        for (int k = 0; k < 40 && !reg_ack; k++) #7;
        value   = reg_ack ? reg_rdata : 16'hdead;
        reg_req = 1'b0;
        for (int k = 0; k < 40 && reg_ack; k++) #7;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int          result;
    logic [15:0] value;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #1 rst_n = 1'b0;
        repeat (2) @(posedge ckr);
        #1 rst_n = 1'b1;

        // Divider: rounded quotients, saturation, zero divisor
        divide(1000, 7, result);
        check(result == 143, $sformatf("1000 / 7 = %0d", result));
        divide(10, 4, result);
        check(result == 3, $sformatf("10 / 4 rounds up to %0d", result));
        divide(7, 1000, result);
        check(result == 0, $sformatf("7 / 1000 = %0d", result));
        divide(262143, 3, result);
        check(result == 87381, $sformatf("262143 / 3 = %0d", result));
        divide(5, 0, result);
        check(result == 262143, $sformatf("5 / 0 saturates (%0d)", result));

        // Counter: 16 and 64 periods at 800 MHz, the long one past 1023
        window(1'b0, result);
        check(result >= 255 && result <= 257, $sformatf("16 periods at 800 MHz count %0d", result));
        window(1'b1, result);
        check(result >= 1023 && result <= 1025, $sformatf("64 periods at 800 MHz count %0d", result));
        ring_half = 0.45;
        window(1'b1, result);
        check(result >= 1421 && result <= 1423, $sformatf("64 periods at 1.11 GHz count %0d", result));
        ring_half = 1.25;
        window(1'b1, result);
        check(result >= 511 && result <= 513, $sformatf("64 periods at 400 MHz count %0d", result));

        // A stopped ring counts nothing, even after a count past 512.
        ring_on = 1'b0;
        window(1'b1, result);
        check(result == 0, $sformatf("stopped ring counts %0d", result));
        ring_on = 1'b1;

        // A stop abandons a window without a done, and the next one is whole.
        ring_half = 0.625;
        @(negedge ckr);
        long_window = 1'b0;
        count_start = 1'b1;
        @(negedge ckr);
        count_start = 1'b0;
        repeat (10) @(negedge ckr);
        count_stop = 1'b1;
        @(negedge ckr);
        count_stop = 1'b0;
        check(!cnt_en && cnt_clr, "stop closes the gate and clears the counter");
        result = 0;
        for (int k = 0; k < 30; k++) begin
            @(negedge ckr);
            if (count_done) result++;
        end
        check(result == 0, $sformatf("no done after a stop (%0d)", result));
        window(1'b0, result);
        check(result >= 255 && result <= 257, $sformatf("16 periods after a stop count %0d", result));

        // Registers: reset values, refused ratio, clamps, read-only words
        access(1'b0, 3'd7, 16'd0, value);
        check(value == 16'h4850, $sformatf("ID reads %h", value));
        access(1'b0, 3'd4, 16'd0, value);
        check(value == 16'h0cf6, $sformatf("TRACK resets to %h", value));
        access(1'b1, 3'd1, 16'd12, value);
        access(1'b0, 3'd1, 16'd0, value);
        check(value == 16'd12 && restarts == 1, "RATIO 12 taken and restarts");
        access(1'b1, 3'd1, 16'd17, value);
        access(1'b0, 3'd1, 16'd0, value);
        check(value == 16'd12 && restarts == 1, "RATIO 17 refused");
        access(1'b0, 3'd5, 16'd0, value);
        check(value == 16'h0297, $sformatf("STATUS %h: refused, too fast, locked, state 7", value));
        access(1'b1, 3'd5, 16'h0200, value);
        access(1'b0, 3'd5, 16'd0, value);
        check(value == 16'h0097, $sformatf("refused flag cleared (%h)", value));
        access(1'b1, 3'd4, 16'h0f0e, value);
        access(1'b0, 3'd4, 16'd0, value);
        check(value == 16'h0f0c, $sformatf("K = 14 clamped to 12 (%h)", value));
        access(1'b1, 3'd6, 16'h0000, value);
        access(1'b0, 3'd6, 16'd0, value);
        check(value == 16'd1234, "COUNT is read-only");
        access(1'b0, 3'd2, 16'd0, value);
        check(value == 16'd9, "BAND reads the code in use");
        access(1'b0, 3'd3, 16'd0, value);
        check(value == 16'd301, "FINE reads the code in use");
        access(1'b1, 3'd0, 16'h0003, value);
        access(1'b0, 3'd0, 16'd0, value);
        check(value == 16'h0001 && enable && restarts == 2, "RESTART clears itself");

        // An accepted RATIO write clears PRESET, a refused one keeps it.
        access(1'b1, 3'd0, 16'h0005, value);
        access(1'b1, 3'd1, 16'd7, value);
        access(1'b0, 3'd0, 16'd0, value);
        check(value == 16'h0005 && preset, "refused RATIO keeps PRESET");
        access(1'b1, 3'd1, 16'd8, value);
        access(1'b0, 3'd0, 16'd0, value);
        check(value == 16'h0001 && !preset && enable && ratio == 5'd8, "RATIO 8 clears PRESET");

        // TRIM: both codes, rail flags only once the search is done
        access(1'b0, 4'd8, 16'd0, value);
        check(value == 16'h2e13, $sformatf("TRIM reads %h", value));
        access(1'b1, 4'd8, 16'h0000, value);
        access(1'b0, 4'd8, 16'd0, value);
        check(value == 16'h2e13, "TRIM is read-only");
        trim_early = 6'd0;
        trim_pol   = 6'd63;
        access(1'b0, 4'd8, 16'd0, value);
        check(value == 16'h3f00, $sformatf("no rail flags while searching (%h)", value));
        trim_done = 1'b1;
        access(1'b0, 4'd8, 16'd0, value);
        check(value == 16'h7f40, $sformatf("rail flags on both codes (%h)", value));
        trim_early = 6'd63;
        trim_pol   = 6'd1;
        access(1'b0, 4'd8, 16'd0, value);
        check(value == 16'h017f, $sformatf("EARLY rail at 63 only (%h)", value));

        // Unused addresses read 0 and ignore writes.
        for (int a = 9; a < 16; a++) begin
            access(1'b1, 4'(a), 16'hffff, value);
            access(1'b0, 4'(a), 16'd0, value);
            check(value == 16'h0000, $sformatf("address %0d reads %h", a, value));
        end
        access(1'b0, 3'd7, 16'd0, value);
        check(value == 16'h4850, "ID after the unused addresses");

        // Without CKR the port stays silent.
        @(negedge ckr);
        force ckr = 1'b0;
        access(1'b0, 3'd7, 16'd0, value);
        check(value == 16'hdead, "no answer without CKR");
        release ckr;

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
