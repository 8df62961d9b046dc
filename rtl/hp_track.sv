// ---------------------------------------------------------------------------
// hp_track.sv  capture and fine-code tracking accumulator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_track (
    input  logic       ckr,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [8:0] fine_preset,
    input  logic [3:0] k_track,
    input  logic       early,
    input  logic       pol,
    output logic [8:0] fine,
    output logic       inj_en,
    output logic       tracking,
    output logic       acquiring,
    output logic       early_q,
    output logic       pol_q,
    output logic       rail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int FRACTION  = 12;   // widest tracking gear
    localparam int K_ACQUIRE = 2;
    localparam int K_MIN     = 6;
    localparam int OFFSET    = 8;
    localparam int BLANK     = 16;
    localparam int FALLBACK  = 63;
    localparam int WIDTH     = 9 + FRACTION;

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
    logic [8:0] preset_up;
    logic [8:0] preset_down;

    always_comb begin
        preset_up   = (fine_preset > 9'(511 - OFFSET)) ? 9'd511 : fine_preset + 9'(OFFSET);
        preset_down = (fine_preset < 9'(OFFSET))       ? 9'd0   : fine_preset - 9'(OFFSET);
    end

    // ------------------------------------------------------------------------
    // Tracking step
    // ------------------------------------------------------------------------
    // The fraction is held left-aligned in FRACTION bits, so a gear change
    // only changes the step size and FINE does not jump.
    logic             offsetting;
    logic [3:0]       capture_count;
    logic [5:0]       capture_age;
    logic             pol_before;
    logic [5:0]       wrong_length;
    logic             run_whole;
    logic             armed;
    logic [5:0]       wanted_index;
    logic [5:0]       fire_index;
    logic             entry;
    logic             reversal;
    logic [3:0]       turn_age;
    logic             late_fire;
    logic             armed_next;
    logic [5:0]       wanted_next;
    logic [5:0]       fire_next;
    logic             fire;
    logic             offset_down;
    logic             offset_down_next;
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

        reversal         = offsetting && capture_count == 4'd0;
        offset_down_next = reversal ? !offset_down : offset_down;

        // Injection timing. A whole run of wrong POL reads lasts half a ring
        // cycle of drift, so the middle of the wanted half comes about
        // wrong_length / 2 reads after it is entered. The injection takes
        // two periods to act, so it is enabled two reads before the middle.
        entry       = pol_q && !pol_before;
        armed_next  = entry ? run_whole : armed;
        wanted_next = entry ? 6'd0 : wanted_index + 6'd1;
        fire_next   = entry ? ((wrong_length < 6'd4) ? 6'd0 : (wrong_length >> 1) - 6'd2) : fire_index;
        // The fallback starts the injection at a wanted read only when the
        // ring entered the wanted half at least three periods after the last
        // offset reversal and has stayed two reads, so it is moving inwards.
        // An entry just before a reversal is on its way back out, and at tt
        // such a start held the other crossing. A half read for 15 periods
        // is stationary and starts it anyway.
        late_fire   = (wanted_next >= 6'd2 && 6'(turn_age) >= wanted_next + 6'd2) || wanted_next >= 6'd15;
        fire        = pol_q && ((armed_next && wanted_next >= fire_next)
                                || (capture_age == 6'(FALLBACK) && late_fire));
    end

    // ------------------------------------------------------------------------
    // Capture and tracking
    // ------------------------------------------------------------------------
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            inj_en        <= 1'b0;
            offsetting    <= 1'b0;
            capture_count <= '0;
            capture_age   <= '0;
            turn_age      <= '0;
            pol_before    <= 1'b0;
            wrong_length  <= '0;
            run_whole     <= 1'b0;
            armed         <= 1'b0;
            wanted_index  <= '0;
            fire_index    <= '0;
            offset_down   <= 1'b0;
            blank_count   <= '0;
            sign_seen     <= 1'b0;
            last_early    <= 1'b0;
            tracking      <= 1'b0;
            accumulator   <= {9'd256, HALF};
        end else if (!enable) begin
            inj_en        <= 1'b0;
            offsetting    <= 1'b0;
            capture_count <= '0;
            capture_age   <= '0;
            turn_age      <= '0;
            pol_before    <= 1'b0;
            wrong_length  <= '0;
            run_whole     <= 1'b0;
            armed         <= 1'b0;
            wanted_index  <= '0;
            fire_index    <= '0;
            offset_down   <= 1'b0;
            blank_count   <= '0;
            sign_seen     <= 1'b0;
            last_early    <= 1'b0;
            tracking      <= 1'b0;
            accumulator   <= {fine_preset, HALF};
        end else if (!inj_en) begin
            // A run of wrong reads counts only if it started at a wanted
            // read and saw no offset reversal. Without one, the first wanted
            // read after FALLBACK cycles starts the injection.
            capture_age  <= (capture_age == 6'(FALLBACK)) ? capture_age : capture_age + 6'd1;
            turn_age     <= reversal ? 4'd0 : (turn_age == 4'd15) ? turn_age : turn_age + 4'd1;
            pol_before   <= pol_q;
            armed        <= armed_next && !reversal;
            wanted_index <= wanted_next;
            fire_index   <= fire_next;
            if (!pol_q) begin
                wrong_length <= pol_before ? 6'd1 : (wrong_length == 6'd63) ? wrong_length
                                                                            : wrong_length + 6'd1;
                run_whole    <= (pol_before || run_whole) && !reversal;
            end else begin
                run_whole    <= 1'b0;
            end
            if (fire) begin
                inj_en      <= 1'b1;
                offsetting  <= 1'b0;
                accumulator <= {fine_preset, HALF};
            end else begin
                offsetting    <= 1'b1;
                capture_count <= capture_count + 4'd1;
                offset_down   <= offset_down_next;
                accumulator   <= {offset_down_next ? preset_down : preset_up, HALF};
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
