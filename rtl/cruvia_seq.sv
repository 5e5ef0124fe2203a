// Cruvia wake-up sequencer.
// After the reset from pwrctl is released, a two-stage synchroniser starts a saturating
// count on CLK. Every output is decoded from the count alone, so any state the
// flip-flops power up in runs forward to the single end state, in which READY implies
// every enable. Once READY is high the counter clock is held high by an OR gate, because
// the library's latch clock gate is dont_use.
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

    // out_en comes at count Enable, READY ReadyCycles later
    localparam int Enable = BoostCycles + 1;
    localparam int Last = Enable + ReadyCycles;
    localparam int Width = $clog2(Last + 1);

    logic [1:0]       sync;
    logic [Width-1:0] count;
    logic             gclk;

    assign gclk = clk | ready;

    // reset synchroniser
    // rstn stands in for the constant 1 at the first stage, which keeps a tie cell out of the
    // netlist: the kit's tie cell holds a node on a diode alone, and ngspice stalls on it.
    always_ff @(posedge gclk or negedge rstn) begin
        if (!rstn) sync <= 2'b00;
        else       sync <= {sync[0], rstn};
    end

    // count up; from Last on, ready holds gclk high, so the count stays where it is
    always_ff @(posedge gclk or negedge rstn) begin
        if (!rstn)        count <= '0;
        else if (sync[1]) count <= count + 1'b1;
    end

    // outputs from the count
    assign bias_en = count != '0;
    assign boost   = count != '0 && count <= Width'(BoostCycles);
    assign out_en  = count >= Width'(Enable);
    assign ready   = count >= Width'(Last);

endmodule
