// ---------------------------------------------------------------------------
// hp_div.sv  rounded unsigned divider, one quotient bit a cycle
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_div #(
    parameter int NUM = 18,
    parameter int DEN = 11
) (
    input  logic           ckr,
    input  logic           rst_n,
    input  logic           start,
    input  logic [NUM-1:0] numerator,
    input  logic [DEN-1:0] denominator,
    output logic           done,
    output logic [NUM-1:0] quotient
);

    // ------------------------------------------------------------------------
    // Restoring division
    // ------------------------------------------------------------------------
    // Half the divisor is added to the dividend first, so the quotient is
    // rounded to the nearest integer. The quotient saturates, and a zero
    // divisor gives all ones.
    logic [NUM:0]   dividend;
    logic [DEN:0]   remainder;
    logic [DEN-1:0] divisor;
    logic [5:0]     bits_left;
    logic [DEN+1:0] trial;
    logic           fits;
    logic [NUM:0]   dividend_next;

    always_comb begin
        trial         = {remainder, dividend[NUM]};
        fits          = trial >= (DEN+2)'(divisor);
        dividend_next = {dividend[NUM-1:0], fits};
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            dividend  <= '0;
            remainder <= '0;
            divisor   <= '0;
            bits_left <= '0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                dividend  <= (NUM+1)'(numerator) + (NUM+1)'(denominator >> 1);
                remainder <= '0;
                divisor   <= denominator;
                bits_left <= 6'(NUM + 1);
            end else if (bits_left != 6'd0) begin
                remainder <= (DEN+1)'(fits ? trial - (DEN+2)'(divisor) : trial);
                dividend  <= dividend_next;
                bits_left <= bits_left - 6'd1;
                if (bits_left == 6'd1) begin
                    done     <= 1'b1;
                    quotient <= dividend_next[NUM] ? '1 : dividend_next[NUM-1:0];
                end
            end
        end
    end

endmodule
