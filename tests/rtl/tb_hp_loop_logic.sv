// ---------------------------------------------------------------------------
// tb_hp_loop_logic.sv  vector packing and preset host of the d_cosim wrapper
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_hp_loop_logic;

    localparam real PERIOD = 20.0;

    logic       ckr               = 1'b0;
    logic       rst_n             = 1'b1;
    logic       enable            = 1'b0;
    logic       early             = 1'b0;
    logic       pol               = 1'b0;
    logic [9:0] cnt               = '0;
    logic [4:0] band_preset       = 5'd11;
    logic [8:0] fine_preset       = 9'd300;
    logic [4:0] ratio             = 5'd12;
    logic [5:0] trim_early_preset = 6'd19;
    logic [5:0] trim_pol_preset   = 6'd46;
    logic       track_go          = 1'b0;

    logic [46:0]  din;
    logic [106:0] dout;

    always #(PERIOD / 2) ckr = ~ckr;

    assign din = {track_go, trim_early_preset, trim_pol_preset, ratio, fine_preset, band_preset, cnt, pol, early,
                  enable, rst_n, ckr};

    hp_loop_logic dut (
        .din_high (din[46:32]),
        .din_low  (din[31:0]),
        .dout_3   (dout[106:96]),
        .dout_2   (dout[95:64]),
        .dout_1   (dout[63:32]),
        .dout_0   (dout[31:0])
    );

    // Output fields in the order of the bridge lists in hp_loop_logic.inc
    logic [3:0]  fdac_low_off;
    logic [3:0]  fdac_low_on;
    logic [30:0] fdac_unit_off;
    logic [30:0] fdac_unit_on;
    logic [5:0]  trim_early;
    logic [5:0]  trim_pol;
    logic        cal;
    logic        tracking;
    logic        pol_q;
    logic        early_q;
    logic        locked;
    logic        start;
    logic        pd;
    logic        cnt_clr;
    logic        cnt_en;
    logic        seg;
    logic        inj_en;
    logic [8:0]  fine;
    logic [4:0]  band;

    assign {fdac_low_off, fdac_low_on, fdac_unit_off, fdac_unit_on, trim_early, trim_pol, cal,
            tracking, pol_q, early_q, locked, start, pd, cnt_clr, cnt_en, seg, inj_en, fine, band} = dout;

    int passed = 0;
    int failed = 0;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (dout=%b)", $time, what, dout);
        end
    endtask

    int first;

    // CAL must stay low and the DAC switches must follow FINE in every
    // period after reset, or the preset until the backdoor has loaded it.
    logic [8:0] dac_code;
    int cal_high    = 0;
    int cal_periods = 0;
    int dac_faults  = 0;

    always @(posedge ckr) begin
        #1;
        if (rst_n && cal) cal_high++;
        if (rst_n && dut.ctrl.seq.state == 4'd11) cal_periods++;
        dac_code = dut.regs_loaded ? fine : fine_preset;
        if (rst_n && (fdac_unit_on != 31'((64'd1 << dac_code[8:4]) - 64'd1) || fdac_unit_off != ~fdac_unit_on
                      || fdac_low_on != dac_code[3:0] || fdac_low_off != ~dac_code[3:0])) begin
            dac_faults++;
            if (dac_faults < 4) $display("DAC switches %h %h at %0t for FINE %0d", fdac_unit_on, fdac_low_on,
                                         $time, fine);
        end
    end

    // From enable to the first injection BAND and FINE may show only the
    // presets or the capture offset, as the manual codes are the presets.
    bit watching = 1'b0;
    int strays   = 0;

    always @(posedge ckr) begin
        #1;
        if (watching && !inj_en && (band != band_preset
                                    || (fine != fine_preset && fine != fine_preset + 9'd11))) begin
            strays++;
            $display("stray codes at %0t: band %0d FINE %0d", $time, band, fine);
        end
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ckr);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge ckr);
        check(!$isunknown(dout), "outputs known after reset");
        check(trim_early == trim_early_preset && trim_pol == trim_pol_preset && !cal,
              $sformatf("trim codes %0d and %0d from the presets with CAL low", trim_early, trim_pol));

        // The backdoor sets BAND, FINE, RATIO and CTRL = EN | PRESET | MANUAL:
        // the bias runs and the codes stand at the presets, with no injection.
        first = -1;
        for (int k = 0; k < 200 && first < 0; k++) begin
            @(posedge ckr);
            #1;
            if (!pd) first = k;
        end
        check(first >= 0 && first < 8, $sformatf("PD falls soon after reset (cycle %0d)", first));
        repeat (8) @(posedge ckr);
        #1;
        check(band == band_preset && fine == fine_preset && !inj_en && !start,
              "codes at the presets before enable");
        check(dut.ctrl.regs.ratio == ratio && dut.ctrl.regs.k_track == 4'd6
              && dut.ctrl.regs.manual && dut.ctrl.regs.enable, "RATIO and CTRL written, TRACK at reset");
        check(dut.ctrl.regs.trim == {2'b00, trim_pol_preset, 2'b00, trim_early_preset},
              $sformatf("TRIM reads %h", dut.ctrl.regs.trim));
        check(cal_periods > 0 && cal_periods <= 3,
              $sformatf("calibration state left at once (%0d periods)", cal_periods));

        // Enable sets CTRL = EN | PRESET with a restart, and capture starts
        // from the presets with POL wanted and EARLY steady.
        #3 enable = 1'b1;
        pol      = 1'b1;
        watching = 1'b1;
        first = -1;
        for (int k = 0; k < 200 && first < 0; k++) begin
            @(posedge ckr);
            #1;
            if (!dut.ctrl.regs.manual) first = k;
        end
        check(first >= 0 && first < 3, $sformatf("PRESET set at once after enable (cycle %0d)", first));
        check(!dut.ctrl.regs.manual && dut.ctrl.regs.enable, "CTRL = EN | PRESET");
        repeat (2) @(posedge ckr);
        #1;
        check(band == band_preset && !start && !pd, "BAND from the preset, no bias wait");
        check(seg, "SEG high during capture");

        repeat (4) @(posedge ckr);
        #1;
        check(fine == fine_preset + 9'd11 && !inj_en, "FINE offset by 11 codes at N = 12 before injection");

        // POL alternates in runs of ten reads, as the sliding ring gives.
        for (int k = 0; k < 100 && !inj_en; k++) begin
            @(posedge ckr);
            #1;
            pol = (k % 20) >= 10;
        end
        check(inj_en && fine == fine_preset && pol_q, "injection from the FINE preset");
        watching = 1'b0;
        check(strays == 0, $sformatf("no stray BAND or FINE code before injection (%0d periods)", strays));
        pol = 1'b1;

        // EARLY held high lowers FINE and shows in the retimed bit.
        early = 1'b1;
        repeat (40) @(posedge ckr);
        #1;
        check(early_q && fine < fine_preset, "EARLY high lowers FINE");

        // New presets reach the codes, and a code at a rail is flagged.
        trim_early_preset = 6'd0;
        trim_pol_preset   = 6'd63;
        repeat (2) @(posedge ckr);
        #1;
        check(trim_early == 6'd0 && trim_pol == 6'd63 && dut.ctrl.regs.trim == 16'h7f40,
              $sformatf("changed presets reach the codes (TRIM %h)", dut.ctrl.regs.trim));

        // A reset sets the registers again, and with enable already high the
        // capture starts at once.
        early = 1'b0;
        pol   = 1'b0;
        #3 rst_n = 1'b0;
        repeat (2) @(posedge ckr);
        #3 rst_n = 1'b1;
        first = -1;
        for (int k = 0; k < 200 && first < 0; k++) begin
            @(posedge ckr);
            #1;
            if (dut.ctrl.capture) first = k;
        end
        check(first > 0 && first < 12, $sformatf("capture within a few periods of reset (cycle %0d)", first));

        // TRACK_GO puts a capture straight into tracking at the FINE preset,
        // and the logic runs on from there.
        repeat (3) @(posedge ckr);
        #1;
        check(!inj_en && !tracking, "capture waits for POL before TRACK_GO");
        track_go = 1'b1;
        @(posedge ckr);
        #1;
        check(inj_en && tracking && fine == fine_preset && !seg,
              $sformatf("TRACK_GO starts tracking at FINE %0d with SEG by band", fine));
        pol   = 1'b1;
        early = 1'b1;
        repeat (3) @(posedge ckr);
        #1;
        check(inj_en && tracking && fine == fine_preset - 9'd1,
              $sformatf("one EARLY high takes FINE to the code below (FINE %0d)", fine));
        early = 1'b0;
        repeat (3) @(posedge ckr);
        #1;
        check(inj_en && tracking && fine == fine_preset,
              $sformatf("EARLY low takes it back, so the code dithers at once (FINE %0d)", fine));
        track_go = 1'b0;

        check(cal_high == 0, $sformatf("CAL stays low (%0d periods high)", cal_high));
        check(dac_faults == 0, $sformatf("DAC switches follow FINE (%0d periods wrong)", dac_faults));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #100000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
