// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports
`timescale 1ns / 1ps

module dpa_cal_cosim (
    input  logic [5:0] in,   // clk, rst_n, cmp, vcc_ok, en, cal_req
    output logic [5:0] out   // done, code[4:0]
);

    dpa_cal calibration (
        .clk    (in[5]),
        .rst_n  (in[4]),
        .cmp    (in[3]),
        .vcc_ok (in[2]),
        .en     (in[1]),
        .cal_req(in[0]),
        .code   (out[4:0]),
        .done   (out[5])
    );

endmodule
