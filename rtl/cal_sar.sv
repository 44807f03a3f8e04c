`timescale 1ns / 1ps

module cal_sar #(
    parameter int SETTLE_CYCLES = 32,
    parameter int IDLE_CYCLES = 100000,
    parameter int WAKE_CYCLES = 30
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rx_en,
    input  logic       sleep,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       strobe,
    output logic       cal_done,
    output logic       rx_gate,
    output logic       hold,
    output logic       pd
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int IDLE_WIDTH = $clog2(IDLE_CYCLES + 1);
    localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES);

    logic [COUNT_WIDTH-1:0] settle_count;
    logic [5:0] trial_bit;
    logic arm;
    logic arm_low;

    // settling, then one bit every two cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
            trim <= 6'b100000;
            trial_bit <= 6'b100000;
            arm <= 1'b0;
            cal_done <= 1'b0;
        end else if (!cal_done) begin
            if (settle_count != COUNT_WIDTH'(SETTLE_CYCLES)) begin
                settle_count <= settle_count + 1'b1;
                arm <= (settle_count == COUNT_WIDTH'(SETTLE_CYCLES - 1));
            end else if (arm) begin
                // cmp high means vout is above vcm, so the trial bit stays
                trim <= (cmp ? trim : trim & ~trial_bit) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                arm <= 1'b0;
                cal_done <= (trial_bit == 6'b000001);
            end else begin
                arm <= 1'b1;
            end
        end
    end

    // strobe from the falling edge until the next rising edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) arm_low <= 1'b0;
        else arm_low <= arm;
    end

    assign strobe = arm & arm_low;

    // sleep request, synchronised
    logic [1:0] sleep_sync;
    logic sleep_request;
    logic search_end;
    logic ready;
    logic stay_awake;
    logic [WAKE_WIDTH-1:0] wake_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sleep_sync <= '0;
        else sleep_sync <= {sleep_sync[0], sleep};
    end

    assign sleep_request = sleep_sync[1];
    assign search_end = !cal_done && settle_count == COUNT_WIDTH'(SETTLE_CYCLES) && arm
                        && trial_bit == 6'b000001;

    // asleep, waking or ready, from the end of the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b0;
            ready <= 1'b0;
            wake_count <= '0;
        end else if (!cal_done) begin
            pd <= search_end & sleep_request;
            ready <= search_end & ~sleep_request;
        end else if (sleep_request) begin
            pd <= 1'b1;
            ready <= 1'b0;
        end else if (pd) begin
            // the synchroniser and this edge are the first three wake cycles, so ready
            // rises on the rising edge WAKE_CYCLES + 1 after sleep falls
            pd <= 1'b0;
            wake_count <= WAKE_WIDTH'(WAKE_CYCLES - 3);
        end else if (!ready) begin
            if (wake_count == '0) ready <= 1'b1;
            else wake_count <= wake_count - 1'b1;
        end
    end

    assign rx_gate = rx_en & ready;
    assign stay_awake = ready & ~sleep_request;

    // receive enable, synchronised for the hold release and the idle timer
    logic [2:0] rx_sync;
    logic [1:0] ready_delay;
    logic rx_edge;
    logic rx_rise;
    logic [IDLE_WIDTH-1:0] idle_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_sync <= '0;
            ready_delay <= '0;
        end else begin
            rx_sync <= {rx_sync[1:0], rx_en};
            ready_delay <= {ready_delay[0], ready};
        end
    end

    assign rx_edge = rx_sync[2] ^ rx_sync[1];

    // a rise counts only if rx_en was sampled low after ready rose, at the end of the
    // search or of a wake, because the synchroniser lags by two cycles and a pulse just
    // before must not release hold
    assign rx_rise = rx_sync[1] & ~rx_sync[2] & ready_delay[1];

    // hold until the first receive after calibration or a wake, and again after a long idle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold <= 1'b1;
            idle_count <= '0;
        end else if (!stay_awake) begin
            // hold rises on the same edge as pd, because the clock may stop right after it
            hold <= 1'b1;
            idle_count <= '0;
        end else if (hold) begin
            idle_count <= '0;
            if (rx_rise) hold <= 1'b0;
        end else if (rx_edge) begin
            idle_count <= '0;
        end else if (idle_count == IDLE_WIDTH'(IDLE_CYCLES - 1)) begin
            hold <= 1'b1;
        end else begin
            idle_count <= idle_count + 1'b1;
        end
    end

endmodule
