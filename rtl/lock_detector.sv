`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// lock_detector.sv    slip sum and phase judgement of lock
// ------------------------------------------------------------------------------

module lock_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       wide,
    input  logic [9:0] count,
    input  logic       count_done,
    output logic       window_start,
    output logic       locked,
    output logic       slipped,
    output logic       lost
);

    localparam logic signed [10:0] TARGET      = 11'sd128;
    localparam logic        [2:0]  FIRST_RUN   = 3'd1;
    localparam logic        [2:0]  LONGEST_RUN = 3'd6;

    // ------------------------------------------------------------------------------
    // wide flag and synchroniser
    // ------------------------------------------------------------------------------

    // wide lasts one reference cycle, a quarter of clk, so it sets wide_flag
    // asynchronously and holds it set while high. clk clears the flag while
    // the synchroniser's second stage holds it, which the first stage has
    // by then sampled, so no flagged cycle is lost between clk edges.
    logic wide_flag, wide_meta, wide_sync;

    always_ff @(posedge clk or posedge wide)
        if (wide)                     wide_flag <= 1'b1;
        else if (!rst_n || wide_sync) wide_flag <= 1'b0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {wide_sync, wide_meta} <= 2'b00;
        else        {wide_sync, wide_meta} <= {wide_meta, wide_flag};

    // ------------------------------------------------------------------------------
    // Running sum of (count - target)
    // ------------------------------------------------------------------------------

    // The sum is held only while it is within +-1, so two bits carry it.
    logic signed [1:0]  sum;
    logic signed [10:0] next_sum;
    logic               slip;

    assign next_sum = $signed({1'b0, count}) - TARGET + $signed({{9{sum[1]}}, sum});
    assign slip     = next_sum > 1 || next_sum < -1;

    // ------------------------------------------------------------------------------
    // Attempts and windows
    // ------------------------------------------------------------------------------

    // locked needs a run of 2**run clean windows, 2 after a new attempt and
    // twice as many after each loss, up to 64
    logic       running;
    logic [2:0] run, longer_run;
    logic [6:0] clean, needed;
    logic       wide_seen;
    logic       window_wide;

    assign window_wide = wide_seen || wide_sync;
    assign needed      = 7'd1 << run;
    assign longer_run  = run == LONGEST_RUN ? run : run + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running      <= 1'b0;
            run          <= FIRST_RUN;
            sum          <= '0;
            clean        <= '0;
            wide_seen    <= 1'b0;
            window_start <= 1'b0;
            locked       <= 1'b0;
            slipped      <= 1'b0;
            lost         <= 1'b0;
        end else begin
            window_start <= 1'b0;
            slipped      <= 1'b0;
            lost         <= 1'b0;
            running      <= enable;

            if (!enable || !running) begin
                // a new attempt starts with a clear sum and the shortest run
                run          <= FIRST_RUN;
                sum          <= '0;
                clean        <= '0;
                wide_seen    <= 1'b0;
                locked       <= 1'b0;
                window_start <= enable;
            end else if (count_done && !window_start) begin
                wide_seen <= 1'b0;
                if (slip) begin
                    slipped <= 1'b1;
                    lost    <= locked;
                    if (locked)
                        run <= longer_run;
                    sum     <= '0;
                    clean   <= '0;
                    locked  <= 1'b0;
                end else begin
                    sum <= next_sum[1:0];
                    if (window_wide) begin
                        lost   <= locked;
                        clean  <= '0;
                        locked <= 1'b0;
                        if (locked)
                            run <= longer_run;
                    end else begin
                        clean <= clean == needed ? clean : clean + 1'b1;
                        if (clean + 1'b1 >= needed)
                            locked <= 1'b1;
                    end
                end
            end else if (wide_sync) begin
                // A wide sample drops lock at once, and the run is counted
                // again from the next window boundary.
                wide_seen <= 1'b1;
                lost      <= locked;
                clean     <= '0;
                locked    <= 1'b0;
                if (locked)
                    run <= longer_run;
            end
        end

endmodule
