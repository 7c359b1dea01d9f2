`timescale 1ns / 1ps

module sequencer #(
    parameter int WIDTH = 10,
    parameter logic [WIDTH-1:0] TARGET = 512,
    parameter int END_MARGIN = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             ready,
    input  logic             override,
    input  logic [2:0]       override_code,
    input  logic             recalibrate,
    input  logic [7:0]       precharge_cycles,
    input  logic [7:0]       acquire_cycles,
    input  logic             window_done,
    input  logic [WIDTH-1:0] window_count,
    input  logic             search_request,
    output logic             window_enable,
    output logic             window_start,
    output logic             calibration_start,
    output logic             realign,
    output logic [2:0]       bank,
    output logic             prech,
    output logic [1:0]       vsel,
    output logic             tracking,
    output logic             active,
    output logic             cal_fail,
    output logic             calibrated,
    output logic [2:0]       state
);
    localparam logic [1:0] VSEL_LOW = 2'b00;
    localparam logic [1:0] VSEL_MID = 2'b01;
    localparam logic [1:0] VSEL_HIGH = 2'b10;

    typedef enum logic [2:0] {WAIT, PRECHARGE, SEARCH, PICK, EDGE, RELEASE, TRACK, FAILED} state_t;

    state_t current;
    logic [2:0] trial;
    logic [WIDTH-1:0] fast_count, slow_count;
    logic [7:0] timer;
    logic edge_up;
    logic edge_waiting;
    logic acquiring;

    logic fast_now;
    logic [2:0] code_after;
    logic [WIDTH-1:0] bracket_fast, bracket_slow;
    logic [2:0] choice;
    logic [WIDTH-1:0] choice_count;
    logic end_miss;
    logic edge_reached;

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] count);
        distance = count >= TARGET ? count - TARGET : TARGET - count;
    endfunction

    // a high code bit adds bank capacitance, so a fast count keeps the bit under test
    always_comb begin
        fast_now = window_count > TARGET;
        code_after = fast_now ? bank : bank & ~trial;
        bracket_fast = fast_now ? window_count : fast_count;
        bracket_slow = fast_now ? slow_count : window_count;

        // code 0 is the one bracket code that the trials never count
        if (current == PICK) begin
            code_after = 3'd0;
            bracket_fast = window_count;
            bracket_slow = slow_count;
        end

        if (code_after == 3'd7) begin
            choice = 3'd7;
            choice_count = bracket_fast;
        end else if (distance(bracket_slow) < distance(bracket_fast)) begin
            choice = code_after + 3'd1;
            choice_count = bracket_slow;
        end else begin
            choice = code_after;
            choice_count = bracket_fast;
        end

        end_miss = (choice == 3'd0 || choice == 3'd7) && distance(choice_count) > WIDTH'(END_MARGIN);
        edge_reached = edge_up ? window_count >= TARGET : window_count <= TARGET;
    end

    assign tracking = current == TRACK && ready;
    assign active = current != WAIT;

    // a window left running from before standby or a mode change must not end in the next state
    assign window_enable = current == SEARCH || current == PICK || current == EDGE && !edge_waiting
                           || current == TRACK && !acquiring;
    assign state = current;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current <= WAIT;
            trial <= 3'b100;
            bank <= 3'b100;
            fast_count <= '0;
            slow_count <= '0;
            timer <= 8'd0;
            edge_up <= 1'b0;
            edge_waiting <= 1'b0;
            acquiring <= 1'b0;
            realign <= 1'b0;
            prech <= 1'b0;
            vsel <= VSEL_MID;
            cal_fail <= 1'b0;
            calibrated <= 1'b0;
            window_start <= 1'b0;
            calibration_start <= 1'b0;
        end else begin
            window_start <= 1'b0;
            calibration_start <= 1'b0;
            realign <= 1'b0;

            if (!ready) begin
                current <= WAIT;
                prech <= 1'b0;
                vsel <= VSEL_MID;
            end else
                case (current)
                    WAIT:
                        if (override) begin
                            current <= TRACK;
                            bank <= override_code;
                            calibration_start <= 1'b1;
                            acquiring <= 1'b1;
                            timer <= acquire_cycles;
                        end else if (calibrated && !recalibrate) begin
                            current <= TRACK;
                            acquiring <= 1'b1;
                            timer <= acquire_cycles;
                        end else begin
                            // the wake has just precharged to the middle tap
                            current <= SEARCH;
                            prech <= 1'b1;
                            trial <= 3'b100;
                            bank <= 3'b100;
                            calibrated <= 1'b0;
                            cal_fail <= 1'b0;
                            calibration_start <= 1'b1;
                            window_start <= 1'b1;
                        end

                    PRECHARGE:
                        if (timer == 8'd0) begin
                            current <= SEARCH;
                            trial <= 3'b100;
                            bank <= 3'b100;
                            window_start <= 1'b1;
                        end else
                            timer <= timer - 8'd1;

                    SEARCH, PICK:
                        if (window_done) begin
                            if (fast_now)
                                fast_count <= window_count;
                            else
                                slow_count <= window_count;

                            if (current == SEARCH && trial != 3'b001) begin
                                trial <= trial >> 1;
                                bank <= code_after | (trial >> 1);
                                window_start <= 1'b1;
                            end else if (current == SEARCH && code_after == 3'd0) begin
                                current <= PICK;
                                bank <= 3'd0;
                                window_start <= 1'b1;
                            end else begin
                                bank <= choice;
                                if (end_miss) begin
                                    // vctrl needs the precharge time to reach the other tap
                                    current <= EDGE;
                                    edge_up <= choice_count < TARGET;
                                    edge_waiting <= 1'b1;
                                    timer <= precharge_cycles;
                                    vsel <= choice_count < TARGET ? VSEL_HIGH : VSEL_LOW;
                                end else begin
                                    current <= RELEASE;
                                    realign <= 1'b1;
                                    timer <= 8'd2;
                                end
                            end
                        end

                    EDGE:
                        if (edge_waiting) begin
                            if (timer == 8'd0) begin
                                edge_waiting <= 1'b0;
                                window_start <= 1'b1;
                            end else
                                timer <= timer - 8'd1;
                        end else if (window_done) begin
                            vsel <= VSEL_MID;
                            if (edge_reached) begin
                                current <= RELEASE;
                                realign <= 1'b1;
                                timer <= 8'd2;
                            end else begin
                                current <= FAILED;
                                cal_fail <= 1'b1;
                            end
                        end

                    // div8 restarts on the reference so that acquisition begins within a fraction
                    // of a period, as at a wake; prech falls one logic cycle after restart
                    RELEASE:
                        if (timer == 8'd0) begin
                            current <= TRACK;
                            prech <= 1'b0;
                            calibrated <= 1'b1;
                            acquiring <= 1'b1;
                            timer <= acquire_cycles;
                        end else
                            timer <= timer - 8'd1;

                    TRACK:
                        if (recalibrate || (search_request && !override)) begin
                            acquiring <= 1'b0;
                            if (override) begin
                                bank <= override_code;
                                calibration_start <= 1'b1;
                                acquiring <= 1'b1;
                                timer <= acquire_cycles;
                            end else begin
                                current <= PRECHARGE;
                                prech <= 1'b1;
                                vsel <= VSEL_MID;
                                timer <= precharge_cycles;
                                calibrated <= 1'b0;
                                cal_fail <= 1'b0;
                                calibration_start <= 1'b1;
                            end
                        end else if (acquiring) begin
                            // the first window opens once the loop has pulled in, so that it
                            // counts the settled loop and not the acquisition
                            if (timer == 8'd0) begin
                                acquiring <= 1'b0;
                                window_start <= 1'b1;
                            end else
                                timer <= timer - 8'd1;
                        end else if (window_done)
                            window_start <= 1'b1;

                    FAILED:
                        if (recalibrate) begin
                            current <= PRECHARGE;
                            vsel <= VSEL_MID;
                            timer <= precharge_cycles;
                            cal_fail <= 1'b0;
                            calibration_start <= 1'b1;
                        end

                    default:
                        current <= WAIT;
                endcase
        end
endmodule
