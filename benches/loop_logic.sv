`timescale 1ps / 1ps

module loop_logic #(
    parameter int n_int = 9,
    parameter int frac = 39322,
    parameter int gain = 417,
    parameter int coarse_step = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] modulus,
    output logic [9:0] code
);

    logic carry;
    logic reset_n;

    // d_cosim starts every input at 0 with no edge, so an accumulator held in reset from
    // time zero would never see its falling edge. always_comb runs once at time zero and
    // gives it that edge.
    always_comb reset_n = rst_n;

    frac_accum accumulator (
        .clk(clk),
        .rst_n(reset_n),
        .n_int(4'(n_int)),
        .frac(16'(frac)),
        .gain(10'(gain)),
        .coarse_step(6'(coarse_step)),
        .modulus(modulus),
        .code(code),
        .carry(carry)
    );

endmodule
