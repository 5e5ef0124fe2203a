// Self-checking testbench of cruvia_seq, for the RTL and the gate-level netlist
`timescale 1ns/1ps

module seq_tb;

    // the RTL's defaults, read from it by the bench script
    parameter int BoostCycles = -1;
    parameter int ReadyCycles = -1;

    localparam int Last = BoostCycles + ReadyCycles;
    localparam int SyncStages = 2;
    localparam time Period = 100;
    // bias_en rises on the first count after the synchroniser, and any power-up state must
    // decode to the end state by the edge at which a wake from reset raises ready
    localparam int FirstCount = SyncStages + 1;
    localparam int EndBy = FirstCount + Last;
    // edges watched after the end state
    localparam int Hold = 8;
    localparam time Watchdog = 100000 * Period;

    // bias_en, boost, out_en, ready
    localparam logic [3:0] EndLevels = 4'b1011;

    logic clk = 1'b0;
    logic rstn = 1'b1;
    wire bias_en;
    wire boost;
    wire out_en;
    wire ready;

    int failures = 0;
    int checks = 0;
    int gclk_edges = 0;
    int flop_count;
    logic [63:0] flop_state;

    cruvia_seq dut (.clk(clk), .rstn(rstn), .bias_en(bias_en), .boost(boost), .out_en(out_en), .ready(ready));

    initial forever #(Period / 2) clk = ~clk;

    always @(posedge dut.gclk) gclk_edges++;

    // power-up states
`ifdef GATE
    // FlopCount, load_flops and read_flops, written from the netlist by the bench script
    `include "seq_flops.svh"
`else
    int count_bits;

    // Force and release leave the variables holding the state until the next clock edge.
    task automatic load_flops();
        force dut.count = flop_state;
        force dut.sync = flop_state >> count_bits;
        #1;
        release dut.count;
        release dut.sync;
        #1;
    endtask

    function automatic logic [63:0] read_flops();
        return 64'({dut.sync, dut.count});
    endfunction
`endif

    function automatic logic [3:0] levels();
        return {bias_en, boost, out_en, ready};
    endfunction

    function automatic string shown();
        return $sformatf("bias_en %b boost %b out_en %b ready %b", bias_en, boost, out_en, ready);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // samples a quarter period after each rising edge
    task automatic next_edge();
        @(posedge clk);
        #(Period / 4);
    endtask

    task automatic check_levels(input string label, input int edge_index);
        checks++;
        if ((^levels()) === 1'bx)
            fail($sformatf("%s, edge %0d: unknown output (%s)", label, edge_index, shown()));
        else if (ready && !(bias_en && out_en && !boost))
            fail($sformatf("%s, edge %0d: ready while an enable is low or boost is high (%s)",
                           label, edge_index, shown()));
    endtask

    task automatic expect_edge(input string label, input string what, input int seen, input int wanted);
        checks++;
        if (seen == 0)
            fail($sformatf("%s: %s never, expected at edge %0d after release", label, what, wanted));
        else if (seen != wanted)
            fail($sformatf("%s: %s at edge %0d after release, expected %0d", label, what, seen, wanted));
    endtask

    // Asserts reset in the low phase and checks the outputs before any clock edge, then
    // with the clock running.
    task automatic apply_reset(input string label);
        @(negedge clk);
        #(Period / 4) rstn = 1'b0;
        #1;
        checks++;
        if (levels() !== 4'b0000)
            fail($sformatf("%s: %s after reset with no clock edge, expected all low", label, shown()));
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            next_edge();
            checks++;
            if (levels() !== 4'b0000)
                fail($sformatf("%s: %s at edge %0d in reset, expected all low", label, shown(), edge_index));
        end
    endtask

    // Releases reset between edges and times every output change against the parameters.
    task automatic wake(input string label);
        int rise_bias = 0;
        int rise_boost = 0;
        int fall_boost = 0;
        int rise_out = 0;
        int rise_ready = 0;
        int changes[4] = '{0, 0, 0, 0};
        int edges_at_ready = 0;
        logic [3:0] previous;
        logic [3:0] current;

        @(negedge clk);
        #(Period / 4) rstn = 1'b1;
        previous = levels();

        for (int edge_index = 1; edge_index <= EndBy + Hold; edge_index++) begin
            next_edge();
            check_levels(label, edge_index);
            current = levels();
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (current[bit_index] !== previous[bit_index]) changes[bit_index]++;
            if (current[3] === 1'b1 && rise_bias == 0) rise_bias = edge_index;
            if (current[2] === 1'b1 && rise_boost == 0) rise_boost = edge_index;
            if (current[2] === 1'b0 && rise_boost != 0 && fall_boost == 0) fall_boost = edge_index;
            if (current[1] === 1'b1 && rise_out == 0) rise_out = edge_index;
            if (current[0] === 1'b1 && rise_ready == 0) begin
                rise_ready = edge_index;
                edges_at_ready = gclk_edges;
            end
            previous = current;
        end

        // synchroniser latency
        checks++;
        if (rise_bias == 0) begin
            fail($sformatf("%s: bias_en never rose within %0d edges", label, EndBy + Hold));
            return;
        end
        if (rise_bias != FirstCount)
            fail($sformatf("%s: bias_en rose at edge %0d after release, expected %0d", label, rise_bias, FirstCount));

        // cycle counts from bias_en
        expect_edge(label, "boost rose", rise_boost, rise_bias);
        expect_edge(label, "boost fell", fall_boost, rise_bias + BoostCycles);
        expect_edge(label, "out_en rose", rise_out, rise_bias + BoostCycles);
        expect_edge(label, "ready rose", rise_ready, rise_bias + BoostCycles + ReadyCycles);

        // each output moves once, boost twice
        checks++;
        if (changes[3] != 1 || changes[2] != 2 || changes[1] != 1 || changes[0] != 1)
            fail($sformatf("%s: changes bias_en %0d boost %0d out_en %0d ready %0d, expected 1 2 1 1",
                           label, changes[3], changes[2], changes[1], changes[0]));

        // clock gating
        checks++;
        if (rise_ready != 0 && (gclk_edges != edges_at_ready || dut.gclk !== 1'b1))
            fail($sformatf("%s: gated clock at %b with %0d rising edges after ready", label, dut.gclk,
                           gclk_edges - edges_at_ready));
    endtask

    // Loads one power-up state in the high phase, with reset released, and follows it to the end state.
    task automatic power_up(input logic [63:0] state);
        int reached = -1;
        int edges_at_end = 0;
        string label;

        @(posedge clk);
        #1;
        flop_state = state;
        load_flops();
        label = $sformatf("power-up state sync %b count %b", dut.sync, dut.count);
        checks++;
        if (read_flops() !== state)
            fail($sformatf("%s: flip-flops hold %b after loading %b", label, read_flops(), state));

        check_levels(label, 0);
        if (levels() === EndLevels) begin
            reached = 0;
            edges_at_end = gclk_edges;
        end

        for (int edge_index = 1; edge_index <= EndBy + Hold; edge_index++) begin
            next_edge();
            check_levels(label, edge_index);
            if (reached < 0 && levels() === EndLevels) begin
                reached = edge_index;
                edges_at_end = gclk_edges;
            end else if (reached >= 0 && levels() !== EndLevels) begin
                fail($sformatf("%s: left the end state at edge %0d (%s)", label, edge_index, shown()));
                reached = -2;
            end
        end

        checks++;
        if (reached == -1 || reached > EndBy)
            fail($sformatf("%s: end state not reached by edge %0d (%s)", label, EndBy, shown()));
        else if (reached >= 0 && gclk_edges != edges_at_end)
            fail($sformatf("%s: %0d gated clock edges after the end state", label, gclk_edges - edges_at_end));
    endtask

    initial begin
        #(Watchdog);
        $display("FAIL watchdog: the bench ran past %0t", Watchdog);
        $finish;
    end

    initial begin
        if (BoostCycles < 1 || ReadyCycles < 1) begin
            $display("FAIL parameters BoostCycles %0d ReadyCycles %0d not given", BoostCycles, ReadyCycles);
            $finish;
        end
`ifdef GATE
        flop_count = FlopCount;
`else
        checks++;
        if (dut.BoostCycles != BoostCycles || dut.ReadyCycles != ReadyCycles)
            fail($sformatf("bench parameters %0d and %0d differ from the RTL's %0d and %0d",
                           BoostCycles, ReadyCycles, dut.BoostCycles, dut.ReadyCycles));
        count_bits = $bits(dut.count);
        flop_count = $bits(dut.sync) + count_bits;
`endif
        $display("BoostCycles %0d ReadyCycles %0d flip-flops %0d", BoostCycles, ReadyCycles, flop_count);

        // unknown power-up state, then reset
        repeat (2) next_edge();
        apply_reset("first reset");
        wake("first wake");

        // reset after ready, with the counter clock gated off
        apply_reset("reset after ready");
        wake("second wake");

        // reset in the middle of boost
        @(negedge clk);
        #(Period / 4) rstn = 1'b1;
        repeat (FirstCount + BoostCycles / 2) next_edge();
        apply_reset("reset during boost");
        wake("wake after reset during boost");

        // every power-up state with reset released
        checks++;
        if (flop_count < 1 || flop_count > 16) begin
            fail($sformatf("%0d flip-flops found", flop_count));
        end else begin
            for (longint state = 0; state < (64'd1 << flop_count); state++) power_up(64'(state));
        end

        $display("RESULT failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule
