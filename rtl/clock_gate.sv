`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);
    logic enable_latched;

    // the latch is open while the clock is low, so a change of enable never cuts a high phase
    always_latch
        if (!clk)
            enable_latched <= enable;

    assign clk_gated = clk & enable_latched;
endmodule
