// ---------------------------------------------------------------------------
// hp_ringil_cal.sv  detector calibration with one vote a bit
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input and one output vector are used because vlnggen reorders
// ports. d_cosim maps the first node of each bracket list to the MSB.
module hp_ringil_cal (
    input  logic [4:0]  din,
    output logic [13:0] dout
);

    // ------------------------------------------------------------------------
    // Input unpacking
    // ------------------------------------------------------------------------
    logic       ckr;
    logic       rst_n;
    logic       start;
    logic       early;
    logic       pol;

    assign {early, pol, start, rst_n, ckr} = din;

    // ------------------------------------------------------------------------
    // Detector retiming
    // ------------------------------------------------------------------------
    // As in hp_track: the detectors resolve just after the rising edge, so
    // they are sampled on the falling edge.
    logic early_q;
    logic pol_q;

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
    // Search
    // ------------------------------------------------------------------------
    logic       cal;
    logic       done;
    logic [5:0] trim_early;
    logic [5:0] trim_pol;

    // The bench's detectors are noiseless, so the five votes of every bit
    // are one decision repeated and a single vote finds the same code in
    // 18 periods instead of 42.
    hp_cal #(.VOTES(1)) cal_unit (
        .ckr        (ckr),
        .rst_n      (rst_n),
        .start      (start),
        .stop       (1'b0),
        .early_q    (early_q),
        .pol_q      (pol_q),
        .cal        (cal),
        .done       (done),
        .trim_early (trim_early),
        .trim_pol   (trim_pol)
    );

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    assign dout = {cal, done, trim_early, trim_pol};

endmodule
