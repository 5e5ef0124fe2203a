// Self-checking testbench of cruvia_decode, for the RTL and the gate-level netlist
`timescale 1ns/1ps

module decode_tb;

    localparam int Codes = 1024;

    logic [9:0] code;
    wire [16:0] sa;
    wire [15:0] sb;
    wire [31:0] u;

    int failures = 0;
    int checks = 0;

    cruvia_decode dut (.code(code), .sa(sa), .sb(sb), .u(u));

    initial begin
        for (int value = 0; value < Codes; value++) begin
            int segment;
            int fine;
            int even_tap;
            int odd_tap;
            logic [16:0] want_sa;
            logic [15:0] want_sb;
            logic [31:0] want_u;
            string wrong;

            // expected selects
            segment  = value / 32;
            fine     = value % 32;
            even_tap = (segment % 2 == 0) ? segment : segment + 1;
            odd_tap  = (segment % 2 == 0) ? segment + 1 : segment;
            want_sa  = '0;
            want_sb  = '0;
            want_sa[even_tap / 2] = 1'b1;
            want_sb[(odd_tap - 1) / 2] = 1'b1;
            for (int j = 0; j < 32; j++) want_u[j] = (j < fine) != (segment % 2 == 1);

            code = 10'(value);
            #10;
            checks++;

            wrong = "";
            if ((^{sa, sb, u}) === 1'bx) wrong = {wrong, " unknown output"};
            if ($countones(sa) != 1) wrong = {wrong, $sformatf(" %0d bus A taps selected", $countones(sa))};
            if ($countones(sb) != 1) wrong = {wrong, $sformatf(" %0d bus B taps selected", $countones(sb))};
            if (sa !== want_sa) wrong = {wrong, $sformatf(" sa %h expected %h", sa, want_sa)};
            if (sb !== want_sb) wrong = {wrong, $sformatf(" sb %h expected %h", sb, want_sb)};
            if (u !== want_u) wrong = {wrong, $sformatf(" u %h expected %h", u, want_u)};

            if (wrong != "") begin
                failures++;
                $display("FAIL code %0d (segment %0d, fine %0d):%s", value, segment, fine, wrong);
            end
        end

        if (checks != Codes) begin
            failures++;
            $display("FAIL %0d codes checked out of %0d", checks, Codes);
        end
        $display("RESULT failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule
