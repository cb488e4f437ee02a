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
    input  logic search_failed,
    input  logic slipped,
    input  logic lost,
    output logic en_bias,
    output logic en_vco,
    output logic en_div,
    output logic hold,
    output logic search_start,
    output logic detect,
    output logic cal_fail
);

    localparam int BIAS_CYCLES    = 64;
    localparam int VCO_CYCLES     = 64;
    localparam int PULL_IN_CYCLES = 256;

    typedef enum logic [2:0] {BIAS_WAIT, VCO_WAIT, SEARCH, PULL_IN, DETECT, FAILED} state_t;

    state_t     state;
    logic [7:0] timer;
    logic       begin_attempt;

    // ------------------------------------------------------------------------------
    // Events that start a search, or a pull-in when the band is forced
    // ------------------------------------------------------------------------------

    // A restart during the start-up wait is dropped, since a search follows.
    always_comb
        case (state)
            BIAS_WAIT: begin_attempt = 1'b0;
            VCO_WAIT:  begin_attempt = timer == 0;
            DETECT:    begin_attempt = restart || ((slipped || lost) && !no_research && !band_force);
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
            search_start <= 1'b0;
            detect       <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            en_bias      <= 1'b1;
            search_start <= 1'b0;

            if (begin_attempt) begin
                cal_fail <= 1'b0;
                detect   <= 1'b0;
                if (band_force) begin
                    hold  <= 1'b0;
                    timer <= 8'(PULL_IN_CYCLES - 1);
                    state <= PULL_IN;
                end else begin
                    hold         <= 1'b1;
                    search_start <= 1'b1;
                    state        <= SEARCH;
                end
            end else begin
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
                            hold <= 1'b0;
                            if (search_failed) begin
                                cal_fail <= 1'b1;
                                state    <= FAILED;
                            end else begin
                                timer <= 8'(PULL_IN_CYCLES - 1);
                                state <= PULL_IN;
                            end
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
