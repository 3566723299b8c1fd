module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic in_window,
    output logic locked,
    output logic lost
);

    logic [8:0]  run;
    logic [15:0] history;
    logic [4:0]  misses;

    always_comb begin
        misses = 5'd0;
        for (int k = 0; k < 15; k++)
            misses = misses + {4'd0, !history[k]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run     <= 9'd0;
            history <= 16'hffff;
            locked  <= 1'b0;
            lost    <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!enable) begin
                run     <= 9'd0;
                history <= 16'hffff;
                locked  <= 1'b0;
            end else if (!locked) begin
                run <= in_window ? run + 9'd1 : 9'd0;
                if (run == 9'd255 && in_window) begin
                    locked  <= 1'b1;
                    history <= 16'hffff;
                end
            end else begin
                history <= {history[14:0], in_window};
                // four misses in the last sixteen cycles
                if (misses + {4'd0, !in_window} >= 5'd4) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                    run    <= 9'd0;
                end
            end
        end
    end

endmodule
