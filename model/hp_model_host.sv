// ---------------------------------------------------------------------------
// hp_model_host.sv  host side of the register port, driven by C
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hp_model_host #(
    parameter int PERIOD_NS = 30
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ack,
    input  logic [15:0] rdata,
    output logic        req,
    output logic        write,
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    output logic [2:0]  state
);

    import "DPI-C" function void hp_host_tick(
        input  int reset,
        input  int ack,
        input  int rdata,
        input  int period_ns,
        output int req,
        output int write,
        output int addr,
        output int wdata,
        output int state
    );

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic [1:0] ack_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge clk) ack_sync <= {ack_sync[0], ack};

    // ------------------------------------------------------------------------
    // Bring-up code, one step a clock
    // ------------------------------------------------------------------------
    int req_c;
    int write_c;
    int addr_c;
    int wdata_c;
    int state_c;

    always_ff @(posedge clk) begin
        hp_host_tick(int'(!reset_sync[1]), int'(ack_sync[1]), int'(rdata), PERIOD_NS,
                     req_c, write_c, addr_c, wdata_c, state_c);
        req   <= req_c[0];
        write <= write_c[0];
        addr  <= addr_c[3:0];
        wdata <= wdata_c[15:0];
        state <= state_c[2:0];
    end

endmodule
