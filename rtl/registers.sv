`timescale 1ns / 1ps

module registers #(
    parameter int WIDTH = 10,
    parameter logic [7:0] PRECHARGE_RESET = 8'd20,
    parameter logic [7:0] SETTLE_RESET = 8'd8,
    parameter logic [7:0] ACQUIRE_RESET = 8'd72
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [3:0]       addr,
    input  logic [7:0]       wdata,
    input  logic             we,
    output logic [7:0]       rdata,
    input  logic [2:0]       bank,
    input  logic             lock,
    input  logic             cal_fail,
    input  logic             calibrated,
    input  logic             asleep,
    input  logic [2:0]       state,
    input  logic             window_done,
    input  logic [WIDTH-1:0] window_count,
    input  logic             calibration_start,
    output logic             enable,
    output logic             standby,
    output logic             recalibrate,
    output logic             override,
    output logic [2:0]       override_code,
    output logic [7:0]       precharge_cycles,
    output logic [7:0]       settle_cycles,
    output logic [7:0]       acquire_cycles
);
    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] STATUS = 4'd2;
    localparam logic [3:0] COUNT_LOW = 4'd3;
    localparam logic [3:0] COUNT_HIGH = 4'd4;
    localparam logic [3:0] PRECHARGE = 4'd5;
    localparam logic [3:0] SETTLE = 4'd6;
    localparam logic [3:0] ACQUIRE = 4'd7;

    logic [WIDTH-1:0] last_count;
    logic [7:0] count_low, count_high;

    assign count_low = 8'(last_count);
    assign count_high = 8'(last_count >> 8);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b1;
            standby <= 1'b0;
            recalibrate <= 1'b0;
            override <= 1'b0;
            override_code <= 3'd0;
            precharge_cycles <= PRECHARGE_RESET;
            settle_cycles <= SETTLE_RESET;
            acquire_cycles <= ACQUIRE_RESET;
            last_count <= '0;
        end else begin
            if (window_done)
                last_count <= window_count;

            // a recalibration request stays pending until the sequencer takes it
            if (we && addr == CONTROL && wdata[2])
                recalibrate <= 1'b1;
            else if (calibration_start)
                recalibrate <= 1'b0;

            if (we)
                case (addr)
                    CONTROL: begin
                        enable <= wdata[0];
                        standby <= wdata[1];
                        override <= wdata[3];
                    end
                    BAND: override_code <= wdata[6:4];
                    PRECHARGE: precharge_cycles <= wdata;
                    SETTLE: settle_cycles <= wdata;
                    ACQUIRE: acquire_cycles <= wdata;
                    default: ;
                endcase
        end

    always_comb
        case (addr)
            CONTROL: rdata = {4'd0, override, recalibrate, standby, enable};
            BAND: rdata = {1'b0, override_code, 1'b0, bank};
            STATUS: rdata = {1'b0, state, asleep, calibrated, cal_fail, lock};
            COUNT_LOW: rdata = count_low;
            COUNT_HIGH: rdata = count_high;
            PRECHARGE: rdata = precharge_cycles;
            SETTLE: rdata = settle_cycles;
            ACQUIRE: rdata = acquire_cycles;
            default: rdata = 8'd0;
        endcase
endmodule
