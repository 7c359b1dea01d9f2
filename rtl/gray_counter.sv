`timescale 1ns / 1ps

module gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // the falling edge of fb sits half a period from the logic clock's edge at lock,
    // so the samples at a window's ends never meet a changing count there
    always_ff @(negedge fb or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= next;
            gray <= next ^ (next >> 1);
        end
endmodule
