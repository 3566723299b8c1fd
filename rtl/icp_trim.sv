module icp_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] low_count,
    input  logic [11:0] high_count,
    input  logic [2:0]  c0,
    input  logic [15:0] k0,
    output logic        done,
    output logic [2:0]  code
);

    // k_f is 20 (high - low) / (high + low) per volt from counts 100 mV apart, and the code
    // is clamp(round(c0 + log_1.155(k0 / k_f))). Code c is passed while
    // k_f <= k0 1.155^(c0 + 0.5 - c), so the steps are counted one a cycle.
    logic [15:0] powers [14];
    assign powers = '{16'd6422, 16'd7417, 16'd8566, 16'd9894, 16'd11428, 16'd13199, 16'd15245,
                      16'd17608, 16'd20337, 16'd23490, 16'd27130, 16'd31336, 16'd36193, 16'd41803};

    logic        busy;
    logic [2:0]  step;
    logic [28:0] base;
    logic [43:0] measured;
    logic [44:0] threshold;
    logic [3:0]  index;
    logic [12:0] difference;

    assign difference = {1'b0, high_count} - {1'b0, low_count};
    assign measured = high_count > low_count ? 44'(difference) * 44'd20 << 26 : 44'd0;
    assign index = 4'(c0) + 4'd7 - 4'(step);
    assign threshold = 45'(base) * 45'(powers[index]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            step <= 3'd0;
            base <= 29'd0;
            code <= 3'd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy <= 1'b1;
                step <= 3'd1;
                code <= 3'd0;
                base <= 29'(k0) * 29'({1'b0, low_count} + {1'b0, high_count});
            end else if (busy) begin
                if ({1'b0, measured} <= threshold)
                    code <= step;
                if (step == 3'd7) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    step <= step + 3'd1;
                end
            end
        end
    end

endmodule
