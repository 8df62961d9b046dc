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
    localparam int WIDTH     = 9 + FRACTION;

    // The fraction starts at one half, so FINE needs as many steps to move
    // down as up after injection begins.
    localparam logic [WIDTH-1:0]    ACC_MAX = '1;
    localparam logic [FRACTION-1:0] HALF    = FRACTION'(1) << (FRACTION - 1);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Detector retiming
    // ------------------------------------------------------------------------
    // The detectors resolve just after the rising edge, so they are sampled
    // on the falling edge and nothing else in the logic reads early or pol.
    always_ff @(negedge ckr or negedge reset_n) begin
        if (!reset_n) begin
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
    logic             capturing;
    logic [3:0]       capture_count;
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

        offset_down_next = (capturing && capture_count == 4'd0) ? !offset_down : offset_down;
    end

    // ------------------------------------------------------------------------
    // Capture and tracking
    // ------------------------------------------------------------------------
    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) begin
            inj_en        <= 1'b0;
            capturing     <= 1'b0;
            capture_count <= '0;
            offset_down   <= 1'b0;
            blank_count   <= '0;
            sign_seen     <= 1'b0;
            last_early    <= 1'b0;
            tracking      <= 1'b0;
            accumulator   <= {9'd256, HALF};
        end else if (!enable) begin
            inj_en        <= 1'b0;
            capturing     <= 1'b0;
            capture_count <= '0;
            offset_down   <= 1'b0;
            blank_count   <= '0;
            sign_seen     <= 1'b0;
            last_early    <= 1'b0;
            tracking      <= 1'b0;
            accumulator   <= {fine_preset, HALF};
        end else if (!inj_en) begin
            if (pol_q) begin
                inj_en      <= 1'b1;
                capturing   <= 1'b0;
                accumulator <= {fine_preset, HALF};
            end else begin
                capturing     <= 1'b1;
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
    assign rail = inj_en && (fine == 9'd0 || fine == 9'd511);

endmodule
