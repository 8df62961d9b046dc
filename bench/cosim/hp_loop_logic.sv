// ---------------------------------------------------------------------------
// hp_loop_logic.sv  tracking logic packed into d_cosim vectors
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input and one output vector are used because vlnggen reorders
// ports. d_cosim maps the first node of each bracket list to the MSB.
module hp_loop_logic (
    input  logic [17:0] din,
    output logic [14:0] dout
);

    // ------------------------------------------------------------------------
    // Input unpacking
    // ------------------------------------------------------------------------
    logic       ckr;
    logic       rst_n;
    logic       enable;
    logic       early;
    logic       pol;
    logic [8:0] fine_preset;
    logic [3:0] k_track;

    assign {k_track, fine_preset, pol, early, enable, rst_n, ckr} = din;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    logic [8:0] fine;
    logic       inj_en;
    logic       tracking;
    logic       early_q;
    logic       pol_q;
    logic       rail;
    logic       locked;

    hp_track track (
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
    // Output packing
    // ------------------------------------------------------------------------
    assign dout = {locked, rail, tracking, inj_en, pol_q, early_q, fine};

endmodule
