`timescale 1ps/1fs

module mmd #(
    parameter real RISE_DELAY_PS = 36.6,
    parameter real FALL_DELAY_PS = 42.3
) (
    input  wire clk,
    input  wire m0,
    input  wire m1,
    input  wire m2,
    input  wire m3,
    input  wire rst_n,
    output wire div
);

    reg        started;
    reg  [3:0] phase;
    reg  [3:0] length;
    reg  [3:0] high;
    reg        level;

    // moduli 4 to 7 when m3 is low (m2 unused), 8 to 15 when it is high
    wire [3:0] next_length = m3 ? {1'b1, m2, m1, m0} : {2'b01, m1, m0};

    // the last two or three clocks of every period are low
    wire [3:0] next_high = next_length - 4'd2 - {3'b000, m0};

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            phase   <= 4'd0;
            length  <= 4'd0;
            high    <= 4'd0;
            level   <= 1'b0;
        end else if (!started || phase == length - 4'd1) begin
            started <= 1'b1;
            phase   <= 4'd0;
            length  <= next_length;
            high    <= next_high;
            level   <= 1'b1;
        end else begin
            phase <= phase + 4'd1;
            if (phase + 4'd1 == high)
                level <= 1'b0;
        end
    end

    assign #(RISE_DELAY_PS, FALL_DELAY_PS) div = level;

endmodule
