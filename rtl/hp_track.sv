// ---------------------------------------------------------------------------
// hp_track.sv  capture and fine-code tracking accumulator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_track (
    input  logic       ckr,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [8:0] fine_preset,
    input  logic [4:0] ratio,
    input  logic [3:0] k_track,
    input  logic       early,
    input  logic       pol,
    output logic [8:0] fine,
    output logic       inj_en,
    output logic       stalled,
    output logic       tracking,
    output logic       acquiring,
    output logic       early_q,
    output logic       pol_q,
    output logic       rail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int FRACTION   = 12;   // widest tracking gear
    localparam int K_ACQUIRE  = 2;
    localparam int K_MIN      = 6;
    localparam int BLANK      = 16;
    localparam int LEG        = 128;
    localparam int TURN_CLEAR = 2;
    localparam int RUN_MIN    = 3;
    localparam int WIDTH      = 9 + FRACTION;

    // The capture offset below gives N x offset of 126 to 135 codes, so at
    // 0.039 % a code the ring slides at least 0.049 cycle a period at any N.
    // A timed start needs at most 1.75 cycles of slide inside one leg (the
    // rest of a wrong half, a wanted half, a whole wrong half and a quarter),
    // which a 128-period leg holds down to 0.28 of the nominal FINE step. The
    // faster of two opposite legs slides at least that fast for any residual,
    // so a live POL starts the injection within 256 periods. The bound is
    // twice that, and a POL that holds one value fails after 10.2 us.
    localparam int BOUND      = 512;

    // The fraction starts at one half, so FINE needs as many steps to move
    // down as up after injection begins.
    localparam logic [WIDTH-1:0]    ACC_MAX = '1;
    localparam logic [FRACTION-1:0] HALF    = FRACTION'(1) << (FRACTION - 1);

    // ------------------------------------------------------------------------
    // Detector retiming
    // ------------------------------------------------------------------------
    // The detectors resolve just after the rising edge, so they are sampled
    // on the falling edge and nothing else in the logic reads early or pol.
    always_ff @(negedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            early_q <= 1'b0;
            pol_q   <= 1'b0;
        end else begin
            early_q <= early;
            pol_q   <= pol;
        end
    end

    // ------------------------------------------------------------------------
    // Capture offsets
    // ------------------------------------------------------------------------
    // The offset shrinks as N grows, so the slide in ring cycles a period
    // is about the same at 400 and 800 MHz.
    logic [4:0] offset;
    logic [8:0] preset_up;
    logic [8:0] preset_down;

    always_comb begin
        unique case (ratio)
            5'd8:    offset = 5'd16;
            5'd9:    offset = 5'd14;
            5'd10:   offset = 5'd13;
            5'd11:   offset = 5'd12;
            5'd12:   offset = 5'd11;
            5'd13:   offset = 5'd10;
            5'd14:   offset = 5'd9;
            5'd15:   offset = 5'd9;
            default: offset = 5'd8;
        endcase
        preset_up   = (10'(fine_preset) + 10'(offset) > 10'd511) ? 9'd511 : fine_preset + 9'(offset);
        preset_down = (fine_preset < 9'(offset))                 ? 9'd0   : fine_preset - 9'(offset);
    end

    // ------------------------------------------------------------------------
    // Start timing
    // ------------------------------------------------------------------------
    // A whole run of wrong POL reads lasts half a ring cycle of slide, so the
    // middle of the wanted half comes about wrong_length / 2 reads after it
    // is entered. The injection takes two periods to act, so it is enabled
    // two reads before the middle. Only such a run, bracketed by wanted reads,
    // starts the injection, so a POL that never changes never starts it.
    logic             offsetting;
    logic [6:0]       leg_count;
    logic             offset_down;
    logic [1:0]       turn_age;
    logic [8:0]       capture_age;
    logic             pol_before;
    logic [5:0]       wrong_length;
    logic             run_whole;
    logic             armed;
    logic [5:0]       wanted_index;
    logic [5:0]       fire_index;
    logic             turn;
    logic             entry;
    logic             run_clear;
    logic             armed_next;
    logic [5:0]       wanted_next;
    logic [5:0]       fire_next;
    logic             fire;

    always_comb begin
        // The first capture edge moves FINE onto the offset, so it counts as
        // a turn like each later reversal.
        turn = !offsetting || leg_count == 7'(LEG - 1);

        // The read on the edge after a turn still shows the phase the turn
        // found, and a FINE change can reach the ring a period late. A run
        // that begins so soon can be the ring's own turning point lying just
        // outside the wanted half, which reads as a short run at the edge, so
        // it is not timed. Runs under RUN_MIN reads are taken for chatter at
        // a boundary, since the fastest slide (twice the FINE step, 0.4 %
        // residual, N = 16) still takes three reads to cross a half.
        run_clear = !turn && turn_age >= 2'(TURN_CLEAR);

        entry       = pol_q && !pol_before;
        armed_next  = entry ? (run_whole && wrong_length >= 6'(RUN_MIN)) : armed;
        wanted_next = entry ? 6'd0 : wanted_index + 6'd1;
        fire_next   = entry ? ((wrong_length < 6'd4) ? 6'd0 : (wrong_length >> 1) - 6'd2) : fire_index;
        fire        = pol_q && armed_next && wanted_next >= fire_next;
    end

    // ------------------------------------------------------------------------
    // Tracking step
    // ------------------------------------------------------------------------
    // The fraction is held left-aligned in FRACTION bits, so a gear change
    // only changes the step size and FINE does not jump.
    logic [4:0]       blank_count;
    logic             sign_seen;
    logic             last_early;
    logic             sign_change;
    logic [3:0]       k_gear;
    logic [3:0]       k_clamped;
    logic [WIDTH-1:0] accumulator;
    logic [WIDTH-1:0] step;
    logic [WIDTH-1:0] accumulator_next;

    always_comb begin
        if (k_track < 4'(K_MIN))         k_clamped = 4'(K_MIN);
        else if (k_track > 4'(FRACTION)) k_clamped = 4'(FRACTION);
        else                             k_clamped = k_track;

        sign_change = sign_seen && (early_q != last_early);
        k_gear      = (tracking || sign_change) ? k_clamped : 4'(K_ACQUIRE);
        step        = WIDTH'(1) << (4'(FRACTION) - k_gear);

        if (early_q)
            accumulator_next = (accumulator < step) ? '0 : accumulator - step;
        else
            accumulator_next = (accumulator > ACC_MAX - step) ? ACC_MAX : accumulator + step;
    end

    // ------------------------------------------------------------------------
    // Capture and tracking
    // ------------------------------------------------------------------------
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            inj_en       <= 1'b0;
            stalled      <= 1'b0;
            offsetting   <= 1'b0;
            leg_count    <= '0;
            offset_down  <= 1'b0;
            turn_age     <= '0;
            capture_age  <= '0;
            pol_before   <= 1'b0;
            wrong_length <= '0;
            run_whole    <= 1'b0;
            armed        <= 1'b0;
            wanted_index <= '0;
            fire_index   <= '0;
            blank_count  <= '0;
            sign_seen    <= 1'b0;
            last_early   <= 1'b0;
            tracking     <= 1'b0;
            accumulator  <= {9'd256, HALF};
        end else if (!enable) begin
            inj_en       <= 1'b0;
            stalled      <= 1'b0;
            offsetting   <= 1'b0;
            leg_count    <= '0;
            offset_down  <= 1'b0;
            turn_age     <= '0;
            capture_age  <= '0;
            pol_before   <= 1'b0;
            wrong_length <= '0;
            run_whole    <= 1'b0;
            armed        <= 1'b0;
            wanted_index <= '0;
            fire_index   <= '0;
            blank_count  <= '0;
            sign_seen    <= 1'b0;
            last_early   <= 1'b0;
            tracking     <= 1'b0;
            accumulator  <= {fine_preset, HALF};
        end else if (!inj_en) begin
            // Runs, entries and the bound
            capture_age  <= (capture_age == 9'(BOUND - 1)) ? capture_age : capture_age + 9'd1;
            stalled      <= stalled || (capture_age == 9'(BOUND - 1) && !fire);
            turn_age     <= turn ? 2'd0 : (turn_age == 2'd3) ? turn_age : turn_age + 2'd1;
            pol_before   <= pol_q;
            armed        <= armed_next && !turn;
            wanted_index <= wanted_next;
            fire_index   <= fire_next;
            if (!pol_q) begin
                wrong_length <= pol_before ? 6'd1 : (wrong_length == 6'd63) ? wrong_length
                                                                            : wrong_length + 6'd1;
                run_whole    <= pol_before ? run_clear : run_whole && !turn;
            end else begin
                run_whole    <= 1'b0;
            end

            // Offset legs, or the start
            if (fire) begin
                inj_en      <= 1'b1;
                offsetting  <= 1'b0;
                accumulator <= {fine_preset, HALF};
            end else if (!stalled) begin
                offsetting  <= 1'b1;
                leg_count   <= offsetting ? leg_count + 7'd1 : 7'd0;
                offset_down <= (offsetting && turn) ? !offset_down : offset_down;
                accumulator <= {((offsetting && turn) != offset_down) ? preset_down : preset_up, HALF};
            end
        end else if (blank_count != 5'(BLANK)) begin
            blank_count <= blank_count + 5'd1;
        end else if (pol_q) begin
            // A wrong half-cycle holds the code and is left to the lock detector.
            sign_seen   <= 1'b1;
            last_early  <= early_q;
            accumulator <= accumulator_next;
            if (sign_change) tracking <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    assign fine = accumulator[WIDTH-1:FRACTION];
    assign rail      = inj_en && (fine == 9'd0 || fine == 9'd511);
    assign acquiring = enable && !tracking;

endmodule
