// ---------------------------------------------------------------------------
// hp_regs.sv  register file behind a four-phase handshake
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_regs (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic        reg_req,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic        reg_ack,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic        preset,
    output logic        manual,
    output logic        restart,
    output logic [4:0]  ratio,
    output logic [4:0]  band_reg,
    output logic [8:0]  fine_reg,
    output logic [3:0]  k_track,
    output logic [3:0]  window_code,
    output logic [4:0]  seg_band,

    input  logic [3:0]  state,
    input  logic [3:0]  fail,
    input  logic        locked,
    input  logic        lost,
    input  logic [11:0] count,
    input  logic [4:0]  band,
    input  logic [8:0]  fine,
    input  logic [5:0]  trim_early,
    input  logic [5:0]  trim_pol,
    input  logic        trim_done
);

    // ------------------------------------------------------------------------
    // Addresses and reset values
    // ------------------------------------------------------------------------
    localparam logic [3:0]  A_CTRL   = 4'd0;
    localparam logic [3:0]  A_RATIO  = 4'd1;
    localparam logic [3:0]  A_BAND   = 4'd2;
    localparam logic [3:0]  A_FINE   = 4'd3;
    localparam logic [3:0]  A_TRACK  = 4'd4;
    localparam logic [3:0]  A_STATUS = 4'd5;
    localparam logic [3:0]  A_COUNT  = 4'd6;
    localparam logic [3:0]  A_ID     = 4'd7;
    localparam logic [3:0]  A_TRIM   = 4'd8;

    localparam logic [15:0] ID       = 16'h4850;
    localparam int          K_MIN    = 6;
    localparam int          K_MAX    = 12;
    localparam int          N_MIN    = 8;
    localparam int          N_MAX    = 16;

    // ------------------------------------------------------------------------
    // Request synchroniser
    // ------------------------------------------------------------------------
    // The address, direction and data are steady for two periods before the
    // synchronised request rises, so they are used without retiming.
    logic [1:0] req_sync;
    logic       req;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) req_sync <= '0;
        else        req_sync <= {req_sync[0], reg_req};
    end

    assign req = req_sync[1];

    // ------------------------------------------------------------------------
    // Register file
    // ------------------------------------------------------------------------
    logic        lost_flag;
    logic        refused;
    logic [15:0] status;
    logic [15:0] trim;
    logic        rail_early;
    logic        rail_pol;
    logic [15:0] read_value;
    logic [3:0]  k_written;
    logic        access;

    always_comb begin
        status = {5'd0, fail[3], refused, fail[2], fail[1], fail[0], lost_flag, locked, state};

        // A code that ended at 0 or 63 may not have reached the offset.
        rail_early = trim_done && (trim_early == 6'd0 || trim_early == 6'd63);
        rail_pol   = trim_done && (trim_pol == 6'd0 || trim_pol == 6'd63);
        trim       = {1'b0, rail_pol, trim_pol, 1'b0, rail_early, trim_early};

        unique case (reg_addr)
            A_CTRL:   read_value = {12'd0, manual, preset, 1'b0, enable};
            A_RATIO:  read_value = {11'd0, ratio};
            A_BAND:   read_value = {11'd0, band};
            A_FINE:   read_value = {7'd0, fine};
            A_TRACK:  read_value = {3'd0, seg_band, window_code, k_track};
            A_STATUS: read_value = status;
            A_COUNT:  read_value = {4'd0, count};
            A_ID:     read_value = ID;
            A_TRIM:   read_value = trim;
            default:  read_value = '0;
        endcase

        if (reg_wdata[3:0] < 4'(K_MIN))      k_written = 4'(K_MIN);
        else if (reg_wdata[3:0] > 4'(K_MAX)) k_written = 4'(K_MAX);
        else                                 k_written = reg_wdata[3:0];

        access = req && !reg_ack;
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            reg_ack     <= 1'b0;
            reg_rdata   <= '0;
            enable      <= 1'b0;
            preset      <= 1'b0;
            manual      <= 1'b0;
            restart     <= 1'b0;
            ratio       <= 5'd16;
            band_reg    <= 5'd16;
            fine_reg    <= 9'd256;
            k_track     <= 4'd6;
            window_code <= 4'd15;
            seg_band    <= 5'd12;
            lost_flag   <= 1'b0;
            refused     <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (lost) lost_flag <= 1'b1;

            if (!req) reg_ack <= 1'b0;

            if (access) begin
                reg_ack   <= 1'b1;
                reg_rdata <= read_value;
                if (reg_write) begin
                    unique case (reg_addr)
                        // A change of mode while running starts again.
                        A_CTRL: begin
                            enable  <= reg_wdata[0];
                            preset  <= reg_wdata[2];
                            manual  <= reg_wdata[3];
                            restart <= reg_wdata[1] || (enable && reg_wdata[0]
                                       && (reg_wdata[3:2] != {manual, preset}));
                        end

                        A_RATIO: begin
                            // PRESET codes belong to the old rate, so a new
                            // ratio always goes through the searches.
                            if (reg_wdata >= 16'(N_MIN) && reg_wdata <= 16'(N_MAX)) begin
                                ratio   <= reg_wdata[4:0];
                                preset  <= 1'b0;
                                restart <= 1'b1;
                            end else begin
                                refused <= 1'b1;
                            end
                        end

                        A_BAND:  band_reg <= reg_wdata[4:0];
                        A_FINE:  fine_reg <= reg_wdata[8:0];

                        A_TRACK: begin
                            k_track     <= k_written;
                            window_code <= reg_wdata[7:4];
                            seg_band    <= reg_wdata[12:8];
                        end

                        // Writing 1 clears a sticky flag.
                        A_STATUS: begin
                            if (reg_wdata[5]) lost_flag <= lost;
                            if (reg_wdata[9]) refused   <= 1'b0;
                        end

                        default: ;
                    endcase
                end
            end
        end
    end

endmodule
