`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, so the search is wrapped here
module cal_fsm_cosim (
    input  logic [2:0]  in,
    output logic [18:0] out
);

    cal_fsm search (
        .clk(in[0]),
        .por_n(in[1]),
        .cmp(in[2]),
        .seat(out[0]),
        .cal(out[1]),
        .rdy(out[2]),
        .trima(out[10:3]),
        .trimb(out[18:11])
    );

endmodule
