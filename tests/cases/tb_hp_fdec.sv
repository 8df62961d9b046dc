// ---------------------------------------------------------------------------
// tb_hp_fdec.sv  prints hp_fdec's outputs for every FINE code
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_hp_fdec;

    logic [8:0]  fine;
    logic [30:0] unit_on;
    logic [30:0] unit_off;
    logic [3:0]  low_on;
    logic [3:0]  low_off;

    hp_fdec dut (.fine, .unit_on, .unit_off, .low_on, .low_off);

    initial begin
        for (int code = 0; code < 512; code++) begin
            fine = 9'(code);
            #1;
            $display("%0d %b %b %b %b", code, unit_on, unit_off, low_on, low_off);
        end
        $finish;
    end

endmodule
