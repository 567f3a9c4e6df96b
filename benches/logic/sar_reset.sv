// sar reset test

`timescale 1ns / 1ps

module sar_reset;

    // sequence
    localparam int RESET_CYCLES = 4;
    localparam int SEARCH_CYCLES = 50;      // past done at cycle 38
    localparam int CUT_CYCLES = 17;         // second search cut in its third bit
    localparam int OUTPUTS = 6;             // code[4:0] and done

    logic clk;
    logic rst_n;
    logic comp;
    logic [4:0] code;
    logic done;

    logic [OUTPUTS-1:0] outputs;
    logic [7:0] pattern;
    logic [OUTPUTS-1:0] unknown;
    logic checking;
    int edges;

    sar dut (
        .clk  (clk),
        .rst_n(rst_n),
        .comp (comp),
        .code (code),
        .done (done)
    );

    assign outputs = {done, code};

    // 100 MHz clock
    initial begin
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    // comp from a fixed 8-bit LFSR, known from time 0
    initial begin
        pattern = 8'b1010_0101;
        comp = 1'b0;
        forever begin
            @(posedge clk);
            pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
            comp <= pattern[0];
        end
    end

    // Each output is sampled 1 ns after every rising and falling edge, when the
    // edge's updates have landed, so every value that stands at an edge is seen.
    initial begin
        unknown = '0;
        edges = 0;
        checking = 1'b0;
        wait (checking === 1'b1);
        forever begin
            @(clk);
            #1;
            edges++;
            for (int index = 0; index < OUTPUTS; index++) begin
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    $display("sar_reset: %s unknown at %0t", output_name(index), $time);
                end
            end
        end
    end

    function automatic string output_name(input int index);
        if (index == OUTPUTS - 1) return "done";
        return $sformatf("code[%0d]", index);
    endfunction

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'bx;

        // reset from 1 ns, before the first edge
        #1 rst_n = 1'b0;
        checking = 1'b1;
        $display("sar_reset: rst_n low for %0d cycles", RESET_CYCLES);
        repeat (RESET_CYCLES) @(negedge clk);

        // whole search
        $display("sar_reset: search for %0d cycles after release", SEARCH_CYCLES);
        rst_n = 1'b1;
        repeat (SEARCH_CYCLES) @(posedge clk);
        if (done !== 1'b1) $display("sar_reset: done is not high %0d cycles after release", SEARCH_CYCLES);

        // search cut by a reset between edges
        $display("sar_reset: second search cut after %0d cycles, then a third search", CUT_CYCLES);
        #2 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        repeat (CUT_CYCLES) @(posedge clk);
        #2 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        repeat (SEARCH_CYCLES) @(posedge clk);
        #2;

        $display("sar_reset: %0d edges checked", edges);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
