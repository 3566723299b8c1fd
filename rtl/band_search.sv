module band_search (
    input  logic        ref_clk,
    input  logic        div,
    input  logic        rst_n,
    input  logic        start,
    input  logic        long_count,
    output logic        busy,
    output logic        done,
    output logic [11:0] count
);

    typedef enum logic [1:0] {IDLE, ARM, OPEN, CLOSE} phase_t;

    phase_t      phase;
    logic [10:0] timer;
    logic        window;
    logic        counted_ref;

    logic        div_rst_n;
    logic        window_div;
    logic        window_seen;
    logic        counted;
    logic [11:0] div_count;

    // window from ref, counted on div
    synchroniser div_reset (.clk(div), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));
    synchroniser window_sync (.clk(div), .rst_n(div_rst_n), .d(window), .q(window_div));

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            window_seen <= 1'b0;
            counted     <= 1'b0;
            div_count   <= 12'd0;
        end else begin
            window_seen <= window_div;
            if (window_div && !window_seen) begin
                div_count <= 12'd1;
                counted   <= 1'b0;
            end else if (window_div) begin
                div_count <= div_count + 12'd1;
            end else if (window_seen) begin
                counted <= 1'b1;
            end
        end
    end

    // done back on ref, after which the frozen count is read
    synchroniser done_sync (.clk(ref_clk), .rst_n(rst_n), .d(counted), .q(counted_ref));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= IDLE;
            timer  <= 11'd0;
            window <= 1'b0;
            done   <= 1'b0;
            count  <= 12'd0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    phase  <= ARM;
                    window <= 1'b1;
                    timer  <= long_count ? 11'd1535 : 11'd127;
                end
                ARM: begin
                    timer <= timer - 11'd1;
                    if (timer == 11'd0) begin
                        window <= 1'b0;
                        count  <= 12'd0;
                        done   <= 1'b1;
                        phase  <= IDLE;
                    end else if (!counted_ref) begin
                        phase <= OPEN;
                    end
                end
                OPEN: begin
                    timer <= timer - 11'd1;
                    if (timer == 11'd0) begin
                        window <= 1'b0;
                        phase  <= CLOSE;
                    end
                end
                // a stopped div reads as a count of zero rather than a hang
                CLOSE: if (counted_ref || timer == 11'd1984) begin
                    count <= counted_ref ? div_count : 12'd0;
                    done  <= 1'b1;
                    phase <= IDLE;
                end else begin
                    timer <= timer - 11'd1;
                end
                default: phase <= IDLE;
            endcase
        end
    end

    assign busy = phase != IDLE;

endmodule
