`timescale 1ns / 1ps

module opal_logic (
    input  logic       clk_ref,
    input  logic       fb,
    input  logic       near,
    input  logic       vlo,
    input  logic       vhi,
    input  logic       rst_n,
    input  logic       standby,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [2:0] bank,
    output logic       vco_en,
    output logic       div_en,
    output logic       cp_en,
    output logic       vwin_en,
    output logic       prech,
    output logic [1:0] vsel,
    output logic       restart,
    output logic       lock,
    output logic       cal_fail
);
    localparam int WIDTH = 10;

    logic clk_logic, clk_core, clk_power, clk_registers;
    logic rst_logic_n;
    logic clock_enable, hold;
    logic standby_sync;

    logic enable, standby_bit, recalibrate, override;
    logic [2:0] override_code;
    logic [7:0] precharge_cycles, settle_cycles, acquire_cycles;

    logic ready, asleep;
    logic power_prech, search_prech;
    logic [WIDTH-1:0] gray;
    logic window_enable, window_start, window_done;
    logic [WIDTH-1:0] window_count;
    logic near_sync, vlo_sync, vhi_sync;
    logic tracking, active, calibration_start, realign, search_request;
    logic calibrated;
    logic [2:0] state;

    // clocks and reset
    clock_divider divider (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .clk_logic(clk_logic)
    );

    reset_sync reset (
        .clk(clk_logic),
        .rst_n(rst_n),
        .rst_sync_n(rst_logic_n)
    );

    // in standby only the divider and the two synchronisers below see every logic clock edge
    clock_gate gate_core (
        .clk(clk_logic),
        .enable(clock_enable),
        .clk_gated(clk_core)
    );

    clock_gate gate_power (
        .clk(clk_logic),
        .enable(!hold),
        .clk_gated(clk_power)
    );

    clock_gate gate_registers (
        .clk(clk_logic),
        .enable(clock_enable | we),
        .clk_gated(clk_registers)
    );

    synchronizer sync_standby (
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .d(standby),
        .q(standby_sync)
    );

    // clocked in standby for a write or a wake
    registers control (
        .clk(clk_registers),
        .rst_n(rst_logic_n),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .bank(bank),
        .lock(lock),
        .cal_fail(cal_fail),
        .calibrated(calibrated),
        .asleep(asleep),
        .state(state),
        .window_done(window_done),
        .window_count(window_count),
        .calibration_start(calibration_start),
        .enable(enable),
        .standby(standby_bit),
        .recalibrate(recalibrate),
        .override(override),
        .override_code(override_code),
        .precharge_cycles(precharge_cycles),
        .settle_cycles(settle_cycles),
        .acquire_cycles(acquire_cycles)
    );

    standby_controller power (
        .clk(clk_power),
        .rst_n(rst_logic_n),
        .enable(enable),
        .standby_sync(standby_sync),
        .standby_bit(standby_bit),
        .lock(lock),
        .sequencer_active(active),
        .realign(realign),
        .precharge_cycles(precharge_cycles),
        .ready(ready),
        .hold(hold),
        .clock_enable(clock_enable),
        .asleep(asleep),
        .vco_en(vco_en),
        .div_en(div_en),
        .cp_en(cp_en),
        .vwin_en(vwin_en),
        .prech(power_prech),
        .restart(restart)
    );

    // fb domain
    gray_counter #(.WIDTH(WIDTH)) counter (
        .fb(fb),
        .rst_n(rst_n),
        .gray(gray)
    );

    // gated in standby
    count_window #(.WIDTH(WIDTH)) window (
        .clk(clk_core),
        .rst_n(rst_logic_n),
        .gray(gray),
        .enable(window_enable),
        .start(window_start),
        .settle_cycles(settle_cycles),
        .done(window_done),
        .count(window_count)
    );

    synchronizer #(.WIDTH(3)) sync_flags (
        .clk(clk_core),
        .rst_n(rst_logic_n),
        .d({near, vlo, vhi}),
        .q({near_sync, vlo_sync, vhi_sync})
    );

    lock_detector #(.WIDTH(WIDTH)) detector (
        .clk(clk_core),
        .rst_n(rst_logic_n),
        .tracking(tracking),
        .clear(calibration_start),
        .near(near_sync),
        .vlo(vlo_sync),
        .vhi(vhi_sync),
        .window_done(window_done),
        .window_count(window_count),
        .lock(lock),
        .search_request(search_request)
    );

    sequencer #(.WIDTH(WIDTH)) search (
        .clk(clk_core),
        .rst_n(rst_logic_n),
        .ready(ready),
        .override(override),
        .override_code(override_code),
        .recalibrate(recalibrate),
        .precharge_cycles(precharge_cycles),
        .acquire_cycles(acquire_cycles),
        .window_done(window_done),
        .window_count(window_count),
        .search_request(search_request),
        .window_enable(window_enable),
        .window_start(window_start),
        .calibration_start(calibration_start),
        .realign(realign),
        .bank(bank),
        .prech(search_prech),
        .vsel(vsel),
        .tracking(tracking),
        .active(active),
        .cal_fail(cal_fail),
        .calibrated(calibrated),
        .state(state)
    );

    assign prech = power_prech | search_prech;
endmodule
