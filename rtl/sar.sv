// successive-approximation register

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [4:0] code,
    output logic       done
);

    localparam logic [1:0] STARTUP_CYCLES = 2'd2;
    localparam logic [2:0] DECIDE_PHASE = 3'd6;

    logic [1:0] startup;
    logic [2:0] phase;
    logic [4:0] trial;

    // The trial bit is set in phase 0 and decided in phase 6 on the decision
    // that the comparator latched one cycle earlier, which leaves 50 ns for the
    // replica, the dividers and the preamplifier's recovery from the last trial.
    // done rises at cycle 38 after reset release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            startup <= '0;
            phase   <= '0;
            trial   <= 5'b10000;
            code    <= '0;
            done    <= 1'b0;
        end else if (startup != STARTUP_CYCLES) begin
            startup <= startup + 2'd1;
        end else if (!done) begin
            if (trial == '0) begin
                done <= 1'b1;
            end else if (phase == '0) begin
                code  <= code | trial;
                phase <= 3'd1;
            end else if (phase == DECIDE_PHASE) begin
                if (!comp) code <= code & ~trial;
                trial <= trial >> 1;
                phase <= '0;
            end else begin
                phase <= phase + 3'd1;
            end
        end
    end

endmodule
