// sar wrapper for d_cosim

// The generated model declares its ports grouped by storage width, and vlnggen
// maps the XSPICE lists onto them in that order, so the wrapper keeps one vector
// each way. Each XSPICE list starts at the MSB and reads as the concatenation
// below.
module sar_cosim (
    input  logic [2:0] inputs,
    output logic [5:0] outputs
);

    logic       comp;
    logic       rst_n;
    logic       clk;
    logic [4:0] code;
    logic       done;

    assign {comp, rst_n, clk} = inputs;
    assign outputs = {done, code};

    sar logic_core (
        .clk  (clk),
        .rst_n(rst_n),
        .comp (comp),
        .code (code),
        .done (done)
    );

endmodule
