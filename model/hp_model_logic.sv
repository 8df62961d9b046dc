// ---------------------------------------------------------------------------
// hp_model_logic.sv  control logic and host packed for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input and one output vector are used because vlnggen reorders
// ports. d_cosim maps the first node of each bracket list to the MSB.
module hp_model_logic (
    input  logic [14:0] din,
    output logic [24:0] dout
);

    // ------------------------------------------------------------------------
    // Input unpacking
    // ------------------------------------------------------------------------
    logic       hclk;
    logic       ckr;
    logic       rst_n;
    logic       early;
    logic       pol;
    logic [9:0] cnt;

    assign {hclk, ckr, rst_n, early, pol, cnt} = din;

    // ------------------------------------------------------------------------
    // Host and logic
    // ------------------------------------------------------------------------
    logic        req;
    logic        write;
    logic [2:0]  addr;
    logic [15:0] wdata;
    logic        ack;
    logic [15:0] rdata;
    logic [2:0]  host_state;
    logic [4:0]  band;
    logic [8:0]  fine;
    logic        inj_en;
    logic        seg;
    logic        cnt_en;
    logic        cnt_clr;
    logic        pd;
    logic        start;
    logic        locked;

    hp_model_host host (
        .clk   (hclk),
        .rst_n (rst_n),
        .ack   (ack),
        .rdata (rdata),
        .req   (req),
        .write (write),
        .addr  (addr),
        .wdata (wdata),
        .state (host_state)
    );

    hp_ctrl ctrl (
        .ckr       (ckr),
        .rst_n     (rst_n),
        .early     (early),
        .pol       (pol),
        .cnt       (cnt),
        .reg_req   (req),
        .reg_write (write),
        .reg_addr  (addr),
        .reg_wdata (wdata),
        .reg_ack   (ack),
        .reg_rdata (rdata),
        .band      (band),
        .fine      (fine),
        .inj_en    (inj_en),
        .seg       (seg),
        .cnt_en    (cnt_en),
        .cnt_clr   (cnt_clr),
        .pd        (pd),
        .start     (start),
        .locked    (locked)
    );

    // ------------------------------------------------------------------------
    // Output packing
    // ------------------------------------------------------------------------
    // ratio_write marks the host's RATIO write for the bench's relock timing.
    logic ratio_write;

    assign ratio_write = req && write && (addr == 3'd1);
    assign dout = {host_state, ratio_write, locked, start, pd, cnt_clr, cnt_en, seg, inj_en, band, fine};

endmodule
