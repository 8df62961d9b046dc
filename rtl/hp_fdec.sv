// ---------------------------------------------------------------------------
// hp_fdec.sv  FINE code to the DAC's unit and binary switches
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_fdec (
    input  logic [8:0]  fine,
    output logic [30:0] unit_on,
    output logic [30:0] unit_off,
    output logic [3:0]  low_on,
    output logic [3:0]  low_off
);

    // Unit k carries 16 LSB and is on while FINE[8:4] exceeds k, so a code
    // step turns on at most one unit more. Both sides of every steering pair
    // come from here, which keeps gates out of the DAC cell. The decode is
    // combinational on the FINE register: a carry can glitch for a gate
    // delay, far shorter than the DAC's settling.
    always_comb begin
        for (int k = 0; k < 31; k++) unit_on[k] = (fine[8:4] > 5'(k));
        unit_off = ~unit_on;
        low_on   = fine[3:0];
        low_off  = ~fine[3:0];
    end

endmodule
