`timescale 1ns / 1ns

// d_cosim maps the first node of each bracket to the vector's top bit
module cal_fsm_cosim (
    input  logic [3:0] inputs,
    output logic [8:0] outputs
);

    logic       cal;
    logic       start;
    logic       cmp_clk;
    logic [4:0] trim;
    logic       ready;

    cal_fsm fsm (
        .clk     (inputs[3]),
        .en      (inputs[2]),
        .bias_ok (inputs[1]),
        .cmp     (inputs[0]),
        .cal     (cal),
        .start   (start),
        .cmp_clk (cmp_clk),
        .trim    (trim),
        .ready   (ready)
    );

    assign outputs = {cal, start, cmp_clk, trim[0], trim[1], trim[2], trim[3], trim[4], ready};

endmodule
