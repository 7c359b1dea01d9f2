`timescale 1ns / 1ps

module lock_detector #(
    parameter int WIDTH = 10,
    parameter logic [WIDTH-1:0] TARGET = 512,
    parameter int HOLD_CYCLES = 32,
    parameter int PHASE_LOSS_CYCLES = 4,
    parameter int OUTSIDE_WINDOWS = 2
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             tracking,
    input  logic             clear,
    input  logic             near,
    input  logic             vlo,
    input  logic             vhi,
    input  logic             window_done,
    input  logic [WIDTH-1:0] window_count,
    output logic             lock,
    output logic             search_request
);
    logic [5:0] good_cycles, good_next;
    logic [2:0] near_low_cycles, near_low_next;
    logic [1:0] outside_windows;
    logic inside_seen;
    logic last_exact, exact_next;
    logic outside;
    logic outside_throughout;
    logic count_loss;
    logic window_loss;

    assign outside = vlo | vhi;

    // a window counts as outside when no cycle since the previous window's end was inside
    assign outside_throughout = !inside_seen && outside;
    assign count_loss = window_done && window_count != TARGET;
    assign window_loss = window_done && outside_throughout
                         && outside_windows == 2'(OUTSIDE_WINDOWS - 1);

    assign exact_next = window_done ? window_count == TARGET : last_exact;

    always_comb begin
        if (!near || outside)
            good_next = 6'd0;
        else if (good_cycles == 6'(HOLD_CYCLES))
            good_next = good_cycles;
        else
            good_next = good_cycles + 6'd1;

        if (near)
            near_low_next = 3'd0;
        else if (near_low_cycles == 3'(PHASE_LOSS_CYCLES))
            near_low_next = near_low_cycles;
        else
            near_low_next = near_low_cycles + 3'd1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            good_cycles <= 6'd0;
            near_low_cycles <= 3'd0;
            outside_windows <= 2'd0;
            inside_seen <= 1'b0;
            last_exact <= 1'b0;
            lock <= 1'b0;
            search_request <= 1'b0;
        end else begin
            search_request <= 1'b0;

            // the last window's verdict survives standby, so a wake needs only the phase test
            if (clear)
                last_exact <= 1'b0;
            else if (tracking)
                last_exact <= exact_next;

            if (!tracking) begin
                good_cycles <= 6'd0;
                near_low_cycles <= 3'd0;
                outside_windows <= 2'd0;
                inside_seen <= 1'b0;
                lock <= 1'b0;
            end else begin
                good_cycles <= good_next;
                near_low_cycles <= near_low_next;

                if (window_done) begin
                    inside_seen <= 1'b0;
                    outside_windows <= outside_throughout ? outside_windows + 2'd1 : 2'd0;
                end else if (!outside)
                    inside_seen <= 1'b1;

                if (count_loss || window_loss) begin
                    lock <= 1'b0;
                    search_request <= 1'b1;
                end else if (near_low_next == 3'(PHASE_LOSS_CYCLES))
                    lock <= 1'b0;
                else if (good_next == 6'(HOLD_CYCLES) && exact_next)
                    lock <= 1'b1;
            end
        end
endmodule
