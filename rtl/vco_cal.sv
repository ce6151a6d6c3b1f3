`timescale 1ns/1ps

// Start-up band calibration for the VCO. After a rising edge on cal_en we wait
// 8 clk cycles for the tank to start, then binary-search the four bank bits
// from the MSB. Each trial bit settles for 1 cycle, the div domain counts
// prescaler edges over a 16-cycle window, and the count takes 2 cycles to come
// across. A bit is kept when the count is at least 122 (2.44 GHz), because a
// higher code lowers the frequency. The edge counter is cleared from the clk
// domain before every window, so a window without DIV edges reads zero.
//
// fault is asserted with done when any window read under 64, or when the
// search ends at code 15 with a last count of 125 or more, or at code 0 with
// one of 119 or less. The last window runs code 15 itself or code 1, so at an
// end code its count is on the far side of 122 anyway, and we flag only counts
// three or more beyond it, which a good code 0 or 15 can't read.

module vco_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       div,
    input  logic       manual,
    input  logic [3:0] band_in,
    output logic [3:0] band,
    output logic       done,
    output logic       busy,
    output logic [7:0] count,
    output logic       fault
);

    localparam int WarmupCycles   = 8;
    localparam int SettleCycles   = 1;
    localparam int WindowCycles   = 16;
    localparam int TransferCycles = 2;
    localparam logic [7:0] Threshold = 8'd122;

    // In-range windows read 110 to 135. Half the threshold is missed only by
    // a DIV that stalls or runs at half rate or less.
    localparam logic [7:0] Floor = 8'd64;

    // A count reads one either way of its period count and a bank step is
    // 1.25 to 1.65 counts, so the last count of a good code 0 or 15 stays
    // within two counts of the threshold
    localparam logic [7:0] Reach = 8'd3;

    typedef enum logic [2:0] {
        Idle,
        Warmup,
        Settle,
        Counting,
        Transfer
    } state_t;

    state_t     state;
    logic [3:0] timer;
    logic [3:0] trial;
    logic [3:0] code;
    logic       window;
    logic       clear;
    logic [7:0] edges;

    // cal_en synchroniser and edge detect
    logic [2:0] enable_sync;
    logic       start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enable_sync <= 3'b000;
        else
            enable_sync <= {enable_sync[1:0], cal_en};
    end

    assign start = enable_sync[1] & ~enable_sync[2];

    // Search sequencer
    logic [3:0] kept;

    assign kept = (edges >= Threshold) ? code : (code & ~trial);

    // fault conditions
    logic low_count;
    logic low_count_seen;
    logic out_of_reach;

    assign low_count = edges < Floor;
    assign out_of_reach = (kept == 4'b1111 && edges >= Threshold + Reach)
                       || (kept == 4'b0000 && edges <= Threshold - Reach);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= Idle;
            timer  <= 4'd0;
            trial  <= 4'b0000;
            code   <= 4'b0000;
            window <= 1'b0;
            clear  <= 1'b0;
            count  <= 8'd0;
            done   <= 1'b0;
            busy   <= 1'b0;
            fault  <= 1'b0;
            low_count_seen <= 1'b0;
        end else if (start) begin
            state  <= Warmup;
            timer  <= 4'(WarmupCycles - 1);
            trial  <= 4'b1000;
            code   <= 4'b0000;
            window <= 1'b0;
            clear  <= 1'b0;
            done   <= 1'b0;
            busy   <= 1'b1;
            fault  <= 1'b0;
            low_count_seen <= 1'b0;
        end else begin
            case (state)
                Warmup:
                    if (timer == 4'd0) begin
                        state <= Settle;
                        timer <= 4'(SettleCycles - 1);
                        code  <= code | trial;
                        clear <= 1'b1;
                    end else begin
                        timer <= timer - 4'd1;
                    end

                Settle:
                    if (timer == 4'd0) begin
                        state  <= Counting;
                        timer  <= 4'(WindowCycles - 1);
                        window <= 1'b1;
                        clear  <= 1'b0;
                    end else begin
                        timer <= timer - 4'd1;
                    end

                Counting:
                    if (timer == 4'd0) begin
                        state  <= Transfer;
                        timer  <= 4'(TransferCycles - 1);
                        window <= 1'b0;
                    end else begin
                        timer <= timer - 4'd1;
                    end

                // edges has been static for more than a cycle by now and is
                // sampled without a synchroniser. The paths from edges into
                // count, code and fault are false paths for timing.
                Transfer:
                    if (timer == 4'd0) begin
                        count <= edges;
                        if (low_count)
                            low_count_seen <= 1'b1;
                        if (trial[0]) begin
                            state <= Idle;
                            code  <= kept;
                            done  <= 1'b1;
                            busy  <= 1'b0;
                            fault <= low_count_seen || low_count || out_of_reach;
                        end else begin
                            state <= Settle;
                            timer <= 4'(SettleCycles - 1);
                            trial <= trial >> 1;
                            code  <= kept | (trial >> 1);
                            clear <= 1'b1;
                        end
                    end else begin
                        timer <= timer - 4'd1;
                    end

                default:
                    state <= Idle;
            endcase
        end
    end

    assign band = manual ? band_in : code;

    // Prescaler edge counter (div domain)
    // clear comes from a flop and is released by the clk edge that opens the
    // window. Its release is asynchronous to div, but edges and window_sync[1]
    // then load the values they already hold, and window_sync[0] is the
    // synchroniser's first stage anyway.
    logic       counter_rst_n;
    logic [1:0] window_sync;

    assign counter_rst_n = rst_n & ~clear;

    always_ff @(posedge div or negedge counter_rst_n) begin
        if (!counter_rst_n) begin
            window_sync <= 2'b00;
            edges       <= 8'd0;
        end else begin
            window_sync <= {window_sync[0], window};

            // The edge that first sees the window open counts as one, so a
            // 400 ns window at 305 MHz reads 122 rather than 121.
            if (window_sync[1] && edges != 8'hff)
                edges <= edges + 8'd1;
        end
    end

endmodule
