// ---------------------------------------------------------------------------
// hp_loop_logic.sv  control logic and preset host in d_cosim vectors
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
module hp_loop_logic (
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
    // The host's setup would cost the transistors some 40 fast reference
    // periods, so the registers are set directly instead. On the first edge
    // after the logic leaves reset BAND, FINE and RATIO take the presets and
    // CTRL = EN | PRESET | MANUAL, so the ring runs at the preset codes with
    // the bias up and no bias wait, as after the searches. When enable rises,
    // CTRL = EN | PRESET and a restart start the capture from those codes.
    // TRACK keeps its reset value, so the gear, the loss-of-lock window and
    // the SEG band are the product's own. Bench code only: the flops are
    // forced on a rising edge and released on the falling edge after it.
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
    // The tracked window skips the detector calibration as it skips the
    // searches. The flops of hp_cal are forced to the preset trim codes and
    // to a finished search, so the sequencer leaves its calibration state
    // after two periods instead of 42 and CAL stays low. This is bench code
    // only, since the product never writes the codes from outside, and a
    // lint with -Wall reports the forced flops as SYNCASYNCNET. A forced
    // expression is evaluated once in the verilated model, so each change of
    // the presets is forced again.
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
    // The tracked window starts in lock at the preset code: on the first
    // rising edge of a capture at which TRACK_GO is high, hp_track's flops
    // are set as if the capture had fired on that edge and acquisition had
    // ended, so injection and the tracking gear start together, and they
    // are released on the falling edge to run on from there. The fraction
    // starts at zero, not at one half, so that one period of EARLY high
    // takes FINE to the code below: with the preset just above the detector
    // zero the code dithers about it at once instead of slewing for 32
    // periods first. Bench code only, like the calibration backdoor above.
    localparam int BLANK = 16;

    logic go_done;
    logic go_forced;

    always @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            go_done = 1'b0;
        end else if (track_go && ctrl.capture && !go_done) begin
            force ctrl.track.inj_en      = 1'b1;
            force ctrl.track.offsetting  = 1'b0;
            force ctrl.track.stalled     = 1'b0;
            force ctrl.track.blank_count = 5'(BLANK);
            force ctrl.track.sign_seen   = 1'b1;
            force ctrl.track.last_early  = ctrl.track.early_q;
            force ctrl.track.tracking    = 1'b1;
            force ctrl.track.accumulator = {ctrl.fine_start, 12'd0};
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
            go_forced = 1'b0;
        end
    end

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
    // DAC at the preset from the operating point
    // ------------------------------------------------------------------------
    // IREF carries the DAC's 1500 um2 of gate and took about a microsecond
    // to settle when the DAC's switches started away from their code (tt),
    // time the product spends in its bias wait and searches. Until the backdoor has loaded the registers the
    // DAC's switches show the preset code, which the deck's bridges also hold
    // at the operating point, so IREF starts settled. Bench code only.
    logic [30:0] preset_unit_on;
    logic [30:0] preset_unit_off;
    logic [3:0]  preset_low_on;
    logic [3:0]  preset_low_off;
    logic [30:0] dac_unit_on;
    logic [30:0] dac_unit_off;
    logic [3:0]  dac_low_on;
    logic [3:0]  dac_low_off;

    hp_fdec preset_decode (
        .fine     (fine_preset),
        .unit_on  (preset_unit_on),
        .unit_off (preset_unit_off),
        .low_on   (preset_low_on),
        .low_off  (preset_low_off)
    );

    assign {dac_low_off, dac_low_on, dac_unit_off, dac_unit_on} = regs_loaded
        ? {fdac_low_off, fdac_low_on, fdac_unit_off, fdac_unit_on}
        : {preset_low_off, preset_low_on, preset_unit_off, preset_unit_on};

    assign dout = {dac_low_off, dac_low_on, dac_unit_off, dac_unit_on, trim_early, trim_pol, cal,
                   tracking, pol_q, early_q, locked, start, pd, cnt_clr, cnt_en, seg, inj_en, fine, band};

endmodule
