`timescale 1ps / 1fs

module settle_logic #(
    parameter int n_int = 9,
    parameter int frac = 39322,
    parameter int gain = 417,
    parameter int coarse_step = 40,
    parameter real delay_ps = 36.2
) (
    input  logic       iclk,
    input  logic       last,
    input  logic       rst_n,
    output logic       div,
    output logic [9:0] code
);

    logic [3:0] modulus;
    logic       reset_n;

    // d_cosim starts every input at 0 with no edge; always_comb gives the reset its edge
    always_comb reset_n = rst_n;

    loop_logic #(.n_int(n_int), .frac(frac), .gain(gain), .coarse_step(coarse_step)) accumulator (
        .clk(last),
        .rst_n(rst_n),
        .modulus(modulus),
        .code(code)
    );

    mmd #(.RISE_DELAY_PS(delay_ps), .FALL_DELAY_PS(delay_ps)) divider (
        .clk(iclk),
        .m0(modulus[0]),
        .m1(modulus[1]),
        .m2(modulus[2]),
        .m3(modulus[3]),
        .rst_n(reset_n),
        .div(div)
    );

endmodule
