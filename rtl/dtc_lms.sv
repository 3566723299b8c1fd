module dtc_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        train,
    input  logic        trim,
    input  logic        fine_start,
    input  logic        early,
    input  logic        regressor,
    input  logic        sawtooth,
    input  logic [9:0]  gain_preset,
    input  logic [5:0]  coarse_preset,
    input  logic [4:0]  trim_preset,
    input  logic [3:0]  coarse_shift,
    input  logic [3:0]  fine_shift,
    input  logic [3:0]  settle_reversals,
    input  logic [3:0]  block_log2,
    output logic [9:0]  gain,
    output logic [5:0]  coarse_step,
    output logic [4:0]  early_trim,
    output logic        fine_gear,
    output logic        settled,
    output logic        at_limit
);

    localparam logic [17:0] GAIN_LOW = 18'd256;
    localparam logic [17:0] GAIN_HIGH = 18'd261888;
    localparam logic [5:0] COARSE_LOW = 6'd8;
    localparam logic [5:0] COARSE_HIGH = 6'd63;

    logic [17:0] weight;
    logic [3:0]  shift;
    logic [17:0] rate;
    logic        limited;
    logic        informative;
    logic        last_regressor;
    logic [11:0] limit_count;

    logic [15:0] block_timer;
    logic [15:0] block_last;
    logic [15:0] gain_sum;
    logic [15:0] coarse_sum;
    logic [15:0] early_sum;
    logic [15:0] regressor_sum;
    logic [15:0] sawtooth_sum;
    logic [15:0] cross_sum;
    logic [3:0]  scale;
    logic signed [7:0]  count;
    logic signed [7:0]  early_scaled;
    logic signed [7:0]  regressor_scaled;
    logic signed [7:0]  sawtooth_scaled;
    logic signed [7:0]  gain_scaled;
    logic signed [7:0]  coarse_scaled;
    logic signed [7:0]  cross_scaled;
    logic signed [11:0] gain_covariance;
    logic signed [11:0] coarse_covariance;
    logic signed [11:0] cross_covariance;
    logic signed [11:0] regressor_variance;
    logic signed [11:0] sawtooth_variance;
    logic signed [27:0] determinant;
    logic signed [27:0] gain_partial;
    logic signed [27:0] coarse_partial;
    logic signed [27:0] count_fourth;
    logic        separable;
    logic        step_zero;
    logic        lower;
    logic        direction;
    logic        direction_known;
    logic [3:0]  reversals;

    logic [15:0] reciprocals [64];
    logic [33:0] scaled_weight;
    logic [17:0] per_coarse;
    logic        coarse_learns;
    logic        coarse_up;
    logic        coarse_down;
    logic [19:0] stepped;
    logic [19:0] moved;

    logic [5:0]  trim_timer;
    logic [6:0]  trim_sum;

    logic        fresh;
    logic [5:0]  coarse_value;
    logic [4:0]  trim_value;

    // Until its first clock after reset the block shows its presets, so that the accumulator's
    // first update on a preset start already uses them.
    assign coarse_step = fresh ? coarse_preset : coarse_value;
    assign early_trim = fresh ? trim_preset : trim_value;

    // rounded to whole codes for the accumulator
    assign gain = fresh ? gain_preset
                : weight[17:8] == 10'h3ff ? 10'h3ff : weight[17:8] + {9'd0, weight[7]};

    assign limited = weight <= GAIN_LOW || weight >= GAIN_HIGH
                  || coarse_step <= COARSE_LOW || coarse_step >= COARSE_HIGH;
    assign informative = regressor != last_regressor;

    // Each block moves the gain by one step against the sign of its summed correlation, and
    // the step halves at each reversal from the coarse gear down to the fine one.
    assign rate = 18'd1 << shift;
    assign block_last = (16'd1 << block_log2) - 16'd1;

    // Each sum is taken about its block mean, so a constant error, which the early trim
    // removes, moves neither coefficient. Sums of long blocks are scaled to 31 cycles.
    assign scale = block_log2 > 4'd5 ? block_log2 - 4'd5 : 4'd0;
    assign count = 8'(block_last >> scale);
    assign early_scaled = 8'($signed(early_sum) >>> scale);
    assign regressor_scaled = 8'($signed(regressor_sum) >>> scale);
    assign sawtooth_scaled = 8'($signed(sawtooth_sum) >>> scale);
    assign gain_scaled = 8'($signed(gain_sum) >>> scale);
    assign coarse_scaled = 8'($signed(coarse_sum) >>> scale);
    assign cross_scaled = 8'($signed(cross_sum) >>> scale);
    assign gain_covariance = 12'(count * gain_scaled) - 12'(early_scaled * regressor_scaled);
    assign coarse_covariance = 12'(count * coarse_scaled) - 12'(early_scaled * sawtooth_scaled);
    assign cross_covariance = 12'(count * cross_scaled) - 12'(regressor_scaled * sawtooth_scaled);
    assign regressor_variance = 12'(count * count) - 12'(regressor_scaled * regressor_scaled);
    assign sawtooth_variance = 12'(count * count) - 12'(sawtooth_scaled * sawtooth_scaled);

    // The sawtooth follows q over few taps, so each coefficient moves on its partial
    // correlation with the other regressor held, and the coarse step only where the two
    // regressors are far enough apart to tell a gain error from a coarse step error.
    assign determinant = 28'(regressor_variance * sawtooth_variance) - 28'(cross_covariance * cross_covariance);
    assign gain_partial = 28'(gain_covariance * sawtooth_variance) - 28'(coarse_covariance * cross_covariance);
    assign coarse_partial = 28'(coarse_covariance * regressor_variance) - 28'(gain_covariance * cross_covariance);
    assign count_fourth = 28'(count * count) * 28'(count * count);
    assign separable = coarse_learns && determinant <<< 2 >= count_fourth;

    assign lower = separable ? gain_partial > 0 : gain_covariance > 0;
    assign step_zero = separable ? gain_partial == 0 : gain_covariance == 0;

    // The coarse step learns only after two reversals of the gain, because a large gain error
    // or the loop's own settling leaks into the sawtooth's correlation. Each coarse step also
    // moves the gain by g / C, which keeps the delay's slope, and so the loop's error, where
    // they were.
    assign coarse_learns = fine_start ? reversals >= 4'd2 : shift + 4'd2 <= coarse_shift;
    // g / C through a table of 2^16 / C, since a divider would not fit one cycle
    for (genvar c = 0; c < 64; c++) begin : reciprocal
        assign reciprocals[c] = 16'(65536 / (c < 8 ? 8 : c));
    end

    assign scaled_weight = weight * reciprocals[coarse_step];
    assign per_coarse = scaled_weight[33:16];
    assign coarse_down = separable && coarse_partial <<< 2 >= determinant && coarse_step > COARSE_LOW;
    assign coarse_up = separable && -(coarse_partial <<< 2) >= determinant && coarse_step < COARSE_HIGH;

    always_comb begin
        if (step_zero)
            stepped = {2'b00, weight};
        else if (lower)
            stepped = {2'b00, weight} - {2'b00, rate};
        else
            stepped = {2'b00, weight} + {2'b00, rate};
        if (coarse_up)
            moved = stepped + {2'b00, per_coarse};
        else if (coarse_down)
            moved = stepped - {2'b00, per_coarse};
        else
            moved = stepped;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fresh           <= 1'b1;
            weight          <= 18'd0;
            coarse_value    <= 6'd0;
            trim_value      <= 5'd0;
            shift           <= 4'd0;
            fine_gear       <= 1'b0;
            settled         <= 1'b0;
            at_limit        <= 1'b0;
            last_regressor  <= 1'b0;
            limit_count     <= 12'd0;
            block_timer     <= 16'd0;
            gain_sum        <= 16'd0;
            coarse_sum      <= 16'd0;
            early_sum       <= 16'd0;
            regressor_sum   <= 16'd0;
            sawtooth_sum    <= 16'd0;
            cross_sum       <= 16'd0;
            direction       <= 1'b0;
            direction_known <= 1'b0;
            reversals       <= 4'd0;
            trim_timer      <= 6'd0;
            trim_sum        <= 7'd0;
        end else begin
            fresh          <= 1'b0;
            last_regressor <= regressor;

            if (load || fresh) begin
                weight       <= {gain_preset, 8'd0};
                coarse_value <= coarse_preset;
                trim_value   <= trim_preset;
            end

            // presets that come from an earlier calibration need no coarse gear
            if (!train) begin
                shift           <= fine_start ? fine_shift : coarse_shift;
                fine_gear       <= 1'b0;
                settled         <= 1'b0;
                at_limit        <= 1'b0;
                limit_count     <= 12'd0;
                block_timer     <= 16'd0;
                gain_sum        <= 16'd0;
                coarse_sum      <= 16'd0;
                early_sum       <= 16'd0;
                regressor_sum   <= 16'd0;
                sawtooth_sum    <= 16'd0;
                cross_sum       <= 16'd0;
                direction_known <= 1'b0;
                reversals       <= 4'd0;
            end else begin
                // a late feedback edge on a large q means too much gain, and on a large
                // fine code too large a coarse step
                if (block_timer == block_last) begin
                    block_timer   <= 16'd0;
                    gain_sum      <= 16'd0;
                    coarse_sum    <= 16'd0;
                    early_sum     <= 16'd0;
                    regressor_sum <= 16'd0;
                    sawtooth_sum  <= 16'd0;
                    cross_sum     <= 16'd0;

                    if (moved[19] || moved[18:0] <= {1'b0, GAIN_LOW})
                        weight <= GAIN_LOW;
                    else if (moved[18:0] >= {1'b0, GAIN_HIGH})
                        weight <= GAIN_HIGH;
                    else
                        weight <= moved[17:0];

                    if (coarse_down)
                        coarse_value <= coarse_value - 6'd1;
                    else if (coarse_up)
                        coarse_value <= coarse_value + 6'd1;

                    if (!step_zero) begin
                        direction       <= lower;
                        direction_known <= 1'b1;
                        if (direction_known && direction != lower) begin
                            if (shift > fine_shift) begin
                                shift <= shift - 4'd1;
                            end else begin
                                fine_gear <= 1'b1;
                                if (reversals != 4'hf)
                                    reversals <= reversals + 4'd1;
                            end
                        end
                    end
                end else begin
                    block_timer   <= block_timer + 16'd1;
                    gain_sum      <= early == regressor ? gain_sum + 16'd1 : gain_sum - 16'd1;
                    coarse_sum    <= early == sawtooth ? coarse_sum + 16'd1 : coarse_sum - 16'd1;
                    early_sum     <= early ? early_sum + 16'd1 : early_sum - 16'd1;
                    regressor_sum <= regressor ? regressor_sum + 16'd1 : regressor_sum - 16'd1;
                    sawtooth_sum  <= sawtooth ? sawtooth_sum + 16'd1 : sawtooth_sum - 16'd1;
                    cross_sum     <= regressor == sawtooth ? cross_sum + 16'd1 : cross_sum - 16'd1;
                end

                if (fine_gear && reversals >= settle_reversals)
                    settled <= 1'b1;

                // code limit, counted on cycles whose regressor toggled
                if (!limited)
                    limit_count <= 12'd0;
                else if (informative && limit_count != 12'hfff)
                    limit_count <= limit_count + 12'd1;
                if (limit_count == 12'hfff)
                    at_limit <= 1'b1;
            end

            // early flop trim, one code a block until early averages zero
            if (!trim) begin
                trim_timer <= 6'd0;
                trim_sum   <= 7'd0;
            end else begin
                trim_timer <= trim_timer + 6'd1;
                if (trim_timer == 6'd63) begin
                    trim_sum <= 7'd0;
                    if ($signed(trim_sum) >= 7'sd8 && trim_value != 5'd31)
                        trim_value <= trim_value + 5'd1;
                    else if ($signed(trim_sum) <= -7'sd8 && trim_value != 5'd0)
                        trim_value <= trim_value - 5'd1;
                end else begin
                    trim_sum <= early ? trim_sum + 7'd1 : trim_sum - 7'd1;
                end
            end
        end
    end

endmodule
