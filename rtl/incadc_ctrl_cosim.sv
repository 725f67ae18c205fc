// Controller wrapper for ngspice d_cosim

`timescale 1ns / 1ps

module incadc_ctrl_cosim (
    input  logic [4:0]  din,
    output logic [16:0] dout
);

    // The input bridge reports X between its thresholds, and 0 -> X -> 1 would
    // clock twice. Map X to 0 so every input changes once per crossing.
    logic [4:0] level;

    always_comb
        for (int k = 0; k < 5; k++) level[k] = din[k] === 1'b1;

    // din = {ready, v, fast, rst_n, clk}, dout = {ch, code, valid, frc, cal, rst_int}
    incadc_ctrl core (
        .clk(level[0]),
        .rst_n(level[1]),
        .fast(level[2]),
        .v(level[3]),
        .ready(level[4]),
        .rst_int(dout[0]),
        .cal(dout[1]),
        .frc(dout[2]),
        .valid(dout[3]),
        .code(dout[15:4]),
        .ch(dout[16])
    );

endmodule
