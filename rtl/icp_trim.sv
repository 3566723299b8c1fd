module icp_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] low_count,
    input  logic [11:0] high_count,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic [7:0]  shape,
    input  logic [7:0]  tilt,
    input  logic [2:0]  c0,
    input  logic [15:0] k0,
    output logic        done,
    output logic [2:0]  code,
    output logic [31:0] quotient
);

    // The counts run over 1536 cycles on taps taken as 100 mV apart. The slope at the lock point u
    // is the secant scaled by the design curve's slope over secant, whose cubic term is -rho and
    // quadratic term tau times its linear one, rho = shape / 1024 and tau = tilt / 1024, and
    // k_f = 10 slope / c_t per volt with c_t = 1536 N / n_int:
    //   k_f 2^26 = 10 S 2^26 / ((1024 - shape) B W 1536 N 2^16)
    //   S = 1024 B^2 W^2 - 3 shape A^2 + 2 tilt A B W
    // with B = high - low, W = n_int 2^16 and A = W (2 c_t - low - high).
    // Code c is passed while floor(k_f 2^26) <= k0 1.155^(c0 + 0.5 - c), one code a cycle.
    logic [15:0] powers [14];
    assign powers = '{16'd6422, 16'd7417, 16'd8566, 16'd9894, 16'd11428, 16'd13199, 16'd15245,
                      16'd17608, 16'd20337, 16'd23490, 16'd27130, 16'd31336, 16'd36193, 16'd41803};

    typedef enum logic [1:0] {IDLE, TERMS, DIVIDE, CODES} phase_t;

    phase_t              phase;
    logic [11:0]         low;
    logic [11:0]         high;
    logic [3:0]          n;
    logic [15:0]         fraction;
    logic [7:0]          rho;
    logic signed [7:0]   tau;
    logic [5:0]          bit_count;
    logic [2:0]          step;
    logic [31:0]         lower;
    logic [74:0]         divisor;
    logic [74:0]         remainder;

    logic signed [13:0]  span;
    logic [19:0]         channel;
    logic [16:0]         outer;
    logic signed [35:0]  offset;
    logic [23:0]         span_square;
    logic [7:0]          n_square;
    logic [10:0]         keep;
    logic signed [87:0]  straight;
    logic signed [87:0]  curve;
    logic signed [87:0]  bent;
    logic signed [87:0]  numerator;
    logic [115:0]        scaled;
    logic [74:0]         denominator;
    logic [75:0]         trial;
    logic [3:0]          index;

    assign span = $signed({2'b0, high}) - $signed({2'b0, low});
    assign channel = {n, fraction};
    assign outer = n * (low + high);
    assign offset = $signed({4'b0, 22'(3 * channel), 10'b0}) - $signed({3'b0, outer, 16'b0});
    assign span_square = span[11:0] * span[11:0];
    assign n_square = n * n;
    assign keep = 11'd1024 - 11'(rho);

    assign straight = $signed({64'b0, span_square}) * $signed({80'b0, n_square}) <<< 42;
    assign curve = $signed({78'b0, 10'(3 * rho)}) * $signed(88'(offset)) * $signed(88'(offset));
    assign bent = $signed(88'(tau)) * $signed(88'(offset)) * $signed({75'b0, span[11:0], 1'b0}) * $signed({68'b0, n, 16'b0});
    assign numerator = straight - curve + bent;
    assign scaled = 116'(numerator) * 116'd10 << 26;
    assign denominator = 75'(keep) * 75'(span[11:0]) * 75'(n) * 75'(channel) * 75'd3 << 25;

    assign trial = {remainder, lower[31]};
    assign index = 4'(c0) + 4'd7 - 4'(step);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            done      <= 1'b0;
            code      <= 3'd0;
            quotient  <= 32'd0;
            low       <= 12'd0;
            high      <= 12'd0;
            n         <= 4'd0;
            fraction  <= 16'd0;
            rho       <= 8'd0;
            tau       <= 8'sd0;
            bit_count <= 6'd0;
            step      <= 3'd0;
            lower     <= 32'd0;
            divisor   <= 75'd0;
            remainder <= 75'd0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    low      <= low_count;
                    high     <= high_count;
                    n        <= n_int;
                    fraction <= frac;
                    rho      <= shape;
                    tau      <= tilt;
                    phase    <= TERMS;
                end

                // A slope that is not positive reads as k_f zero, which passes every code, and a
                // quotient past 32 bits is held at its largest value, which passes none.
                TERMS: begin
                    quotient  <= 32'd0;
                    bit_count <= 6'd0;
                    step      <= 3'd1;
                    code      <= 3'd0;
                    divisor   <= denominator;
                    remainder <= scaled[106:32];
                    lower     <= scaled[31:0];
                    if (span <= 0 || numerator <= 0 || n == 4'd0) begin
                        phase <= CODES;
                    end else if (scaled >= {9'b0, denominator, 32'b0}) begin
                        quotient <= 32'hFFFFFFFF;
                        phase    <= CODES;
                    end else begin
                        phase <= DIVIDE;
                    end
                end

                // restoring division over the low 32 bits, the bits above them being below the divisor
                DIVIDE: begin
                    lower     <= lower << 1;
                    remainder <= trial >= {1'b0, divisor} ? 75'(trial - {1'b0, divisor}) : trial[74:0];
                    quotient  <= {quotient[30:0], trial >= {1'b0, divisor}};
                    bit_count <= bit_count + 6'd1;
                    if (bit_count == 6'd31)
                        phase <= CODES;
                end

                CODES: begin
                    if (quotient <= 32'(k0) * 32'(powers[index]))
                        code <= step;
                    if (step == 3'd7) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        step <= step + 3'd1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
