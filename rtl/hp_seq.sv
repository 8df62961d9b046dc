// ---------------------------------------------------------------------------
// hp_seq.sv  bring-up sequencer with band and fine searches
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_seq (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        preset,
    input  logic        manual,
    input  logic        restart,
    input  logic [4:0]  ratio,
    input  logic [4:0]  band_reg,
    input  logic [8:0]  fine_reg,
    input  logic [8:0]  fine_used,
    input  logic [9:0]  cnt,
    input  logic        lost,
    input  logic        stalled,
    input  logic        inj_en,
    input  logic        cal_done,
    output logic [3:0]  state,
    output logic [3:0]  fail,
    output logic [11:0] count,
    output logic [4:0]  band,
    output logic [8:0]  fine,
    output logic [8:0]  fine_start,
    output logic        capture,
    output logic        cal_start,
    output logic        rate_ok,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        pd,
    output logic        start
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int BIAS_WAIT = 100;
    localparam int FINE_MID  = 256;
    localparam int FINE_STEP = 128;

    // State codes are read back in STATUS.
    localparam logic [3:0] S_IDLE    = 4'd0;
    localparam logic [3:0] S_BIAS    = 4'd1;
    localparam logic [3:0] S_BAND    = 4'd2;
    localparam logic [3:0] S_NEAR    = 4'd3;
    localparam logic [3:0] S_FINE    = 4'd4;
    localparam logic [3:0] S_CAPTURE = 4'd5;
    localparam logic [3:0] S_MANUAL  = 4'd8;
    localparam logic [3:0] S_FAIL    = 4'd9;
    localparam logic [3:0] S_RESTART = 4'd10;
    localparam logic [3:0] S_CAL     = 4'd11;

    // Steps inside S_NEAR and S_FINE
    localparam logic [2:0] N_ZERO  = 3'd0;
    localparam logic [2:0] N_SLOW  = 3'd1;
    localparam logic [2:0] N_FAST  = 3'd2;
    localparam logic [2:0] N_NEXT  = 3'd3;
    localparam logic [2:0] F_SECOND = 3'd0;
    localparam logic [2:0] F_STEP   = 3'd1;
    localparam logic [2:0] F_LONG   = 3'd2;
    localparam logic [2:0] F_FINAL  = 3'd3;

    localparam logic [3:0] FAIL_SLOW  = 4'b0001;
    localparam logic [3:0] FAIL_FAST  = 4'b0010;
    localparam logic [3:0] FAIL_RAIL  = 4'b0100;
    localparam logic [3:0] FAIL_STALL = 4'b1000;

    // ------------------------------------------------------------------------
    // Counting window and divider
    // ------------------------------------------------------------------------
    logic        measure;
    logic        count_stop;
    logic        long_window;
    logic        measured;
    logic [11:0] window_count;
    logic        divide;
    logic [17:0] numerator;
    logic [10:0] denominator;
    logic        divided;
    logic [17:0] quotient;

    hp_count counter (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .start       (measure),
        .stop        (count_stop),
        .long_window (long_window),
        .cnt         (cnt),
        .cnt_en      (cnt_en),
        .cnt_clr     (cnt_clr),
        .done        (measured),
        .count       (window_count)
    );

    hp_div #(.NUM(18), .DEN(11)) divider (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .start       (divide),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divided),
        .quotient    (quotient)
    );

    // ------------------------------------------------------------------------
    // Search arithmetic
    // ------------------------------------------------------------------------
    // Both fine steps use the slope from mid to mid +/- 128 over 16 periods,
    // so a correction is (target - count) x 128 / slope, or x 32 for the
    // 64-period count.
    logic [11:0]        target_short;
    logic [11:0]        target_long;
    logic signed [13:0] error_short;
    logic signed [13:0] error_long;
    logic signed [13:0] slope;
    logic signed [13:0] above;
    logic signed [13:0] below;
    logic [12:0]        above_abs;
    logic [12:0]        below_abs;
    logic               error_positive;
    logic [9:0]         stepped;
    logic [4:0]         kept;

    logic [4:0]  best_band;
    logic [11:0] best_count;
    logic        have_best;
    logic [2:0]  bit_index;
    logic [11:0] count_mid;
    logic [2:0]  step;
    logic [6:0]  bias_timer;
    logic        enable_last;
    logic        fine_up;
    logic        counting;
    logic        rate_in;

    function automatic logic [13:0] magnitude(input logic signed [13:0] value);
        return (value < 0) ? 14'(-value) : 14'(value);
    endfunction

    always_comb begin
        target_short = 12'(ratio) << 4;
        target_long  = 12'(ratio) << 6;
        error_short  = $signed({2'b0, target_short}) - $signed({2'b0, window_count});
        error_long   = $signed({2'b0, target_long})  - $signed({2'b0, window_count});
        slope        = $signed({2'b0, window_count}) - $signed({2'b0, count_mid});
        above        = $signed({2'b0, best_count})   - $signed({2'b0, target_short});
        below        = $signed({2'b0, target_short}) - $signed({2'b0, window_count});
        above_abs    = 13'(magnitude(above));
        below_abs    = 13'(magnitude(below));
        kept         = (window_count > target_short) ? band : band & ~(5'd1 << bit_index);
        rate_in      = (window_count + 12'd1 >= target_short) && (window_count <= target_short + 12'd1);

        // FINE moved by the rounded quotient, saturating at the rails
        if (error_positive)
            stepped = (10'(fine) + 10'(quotient[8:0]) > 10'd511 || quotient > 18'd511)
                    ? 10'd511 : 10'(fine) + 10'(quotient[8:0]);
        else
            stepped = (quotient > 18'(fine)) ? 10'd0 : 10'(fine) - 10'(quotient[8:0]);
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_IDLE;
            step           <= '0;
            fail           <= '0;
            count          <= '0;
            band           <= '0;
            fine           <= 9'(FINE_MID);
            fine_start     <= 9'(FINE_MID);
            measure        <= 1'b0;
            long_window    <= 1'b0;
            divide         <= 1'b0;
            numerator      <= '0;
            denominator    <= '0;
            error_positive <= 1'b0;
            best_band      <= '0;
            best_count     <= '0;
            have_best      <= 1'b0;
            bit_index      <= '0;
            count_mid      <= '0;
            bias_timer     <= '0;
            enable_last    <= 1'b0;
            fine_up        <= 1'b0;
            counting       <= 1'b0;
            rate_ok        <= 1'b0;
        end else begin
            measure     <= 1'b0;
            divide      <= 1'b0;
            enable_last <= enable;
            if (measured) count <= window_count;

            // FINE follows the code in use through a capture, so a restart
            // or a loss holds that code until the next mode sets its own.
            if (state == S_CAPTURE) begin
                fine <= fine_used;
            end else begin
                counting <= 1'b0;
                rate_ok  <= 1'b0;
            end

            // A restart during the bias wait or the calibration is left to
            // the restart state that follows them, so neither is cut short.
            if (!enable) begin
                state <= S_IDLE;
                fail  <= '0;
            end else if (!enable_last) begin
                state      <= preset ? S_CAL : S_BIAS;
                step       <= '0;
                bias_timer <= '0;
            end else if (restart && state != S_BIAS && state != S_CAL) begin
                state <= S_RESTART;
            end else begin
                unique case (state)
                    S_IDLE: state <= S_RESTART;

                    S_BIAS: begin
                        bias_timer <= bias_timer + 7'd1;
                        if (bias_timer == 7'(BIAS_WAIT - 1)) begin
                            step  <= '0;
                            state <= S_CAL;
                        end
                    end

                    // Detector offsets, searched by hp_cal. Its done flag is
                    // stale in the period after the start, so it is read from
                    // the second period on.
                    S_CAL: begin
                        if (step == 3'd0)  step  <= 3'd1;
                        else if (cal_done) state <= S_RESTART;
                    end

                    // Start, or start again after a loss of lock
                    S_RESTART: begin
                        fail <= '0;
                        if (manual) begin
                            state <= S_MANUAL;
                        end else if (preset) begin
                            band       <= band_reg;
                            fine       <= fine_reg;
                            fine_start <= fine_reg;
                            state      <= S_CAPTURE;
                        end else begin
                            band        <= 5'b10000;
                            fine        <= 9'(FINE_MID);
                            bit_index   <= 3'd4;
                            have_best   <= 1'b0;
                            long_window <= 1'b0;
                            measure     <= 1'b1;
                            state       <= S_BAND;
                        end
                    end

                    // Binary search at mid FINE for the slowest band that
                    // still counts above the target
                    S_BAND: if (measured) begin
                        if (window_count > target_short) begin
                            best_band  <= band;
                            best_count <= window_count;
                            have_best  <= 1'b1;
                        end
                        if (bit_index != 3'd0) begin
                            band      <= kept | (5'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            measure   <= 1'b1;
                        end else if (!have_best && window_count <= target_short) begin
                            band    <= 5'd0;
                            step    <= N_ZERO;
                            measure <= 1'b1;
                            state   <= S_NEAR;
                        end else if (kept == 5'd31) begin
                            band    <= 5'd31;
                            fine    <= 9'd0;
                            step    <= N_FAST;
                            measure <= 1'b1;
                            state   <= S_NEAR;
                        end else begin
                            band    <= kept + 5'd1;
                            step    <= N_NEXT;
                            measure <= 1'b1;
                            state   <= S_NEAR;
                        end
                    end

                    // Band 0 and band 31 edge checks, then the nearer of B
                    // and B + 1
                    S_NEAR: if (measured) begin
                        unique case (step)
                            N_ZERO: begin
                                if (window_count > target_short) begin
                                    best_band  <= 5'd0;
                                    best_count <= window_count;
                                    band       <= 5'd1;
                                    step       <= N_NEXT;
                                end else begin
                                    count_mid <= window_count;
                                    fine      <= 9'd511;
                                    step      <= N_SLOW;
                                end
                                measure <= 1'b1;
                            end

                            N_SLOW: begin
                                fine <= 9'(FINE_MID);
                                if (window_count < target_short) begin
                                    fail  <= FAIL_SLOW;
                                    state <= S_FAIL;
                                end else begin
                                    fine_up <= 1'b1;
                                    fine    <= 9'(FINE_MID + FINE_STEP);
                                    step    <= F_SECOND;
                                    measure <= 1'b1;
                                    state   <= S_FINE;
                                end
                            end

                            N_FAST: begin
                                if (window_count > target_short) begin
                                    fine  <= 9'(FINE_MID);
                                    fail  <= FAIL_FAST;
                                    state <= S_FAIL;
                                end else begin
                                    count_mid <= best_count;
                                    fine_up   <= 1'b0;
                                    fine      <= 9'(FINE_MID - FINE_STEP);
                                    step      <= F_SECOND;
                                    measure   <= 1'b1;
                                    state     <= S_FINE;
                                end
                            end

                            default: begin
                                if (below_abs < above_abs) begin
                                    count_mid <= window_count;
                                    fine_up   <= window_count < target_short;
                                    fine      <= (window_count < target_short)
                                               ? 9'(FINE_MID + FINE_STEP) : 9'(FINE_MID - FINE_STEP);
                                end else begin
                                    band      <= best_band;
                                    count_mid <= best_count;
                                    fine_up   <= best_count < target_short;
                                    fine      <= (best_count < target_short)
                                               ? 9'(FINE_MID + FINE_STEP) : 9'(FINE_MID - FINE_STEP);
                                end
                                step    <= F_SECOND;
                                measure <= 1'b1;
                                state   <= S_FINE;
                            end
                        endcase
                    end

                    // Secant steps on the count: mid and mid +/- 128 over 16
                    // periods, then one 64-period window at the first estimate
                    S_FINE: unique case (step)
                        F_SECOND: if (measured) begin
                            // A slope of the wrong sign or none means FINE
                            // does not reach the target.
                            if (fine_up ? (slope <= 0) : (slope >= 0)) begin
                                fail  <= FAIL_RAIL;
                                state <= S_FAIL;
                            end else begin
                                error_positive <= !error_short[13];
                                numerator      <= 18'(magnitude(error_short)) << 7;
                                denominator    <= 11'(magnitude(slope));
                                divide         <= 1'b1;
                                step           <= F_STEP;
                            end
                        end

                        F_STEP: if (divided) begin
                            fine        <= 9'(stepped);
                            long_window <= 1'b1;
                            measure     <= 1'b1;
                            step        <= F_LONG;
                        end

                        F_LONG: if (measured) begin
                            long_window    <= 1'b0;
                            error_positive <= !error_long[13];
                            numerator      <= 18'(magnitude(error_long)) << 5;
                            divide         <= 1'b1;
                            step           <= F_FINAL;
                        end

                        default: if (divided) begin
                            fine <= 9'(stepped);
                            if (stepped == 10'd0 || stepped == 10'd511) begin
                                fail  <= FAIL_RAIL;
                                state <= S_FAIL;
                            end else begin
                                fine_start <= 9'(stepped);
                                state      <= S_CAPTURE;
                            end
                        end
                    endcase

                    // A capture that never started means POL did not show the
                    // ring moving, which a new search cannot mend.
                    S_CAPTURE: begin
                        if (stalled) begin
                            fine  <= fine_start;
                            fail  <= FAIL_STALL;
                            state <= S_FAIL;
                        end else if (lost) begin
                            state <= S_RESTART;
                        end

                        // Rate check: 16-period windows back to back while
                        // injection is on, each against 16 x N +/- 1
                        if (measured) begin
                            counting <= 1'b0;
                            rate_ok  <= rate_in;
                        end else if (inj_en && !counting) begin
                            counting    <= 1'b1;
                            long_window <= 1'b0;
                            measure     <= 1'b1;
                        end
                    end

                    S_MANUAL: begin
                        band <= band_reg;
                        fine <= fine_reg;
                        if (!manual) state <= S_RESTART;
                    end

                    default: state <= S_FAIL;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // PD and START are registered, so PD rises on the edge that ends the
    // injection and neither output glitches on a state change.
    assign capture    = (state == S_CAPTURE);
    assign cal_start  = (state == S_CAL) && (step == 3'd0);
    assign count_stop = !(state == S_BAND || state == S_NEAR || state == S_FINE || state == S_CAPTURE);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            pd    <= 1'b1;
            start <= 1'b0;
        end else begin
            pd    <= (state == S_IDLE);
            start <= (state == S_BIAS);
        end
    end

endmodule
