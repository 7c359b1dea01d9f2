`timescale 1ns / 1ps

module count_window #(
    parameter int WIDTH = 10,
    parameter int LENGTH = 128
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    input  logic             enable,
    input  logic             start,
    input  logic [7:0]       settle_cycles,
    output logic             done,
    output logic [WIDTH-1:0] count
);
    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

    phase_t phase;
    logic [7:0] timer;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] position;
    logic [WIDTH-1:0] first;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        for (int i = 0; i < WIDTH; i++)
            gray_to_binary[i] = ^(code >> i);
    endfunction

    synchronizer #(.WIDTH(WIDTH)) sync_gray (
        .clk(clk),
        .rst_n(rst_n),
        .d(gray),
        .q(gray_sync)
    );

    assign position = gray_to_binary(gray_sync);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            timer <= 8'd0;
            first <= '0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (!enable)
                phase <= IDLE;
            else if (start) begin
                phase <= SETTLE;
                timer <= settle_cycles;
            end else
                case (phase)
                    SETTLE:
                        if (timer == 8'd0) begin
                            phase <= COUNT;
                            timer <= 8'(LENGTH - 1);
                            first <= position;
                        end else
                            timer <= timer - 8'd1;
                    COUNT:
                        if (timer == 8'd0) begin
                            phase <= IDLE;
                            done <= 1'b1;
                            count <= position - first;
                        end else
                            timer <= timer - 8'd1;
                    default: ;
                endcase
        end
endmodule
