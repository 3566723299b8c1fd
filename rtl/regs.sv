module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        run,
    output logic        hold,
    output logic [3:0]  n_int,
    output logic [15:0] frac,
    output logic [9:0]  gain_preset,
    output logic [5:0]  coarse_preset,
    output logic [2:0]  icp_preset,
    output logic [4:0]  band_preset,
    output logic [4:0]  trim_preset,
    output logic [2:0]  icp_c0,
    output logic [15:0] icp_k0,
    output logic [7:0]  half_window,
    output logic [15:0] bias_time,
    output logic [15:0] acquire_time,
    output logic [15:0] lms_time,
    output logic [15:0] lock_time,
    output logic [3:0]  coarse_shift,
    output logic [3:0]  fine_shift,
    output logic [3:0]  settle_reversals,
    output logic [3:0]  block_log2,
    output logic [15:0] settle_time,
    output logic [15:0] force_time,
    output logic [7:0]  shape,
    output logic [7:0]  tilt,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [2:0]  cause,
    input  logic        fine_gear,
    input  logic        settled,
    input  logic [4:0]  band,
    input  logic [2:0]  icp_code,
    input  logic [9:0]  gain,
    input  logic [5:0]  coarse_step,
    input  logic [4:0]  early_trim,
    input  logic [11:0] low_count,
    input  logic [11:0] high_count
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run              <= 1'b0;
            hold             <= 1'b0;
            n_int            <= 4'd8;
            frac             <= 16'd0;
            gain_preset      <= 10'd336;
            coarse_preset    <= 6'd33;
            icp_preset       <= 3'd4;
            band_preset      <= 5'd16;
            trim_preset      <= 5'd16;
            icp_c0           <= 3'd3;
            icp_k0           <= 16'd3213;
            half_window      <= 8'd130;
            bias_time        <= 16'd125;
            acquire_time     <= 16'd2000;
            lms_time         <= 16'd5000;
            lock_time        <= 16'd1000;
            coarse_shift     <= 4'd11;
            fine_shift       <= 4'd4;
            settle_reversals <= 4'd4;
            block_log2       <= 4'd5;
            settle_time      <= 16'd256;
            // about ten of the force path's 40.5 ns slow time constant at ss
            force_time       <= 16'd100;
            // The tuning curve's cubic and quadratic terms against its linear one in tap
            // spacings, -0.040 and -0.012, which keep the worst k_f read over every channel at
            // tt, ss and ff smallest. The corners' own fits run from 42 to 74 and -9 to -80.
            shape            <= 8'd41;
            tilt             <= -8'sd12;
        end else if (we) begin
            case (addr)
                5'd0:  {hold, run} <= wdata[1:0];
                5'd1:  n_int <= wdata[3:0];
                5'd2:  frac <= wdata;
                5'd3:  gain_preset <= wdata[9:0];
                5'd4:  coarse_preset <= wdata[5:0];
                5'd5:  icp_preset <= wdata[2:0];
                5'd6:  trim_preset <= wdata[4:0];
                5'd7:  icp_c0 <= wdata[2:0];
                5'd8:  icp_k0 <= wdata;
                5'd9:  half_window <= wdata[7:0];
                5'd10: bias_time <= wdata;
                5'd11: acquire_time <= wdata;
                5'd12: lms_time <= wdata;
                5'd13: lock_time <= wdata;
                5'd14: {fine_shift, coarse_shift} <= wdata[7:0];
                5'd15: {block_log2, settle_reversals} <= wdata[7:0];
                5'd16: settle_time <= wdata;
                5'd17: band_preset <= wdata[4:0];
                5'd18: force_time <= wdata;
                5'd19: shape <= wdata[7:0];
                5'd20: tilt <= wdata[7:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        case (addr)
            5'd0:  rdata = {14'd0, hold, run};
            5'd1:  rdata = {12'd0, n_int};
            5'd2:  rdata = frac;
            5'd3:  rdata = {6'd0, gain_preset};
            5'd4:  rdata = {10'd0, coarse_preset};
            5'd5:  rdata = {13'd0, icp_preset};
            5'd6:  rdata = {11'd0, trim_preset};
            5'd7:  rdata = {13'd0, icp_c0};
            5'd8:  rdata = icp_k0;
            5'd9:  rdata = {8'd0, half_window};
            5'd10: rdata = bias_time;
            5'd11: rdata = acquire_time;
            5'd12: rdata = lms_time;
            5'd13: rdata = lock_time;
            5'd14: rdata = {8'd0, fine_shift, coarse_shift};
            5'd15: rdata = {8'd0, block_log2, settle_reversals};
            5'd16: rdata = settle_time;
            5'd17: rdata = {11'd0, band_preset};
            5'd18: rdata = force_time;
            5'd19: rdata = {8'd0, shape};
            5'd20: rdata = {{8{tilt[7]}}, tilt};
            5'd24: rdata = {5'd0, settled, fine_gear, cause, cal_fail, lock, state};
            5'd25: rdata = {5'd0, icp_code, 3'd0, band};
            5'd26: rdata = {6'd0, gain};
            5'd27: rdata = {3'd0, early_trim, 2'd0, coarse_step};
            5'd28: rdata = {4'd0, low_count};
            5'd29: rdata = {4'd0, high_count};
            default: rdata = 16'd0;
        endcase
    end

endmodule
