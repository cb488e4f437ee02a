`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// pll_logic.sv    control logic of the transmit PLL
// ------------------------------------------------------------------------------

module pll_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb4,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_div,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic       hold,
    output logic       locked,
    output logic       cal_fail,
    input  logic       wide
);

    // ------------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------------

    logic clk_rst_n, fb4_rst_n;

    reset_sync clk_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(clk_rst_n));
    reset_sync fb4_reset (.clk(fb4), .rst_n(rst_n), .rst_sync_n(fb4_rst_n));

    // ------------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------------

    logic       no_research, band_force, trim_force, restart;
    logic [3:0] band_value, trim_value;
    logic       searching;

    registers registers (
        .clk        (clk),
        .rst_n      (clk_rst_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .locked     (locked),
        .cal_fail   (cal_fail),
        .searching  (searching),
        .band       (band),
        .trim       (trim),
        .no_research(no_research),
        .band_force (band_force),
        .trim_force (trim_force),
        .restart    (restart),
        .band_value (band_value),
        .trim_value (trim_value)
    );

    // ------------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------------

    logic search_start, search_finished, search_end_band;
    logic detect, slipped, lost;

    sequencer sequencer (
        .clk            (clk),
        .rst_n          (clk_rst_n),
        .restart        (restart),
        .no_research    (no_research),
        .band_force     (band_force),
        .search_finished(search_finished),
        .search_end_band(search_end_band),
        .locked         (locked),
        .slipped        (slipped),
        .lost           (lost),
        .en_bias        (en_bias),
        .en_vco         (en_vco),
        .en_div         (en_div),
        .hold           (hold),
        .searching      (searching),
        .search_start   (search_start),
        .detect         (detect),
        .cal_fail       (cal_fail)
    );

    // ------------------------------------------------------------------------------
    // fb4 count windows, shared by the search and the lock detector
    // ------------------------------------------------------------------------------

    logic       search_window, lock_window, both_edges, count_done;
    logic [9:0] count;

    fb4_counter counter (
        .clk       (clk),
        .rst_n     (clk_rst_n),
        .fb4       (fb4),
        .fb4_rst_n (fb4_rst_n),
        .start     (search_window || lock_window),
        .both_edges(both_edges && !detect),
        .continuous(detect),
        .done      (count_done),
        .count     (count)
    );

    // ------------------------------------------------------------------------------
    // Band search and lock detector
    // ------------------------------------------------------------------------------

    logic [3:0] search_band;

    band_search search (
        .clk         (clk),
        .rst_n       (clk_rst_n),
        .start       (search_start),
        .count       (count),
        .count_done  (count_done),
        .band        (search_band),
        .window_start(search_window),
        .both_edges  (both_edges),
        .finished    (search_finished),
        .end_band    (search_end_band)
    );

    lock_detector detector (
        .clk         (clk),
        .rst_n       (clk_rst_n),
        .enable      (detect),
        .wide        (wide),
        .count       (count),
        .count_done  (count_done),
        .window_start(lock_window),
        .locked      (locked),
        .slipped     (slipped),
        .lost        (lost)
    );

    // ------------------------------------------------------------------------------
    // Band and trim in use
    // ------------------------------------------------------------------------------

    logic [3:0] table_trim;

    trim_table trim_lookup (.band(band), .trim(table_trim));

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            band <= '0;
            trim <= '0;
        end else begin
            band <= band_force ? band_value : search_band;
            trim <= trim_force ? trim_value : table_trim;
        end

endmodule
