`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// sequencer.sv    start-up, search, pull-in and lock attempts
// ------------------------------------------------------------------------------

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic restart,
    input  logic no_research,
    input  logic band_force,
    input  logic search_finished,
    input  logic search_end_band,
    input  logic locked,
    input  logic slipped,
    input  logic lost,
    output logic en_bias,
    output logic en_vco,
    output logic en_div,
    output logic hold,
    output logic searching,
    output logic search_start,
    output logic detect,
    output logic cal_fail
);

    localparam int BIAS_CYCLES     = 64;
    localparam int VCO_CYCLES      = 64;
    localparam int PULL_IN_CYCLES  = 256;
    localparam int END_BAND_CYCLES = 720;

    typedef enum logic [2:0] {BIAS_WAIT, VCO_WAIT, SEARCH, PULL_IN, DETECT, FAILED} state_t;

    state_t     state;
    logic [7:0] timer;
    logic       begin_attempt;

    // ------------------------------------------------------------------------------
    // End-band attempt
    // ------------------------------------------------------------------------------

    // 720 cycles are 5.9 us at the lowest reference, inside the 6 us that
    // an end-band attempt is given from release.
    logic       end_attempt, end_locked, end_failed;
    logic [9:0] deadline;

    assign end_failed = state == DETECT && end_attempt && (slipped || (!end_locked && deadline == 0));

    // ------------------------------------------------------------------------------
    // Events that start a search, or a pull-in when the band is forced
    // ------------------------------------------------------------------------------

    // A restart during the start-up wait is dropped, since a search follows.
    always_comb
        case (state)
            BIAS_WAIT: begin_attempt = 1'b0;
            VCO_WAIT:  begin_attempt = timer == 0;
            DETECT:    begin_attempt = restart ||
                                       (!end_failed && (slipped || lost) && !no_research && !band_force);
            default:   begin_attempt = restart;
        endcase

    // ------------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= BIAS_WAIT;
            timer        <= 8'(BIAS_CYCLES);
            en_bias      <= 1'b0;
            en_vco       <= 1'b0;
            en_div       <= 1'b0;
            hold         <= 1'b0;
            searching    <= 1'b0;
            search_start <= 1'b0;
            detect       <= 1'b0;
            cal_fail     <= 1'b0;
            end_attempt  <= 1'b0;
            end_locked   <= 1'b0;
            deadline     <= '0;
        end else begin
            en_bias      <= 1'b1;
            search_start <= 1'b0;

            if (begin_attempt) begin
                cal_fail    <= 1'b0;
                detect      <= 1'b0;
                end_attempt <= 1'b0;
                if (band_force) begin
                    hold  <= 1'b0;
                    timer <= 8'(PULL_IN_CYCLES - 1);
                    state <= PULL_IN;
                end else begin
                    hold         <= 1'b1;
                    searching    <= 1'b1;
                    search_start <= 1'b1;
                    state        <= SEARCH;
                end
            end else if (end_failed) begin
                // held at vmid until the register block restarts
                cal_fail  <= 1'b1;
                hold      <= 1'b1;
                detect    <= 1'b0;
                state     <= FAILED;
            end else begin
                end_locked <= end_locked || locked;
                if (deadline != 0)
                    deadline <= deadline - 1'b1;

                case (state)
                    BIAS_WAIT:
                        if (timer == 0) begin
                            en_vco <= 1'b1;
                            en_div <= 1'b1;
                            timer  <= 8'(VCO_CYCLES - 1);
                            state  <= VCO_WAIT;
                        end else
                            timer <= timer - 1'b1;

                    VCO_WAIT:
                        timer <= timer - 1'b1;

                    SEARCH:
                        if (search_finished) begin
                            hold        <= 1'b0;
                            searching   <= 1'b0;
                            end_attempt <= search_end_band;
                            end_locked  <= 1'b0;
                            deadline    <= 10'(END_BAND_CYCLES - 1);
                            timer       <= 8'(PULL_IN_CYCLES - 1);
                            state       <= PULL_IN;
                        end

                    PULL_IN:
                        if (timer == 0) begin
                            detect <= 1'b1;
                            state  <= DETECT;
                        end else
                            timer <= timer - 1'b1;

                    default: ;
                endcase
            end
        end

endmodule
