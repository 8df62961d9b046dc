// ---------------------------------------------------------------------------
// hp_ctrl.sv  control logic top, clocked by the reference
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_ctrl (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic        early,
    input  logic        pol,
    input  logic [9:0]  cnt,
    input  logic        reg_req,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic        reg_ack,
    output logic [15:0] reg_rdata,
    output logic [4:0]  band,
    output logic [8:0]  fine,
    output logic        inj_en,
    output logic        seg,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        pd,
    output logic        start,
    output logic        locked,
    output logic        cal,
    output logic [5:0]  trim_early,
    output logic [5:0]  trim_pol,
    output logic [30:0] fdac_unit_on,
    output logic [30:0] fdac_unit_off,
    output logic [3:0]  fdac_low_on,
    output logic [3:0]  fdac_low_off
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // Reset asserts at once and releases on the second rising edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic        enable;
    logic        preset;
    logic        manual;
    logic        restart;
    logic [4:0]  ratio;
    logic [4:0]  band_reg;
    logic [8:0]  fine_reg;
    logic [3:0]  k_track;
    logic [3:0]  window_code;
    logic [4:0]  seg_band;
    logic [3:0]  seq_state;
    logic [3:0]  state;
    logic [3:0]  fail;
    logic [11:0] count;
    logic        lost;
    logic        cal_done;

    hp_regs regs (
        .ckr         (ckr),
        .rst_n       (reset_n),
        .reg_req     (reg_req),
        .reg_write   (reg_write),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_ack     (reg_ack),
        .reg_rdata   (reg_rdata),
        .enable      (enable),
        .preset      (preset),
        .manual      (manual),
        .restart     (restart),
        .ratio       (ratio),
        .band_reg    (band_reg),
        .fine_reg    (fine_reg),
        .k_track     (k_track),
        .window_code (window_code),
        .seg_band    (seg_band),
        .state       (state),
        .fail        (fail),
        .locked      (locked),
        .lost        (lost),
        .count       (count),
        .band        (band),
        .fine        (fine),
        .trim_early  (trim_early),
        .trim_pol    (trim_pol),
        .trim_done   (cal_done)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [8:0] seq_fine;
    logic [8:0] fine_start;
    logic       capture;
    logic       stalled;
    logic       cal_start;
    logic       rate_ok;

    hp_seq seq (
        .ckr        (ckr),
        .rst_n      (reset_n),
        .enable     (enable),
        .preset     (preset),
        .manual     (manual),
        .restart    (restart),
        .ratio      (ratio),
        .band_reg   (band_reg),
        .fine_reg   (fine_reg),
        .fine_used  (fine),
        .cnt        (cnt),
        .lost       (lost),
        .stalled    (stalled),
        .inj_en     (inj_en),
        .cal_done   (cal_done),
        .state      (seq_state),
        .fail       (fail),
        .count      (count),
        .band       (band),
        .fine       (seq_fine),
        .fine_start (fine_start),
        .capture    (capture),
        .cal_start  (cal_start),
        .rate_ok    (rate_ok),
        .cnt_en     (cnt_en),
        .cnt_clr    (cnt_clr),
        .pd         (pd),
        .start      (start)
    );

    // ------------------------------------------------------------------------
    // Capture, tracking and lock
    // ------------------------------------------------------------------------
    logic [8:0] track_fine;
    logic       tracking;
    logic       acquiring;
    logic       early_q;
    logic       pol_q;
    logic       rail;

    hp_track track (
        .ckr         (ckr),
        .rst_n       (reset_n),
        .enable      (capture),
        .fine_preset (fine_start),
        .ratio       (ratio),
        .k_track     (k_track),
        .early       (early),
        .pol         (pol),
        .fine        (track_fine),
        .inj_en      (inj_en),
        .stalled     (stalled),
        .tracking    (tracking),
        .acquiring   (acquiring),
        .early_q     (early_q),
        .pol_q       (pol_q),
        .rail        (rail)
    );

    hp_lockdet lockdet (
        .ckr         (ckr),
        .rst_n       (reset_n),
        .inj_en      (inj_en),
        .tracking    (tracking),
        .early_q     (early_q),
        .pol_q       (pol_q),
        .fine        (track_fine),
        .fine_ref    (fine_start),
        .rail        (rail),
        .rate_ok     (rate_ok),
        .window_code (window_code),
        .locked      (locked),
        .lost        (lost)
    );

    // ------------------------------------------------------------------------
    // Detector calibration
    // ------------------------------------------------------------------------
    hp_cal cal_unit (
        .ckr        (ckr),
        .rst_n      (reset_n),
        .start      (cal_start),
        .stop       (!enable),
        .early_q    (early_q),
        .pol_q      (pol_q),
        .cal        (cal),
        .done       (cal_done),
        .trim_early (trim_early),
        .trim_pol   (trim_pol)
    );

    // ------------------------------------------------------------------------
    // FINE DAC switches
    // ------------------------------------------------------------------------
    hp_fdec fdec (
        .fine     (fine),
        .unit_on  (fdac_unit_on),
        .unit_off (fdac_unit_off),
        .low_on   (fdac_low_on),
        .low_off  (fdac_low_off)
    );

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // hp_track loads its accumulator from the capture code on the first
    // capture edge and shows a stale code until then, so FINE comes from the
    // sequencer for that first period.
    logic track_loaded;

    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) track_loaded <= 1'b0;
        else          track_loaded <= capture;
    end

    // Capture shows as three states in STATUS: capture, tracking and locked.
    always_comb begin
        if (capture && locked)        state = 4'd7;
        else if (capture && tracking) state = 4'd6;
        else                          state = seq_state;
    end

    assign fine = (capture && track_loaded) ? track_fine : seq_fine;
    assign seg  = acquiring || (band >= seg_band);

endmodule
