// ---------------------------------------------------------------------------
// hp_model_logic.sv  control logic and host packed for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim sees one input vector din[14:0] and one output vector
// dout[37:0], and maps the first node of each bracket list to the MSB.
// vlnggen's shim sets and reads port bits with an int shift, which wraps
// above bit 31, so dout is split into two ports. Verilator lists ports by
// width class and then in declaration order, and the shim joins them in that
// order, so the upper part is the narrower port.
module hp_model_logic (
    input  logic [14:0] din,
    output logic [5:0]  dout_high,
    output logic [31:0] dout_low
);

    logic [37:0] dout;

    assign {dout_high, dout_low} = dout;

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
    logic [3:0]  addr;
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
    logic        cal;
    logic [5:0]  trim_early;
    logic [5:0]  trim_pol;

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
        .ckr           (ckr),
        .rst_n         (rst_n),
        .early         (early),
        .pol           (pol),
        .cnt           (cnt),
        .reg_req       (req),
        .reg_write     (write),
        .reg_addr      (addr),
        .reg_wdata     (wdata),
        .reg_ack       (ack),
        .reg_rdata     (rdata),
        .band          (band),
        .fine          (fine),
        .inj_en        (inj_en),
        .seg           (seg),
        .cnt_en        (cnt_en),
        .cnt_clr       (cnt_clr),
        .pd            (pd),
        .start         (start),
        .locked        (locked),
        .cal           (cal),
        .trim_early    (trim_early),
        .trim_pol      (trim_pol),
        .fdac_unit_on  (),
        .fdac_unit_off (),
        .fdac_low_on   (),
        .fdac_low_off  ()
    );

    // ------------------------------------------------------------------------
    // Output packing
    // ------------------------------------------------------------------------
    // ratio_write marks the host's RATIO write for the bench's relock timing.
    logic ratio_write;

    assign ratio_write = req && write && (addr == 4'd1);
    assign dout = {trim_early, trim_pol, cal, host_state, ratio_write, locked, start, pd, cnt_clr, cnt_en, seg,
                   inj_en, band, fine};

endmodule
