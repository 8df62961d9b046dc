// ---------------------------------------------------------------------------
// hp_loop_logic.sv  control logic and preset host in d_cosim vectors
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input and one output vector are used because vlnggen reorders
// ports. d_cosim maps the first node of each bracket list to the MSB.
module hp_loop_logic (
    input  logic [33:0] din,
    output logic [23:0] dout
);

    // ------------------------------------------------------------------------
    // Input unpacking
    // ------------------------------------------------------------------------
    logic       ckr;
    logic       rst_n;
    logic       enable;
    logic       early;
    logic       pol;
    logic [9:0] cnt;
    logic [4:0] band_preset;
    logic [8:0] fine_preset;
    logic [4:0] ratio;

    assign {ratio, fine_preset, band_preset, cnt, pol, early, enable, rst_n, ckr} = din;

    // ------------------------------------------------------------------------
    // Host
    // ------------------------------------------------------------------------
    // Runs on the falling reference edge, so its requests change half a
    // period away from the edges that synchronise them. After reset it writes
    // BAND, FINE, RATIO and CTRL = EN | PRESET | MANUAL, so the ring runs at the
    // preset codes with the bias up and no bias wait before the loop starts,
    // as after calibration. RATIO is left out at its reset value of 16, which
    // saves a write of about six periods on the transistors. TRACK keeps its
    // reset value, so the gear, the loss-of-lock window and the SEG band are
    // the product's own.
    // When enable rises it writes CTRL = EN | PRESET, which starts capture
    // from those codes, and when enable falls CTRL = 0.
    localparam int SETUP = 4;

    logic        reg_req;
    logic        reg_write;
    logic [2:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_ack;
    logic [15:0] reg_rdata;

    logic [1:0]  enable_sync;
    logic        setup_done;
    logic        enable_done;
    logic [2:0]  write_index;
    logic [2:0]  write_count;
    logic        waiting;
    logic        busy;

    always_comb begin
        unique case (write_index)
            3'd0:    {reg_addr, reg_wdata} = {3'd2, 11'd0, band_preset};
            3'd1:    {reg_addr, reg_wdata} = {3'd3, 7'd0, fine_preset};
            3'd2:    {reg_addr, reg_wdata} = {3'd1, 11'd0, ratio};
            3'd3:    {reg_addr, reg_wdata} = {3'd0, 16'h000d};
            3'd4:    {reg_addr, reg_wdata} = {3'd0, 16'h0005};
            default: {reg_addr, reg_wdata} = {3'd0, 16'h0000};
        endcase
        reg_write = 1'b1;
    end

    always_ff @(negedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= '0;
            setup_done  <= 1'b0;
            enable_done <= 1'b0;
            write_index <= '0;
            write_count <= '0;
            waiting     <= 1'b0;
            busy        <= 1'b0;
            reg_req     <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            if (!busy) begin
                if (!setup_done) begin
                    setup_done  <= 1'b1;
                    write_index <= 3'd0;
                    write_count <= (ratio == 5'd16) ? 3'(SETUP - 1) : 3'(SETUP);
                    busy        <= 1'b1;
                end else if (enable_sync[1] && !enable_done) begin
                    enable_done <= 1'b1;
                    write_index <= 3'd4;
                    write_count <= 3'd1;
                    busy        <= 1'b1;
                end else if (!enable_sync[1] && enable_done) begin
                    enable_done <= 1'b0;
                    write_index <= 3'd5;
                    write_count <= 3'd1;
                    busy        <= 1'b1;
                end
            end else if (!waiting) begin
                if (!reg_ack) begin
                    reg_req <= 1'b1;
                    waiting <= 1'b1;
                end
            end else if (reg_req && reg_ack) begin
                reg_req <= 1'b0;
            end else if (!reg_req && !reg_ack) begin
                waiting     <= 1'b0;
                write_index <= (write_index == 3'd1 && ratio == 5'd16) ? 3'd3 : write_index + 3'd1;
                write_count <= write_count - 3'd1;
                if (write_count == 3'd1) busy <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    logic [4:0] band;
    logic [8:0] fine;
    logic       inj_en;
    logic       seg;
    logic       cnt_en;
    logic       cnt_clr;
    logic       pd;
    logic       start;
    logic       locked;

    hp_ctrl ctrl (
        .ckr       (ckr),
        .rst_n     (rst_n),
        .early     (early),
        .pol       (pol),
        .cnt       (cnt),
        .reg_req   (reg_req),
        .reg_write (reg_write),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_ack   (reg_ack),
        .reg_rdata (reg_rdata),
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
    // The retimed detector bits and the tracking flag are read from inside
    // hp_ctrl for the bench's plots.
    logic early_q;
    logic pol_q;
    logic tracking;
    logic unused;

    assign early_q  = ctrl.track.early_q;
    assign pol_q    = ctrl.track.pol_q;
    assign tracking = ctrl.track.tracking;
    assign unused   = ^reg_rdata;

    assign dout = {tracking, pol_q, early_q, locked, start, pd, cnt_clr, cnt_en, seg, inj_en,
                   fine, band};

endmodule
