// ---------------------------------------------------------------------------
// hp_ringil_logic.sv  control logic for the ringil sample bench
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim sees one input vector din[46:0] and one output vector
// dout[106:0], and maps the first node of each bracket list to the MSB.
// vlnggen's shim sets and reads port bits with an int shift, which wraps
// above bit 31 and cannot take ports over 64 bits, so each vector is split
// into ports of at most 32 bits. Verilator lists ports by width class
// (up to 8, 16, 32 bits) and then in declaration order, and the shim joins
// them in that order, so the upper part is the narrower port and the parts
// are declared from the top down.
module hp_ringil_logic (
    input  logic [14:0] din_high,
    input  logic [31:0] din_low,
    output logic [10:0] dout_3,
    output logic [31:0] dout_2,
    output logic [31:0] dout_1,
    output logic [31:0] dout_0
);

    logic [46:0]  din;
    logic [106:0] dout;

    assign din = {din_high, din_low};
    assign {dout_3, dout_2, dout_1, dout_0} = dout;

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
    logic [5:0] trim_early_preset;
    logic [5:0] trim_pol_preset;
    logic       track_go;

    assign {track_go, trim_early_preset, trim_pol_preset, ratio, fine_preset, band_preset, cnt, pol, early, enable,
            rst_n, ckr} = din;

    // ------------------------------------------------------------------------
    // Register backdoor
    // ------------------------------------------------------------------------
    // The registers are set directly, as in the loop bench's wrapper: on the
    // first edge after reset BAND, FINE and RATIO take the presets and CTRL =
    // EN | PRESET | MANUAL, and when enable rises CTRL = EN | PRESET and a
    // restart start the capture. TRACK keeps its reset value, so the gears,
    // the loss-of-lock window and the SEG band are the product's own. Bench
    // code only: the flops are forced on a rising edge and released on the
    // falling edge after it.
    logic        reg_req;
    logic        reg_write;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_ack;
    logic [15:0] reg_rdata;

    assign reg_req   = 1'b0;
    assign reg_write = 1'b0;
    assign reg_addr  = '0;
    assign reg_wdata = '0;

    logic regs_loaded;
    logic enable_seen;
    logic regs_forced;

    always @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            regs_loaded = 1'b0;
            enable_seen = 1'b0;
        end else if (ctrl.reset_n && !regs_loaded) begin
            force ctrl.regs.band_reg = band_preset;
            force ctrl.regs.fine_reg = fine_preset;
            force ctrl.regs.ratio    = ratio;
            force ctrl.regs.enable   = 1'b1;
            force ctrl.regs.preset   = 1'b1;
            force ctrl.regs.manual   = 1'b1;
            regs_loaded = 1'b1;
            regs_forced = 1'b1;
        end else if (regs_loaded && enable && !enable_seen) begin
            force ctrl.regs.manual  = 1'b0;
            force ctrl.regs.restart = 1'b1;
            enable_seen = 1'b1;
            regs_forced = 1'b1;
        end
    end

    always @(negedge ckr) begin
        if (regs_forced) begin
            release ctrl.regs.band_reg;
            release ctrl.regs.fine_reg;
            release ctrl.regs.ratio;
            release ctrl.regs.enable;
            release ctrl.regs.preset;
            release ctrl.regs.manual;
            release ctrl.regs.restart;
            regs_forced = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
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
    logic [30:0] fdac_unit_on;
    logic [30:0] fdac_unit_off;
    logic [3:0]  fdac_low_on;
    logic [3:0]  fdac_low_off;

    hp_ctrl ctrl (
        .ckr           (ckr),
        .rst_n         (rst_n),
        .early         (early),
        .pol           (pol),
        .cnt           (cnt),
        .reg_req       (reg_req),
        .reg_write     (reg_write),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_ack       (reg_ack),
        .reg_rdata     (reg_rdata),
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
        .fdac_unit_on  (fdac_unit_on),
        .fdac_unit_off (fdac_unit_off),
        .fdac_low_on   (fdac_low_on),
        .fdac_low_off  (fdac_low_off)
    );

    // ------------------------------------------------------------------------
    // Calibration backdoor
    // ------------------------------------------------------------------------
    // The detectors are calibrated by hp_cal on a deck of their own and the
    // bench drives their codes, so hp_cal here is forced to a finished
    // search at the preset trim inputs, as in the loop bench's wrapper.
    initial begin
        force ctrl.cal_unit.trim_early = trim_early_preset;
        force ctrl.cal_unit.trim_pol   = trim_pol_preset;
        force ctrl.cal_unit.cal        = 1'b0;
        force ctrl.cal_unit.done       = 1'b1;
    end

    always @(trim_early_preset or trim_pol_preset) begin
        force ctrl.cal_unit.trim_early = trim_early_preset;
        force ctrl.cal_unit.trim_pol   = trim_pol_preset;
    end

    // ------------------------------------------------------------------------
    // Tracking backdoor
    // ------------------------------------------------------------------------
    // The bench searches FINE and aims the first pulse itself, so on the
    // first edge after the registers are loaded at which TRACK_GO is high
    // the sequencer is put in its capture state and hp_track's flops are set
    // as on the edge at which its capture fires, from the code on the FINE
    // preset inputs: injection on, the 16-period blanking from its start,
    // the fraction at one half and then the acquisition gear until EARLY
    // first changes sign. The sequencer's FINE
    // and the lock detector's drift reference take that code too. The flops
    // are released on the falling edge and run on from there. BAND takes
    // the code on the band preset inputs, which the bench's band search
    // found, so SEG follows the product's rule at that band. The enable
    // input stays low, so no restart follows. Bench code only.
    localparam logic [11:0] HALF      = 12'h800;
    localparam logic [3:0]  S_CAPTURE = 4'd5;

    logic go_done;
    logic go_forced;
    logic active;

    always @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            go_done = 1'b0;
        end else if (track_go && regs_loaded && !go_done) begin
            force ctrl.seq.state         = S_CAPTURE;
            force ctrl.seq.fine          = fine_preset;
            force ctrl.seq.band          = band_preset;
            force ctrl.regs.band_reg     = band_preset;
            force ctrl.track_loaded      = 1'b1;
            force ctrl.track.inj_en      = 1'b1;
            force ctrl.track.offsetting  = 1'b0;
            force ctrl.track.stalled     = 1'b0;
            force ctrl.track.blank_count = 5'd0;
            force ctrl.track.sign_seen   = 1'b0;
            force ctrl.track.last_early  = ctrl.track.early_q;
            force ctrl.track.tracking    = 1'b0;
            force ctrl.track.accumulator = {fine_preset, HALF};
            force ctrl.seq.fine_start    = fine_preset;
            go_done   = 1'b1;
            go_forced = 1'b1;
        end
    end

    always @(negedge ckr) begin
        if (go_forced) begin
            release ctrl.track.inj_en;
            release ctrl.track.offsetting;
            release ctrl.track.stalled;
            release ctrl.track.blank_count;
            release ctrl.track.sign_seen;
            release ctrl.track.last_early;
            release ctrl.track.tracking;
            release ctrl.track.accumulator;
            release ctrl.seq.fine_start;
            release ctrl.seq.state;
            release ctrl.seq.fine;
            release ctrl.seq.band;
            release ctrl.regs.band_reg;
            release ctrl.track_loaded;
            go_forced = 1'b0;
        end
    end

    // The logic drives FINE, INJ_EN and SEG only while TRACK_GO stays high
    // after the start, so a capture that runs before it reaches nothing and
    // a TRACK_GO that falls hands FINE back to the preset inputs.
    assign active = go_done && track_go;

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
    assign unused   = ^{reg_rdata, reg_ack};

    // ------------------------------------------------------------------------
    // FINE from the preset inputs until the start
    // ------------------------------------------------------------------------
    // Until the logic is active the DAC's switches show the code on the FINE
    // preset inputs, which the bench moves while it searches, and which the
    // deck's bridges also hold at the operating point. Bench code only.
    logic [30:0] preset_unit_on;
    logic [30:0] preset_unit_off;
    logic [3:0]  preset_low_on;
    logic [3:0]  preset_low_off;
    logic [30:0] dac_unit_on;
    logic [30:0] dac_unit_off;
    logic [3:0]  dac_low_on;
    logic [3:0]  dac_low_off;
    logic [8:0]  fine_out;
    logic        inj_en_out;
    logic        seg_out;

    hp_fdec preset_decode (
        .fine     (fine_preset),
        .unit_on  (preset_unit_on),
        .unit_off (preset_unit_off),
        .low_on   (preset_low_on),
        .low_off  (preset_low_off)
    );

    assign {dac_low_off, dac_low_on, dac_unit_off, dac_unit_on} = active
        ? {fdac_low_off, fdac_low_on, fdac_unit_off, fdac_unit_on}
        : {preset_low_off, preset_low_on, preset_unit_off, preset_unit_on};
    assign fine_out   = active ? fine : fine_preset;
    assign inj_en_out = active && inj_en;
    assign seg_out    = active && seg;

    assign dout = {dac_low_off, dac_low_on, dac_unit_off, dac_unit_on, trim_early, trim_pol, cal,
                   tracking, pol_q, early_q, locked, start, pd, cnt_clr, cnt_en, seg_out, inj_en_out, fine_out,
                   band};

endmodule
