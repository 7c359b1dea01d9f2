`timescale 1ns / 1ps

module standby_controller #(
    parameter logic [7:0] DIVIDE_LEAD = 8'd2,
    parameter logic [7:0] RESTART_LEAD = 8'd1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       standby_sync,
    input  logic       standby_bit,
    input  logic       lock,
    input  logic       sequencer_active,
    input  logic       realign,
    input  logic [7:0] precharge_cycles,
    output logic       ready,
    output logic       hold,
    output logic       clock_enable,
    output logic       asleep,
    output logic       vco_en,
    output logic       div_en,
    output logic       cp_en,
    output logic       vwin_en,
    output logic       prech,
    output logic       restart
);
    typedef enum logic [2:0] {OFF, ASLEEP, RAMP, READY, ENTER} state_t;

    state_t current;
    logic [7:0] timer;
    logic request;
    logic going_to_sleep;

    assign request = standby_sync | standby_bit;
    assign asleep = current == ASLEEP;

    // no flop of this block would change, so its clock may stop
    assign hold = current == OFF && !enable || current == ASLEEP && enable && request;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current <= OFF;
            timer <= 8'd0;
            going_to_sleep <= 1'b0;
            ready <= 1'b0;
            clock_enable <= 1'b0;
            vco_en <= 1'b0;
            div_en <= 1'b0;
            cp_en <= 1'b0;
            vwin_en <= 1'b0;
            prech <= 1'b0;
            restart <= 1'b0;
        end else
            case (current)
                OFF, ASLEEP:
                    if (enable && (current == OFF || !request)) begin
                        // wake step 1: precharge to the middle tap with the pump's amplifier biased
                        current <= RAMP;
                        timer <= precharge_cycles;
                        clock_enable <= 1'b1;
                        vco_en <= 1'b1;
                        cp_en <= 1'b1;
                        vwin_en <= 1'b1;
                        prech <= 1'b1;
                    end else if (!enable)
                        current <= OFF;

                // div_en, ready and restart come inside the precharge, so that prech can fall as the
                // timer ends; restart always follows div_en and leads the fall of prech by a cycle
                RAMP:
                    if (!enable)
                        current <= ENTER;
                    else begin
                        if (timer <= DIVIDE_LEAD) begin
                            div_en <= 1'b1;
                            ready <= 1'b1;
                        end
                        if (div_en && timer <= RESTART_LEAD)
                            restart <= 1'b1;
                        if (timer != 8'd0)
                            timer <= timer - 8'd1;
                        else if (restart) begin
                            current <= READY;
                            if (sequencer_active)
                                prech <= 1'b0;
                        end
                    end

                // prech passes to the sequencer without a gap: it falls here only once the
                // sequencer has left its wait state and drives prech itself
                READY:
                    if (!enable || (request && lock)) begin
                        current <= ENTER;
                        going_to_sleep <= enable;
                        ready <= 1'b0;
                    end else begin
                        if (sequencer_active)
                            prech <= 1'b0;
                        // one logic cycle of div8 reset on request, to restart fb on the reference
                        if (realign)
                            restart <= 1'b0;
                        else
                            restart <= 1'b1;
                    end

                ENTER: begin
                    // the sequencer has seen ready fall and cleared lock; now the enables and clock go
                    if (going_to_sleep)
                        current <= ASLEEP;
                    else
                        current <= OFF;
                    going_to_sleep <= 1'b0;
                    ready <= 1'b0;
                    clock_enable <= 1'b0;
                    vco_en <= 1'b0;
                    div_en <= 1'b0;
                    cp_en <= 1'b0;
                    vwin_en <= 1'b0;
                    prech <= 1'b0;
                    restart <= 1'b0;
                end

                default:
                    current <= OFF;
            endcase
endmodule
