// Prints the sequencer's default parameters for the gate-level bench
`timescale 1ns/1ps

module seq_params;

    cruvia_seq dut (.clk(1'b0), .rstn(1'b0), .bias_en(), .boost(), .out_en(), .ready());

    initial $display("BoostCycles %0d ReadyCycles %0d", dut.BoostCycles, dut.ReadyCycles);

endmodule
