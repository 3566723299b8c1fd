module frac_accum (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic [9:0]  gain,
    input  logic [5:0]  coarse_step,
    output logic [3:0]  modulus,
    output logic [9:0]  code,
    output logic        carry
);

    logic [15:0] residue;
    logic [16:0] sum;
    logic [25:0] product;
    logic [9:0]  delay;
    logic [3:0]  coarse;
    logic [9:0]  coarse_delay;
    logic [9:0]  remainder;
    logic [5:0]  fine;

    assign sum = {1'b0, residue} + {1'b0, frac};

    // round half up to whole fine steps
    assign product = residue * gain;
    assign delay = 10'((product + 26'd32768) >> 16);

    always_comb begin
        coarse = 4'd0;
        for (int k = 1; k <= 15; k++) begin
            if (11'(k) * 11'(coarse_step) <= 11'(delay))
                coarse = 4'(k);
        end
    end

    assign coarse_delay = 10'(coarse * coarse_step);
    assign remainder = delay - coarse_delay;
    assign fine = (remainder > 10'd63) ? 6'd63 : remainder[5:0];

    // modulus follows the registered carry, so reset needs no load of n_int
    assign modulus = n_int + {3'b000, carry};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 16'd0;
            carry   <= 1'b0;
            code    <= 10'd0;
        end else begin
            code    <= {coarse, fine};
            residue <= sum[15:0];
            carry   <= sum[16];
        end
    end

endmodule
