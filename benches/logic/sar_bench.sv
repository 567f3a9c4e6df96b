// sar self-checking bench

`timescale 1ns / 1ps

module sar_bench;

    // replica and comparator model
    localparam real DROP_AT_CODE_0 = 0.100;   // replica load drop at code 0, V
    localparam real LSB = 0.0276;             // load drop a code, V
    localparam real DIVIDER = 3.0;            // rep_c/3 sense divider
    localparam int CODES = 32;

    // comparator input offsets up to 3 sigma of 2 mV
    localparam int OFFSET_STEPS = 3;
    localparam real OFFSET_STEP = 2e-3;

    // checks
    localparam int DONE_LIMIT = 40;
    localparam int WATCH_CYCLES = 8;
    localparam int RESET_CYCLES = 3;

    // comparator modes
    localparam int MODEL = 0;
    localparam int HELD_HIGH = 1;
    localparam int HELD_LOW = 2;

    logic clk;
    logic rst_n;
    logic comp;
    logic [4:0] code;
    logic done;

    real target = 0.0;
    real offset = 0.0;
    int mode = MODEL;
    int cases = 0;
    int failures = 0;
    int latest_done = 0;

    sar dut (
        .clk  (clk),
        .rst_n(rst_n),
        .comp (comp),
        .code (code),
        .done (done)
    );

    // 100 MHz clock
    initial begin
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    function automatic real drop(input int trial_code);
        return DROP_AT_CODE_0 + LSB * trial_code;
    endfunction

    // comp high keeps the trial bit while the replica's drop lies below the target
    function automatic logic keep(input int trial_code);
        if (mode == HELD_HIGH) return 1'b1;
        if (mode == HELD_LOW) return 1'b0;
        return drop(trial_code) / DIVIDER + offset < target / DIVIDER;
    endfunction

    // largest code that the comparator keeps, or 0
    function automatic int exhaustive();
        int best = 0;
        for (int trial_code = 0; trial_code < CODES; trial_code++)
            if (keep(trial_code)) best = trial_code;
        return best;
    endfunction

    // comparator latching the present code on the rising edge
    always @(posedge clk) comp <= keep(int'(code));

    function automatic void fail(input string label, input string reason);
        failures++;
        $display("sar_bench: FAIL %s: %s", label, reason);
    endfunction

    // One search from reset release, checked three ways. With abort_cycle above
    // zero a first search towards first_target is cut by a reset abort_cycle
    // edges after its release, 2 ns past the edge, so that the reset lands
    // between edges as an asynchronous one would.
    task automatic run_case(input string name, input real case_target, input real case_offset,
                            input int case_mode, input int abort_cycle, input real first_target);
        string label;
        int expected;
        int cycles;
        logic done_at_release;
        logic [4:0] final_code;
        logic steady;

        cases++;
        label = $sformatf("case %0d (%s, target %.4f V, offset %.1f mV)", cases, name,
                          case_target, 1e3 * case_offset);

        // reset between edges
        @(negedge clk);
        rst_n = 1'b0;
        offset = case_offset;
        mode = case_mode;
        target = abort_cycle > 0 ? first_target : case_target;
        repeat (RESET_CYCLES) @(negedge clk);

        // search cut by a reset
        if (abort_cycle > 0) begin
            rst_n = 1'b1;
            repeat (abort_cycle) @(posedge clk);
            #2 rst_n = 1'b0;
            target = case_target;
            repeat (RESET_CYCLES) @(negedge clk);
        end

        // search from release
        expected = exhaustive();
        done_at_release = done;
        rst_n = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end

        // done within the limit
        if (done_at_release !== 1'b0)
            fail(label, "done was not low at reset release");
        else if (done !== 1'b1)
            fail(label, $sformatf("done did not rise within %0d cycles of reset release", DONE_LIMIT));
        else if (cycles > latest_done)
            latest_done = cycles;

        // code against the exhaustive answer
        final_code = code;
        if (final_code !== expected[4:0])
            fail(label, $sformatf("code %0d, expected %0d", final_code, expected));

        // code steady after done
        steady = 1'b1;
        repeat (WATCH_CYCLES) begin
            @(posedge clk);
            #1;
            if (code !== final_code || done !== 1'b1) steady = 1'b0;
        end
        if (steady !== 1'b1)
            fail(label, $sformatf("code or done moved within %0d cycles after done", WATCH_CYCLES));
    endtask

    // three searches cut by a reset, each followed by a search towards another code
    task automatic reset_cases(input int abort_cycle);
        run_case($sformatf("reset at cycle %0d, first search at code 27.5", abort_cycle),
                 drop(4) + LSB / 2, 0.0, MODEL, abort_cycle, drop(27) + LSB / 2);
        run_case($sformatf("reset at cycle %0d, first search at code 4.5", abort_cycle),
                 drop(27) + LSB / 2, 0.0, MODEL, abort_cycle, drop(4) + LSB / 2);
        run_case($sformatf("reset at cycle %0d, first search at code 16.5", abort_cycle),
                 drop(15) + LSB / 2, OFFSET_STEPS * OFFSET_STEP, MODEL, abort_cycle,
                 drop(16) + LSB / 2);
    endtask

    initial begin
        real case_offset;

        rst_n = 1'b0;

        // targets at every code, midway and beyond both ends
        $display("sar_bench: targets at and between all 32 codes and beyond both ends, offsets from -6 to +6 mV");
        for (int step = -OFFSET_STEPS; step <= OFFSET_STEPS; step++) begin
            case_offset = OFFSET_STEP * step;
            for (int level = 0; level < CODES; level++)
                run_case($sformatf("at code %0d", level), drop(level), case_offset, MODEL, 0, 0.0);
            for (int level = 0; level < CODES - 1; level++)
                run_case($sformatf("between codes %0d and %0d", level, level + 1),
                         drop(level) + LSB / 2, case_offset, MODEL, 0, 0.0);
            run_case("half an LSB below code 0", drop(0) - LSB / 2, case_offset, MODEL, 0, 0.0);
            run_case("4 LSB below code 0", drop(0) - 4 * LSB, case_offset, MODEL, 0, 0.0);
            run_case("half an LSB above code 31", drop(CODES - 1) + LSB / 2, case_offset, MODEL, 0, 0.0);
            run_case("4 LSB above code 31", drop(CODES - 1) + 4 * LSB, case_offset, MODEL, 0, 0.0);
        end
        $display("sar_bench: %0d cases of targets and offsets run, %0d failed checks so far", cases, failures);

        // reset in the middle of a search, from the start cycles to the last decision
        $display("sar_bench: reset cutting a search at cycles 1 to 37");
        reset_cases(1);
        reset_cases(2);
        reset_cases(3);
        reset_cases(9);
        reset_cases(10);
        reset_cases(16);
        reset_cases(23);
        reset_cases(30);
        reset_cases(37);

        // comp held
        $display("sar_bench: comp held high and held low");
        run_case("comp held high", drop(15), 0.0, HELD_HIGH, 0, 0.0);
        run_case("comp held low", drop(15), 0.0, HELD_LOW, 0, 0.0);

        $display("failures = %0d", failures);
        $display("cases_run = %0d", cases);
        $display("latest_done_cycle = %0d", latest_done);
        $finish;
    end

endmodule
