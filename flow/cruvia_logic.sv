// Both logic modules under one top, so that one flow run places and times them together.
`timescale 1ns/1ps

module cruvia_logic (
    input  logic        clk,
    input  logic        rstn,
    input  logic [9:0]  code,
    output logic [16:0] sa,
    output logic [15:0] sb,
    output logic [31:0] u,
    output logic        bias_en,
    output logic        boost,
    output logic        out_en,
    output logic        ready
);

    cruvia_decode decode (
        .code(code),
        .sa(sa),
        .sb(sb),
        .u(u)
    );

    cruvia_seq seq (
        .clk(clk),
        .rstn(rstn),
        .bias_en(bias_en),
        .boost(boost),
        .out_en(out_en),
        .ready(ready)
    );

endmodule
