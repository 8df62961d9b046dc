// ---------------------------------------------------------------------------
// hp_div.sv  rounded unsigned divider, four quotient bits a cycle
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_div #(
    parameter int NUM  = 18,
    parameter int DEN  = 11,
    parameter int STEP = 4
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
    // The dividend carries half the divisor, so the quotient is rounded. It
    // is widened with leading zeros to whole rounds of STEP bits, which
    // leaves the quotient unchanged. The quotient saturates, and a zero
    // divisor gives all ones. Four compare-and-subtract steps of 12 bits fit
    // one 20 ns reference period.
    localparam int WIDTH  = NUM + 1;
    localparam int ROUNDS = (WIDTH + STEP - 1) / STEP;
    localparam int TOTAL  = ROUNDS * STEP;

    logic [TOTAL-1:0] dividend;
    logic [DEN:0]     remainder;
    logic [DEN-1:0]   divisor;
    logic [3:0]       rounds_left;
    logic [TOTAL-1:0] dividend_next;
    logic [DEN:0]     remainder_next;

    always_comb begin
        logic [DEN+1:0] trial;
        logic           fits;
        dividend_next  = dividend;
        remainder_next = remainder;
        for (int i = 0; i < STEP; i++) begin
            trial          = {remainder_next, dividend_next[TOTAL-1]};
            fits           = trial >= (DEN+2)'(divisor);
            remainder_next = (DEN+1)'(fits ? trial - (DEN+2)'(divisor) : trial);
            dividend_next  = {dividend_next[TOTAL-2:0], fits};
        end
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            dividend    <= '0;
            remainder   <= '0;
            divisor     <= '0;
            rounds_left <= '0;
            done        <= 1'b0;
            quotient    <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                dividend    <= TOTAL'(numerator) + TOTAL'(denominator >> 1);
                remainder   <= '0;
                divisor     <= denominator;
                rounds_left <= 4'(ROUNDS);
            end else if (rounds_left != 4'd0) begin
                remainder   <= remainder_next;
                dividend    <= dividend_next;
                rounds_left <= rounds_left - 4'd1;
                if (rounds_left == 4'd1) begin
                    done     <= 1'b1;
                    quotient <= (dividend_next >> NUM) != '0 ? '1 : dividend_next[NUM-1:0];
                end
            end
        end
    end

endmodule
