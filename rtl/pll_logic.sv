module pll_logic (
    input  logic        ref_clk,
    input  logic        div,
    input  logic        last,
    input  logic        rst_n,
    input  logic        early,
    input  logic        in_window,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        bias_en,
    output logic [4:0]  band,
    output logic [2:0]  icp,
    output logic [1:0]  force_mode,
    output logic [3:0]  modulus,
    output logic [9:0]  code,
    output logic [4:0]  early_trim,
    output logic        lock,
    output logic        cal_fail
);

    logic        run;
    logic        hold;
    logic [3:0]  n_int;
    logic [15:0] frac;
    logic [9:0]  gain_preset;
    logic [5:0]  coarse_preset;
    logic [2:0]  icp_preset;
    logic [4:0]  band_preset;
    logic [4:0]  trim_preset;
    logic [2:0]  icp_c0;
    logic [15:0] icp_k0;
    logic [7:0]  half_window;
    logic [15:0] bias_time;
    logic [15:0] acquire_time;
    logic [15:0] lms_time;
    logic [15:0] lock_time;
    logic [3:0]  coarse_shift;
    logic [3:0]  fine_shift;
    logic [3:0]  settle_reversals;
    logic [3:0]  block_log2;
    logic [15:0] settle_time;
    logic [15:0] force_time;
    logic [7:0]  shape;
    logic [7:0]  tilt;

    logic [3:0]  state;
    logic [2:0]  cause;
    logic        count_start;
    logic        long_count;
    logic        count_busy;
    logic        count_done;
    logic [11:0] count;
    logic        trim_start;
    logic        trim_done;
    logic [2:0]  trim_code;
    logic [11:0] low_count;
    logic [11:0] high_count;
    logic        accumulate;
    logic        load;
    logic        train;
    logic        trim;
    logic        detect;
    logic        preset_start;
    logic        lost;
    logic        window_ref;

    logic        last_rst_n;
    logic        accumulate_rst_n;
    logic        accumulate_last_n;
    logic        load_last;
    logic        train_last;
    logic        trim_last;
    logic [9:0]  gain;
    logic [5:0]  coarse_step;
    logic        regressor;
    logic        sawtooth;
    logic        fine_gear;
    logic        settled;
    logic        at_limit;
    logic        fine_gear_ref;
    logic        settled_ref;
    logic        at_limit_ref;

    logic [9:0]  gain_first;
    logic [9:0]  gain_seen;
    logic [5:0]  coarse_first;
    logic [5:0]  coarse_seen;
    logic [4:0]  trim_first;
    logic [4:0]  trim_seen;

    regs registers (
        .clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .run(run), .hold(hold), .n_int(n_int), .frac(frac), .gain_preset(gain_preset),
        .coarse_preset(coarse_preset), .icp_preset(icp_preset), .band_preset(band_preset),
        .trim_preset(trim_preset),
        .icp_c0(icp_c0), .icp_k0(icp_k0), .half_window(half_window), .bias_time(bias_time),
        .acquire_time(acquire_time), .lms_time(lms_time), .lock_time(lock_time),
        .coarse_shift(coarse_shift), .fine_shift(fine_shift), .settle_reversals(settle_reversals),
        .block_log2(block_log2), .settle_time(settle_time), .force_time(force_time), .shape(shape),
        .tilt(tilt), .state(state), .lock(lock), .cal_fail(cal_fail), .cause(cause),
        .fine_gear(fine_gear_ref), .settled(settled_ref), .band(band), .icp_code(icp), .gain(gain_seen),
        .coarse_step(coarse_seen), .early_trim(trim_seen), .low_count(low_count), .high_count(high_count)
    );

    sequencer control (
        .clk(ref_clk), .rst_n(rst_n), .run(run), .hold(hold), .n_int(n_int), .frac(frac),
        .icp_preset(icp_preset), .band_preset(band_preset), .half_window(half_window),
        .bias_time(bias_time),
        .acquire_time(acquire_time), .lms_time(lms_time), .lock_time(lock_time),
        .settle_time(settle_time), .force_time(force_time), .count_start(count_start), .long_count(long_count),
        .count_busy(count_busy), .count_done(count_done), .count(count),
        .trim_start(trim_start), .trim_done(trim_done), .trim_code(trim_code),
        .lms_settled(settled_ref), .lms_limit(at_limit_ref), .locked(lock), .lost(lost),
        .state(state), .bias_en(bias_en), .band(band), .force_mode(force_mode), .icp_code(icp),
        .accumulate(accumulate), .load(load), .train(train), .trim(trim), .detect(detect),
        .preset_start(preset_start),
        .cal_fail(cal_fail), .cause(cause), .low_count(low_count), .high_count(high_count)
    );

    band_search counter (
        .ref_clk(ref_clk), .div(div), .rst_n(rst_n), .start(count_start),
        .long_count(long_count), .busy(count_busy), .done(count_done), .count(count)
    );

    icp_trim pump_trim (
        .clk(ref_clk), .rst_n(rst_n), .start(trim_start), .low_count(low_count), .high_count(high_count),
        .n_int(n_int), .frac(frac), .shape(shape), .tilt(tilt), .c0(icp_c0), .k0(icp_k0),
        .done(trim_done), .code(trim_code), .quotient()
    );

    synchroniser window_sync (.clk(ref_clk), .rst_n(rst_n), .d(in_window), .q(window_ref));

    lock_detect detector (
        .clk(ref_clk), .rst_n(rst_n), .enable(detect), .in_window(window_ref),
        .locked(lock), .lost(lost)
    );

    // the fractional path runs on the DTC's last output
    synchroniser last_reset (.clk(last), .rst_n(rst_n), .d(1'b1), .q(last_rst_n));
    synchroniser accumulate_reset (.clk(last), .rst_n(rst_n & accumulate), .d(1'b1), .q(accumulate_last_n));

    // A preset start raises accumulate on the edge that enables the oscillator, before last can
    // toggle, so the accumulator leaves reset at once and runs from the first last edge.
    assign accumulate_rst_n = preset_start ? rst_n & accumulate : accumulate_last_n;

    synchroniser load_sync (.clk(last), .rst_n(last_rst_n), .d(load), .q(load_last));
    synchroniser train_sync (.clk(last), .rst_n(last_rst_n), .d(train), .q(train_last));
    synchroniser trim_sync (.clk(last), .rst_n(last_rst_n), .d(trim), .q(trim_last));

    frac_accum accumulator (
        .clk(last), .rst_n(accumulate_rst_n), .n_int(n_int), .frac(frac), .gain(gain),
        .coarse_step(coarse_step), .modulus(modulus), .code(code), .carry(),
        .regressor(regressor), .sawtooth(sawtooth)
    );

    dtc_lms calibration (
        .clk(last), .rst_n(last_rst_n), .load(load_last), .train(train_last), .trim(trim_last),
        .fine_start(preset_start),
        .early(early), .regressor(regressor), .sawtooth(sawtooth), .gain_preset(gain_preset),
        .coarse_preset(coarse_preset), .trim_preset(trim_preset), .coarse_shift(coarse_shift),
        .fine_shift(fine_shift), .settle_reversals(settle_reversals), .block_log2(block_log2),
        .gain(gain),
        .coarse_step(coarse_step), .early_trim(early_trim), .fine_gear(fine_gear),
        .settled(settled), .at_limit(at_limit)
    );

    synchroniser fine_gear_sync (.clk(ref_clk), .rst_n(rst_n), .d(fine_gear), .q(fine_gear_ref));
    synchroniser settled_sync (.clk(ref_clk), .rst_n(rst_n), .d(settled), .q(settled_ref));
    synchroniser limit_sync (.clk(ref_clk), .rst_n(rst_n), .d(at_limit), .q(at_limit_ref));

    // Status copies of the learned values. A read while LMS moves them can be torn.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_first   <= 10'd0;
            gain_seen    <= 10'd0;
            coarse_first <= 6'd0;
            coarse_seen  <= 6'd0;
            trim_first   <= 5'd0;
            trim_seen    <= 5'd0;
        end else begin
            gain_first   <= gain;
            gain_seen    <= gain_first;
            coarse_first <= coarse_step;
            coarse_seen  <= coarse_first;
            trim_first   <= early_trim;
            trim_seen    <= trim_first;
        end
    end

endmodule
