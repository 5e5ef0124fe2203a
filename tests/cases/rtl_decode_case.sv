// Stand-in decoder for the testbench's own tests, wrong at code BAD_CODE when that is defined
module cruvia_decode (
    input  logic [9:0]  code,
    output logic [16:0] sa,
    output logic [15:0] sb,
    output logic [31:0] u
);

    logic [4:0] segment;
    logic [31:0] below;

    assign segment = code[9:5];
    assign below = (32'd1 << code[4:0]) - 32'd1;

    always_comb begin
        sa = '0;
        sb = '0;
        sa[(6'(segment) + 6'd1) >> 1] = 1'b1;
        sb[segment >> 1] = 1'b1;
        u = segment[0] ? ~below : below;
`ifdef BAD_CODE
        if (code == `BAD_CODE) u[31] = ~u[31];
`endif
    end

endmodule
