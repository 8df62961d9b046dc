// ---------------------------------------------------------------------------
// tb_reset.sv  every output of hp_ctrl known after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

    logic        ckr       = 1'b0;
    logic        rst_n     = 1'b1;
    logic        early     = 1'b0;
    logic        pol       = 1'b0;
    logic [9:0]  cnt       = '0;
    logic        reg_req   = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_ack;
    logic [15:0] reg_rdata;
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

    hp_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    // An output counts once if any of its bits is x or z at any sample.
    logic [17:0] unknown = '0;

    task automatic sample(input string when);
        logic [17:0] now;
        now = {$isunknown(reg_ack), $isunknown(reg_rdata), $isunknown(band), $isunknown(fine),
               $isunknown(inj_en), $isunknown(seg), $isunknown(cnt_en), $isunknown(cnt_clr),
               $isunknown(pd), $isunknown(start), $isunknown(locked), $isunknown(cal),
               $isunknown(trim_early), $isunknown(trim_pol), $isunknown(fdac_unit_on),
               $isunknown(fdac_unit_off), $isunknown(fdac_low_on), $isunknown(fdac_low_off)};
        if (now != 0) $display("unknown outputs %b %s", now, when);
        unknown = unknown | now;
    endtask

    // Reset asserts with the clock stopped, then runs with clocks and
    // after release with the inputs idle.
    initial begin
        #5 rst_n = 1'b0;
        #1 sample("in reset before any clock");
        repeat (4) begin
            #10 ckr = 1'b1;
            #10 ckr = 1'b0;
        end
        sample("in reset with clocks");
        rst_n = 1'b1;
        repeat (6) begin
            #10 ckr = 1'b1;
            #1 sample("after release");
            #9 ckr = 1'b0;
        end
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
