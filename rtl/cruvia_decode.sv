// Cruvia tap and unit decode.
// The upper five code bits pick segment s. Bus A always carries the even tap of the
// segment and bus B the odd one, so the low tap VL is on bus A in even segments and
// on bus B in odd ones. Unit j goes to bus B when (j < k) XOR s[0], which puts exactly
// k units on the high tap VH in every segment.
module cruvia_decode (
    input  logic [9:0]  code,
    output logic [16:0] sa,
    output logic [15:0] sb,
    output logic [31:0] u
);

    logic [4:0] segment;
    logic [4:0] fine;
    logic [5:0] even_tap;
    logic [5:0] odd_tap;

    assign segment = code[9:5];
    assign fine    = code[4:0];

    // taps s and s+1
    assign even_tap = segment[0] ? 6'(segment) + 6'd1 : 6'(segment);
    assign odd_tap  = segment[0] ? 6'(segment) : 6'(segment) + 6'd1;

    always_comb begin
        for (int i = 0; i < 17; i++) sa[i] = (even_tap == 6'(2 * i));
        for (int i = 0; i < 16; i++) sb[i] = (odd_tap == 6'(2 * i + 1));
        for (int j = 0; j < 32; j++) u[j] = (5'(j) < fine) ^ segment[0];
    end

endmodule
