module frac_accum (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic [9:0]  gain,
    input  logic [5:0]  coarse_step,
    output logic [3:0]  modulus,
    output logic [9:0]  code,
    output logic        carry,
    output logic        regressor,
    output logic        sawtooth
);

    logic [15:0] residue;
    logic        dither;
    logic        upward;
    logic        moved;
    logic        quarter;
    logic [2:0]  step;
    logic [18:0] dither_step;
    logic [18:0] sum;
    logic [16:0] shifted;
    logic [26:0] product;
    logic [10:0] delay;
    logic [3:0]  coarse;
    logic [10:0] coarse_delay;
    logic [10:0] remainder;
    logic [5:0]  fine;

    // within 2^-6 of an integer q would stay on one side of 1/2 for many cycles, so the
    // accumulator adds a quarter and takes it back on alternate cycles, first down just
    // above an integer and first up just below one. The code follows q - D, which then
    // steps by a whole period while the dither wraps the residue, and the code adds a
    // quarter below an integer so that q - D never goes negative.
    assign dither = frac != 16'd0 && (frac < 16'd1024 || frac > 16'd64512);
    assign upward = frac[15];
    assign quarter = moved ^ (dither && upward);

    always_comb begin
        if (moved)
            dither_step = upward ? -19'sd16384 : 19'd16384;
        else if (dither)
            dither_step = upward ? 19'd16384 : -19'sd16384;
        else
            dither_step = 19'd0;
    end

    assign sum = {3'b000, residue} + {3'b000, frac} + dither_step;

    assign shifted = {1'b0, residue} + (quarter ? 17'd16384 : 17'd0);

    // round half up to whole fine steps
    assign product = shifted * gain;
    assign delay = 11'((product + 27'd32768) >> 16);

    always_comb begin
        coarse = 4'd0;
        for (int k = 1; k <= 15; k++) begin
            if (11'(k) * 11'(coarse_step) <= delay)
                coarse = 4'(k);
        end
    end

    assign coarse_delay = 11'(coarse) * 11'(coarse_step);
    assign remainder = delay - coarse_delay;
    assign fine = (remainder > 11'd63) ? 6'd63 : remainder[5:0];

    // modulus follows the registered step, so reset needs no load of n_int
    assign modulus = n_int + {step[2], step};
    assign carry = step == 3'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue   <= 16'd0;
            moved     <= 1'b0;
            step      <= 3'd0;
            code      <= 10'd0;
            regressor <= 1'b0;
            sawtooth  <= 1'b0;
        end else begin
            code      <= {coarse, fine};
            regressor <= shifted >= 17'd32768;
            sawtooth  <= {1'b0, fine} >= {1'b0, coarse_step[5:1]} + {6'd0, coarse_step[0]};
            residue   <= sum[15:0];
            moved     <= !moved && dither;
            step      <= sum[18:16];
        end
    end

endmodule
