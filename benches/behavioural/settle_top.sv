`timescale 1ps / 1fs

module settle_top #(
    parameter int n_int = 9,
    parameter int frac = 39322,
    parameter int band_preset = 16,
    parameter int icp_preset = 4,
    parameter int gain_preset = 417,
    parameter int coarse_preset = 40,
    parameter int trim_preset = 16,
    parameter real delay_ps = 36.2
) (
    input  logic       iclk,
    input  logic       ref_clk,
    input  logic       last,
    input  logic       early,
    input  logic       in_window,
    input  logic       rst_n,
    output logic       div,
    output logic [4:0] band,
    output logic [2:0] icp,
    output logic [1:0] force_mode,
    output logic [9:0] code,
    output logic [4:0] early_trim,
    output logic       lock,
    output logic       cal_fail
);

    localparam int WRITE_PERIOD_PS = 4;

    logic        reset_n;
    logic        written;
    logic        divider_rst_n;
    logic        write_clock;
    logic        clock;
    logic [4:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic        bias_en;
    logic [3:0]  modulus;

    // d_cosim starts every input at 0 with no edge; always_comb gives the reset its edge
    always_comb reset_n = rst_n;

    // the divider starts once the channel is written, so its first period takes n_int
    assign divider_rst_n = reset_n & written;

    // The writes clock the register port before the deck's first reference edge, while ref
    // is still low, so the two clocks never meet.
    assign clock = ref_clk | write_clock;

    task automatic write(input logic [4:0] address, input int value);
        addr  = address;
        wdata = 16'(value);
        we    = 1'b1;
        #(WRITE_PERIOD_PS / 2) write_clock = 1'b1;
        #(WRITE_PERIOD_PS / 2) write_clock = 1'b0;
    endtask

    // channel and presets, then run with hold presets; the sequencer takes the preset start
    // on the clock after the control write
    initial begin
        written     = 1'b0;
        write_clock = 1'b0;
        addr        = 5'd0;
        wdata       = 16'd0;
        we          = 1'b0;
        @(posedge reset_n);
        #(WRITE_PERIOD_PS);
        write(5'd1, n_int);
        write(5'd2, frac);
        write(5'd17, band_preset);
        write(5'd5, icp_preset);
        write(5'd3, gain_preset);
        write(5'd4, coarse_preset);
        write(5'd6, trim_preset);
        write(5'd0, 3);
        we = 1'b0;
        #(WRITE_PERIOD_PS / 2) write_clock = 1'b1;
        #(WRITE_PERIOD_PS / 2) write_clock = 1'b0;
        written = 1'b1;
    end

    pll_logic logic_top (
        .ref_clk(clock), .div(div), .last(last), .rst_n(reset_n), .early(early),
        .in_window(in_window), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .bias_en(bias_en), .band(band), .icp(icp), .force_mode(force_mode), .modulus(modulus),
        .code(code), .early_trim(early_trim), .lock(lock), .cal_fail(cal_fail)
    );

    mmd #(.RISE_DELAY_PS(delay_ps), .FALL_DELAY_PS(delay_ps)) divider (
        .clk(iclk),
        .m0(modulus[0]),
        .m1(modulus[1]),
        .m2(modulus[2]),
        .m3(modulus[3]),
        .rst_n(divider_rst_n),
        .div(div)
    );

endmodule
