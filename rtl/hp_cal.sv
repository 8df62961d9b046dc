// ---------------------------------------------------------------------------
// hp_cal.sv  detector offset calibration by successive approximation
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_cal #(
    parameter int BITS  = 6,
    parameter int VOTES = 5
) (
    input  logic            ckr,
    input  logic            rst_n,
    input  logic            start,
    input  logic            stop,
    input  logic            early_q,
    input  logic            pol_q,
    output logic            cal,
    output logic            done,
    output logic [BITS-1:0] trim_early,
    output logic [BITS-1:0] trim_pol
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    // A trim change lands on the rising edge, next to the CKPD strobe of the
    // same period, so the decision it races is read one edge later and
    // dropped. The second dropped read covers the holds equalizing as CAL
    // first rises.
    localparam int SETTLE = 2;
    localparam int READS  = SETTLE + VOTES;
    localparam int MAJOR  = VOTES / 2 + 1;
    localparam int IW     = $clog2(BITS);
    localparam int RW     = $clog2(READS + 1);

    localparam logic [BITS-1:0] MID = BITS'(1) << (BITS - 1);

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // Raising TRIM lowers the share of high decisions, so a trial bit stays
    // while the detector still reads high in the majority of its votes. Both
    // detectors fire on CKPD together and are searched side by side.
    logic [IW-1:0] bit_index;
    logic [RW-1:0] read_count;
    logic [RW-1:0] high_early;
    logic [RW-1:0] high_pol;
    logic [RW-1:0] sum_early;
    logic [RW-1:0] sum_pol;
    logic [BITS-1:0] kept_early;
    logic [BITS-1:0] kept_pol;
    logic [BITS-1:0] trial;

    always_comb begin
        sum_early  = high_early + RW'(early_q);
        sum_pol    = high_pol + RW'(pol_q);
        trial      = BITS'(1) << bit_index;
        kept_early = (sum_early >= RW'(MAJOR)) ? trim_early : trim_early & ~trial;
        kept_pol   = (sum_pol >= RW'(MAJOR))   ? trim_pol   : trim_pol & ~trial;
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            cal        <= 1'b0;
            done       <= 1'b0;
            trim_early <= MID;
            trim_pol   <= MID;
            bit_index  <= '0;
            read_count <= '0;
            high_early <= '0;
            high_pol   <= '0;
        end else if (stop) begin
            cal <= 1'b0;
        end else if (start) begin
            cal        <= 1'b1;
            done       <= 1'b0;
            trim_early <= MID;
            trim_pol   <= MID;
            bit_index  <= IW'(BITS - 1);
            read_count <= '0;
            high_early <= '0;
            high_pol   <= '0;
        end else if (cal) begin
            read_count <= read_count + RW'(1);
            if (read_count >= RW'(SETTLE)) begin
                high_early <= sum_early;
                high_pol   <= sum_pol;
            end

            if (read_count == RW'(READS - 1)) begin
                read_count <= '0;
                high_early <= '0;
                high_pol   <= '0;
                if (bit_index == '0) begin
                    trim_early <= kept_early;
                    trim_pol   <= kept_pol;
                    cal        <= 1'b0;
                    done       <= 1'b1;
                end else begin
                    trim_early <= kept_early | (trial >> 1);
                    trim_pol   <= kept_pol | (trial >> 1);
                    bit_index  <= bit_index - IW'(1);
                end
            end
        end
    end

endmodule
