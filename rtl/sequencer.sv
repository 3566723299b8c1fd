module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        hold,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic [2:0]  icp_preset,
    input  logic [4:0]  band_preset,
    input  logic [7:0]  half_window,
    input  logic [15:0] bias_time,
    input  logic [15:0] acquire_time,
    input  logic [15:0] lms_time,
    input  logic [15:0] lock_time,
    input  logic [15:0] settle_time,
    input  logic [15:0] force_time,

    output logic        count_start,
    output logic        long_count,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [11:0] count,

    output logic        trim_start,
    input  logic        trim_done,
    input  logic [2:0]  trim_code,

    input  logic        lms_settled,
    input  logic        lms_limit,
    input  logic        locked,
    input  logic        lost,

    output logic [3:0]  state,
    output logic        bias_en,
    output logic [4:0]  band,
    output logic [1:0]  force_mode,
    output logic [2:0]  icp_code,
    output logic        accumulate,
    output logic        load,
    output logic        train,
    output logic        trim,
    output logic        detect,
    output logic        preset_start,
    output logic        cal_fail,
    output logic [2:0]  cause,
    output logic [11:0] low_count,
    output logic [11:0] high_count
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] BIAS = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] NEIGHBOUR = 4'd3;
    localparam logic [3:0] COVER = 4'd4;
    localparam logic [3:0] JUDGE = 4'd5;
    localparam logic [3:0] ACQUIRE = 4'd6;
    localparam logic [3:0] SETTLE = 4'd7;
    localparam logic [3:0] TRAIN = 4'd8;
    localparam logic [3:0] DETECT = 4'd9;
    localparam logic [3:0] LOCKED = 4'd10;
    localparam logic [3:0] MEASURE = 4'd11;
    localparam logic [3:0] TRIM = 4'd12;
    localparam logic [3:0] FAIL = 4'd15;

    localparam logic [2:0] NO_BAND = 3'd1;
    localparam logic [2:0] NO_ACQUISITION = 3'd2;
    localparam logic [2:0] LMS_LIMIT = 3'd3;
    localparam logic [2:0] LMS_TIMEOUT = 3'd4;
    localparam logic [2:0] NO_LOCK = 3'd5;

    // a band change settles within 32 cycles, a forced vctrl within force_time
    localparam logic [15:0] BAND_SETTLE = 16'd32;

    logic [15:0] timer;
    logic        counting;
    logic        cover_step;
    logic        measure_step;
    logic [11:0] cover_low;
    logic [11:0] cover_high;
    logic [2:0]  bit_index;
    logic [4:0]  prefix;
    logic [4:0]  trial;
    logic [11:0] trial_count;
    logic [4:0]  candidate [2];
    logic        second;
    logic        has_second;
    logic        reached;

    logic [19:0] channel;
    logic [24:0] scaled;
    logic        faster;
    logic [24:0] distance;
    logic [24:0] trial_distance;
    logic [12:0] count_sum;
    logic [12:0] count_span;
    logic [25:0] centre;
    logic [25:0] offset;
    logic        covered;
    logic        integer_channel;

    assign channel = {n_int, frac};

    // The MMD divides by n_int while forced, so a count over 128 reference cycles is
    // compared as count n_int 2^9 against N 2^16.
    assign scaled = 25'(count) * 25'(n_int) << 9;
    assign faster = scaled > 25'(channel);
    assign distance = faster ? scaled - 25'(channel) : 25'(channel) - scaled;
    assign trial_distance = (25'(trial_count) * 25'(n_int) << 9) > 25'(channel)
                          ? (25'(trial_count) * 25'(n_int) << 9) - 25'(channel)
                          : 25'(channel) - (25'(trial_count) * 25'(n_int) << 9);

    // The vctrl that reaches the channel, from counts over 128 cycles 100 mV apart, must lie
    // within half_window (mV) of mid, which is |N - 256 n_int (low + high)| 25 <= 128 W n_int (high - low).
    assign count_sum = {1'b0, cover_low} + {1'b0, cover_high};
    assign count_span = {1'b0, cover_high} - {1'b0, cover_low};
    assign centre = 26'(count_sum) * 26'(n_int) << 8;
    assign offset = 26'(channel) > centre ? 26'(channel) - centre : centre - 26'(channel);
    assign covered = cover_high > cover_low
                  && 40'(offset) * 40'd25 <= 40'(count_span) * 40'(half_window) * 40'(n_int) << 7;

    assign integer_channel = frac == 16'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= 16'd0;
            counting     <= 1'b0;
            cover_step   <= 1'b0;
            measure_step <= 1'b0;
            cover_low    <= 12'd0;
            cover_high   <= 12'd0;
            bit_index    <= 3'd4;
            prefix       <= 5'd0;
            trial        <= 5'd0;
            trial_count  <= 12'd0;
            candidate[0] <= 5'd0;
            candidate[1] <= 5'd0;
            second       <= 1'b0;
            has_second   <= 1'b0;
            reached      <= 1'b0;
            bias_en      <= 1'b0;
            band         <= 5'd16;
            force_mode        <= 2'd2;
            icp_code     <= 3'd0;
            accumulate   <= 1'b0;
            load         <= 1'b1;
            train        <= 1'b0;
            trim         <= 1'b0;
            detect       <= 1'b0;
            preset_start <= 1'b0;
            cal_fail     <= 1'b0;
            cause        <= 3'd0;
            low_count    <= 12'd0;
            high_count   <= 12'd0;
            count_start  <= 1'b0;
            long_count   <= 1'b0;
            trim_start   <= 1'b0;
        end else begin
            count_start <= 1'b0;
            trim_start  <= 1'b0;
            if (timer != 16'd0)
                timer <= timer - 16'd1;

            if (!run) begin
                state      <= IDLE;
                bias_en    <= 1'b0;
                force_mode      <= 2'd2;
                band       <= 5'd16;
                accumulate <= 1'b0;
                load       <= 1'b1;
                train      <= 1'b0;
                trim       <= 1'b0;
                detect     <= 1'b0;
                cal_fail   <= 1'b0;
                cause      <= 3'd0;
                counting   <= 1'b0;
                icp_code   <= icp_preset;
                preset_start <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        bias_en <= 1'b1;
                        if (!hold) begin
                            state <= BIAS;
                            timer <= bias_time;
                        end else begin
                            // preset start: the loop closes on the preset band and pump code
                            preset_start <= 1'b1;
                            load         <= 1'b0;
                            band         <= band_preset;
                            icp_code     <= icp_preset;
                            force_mode   <= 2'd0;
                            accumulate   <= 1'b1;
                            trim         <= 1'b1;
                            if (integer_channel) begin
                                detect <= 1'b1;
                                timer  <= lock_time;
                                state  <= DETECT;
                            end else begin
                                train <= 1'b1;
                                timer <= lms_time;
                                state <= TRAIN;
                            end
                        end
                    end

                    BIAS: if (timer == 16'd0) begin
                        load <= 1'b0;
                        state <= SEARCH;
                        bit_index <= 3'd4;
                        prefix <= 5'd0;
                        band <= 5'd16;
                        trial <= 5'd16;
                        timer <= force_time;
                    end

                    // binary search at mid-window, highest band code slowest
                    SEARCH: begin
                        if (!counting && timer == 16'd0 && !count_busy) begin
                            count_start <= 1'b1;
                            long_count  <= 1'b0;
                            counting    <= 1'b1;
                        end else if (counting && count_done) begin
                            counting    <= 1'b0;
                            trial_count <= count;
                            timer       <= BAND_SETTLE;
                            if (bit_index == 3'd0) begin
                                prefix <= faster ? trial : prefix;
                                state  <= NEIGHBOUR;
                                if (faster && trial == 5'd31) begin
                                    candidate[0] <= trial;
                                    has_second   <= 1'b0;
                                    state        <= COVER;
                                    second       <= 1'b0;
                                    reached      <= 1'b0;
                                    cover_step   <= 1'b0;
                                    force_mode   <= 2'd1;
                                    timer        <= force_time;
                                end else begin
                                    band <= faster ? trial + 5'd1 : trial - 5'd1;
                                end
                            end else begin
                                prefix    <= faster ? trial : prefix;
                                trial     <= (faster ? trial : prefix) | (5'd1 << (bit_index - 3'd1));
                                band      <= (faster ? trial : prefix) | (5'd1 << (bit_index - 3'd1));
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    end

                    // the other side of the channel, then the nearer of the two first
                    NEIGHBOUR: begin
                        if (!counting && timer == 16'd0 && !count_busy) begin
                            count_start <= 1'b1;
                            long_count  <= 1'b0;
                            counting    <= 1'b1;
                        end else if (counting && count_done) begin
                            counting   <= 1'b0;
                            has_second <= 1'b1;
                            second     <= 1'b0;
                            reached    <= 1'b0;
                            cover_step <= 1'b0;
                            force_mode <= 2'd1;
                            timer      <= force_time;
                            state      <= COVER;
                            if (distance < trial_distance) begin
                                candidate[0] <= band;
                                candidate[1] <= trial;
                            end else begin
                                candidate[0] <= trial;
                                candidate[1] <= band;
                                band         <= trial;
                            end
                        end
                    end

                    // coverage counts over 128 cycles, forced tap first
                    COVER: begin
                        if (!counting && timer == 16'd0 && !count_busy) begin
                            count_start <= 1'b1;
                            long_count  <= 1'b0;
                            counting    <= 1'b1;
                        end else if (counting && count_done) begin
                            counting <= 1'b0;
                            if (force_mode == 2'd1)
                                cover_low <= count;
                            else
                                cover_high <= count;
                            if (!cover_step) begin
                                cover_step <= 1'b1;
                                force_mode <= force_mode == 2'd1 ? 2'd3 : 2'd1;
                                timer      <= force_time;
                            end else begin
                                state <= JUDGE;
                            end
                        end
                    end

                    // second band, k_f counts or failure
                    JUDGE: begin
                        if (!covered) begin
                            if (has_second && !second) begin
                                second     <= 1'b1;
                                band       <= candidate[1];
                                cover_step <= 1'b0;
                                timer      <= BAND_SETTLE;
                                state      <= COVER;
                            end else begin
                                force_mode <= 2'd2;
                                state      <= FAIL;
                                cal_fail   <= 1'b1;
                                cause      <= reached ? NO_ACQUISITION : NO_BAND;
                            end
                        end else begin
                            measure_step <= 1'b0;
                            state        <= MEASURE;
                        end
                    end

                    // k_f counts over 1536 cycles, the forced tap first
                    MEASURE: begin
                        if (!counting && timer == 16'd0 && !count_busy) begin
                            count_start <= 1'b1;
                            long_count  <= 1'b1;
                            counting    <= 1'b1;
                        end else if (counting && count_done) begin
                            counting     <= 1'b0;
                            timer        <= force_time;
                            measure_step <= 1'b1;
                            if (force_mode == 2'd1)
                                low_count <= count;
                            else
                                high_count <= count;
                            if (!measure_step)
                                force_mode <= force_mode == 2'd1 ? 2'd3 : 2'd1;
                            else
                                state <= TRIM;
                        end
                    end

                    TRIM: begin
                        if (!counting) begin
                            trim_start <= 1'b1;
                            counting   <= 1'b1;
                        end else if (trim_done) begin
                            counting   <= 1'b0;
                            icp_code   <= trim_code;
                            reached    <= 1'b1;
                            force_mode <= 2'd0;
                            accumulate <= 1'b1;
                            timer      <= acquire_time;
                            state      <= ACQUIRE;
                        end
                    end

                    // acquired once a div count over 128 cycles is within one of 128
                    ACQUIRE: begin
                        if (counting && count_done && count >= 12'd127 && count <= 12'd129) begin
                            counting <= 1'b0;
                            trim     <= 1'b1;
                            timer    <= settle_time;
                            state    <= SETTLE;
                        end else if (timer == 16'd0) begin
                            counting   <= 1'b0;
                            accumulate <= 1'b0;
                            if (has_second && !second) begin
                                second     <= 1'b1;
                                band       <= candidate[1];
                                cover_step <= 1'b0;
                                force_mode <= 2'd1;
                                timer      <= force_time;
                                state      <= COVER;
                            end else begin
                                force_mode    <= 2'd2;
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                                cause    <= NO_ACQUISITION;
                            end
                        end else if (counting && count_done) begin
                            counting <= 1'b0;
                        end else if (!counting && !count_busy) begin
                            count_start <= 1'b1;
                            long_count  <= 1'b0;
                            counting    <= 1'b1;
                        end
                    end

                    // integer channels hold the code at zero and skip LMS
                    SETTLE: if (timer == 16'd0) begin
                        if (integer_channel) begin
                            detect <= 1'b1;
                            timer  <= lock_time;
                            state  <= DETECT;
                        end else begin
                            train <= 1'b1;
                            timer <= lms_time;
                            state <= TRAIN;
                        end
                    end

                    TRAIN: begin
                        if (lms_limit) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                            cause    <= LMS_LIMIT;
                        end else if (lms_settled) begin
                            detect <= 1'b1;
                            timer  <= lock_time;
                            state  <= DETECT;
                        end else if (timer == 16'd0) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                            cause    <= LMS_TIMEOUT;
                        end
                    end

                    DETECT: begin
                        if (locked) begin
                            state <= LOCKED;
                        end else if (timer == 16'd0) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                            cause    <= NO_LOCK;
                        end
                    end

                    // Loss of lock restarts from band search with the learned gain kept. A preset
                    // start keeps its band and accumulator and only waits for lock again.
                    LOCKED: if (lost && preset_start) begin
                        timer <= lock_time;
                        state <= DETECT;
                    end else if (lost) begin
                        accumulate <= 1'b0;
                        train      <= 1'b0;
                        trim       <= 1'b0;
                        detect     <= 1'b0;
                        force_mode      <= 2'd2;
                        state      <= SEARCH;
                        bit_index  <= 3'd4;
                        prefix     <= 5'd0;
                        band       <= 5'd16;
                        trial      <= 5'd16;
                        timer      <= force_time;
                    end

                    FAIL: begin
                        accumulate <= 1'b0;
                        train      <= 1'b0;
                        trim       <= 1'b0;
                        detect     <= 1'b0;
                        force_mode      <= 2'd2;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
