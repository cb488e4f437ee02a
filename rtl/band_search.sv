`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// band_search.sv    binary band search and fine compare
// ------------------------------------------------------------------------------

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] count,
    input  logic       count_done,
    output logic [3:0] band,
    output logic       window_start,
    output logic       both_edges,
    output logic       finished,
    output logic       end_band
);

    localparam logic        [3:0]  GUARD_CYCLES  = 4'd12;
    localparam logic        [9:0]  COARSE_TARGET = 10'd128;
    localparam logic signed [10:0] FINE_TARGET   = 11'sd512;

    typedef enum logic [1:0] {IDLE, GUARD, MEASURE} state_t;
    typedef enum logic [1:0] {COARSE, FINE_RESULT, FINE_NEIGHBOUR} stage_t;

    state_t             state;
    stage_t             stage;
    logic [1:0]         step;
    logic [3:0]         guard;
    logic [3:0]         result;
    logic signed [10:0] result_error;

    // ------------------------------------------------------------------------------
    // Fine errors, positive when the oscillator is fast
    // ------------------------------------------------------------------------------

    logic signed [10:0] error;
    logic        [10:0] error_size, result_size;
    logic               neighbour_nearer;
    logic        [3:0]  chosen;
    logic signed [10:0] chosen_error;

    assign error            = $signed({1'b0, count}) - FINE_TARGET;
    assign error_size       = error < 0 ? -error : error;
    assign result_size      = result_error < 0 ? -result_error : result_error;
    assign neighbour_nearer = error_size < result_size;
    assign chosen           = neighbour_nearer ? band : result;
    assign chosen_error     = neighbour_nearer ? error : result_error;

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            stage        <= COARSE;
            step         <= '0;
            guard        <= '0;
            band         <= '0;
            result       <= '0;
            result_error <= '0;
            window_start <= 1'b0;
            both_edges   <= 1'b0;
            finished     <= 1'b0;
            end_band     <= 1'b0;
        end else begin
            window_start <= 1'b0;
            finished     <= 1'b0;

            if (start) begin
                band   <= 4'b1000;
                step   <= 2'd3;
                stage    <= COARSE;
                end_band <= 1'b0;
                guard  <= GUARD_CYCLES - 1'b1;
                state  <= GUARD;
            end else begin
                case (state)
                    GUARD:
                        if (guard == 0) begin
                            window_start <= 1'b1;
                            both_edges   <= stage != COARSE;
                            state        <= MEASURE;
                        end else
                            guard <= guard - 1'b1;

                    // A done in the cycle that starts the window closes an
                    // earlier window of the lock detector.
                    MEASURE:
                        if (count_done && !window_start) begin
                            guard <= GUARD_CYCLES - 1'b1;
                            state <= GUARD;

                            case (stage)
                                // keep the trial bit unless the band runs fast
                                COARSE: begin
                                    if (count > COARSE_TARGET)
                                        band[step] <= 1'b0;
                                    if (step != 0) begin
                                        band[step - 1'b1] <= 1'b1;
                                        step              <= step - 1'b1;
                                    end else
                                        stage <= FINE_RESULT;
                                end

                                // measure the neighbour on the side of the error,
                                // unless the target lies past the middle of an end band
                                FINE_RESULT: begin
                                    result       <= band;
                                    result_error <= error;
                                    if (error == 0) begin
                                        finished <= 1'b1;
                                        state    <= IDLE;
                                    end else if ((error > 0 && band == 4'd0) || (error < 0 && band == 4'd15)) begin
                                        finished <= 1'b1;
                                        end_band <= 1'b1;
                                        state    <= IDLE;
                                    end else begin
                                        band  <= error > 0 ? band - 1'b1 : band + 1'b1;
                                        stage <= FINE_NEIGHBOUR;
                                    end
                                end

                                // keep the nearer of the two
                                default: begin
                                    band     <= chosen;
                                    end_band <= (chosen == 4'd0 && chosen_error > 0) ||
                                                (chosen == 4'd15 && chosen_error < 0);
                                    finished <= 1'b1;
                                    state    <= IDLE;
                                end
                            endcase
                        end

                    default: ;
                endcase
            end
        end

endmodule
