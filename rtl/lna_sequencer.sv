`timescale 1ns / 1ps

// Wake-up sequencer of the LNA. A low enable (or rst_n) forces pd high and
// clears every register at once, with no clock needed. When enable rises it
// passes a two-flop synchroniser, pd falls one cycle later, code stays at 0
// for 16 cycles and then steps by one a cycle toward code_req, so the gain
// never jumps. Only the synchroniser sees the clock while pd is high.
module lna_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [4:0] code_req,
    output logic       pd,
    output logic [4:0] code
);

    localparam int unsigned HOLD_CYCLES = 16;

    // rst_n and enable share one asynchronous clear. When it lifts, only the
    // first synchroniser flop can change on the next edge and the gated clock
    // stays off until the synchroniser output rises, so the release is
    // synchronous for every other register.
    logic clear_n;
    assign clear_n = rst_n & enable;

    // enable synchroniser
    logic [1:0] enable_sync;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    logic enable_synced;
    assign enable_synced = enable_sync[1];

    // clock gate
    logic gated_clk;

    lna_sequencer_clock_gate clock_gate (
        .clk      (clk),
        .enable   (enable_synced),
        .gated_clk(gated_clk)
    );

    // power-down release
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            pd <= 1'b1;
        else
            pd <= 1'b0;
    end

    // hold at code 0
    logic [3:0] hold_count;
    logic       hold_done;
    assign hold_done = (hold_count == 4'(HOLD_CYCLES - 1));

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            hold_count <= '0;
        else if (!pd && !hold_done)
            hold_count <= hold_count + 4'd1;
    end

    // code ramp
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            code <= '0;
        else if (!pd && hold_done) begin
            if (code < code_req)
                code <= code + 5'd1;
            else if (code > code_req)
                code <= code - 5'd1;
        end
    end

endmodule

// Latch-based clock gate. The latch is open while clk is low, so enable can
// only change the gate during the low phase and the gated clock never
// carries a runt pulse. Generic synthesis maps it to a low-transparent latch
// and an AND gate. Defining LNA_SEQUENCER_KIT_CLOCK_GATE places the kit's
// own cell, which has the same function.
module lna_sequencer_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef LNA_SEQUENCER_KIT_CLOCK_GATE
    sg13g2_lgcp_1 gate_cell (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(enable)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
