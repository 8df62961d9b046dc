// ---------------------------------------------------------------------------
// hp_count.sv  counting window and wrap extension of the ring counter
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_count (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic        long_window,
    input  logic [9:0]  cnt,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        done,
    output logic [11:0] count
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int SHORT  = 16;
    localparam int LONG   = 64;
    localparam int CLEAR  = 2;
    localparam int SETTLE = 3;
    localparam int HOLD   = 4;

    typedef enum logic [1:0] {IDLE, SETTLING, GATING, HOLDING} phase_t;

    // ------------------------------------------------------------------------
    // Wrap counter
    // ------------------------------------------------------------------------
    // cnt[9] toggles on the ring clock, so it passes two flops before its
    // falls are counted. A fall reaches the count three periods after it
    // happens, which is why the count is complete HOLD periods after the gate closes.
    logic [2:0] msb_sync;
    logic [1:0] wraps;
    phase_t     phase;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) msb_sync <= '0;
        else        msb_sync <= {msb_sync[1:0], cnt[9]};
    end

    // ------------------------------------------------------------------------
    // Window sequence
    // ------------------------------------------------------------------------
    // The counter is cleared for CLEAR periods and left idle until SETTLE,
    // which also lets the ring settle on a new BAND or FINE code (a step of
    // 128 FINE codes settles to 0.03 % in 17 ns at tt, and the gate opens
    // 80 ns after the code changes). The wrap count is held at zero until
    // the cleared MSB has passed the synchroniser. A short window stays below
    // 1024 counts for any ring under 3.2 GHz, so it never wraps and its count
    // is final one period after the gate closes. A stop abandons a window in
    // any phase without reporting it, so a window left running by a capture
    // cannot end a search window early.
    logic [6:0] timer;
    logic [9:0] low;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            timer   <= '0;
            wraps   <= '0;
            low     <= '0;
            count   <= '0;
            done    <= 1'b0;
            cnt_en  <= 1'b0;
            cnt_clr <= 1'b1;
        end else if (stop) begin
            phase   <= IDLE;
            timer   <= '0;
            done    <= 1'b0;
            cnt_en  <= 1'b0;
            cnt_clr <= 1'b1;
        end else begin
            done <= 1'b0;
            if (msb_sync[2] && !msb_sync[1] && phase != SETTLING) wraps <= wraps + 2'd1;

            unique case (phase)
                IDLE: begin
                    cnt_en  <= 1'b0;
                    cnt_clr <= 1'b1;
                    if (start) begin
                        phase <= SETTLING;
                        timer <= 7'd1;
                    end
                end

                SETTLING: begin
                    wraps   <= '0;
                    cnt_clr <= (timer < 7'(CLEAR));
                    timer   <= timer + 7'd1;
                    if (timer == 7'(SETTLE)) begin
                        phase  <= GATING;
                        timer  <= 7'd1;
                        cnt_en <= 1'b1;
                    end
                end

                GATING: begin
                    timer <= timer + 7'd1;
                    if (timer == (long_window ? 7'(LONG) : 7'(SHORT))) begin
                        phase  <= HOLDING;
                        timer  <= 7'd1;
                        cnt_en <= 1'b0;
                    end
                end

                HOLDING: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'd1) low <= cnt;
                    if (!long_window) begin
                        phase <= IDLE;
                        count <= {2'd0, cnt};
                        done  <= 1'b1;
                    end else if (timer == 7'(HOLD)) begin
                        phase <= IDLE;
                        count <= {wraps, low};
                        done  <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
