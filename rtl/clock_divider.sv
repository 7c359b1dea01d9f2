`timescale 1ns / 1ps

module clock_divider (
    input  logic clk_ref,
    input  logic rst_n,
    output logic clk_logic
);
    logic [1:0] count;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            count <= 2'd0;
        else
            count <= count + 2'd1;

`ifdef SYNTHESIS
    // the divided clock is defined on this buffer's output, because the clock tree builder fails on a
    // clock defined at a flop's own output
    sg13g2_buf_4 root (
        .A(count[1]),
        .X(clk_logic)
    );
`else
    assign clk_logic = count[1];
`endif
endmodule
