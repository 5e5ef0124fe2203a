// Stand-in sequencer for the testbench's own tests; READY_EARLY raises ready a cycle early
`timescale 1ns/1ps

module cruvia_seq #(
    parameter int BoostCycles = 10,
    parameter int ReadyCycles = 25
) (
    input  logic clk,
    input  logic rstn,
    output logic bias_en,
    output logic boost,
    output logic out_en,
    output logic ready
);

    localparam int Top = BoostCycles + ReadyCycles + 1;

    logic [1:0] sync;
    logic [5:0] count;
    logic       gclk;

    assign gclk = clk | ready;

    always_ff @(posedge gclk or negedge rstn)
        if (!rstn) sync <= '0;
        else       sync <= {sync[0], 1'b1};

    always_ff @(posedge gclk or negedge rstn)
        if (!rstn)                       count <= '0;
        else if (sync[1] && count < Top) count <= count + 1'b1;

    assign bias_en = count != '0;
    assign boost   = count != '0 && count <= BoostCycles;
    assign out_en  = count > BoostCycles;
`ifdef READY_EARLY
    assign ready   = count >= Top - 1;
`else
    assign ready   = count >= Top;
`endif

endmodule
