// ---------------------------------------------------------------------------
// hp_lockdet.sv  lock and loss-of-lock flag
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_lockdet (
    input  logic       ckr,
    input  logic       rst_n,
    input  logic       inj_en,
    input  logic       early_q,
    input  logic       pol_q,
    input  logic [8:0] fine,
    input  logic       rail,
    output logic       locked
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int WINDOW = 32;
    localparam int SPAN   = 2;

    localparam logic [5:0] FULL = 6'(WINDOW);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Window bookkeeping
    // ------------------------------------------------------------------------
    // FINE is judged by three run counters, one for each window of SPAN + 1
    // codes that holds the present code (base fine - 2, fine - 1, fine). A
    // run that reaches WINDOW means every code of the last WINDOW cycles lies
    // in that window, which is the exact sliding test without a sample store.
    logic [5:0] good_run;
    logic [5:0] age_low;
    logic [5:0] age_high;
    logic [5:0] run [SPAN+1];
    logic [8:0] fine_last;

    logic [5:0] good_run_next;
    logic [5:0] age_low_next;
    logic [5:0] age_high_next;
    logic [5:0] run_next [SPAN+1];
    logic       window_ok;
    logic       locked_next;

    function automatic logic [5:0] bump(input logic [5:0] count);
        return (count >= FULL) ? FULL : count + 6'd1;
    endfunction

    always_comb begin
        logic signed [9:0] delta;
        int                source;

        good_run_next = (pol_q && !rail) ? bump(good_run) : 6'd0;
        age_low_next  = early_q ? bump(age_low) : 6'd0;
        age_high_next = early_q ? 6'd0 : bump(age_high);

        delta     = $signed({1'b0, fine}) - $signed({1'b0, fine_last});
        window_ok = 1'b0;
        for (int j = 0; j <= SPAN; j++) begin
            source = j + int'(delta);
            if (source >= 0 && source <= SPAN) run_next[j] = bump(run[source]);
            else                               run_next[j] = 6'd1;
            if (run_next[j] >= FULL) window_ok = 1'b1;
        end

        locked_next = (good_run_next >= FULL) && (age_low_next < FULL)
                   && (age_high_next < FULL) && window_ok;
    end

    // ------------------------------------------------------------------------
    // Lock flag
    // ------------------------------------------------------------------------
    always_ff @(posedge ckr or negedge reset_n) begin
        if (!reset_n) begin
            good_run  <= '0;
            age_low   <= FULL;
            age_high  <= FULL;
            fine_last <= '0;
            locked    <= 1'b0;
            for (int j = 0; j <= SPAN; j++) run[j] <= '0;
        end else if (!inj_en) begin
            good_run  <= '0;
            age_low   <= FULL;
            age_high  <= FULL;
            fine_last <= fine;
            locked    <= 1'b0;
            for (int j = 0; j <= SPAN; j++) run[j] <= '0;
        end else begin
            good_run  <= good_run_next;
            age_low   <= age_low_next;
            age_high  <= age_high_next;
            fine_last <= fine;
            locked    <= locked_next;
            for (int j = 0; j <= SPAN; j++) run[j] <= run_next[j];
        end
    end

endmodule
