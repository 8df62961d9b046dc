// ---------------------------------------------------------------------------
// tb_hp_loop_logic.sv  vector packing and preset host of the d_cosim wrapper
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_hp_loop_logic;

    localparam real PERIOD = 20.0;

    logic       ckr         = 1'b0;
    logic       rst_n       = 1'b1;
    logic       enable      = 1'b0;
    logic       early       = 1'b0;
    logic       pol         = 1'b0;
    logic [9:0] cnt         = '0;
    logic [4:0] band_preset = 5'd11;
    logic [8:0] fine_preset = 9'd300;
    logic [4:0] ratio       = 5'd12;

    logic [33:0] din;
    logic [23:0] dout;

    always #(PERIOD / 2) ckr = ~ckr;

    assign din = {ratio, fine_preset, band_preset, cnt, pol, early, enable, rst_n, ckr};

    hp_loop_logic dut (.din(din), .dout(dout));

    // Output fields in the order of the bridge lists in hp_loop_logic.inc
    logic       tracking;
    logic       pol_q;
    logic       early_q;
    logic       locked;
    logic       start;
    logic       pd;
    logic       cnt_clr;
    logic       cnt_en;
    logic       seg;
    logic       inj_en;
    logic [8:0] fine;
    logic [4:0] band;

    assign {tracking, pol_q, early_q, locked, start, pd, cnt_clr, cnt_en, seg, inj_en, fine, band} = dout;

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

        // The host writes BAND, FINE, RATIO and CTRL = EN | PRESET | MANUAL: the bias
        // runs and the codes stand at the presets, with no injection.
        first = -1;
        for (int k = 0; k < 200 && first < 0; k++) begin
            @(posedge ckr);
            #1;
            if (!pd) first = k;
        end
        check(first > 0 && first < 30, $sformatf("PD falls after the host's setup (cycle %0d)", first));
        repeat (8) @(posedge ckr);
        #1;
        check(band == band_preset && fine == fine_preset && !inj_en && !start,
              "codes at the presets before enable");
        check(dut.ctrl.regs.ratio == ratio && dut.ctrl.regs.k_track == 4'd6
              && dut.ctrl.regs.manual && dut.ctrl.regs.enable, "RATIO and CTRL written, TRACK at reset");

        // Enable writes CTRL = EN | PRESET, and capture starts from the
        // presets with POL wanted and EARLY steady.
        #3 enable = 1'b1;
        pol      = 1'b1;
        watching = 1'b1;
        first = -1;
        for (int k = 0; k < 200 && first < 0; k++) begin
            @(posedge ckr);
            #1;
            if (!dut.ctrl.regs.manual) first = k;
        end
        check(first > 0 && first < 12, $sformatf("PRESET written soon after enable (cycle %0d)", first));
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

        // Enable low writes CTRL = 0 and powers down.
        #3 enable = 1'b0;
        first = -1;
        for (int k = 0; k < 200 && first < 0; k++) begin
            @(posedge ckr);
            #1;
            if (pd) first = k;
        end
        check(first > 0 && !inj_en && !dut.ctrl.regs.enable, "enable low powers down");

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
