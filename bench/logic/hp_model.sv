// ---------------------------------------------------------------------------
// hp_model.sv  behavioural ring, injection, counter and detectors
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_model (
    input  logic       ckr,
    input  logic [4:0] band,
    input  logic [8:0] fine,
    input  logic       inj_en,
    input  logic       seg,
    input  logic       cnt_en,
    input  logic       cnt_clr,
    input  logic       pd,
    input  logic       cal,
    input  logic [5:0] trim_early,
    input  logic [5:0] trim_pol,
    output logic       early,
    output logic       pol,
    output logic [9:0] cnt
);

    // ------------------------------------------------------------------------
    // Settings, changed by the testbench
    // ------------------------------------------------------------------------
    real scale         = 1.0;    // process and temperature factor on f
    real beta_strong   = 1.2;    // phase pull per injection, SEG high
    real beta_weak     = 0.6;    // phase pull per injection, SEG low
    real early_offset  = 0.0545; // detector offsets before the trim, ring cycles
    real pol_offset    = -0.0615;
    real trim_lsb      = 0.004;  // offset added by one trim code above 32
    real detect_delay  = 1.0;    // ns after the rising reference edge
    real count_step    = 0.7;    // ns between counter updates
    real fine_gain     = 1.0;    // factor on the FINE range
    real code_lag      = 0.0;    // ns from a BAND or FINE change to the ring
    int  pol_stuck     = -1;     // -1 live, else the value POL holds

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------
    // Bands are geometric from 1.25 GHz at band 0 to 270 MHz at band 31 at
    // mid FINE, each with a fixed error of up to 1 %. FINE spans about 20 %
    // with a slight bow. Frequencies are in GHz and phase in ring cycles.
    real        phase  = 0.0;
    real        freq   = 0.0;
    real        t_last = 0.0;
    real        theta  = 0.0;    // phase error at the last reference edge
    logic [4:0] band_ring;
    logic [8:0] fine_ring;

    function automatic real f_of(input int band_code, input int fine_code);
        real x;
        x = fine_gain * (fine_code - 256) / 256.0;
        return 1.25 * ((0.27 / 1.25) ** (band_code / 31.0))
             * (1.0 + 0.01 * $sin(2.3 * band_code))
             * (1.0 + 0.1 * x + 0.01 * x * x);
    endfunction

    function automatic real f_now();
        return pd ? 0.0 : scale * f_of(band_ring, fine_ring);
    endfunction

    task automatic advance();
        phase  = phase + freq * ($realtime - t_last);
        t_last = $realtime;
    endtask

    task automatic set_scale(input real value);
        advance();
        scale = value;
        freq  = f_now();
    endtask

    // Sets the phase error the ring will show at a reference edge that is
    // ahead by the given time (ns), at the present frequency
    task automatic set_phase(input real offset, input real ahead);
        advance();
        phase = $floor(phase) + offset - freq * ahead;
    endtask

    always @(band or fine) begin
        band_ring <= #(code_lag) band;
        fine_ring <= #(code_lag) fine;
    end

    always @(band_ring or fine_ring or pd) begin
        advance();
        freq = f_now();
    end

    // ------------------------------------------------------------------------
    // Injection and detectors
    // ------------------------------------------------------------------------
    // Injection holds the ring at either crossing (theta 0 or 1/2) and has a
    // null at the quarter points between them. The enables and the trims are
    // sampled on the falling edge, as the injection path fires on the rising
    // edge and a trim change lands too late for the decision of that edge.
    // Both detectors read the ring on every edge, injected or not, as the
    // circuit's detector clock runs whether or not INJ_EN is high.
    //
    // Each detector's zero is its offset plus the trim's share. With CAL
    // high the holds are equal, so a decision is high while that zero lies
    // below the equal-hold point.
    logic       inj_q  = 1'b0;
    logic       seg_q  = 1'b0;
    logic       cal_q  = 1'b0;
    logic [5:0] early_trim_q = 6'd32;
    logic [5:0] pol_trim_q   = 6'd32;
    real        early_zero;
    real        pol_zero;
    real        pol_error;
    real        beta;

    function automatic real zero_of(input real offset, input logic [5:0] trim);
        return offset + trim_lsb * (real'(trim) - 32.0);
    endfunction

    always @(negedge ckr) begin
        inj_q        = inj_en;
        seg_q        = seg;
        cal_q        = cal;
        early_trim_q = trim_early;
        pol_trim_q   = trim_pol;
    end

    always @(posedge ckr) begin
        advance();
        theta      = phase - $floor(phase + 0.5);
        early_zero = zero_of(early_offset, early_trim_q);
        pol_zero   = zero_of(pol_offset, pol_trim_q);
        pol_error  = theta - pol_zero;
        pol_error  = pol_error - $floor(pol_error + 0.5);
        if (cal_q) begin
            early <= #(detect_delay) (early_zero < 0.0);
            pol   <= #(detect_delay) (pol_stuck >= 0) ? pol_stuck[0] : (pol_zero < 0.0);
        end else begin
            early <= #(detect_delay) (theta > early_zero);
            pol   <= #(detect_delay) (pol_stuck >= 0) ? pol_stuck[0]
                                                      : (pol_error < 0.25 && pol_error > -0.25);
        end
        if (inj_q) begin
            beta  = seg_q ? beta_strong : beta_weak;
            phase = phase - beta * $sin(4.0 * 3.14159265358979 * theta) / (4.0 * 3.14159265358979);
        end
    end

    // ------------------------------------------------------------------------
    // Gated ring counter
    // ------------------------------------------------------------------------
    // The count is the number of ring rising edges (integer crossings of the
    // phase) while the gate is open, wrapping at 10 bits.
    int   held = 0;
    int   base = 0;
    logic gating = 1'b0;

    initial begin
        early = 1'b0;
        pol   = 1'b0;
        cnt   = '0;
    end

    task automatic update_count();
        advance();
        cnt = 10'((held + int'($floor(phase)) - base) % 1024);
    endtask

    always @(posedge cnt_clr) begin
        gating = 1'b0;
        held   = 0;
        cnt    = '0;
    end

    always @(posedge cnt_en) begin
        if (!cnt_clr) begin
            advance();
            base   = int'($floor(phase));
            gating = 1'b1;
            while (gating && cnt_en) begin
                #(count_step);
                if (gating && cnt_en) update_count();
            end
        end
    end

    always @(negedge cnt_en) begin
        if (gating) begin
            update_count();
            held   = int'(cnt);
            gating = 1'b0;
        end
    end

endmodule
