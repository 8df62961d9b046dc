// ---------------------------------------------------------------------------
// hp_lockdet.sv  lock flag and loss-of-lock detector
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_lockdet (
    input  logic       ckr,
    input  logic       rst_n,
    input  logic       inj_en,
    input  logic       tracking,
    input  logic       early_q,
    input  logic       pol_q,
    input  logic [8:0] fine,
    input  logic [8:0] fine_ref,
    input  logic       rail,
    input  logic       rate_ok,
    input  logic [3:0] window_code,
    output logic       locked,
    output logic       lost
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int WINDOW  = 64;
    localparam int SPAN    = 1;
    localparam int TIMEOUT = 4095;
    localparam int WRONG   = 64;

    localparam logic [7:0] FULL = 8'(WINDOW);

    // ------------------------------------------------------------------------
    // Window bookkeeping
    // ------------------------------------------------------------------------
    // FINE is judged by one run counter for each window of SPAN + 1 codes
    // that holds the present code. A run that reaches WINDOW means every code
    // of the last WINDOW cycles lies in that window, which is the exact
    // sliding test without a sample store.
    logic [7:0]  good_run;
    logic [7:0]  age_low;
    logic [7:0]  age_high;
    logic [7:0]  run [SPAN+1];
    logic [8:0]  fine_last;
    logic [11:0] wait_count;
    logic [6:0]  wrong_run;

    logic [7:0]  good_run_next;
    logic [7:0]  age_low_next;
    logic [7:0]  age_high_next;
    logic [7:0]  run_next [SPAN+1];
    logic        window_ok;
    logic        lock_ready;
    logic [9:0]  drift;
    logic        drift_out;
    logic        loss;

    function automatic logic [7:0] bump(input logic [7:0] count);
        return (count >= FULL) ? FULL : count + 8'd1;
    endfunction

    always_comb begin
        logic signed [9:0] delta;
        int                source;

        good_run_next = pol_q ? bump(good_run) : 8'd0;
        age_low_next  = early_q ? bump(age_low) : 8'd0;
        age_high_next = early_q ? 8'd0 : bump(age_high);

        delta     = $signed({1'b0, fine}) - $signed({1'b0, fine_last});
        window_ok = 1'b0;
        for (int j = 0; j <= SPAN; j++) begin
            source = j + int'(delta);
            if (source >= 0 && source <= SPAN) run_next[j] = bump(run[source]);
            else                               run_next[j] = 8'd1;
            if (run_next[j] >= FULL) window_ok = 1'b1;
        end

        // The rate check keeps a ring held on a neighbouring harmonic, or
        // at the codes of an old ratio, from reporting lock.
        lock_ready = tracking && rate_ok && (good_run_next >= FULL) && (age_low_next < FULL)
                  && (age_high_next < FULL) && window_ok;

        // Drift is measured from the code the capture started from. A window
        // code of 0 turns the test off.
        drift     = (fine > fine_ref) ? 10'(fine - fine_ref) : 10'(fine_ref - fine);
        drift_out = tracking && (window_code != 4'd0) && (drift > {2'd0, window_code, 4'd0});

        // While locked, one wrong POL read is taken for noise and a second
        // in a row for a slip. Before lock, a long run of wrong POL means
        // injection holds the wrong crossing, and a lock that never comes
        // ends at TIMEOUT.
        loss = inj_en && (rail || drift_out
                          || (locked && !pol_q && wrong_run != 7'd0)
                          || (locked && !rate_ok)
                          || (!locked && wrong_run == 7'(WRONG))
                          || (!locked && wait_count == 12'(TIMEOUT)));
    end

    // ------------------------------------------------------------------------
    // Lock flag
    // ------------------------------------------------------------------------
    // Once set, the flag holds through slow drift and falls only on a loss,
    // which makes the sequencer calibrate again.
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            good_run   <= '0;
            age_low    <= FULL;
            age_high   <= FULL;
            fine_last  <= '0;
            wait_count <= '0;
            wrong_run  <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
            for (int j = 0; j <= SPAN; j++) run[j] <= '0;
        end else if (!inj_en || lost) begin
            good_run   <= '0;
            age_low    <= FULL;
            age_high   <= FULL;
            fine_last  <= fine;
            wait_count <= '0;
            wrong_run  <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
            for (int j = 0; j <= SPAN; j++) run[j] <= '0;
        end else begin
            good_run   <= good_run_next;
            age_low    <= age_low_next;
            age_high   <= age_high_next;
            fine_last  <= fine;
            wait_count <= (locked || wait_count == 12'(TIMEOUT)) ? wait_count : wait_count + 12'd1;
            wrong_run  <= (pol_q || wrong_run == 7'(WRONG)) ? 7'd0 : wrong_run + 7'd1;
            locked     <= !loss && (locked || lock_ready);
            lost       <= loss;
            for (int j = 0; j <= SPAN; j++) run[j] <= run_next[j];
        end
    end

endmodule
