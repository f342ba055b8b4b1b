// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports
`timescale 1ns / 1ps

module dpa_cal_cosim (
    input  logic [3:0] in,   // clk, rst_n, cmp, vcc_ok
    output logic [5:0] out   // done, code[4:0]
);

    dpa_cal calibration (
        .clk   (in[3]),
        .rst_n (in[2]),
        .cmp   (in[1]),
        .vcc_ok(in[0]),
        .code  (out[4:0]),
        .done  (out[5])
    );

endmodule
