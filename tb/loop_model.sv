`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// loop_model.sv    phase-domain loop around the control logic
// ------------------------------------------------------------------------------

module loop_model (
    input  logic       en_bias,
    input  logic       en_vco,
    input  logic       en_div,
    input  logic [3:0] band,
    input  logic [3:0] trim,
    input  logic       hold,
    output logic       clk,
    output logic       fb4,
    output logic       wide
);

`include "vco_table.svh"

    localparam real N          = 32.0;
    localparam real VMID       = 1.2;
    localparam real ICP        = 500e-6;
    localparam real R1         = 12.9e3;
    localparam real C_TOTAL    = 5.42e-12;
    localparam real WIDE_LIMIT   = 200e-12;
    localparam real SWITCH_DELAY = 5e-9;
    localparam real SWITCH_TAU   = 15e-9;
    localparam real NEVER        = 1.0;

    // ------------------------------------------------------------------------------
    // Case settings
    // ------------------------------------------------------------------------------

    real    fref         = 500e6;
    real    drift        = 0.0;
    real    drift_step   = 0.0;
    real    drift_end    = 0.0;
    bit     pump_on      = 1'b1;
    bit     monitor_on   = 1'b1;
    integer forced_phase = -1;

    // ------------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------------

    real    now;
    real    ref_next;
    real    fb_next;
    real    fb_phase;
    real    fb_target;
    real    frequency;
    real    vctrl;
    real    cycle_offset;
    real    pulse_start;
    real    last_error;
    integer pfd_state;
    integer ref_edges;
    integer fb_edges;
    integer generation;
    logic [3:0] band_seen;
    real    switch_offset;
    real    switch_at;

    initial begin
        clk          = 1'b0;
        fb4          = 1'b0;
        wide         = 1'b0;
        band_seen    = 4'd0;
        switch_offset = 0.0;
        switch_at    = 0.0;
        now          = 0.0;
        ref_next     = 1.0 / fref;
        fb_phase     = 0.0;
        fb_target    = 1.0;
        vctrl        = VMID;
        cycle_offset = 0.0;
        pulse_start  = 0.0;
        last_error   = 0.0;
        pfd_state    = 0;
        ref_edges    = 0;
        fb_edges     = 0;
        generation   = 0;
        frequency    = 0.0;
        fb_next      = NEVER;
    end

    // ------------------------------------------------------------------------------
    // New case: reference, divider phase and drift
    // ------------------------------------------------------------------------------

    task automatic configure(input real fref_hz, input real start_phase);
        now          = $realtime * 1e-9;
        fref         = fref_hz;
        ref_next     = now + 1.0 / fref;
        fb_phase     = start_phase;
        fb_target    = $floor(start_phase) + 1.0;
        vctrl        = VMID;
        drift        = 0.0;
        drift_step   = 0.0;
        drift_end    = 0.0;
        pump_on      = 1'b1;
        monitor_on   = 1'b1;
        forced_phase = -1;
        pfd_state    = 0;
        cycle_offset = 0.0;
        last_error   = 0.0;
        fb4          = 1'b0;
        fb_edges     = 0;
        wide         = 1'b0;
        generation   = generation + 1;
        update_frequency();
    endtask

    // ------------------------------------------------------------------------------
    // Oscillator, linear in vctrl between the table's two points
    // ------------------------------------------------------------------------------

    function automatic real tuning(input real low, input real high, input real v);
        return low + (high - low) * (v - VCO_VCTRL_LOW) / (VCO_VCTRL_HIGH - VCO_VCTRL_LOW);
    endfunction

    function automatic real gain_hz_per_v();
        return (vco_high_hz(band) - vco_low_hz(band)) / (VCO_VCTRL_HIGH - VCO_VCTRL_LOW);
    endfunction

    // The bank reaches a new band after SWITCH_DELAY and then settles
    // exponentially. Both figures are assumptions of this model, not
    // measurements of the oscillator.
    function automatic real settling(input real time_s);
        real elapsed;
        elapsed = time_s - switch_at - SWITCH_DELAY;
        return elapsed <= 0.0 ? 1.0 : $exp(-elapsed / SWITCH_TAU);
    endfunction

    function automatic real bank_hz(input logic [3:0] code, input real time_s);
        return tuning(vco_low_hz(code), vco_high_hz(code), vctrl) + switch_offset * settling(time_s);
    endfunction

    // a switch during settling starts from where the bank has got to
    always @(band) begin : band_switch
        real time_s, previous;
        time_s        = $realtime * 1e-9;
        previous      = bank_hz(band_seen, time_s);
        band_seen     = band;
        switch_offset = previous - tuning(vco_low_hz(band), vco_high_hz(band), vctrl);
        switch_at     = time_s;
    end

    function automatic bit running();
        return en_bias && en_vco && en_div;
    endfunction

    task automatic update_frequency();
        if (hold)
            vctrl = VMID;
        if (running())
            frequency = bank_hz(band_seen, now) + drift;
        else
            frequency = 0.0;
        if (frequency > 0.0 && fb_phase >= fb_target)
            fb_next = now;
        else if (frequency > 0.0)
            fb_next = now + (fb_target - fb_phase) * N / frequency;
        else
            fb_next = now + NEVER;
    endtask

    // ------------------------------------------------------------------------------
    // Pump and filter
    // ------------------------------------------------------------------------------

    // The integral path moves vctrl by the pump charge on C1 + C2. The
    // proportional path (the drop on R1) advances the divider phase, limited
    // so that vctrl with that drop stays inside the tuning window.
    task automatic pump(input real offset);
        real current, headroom, proportional;
        last_error = offset;
        if (!pump_on || hold || !running())
            return;

        current = ICP * (1.0 + (trim - 8.0) / 32.0);
        vctrl   = vctrl + current * offset / C_TOTAL;
        if (vctrl > VCO_VCTRL_HIGH) vctrl = VCO_VCTRL_HIGH;
        if (vctrl < VCO_VCTRL_LOW)  vctrl = VCO_VCTRL_LOW;

        proportional = offset;
        if (offset > 0.0) begin
            headroom = (VCO_VCTRL_HIGH - vctrl) / (current * R1 * fref);
            if (proportional > headroom) proportional = headroom;
        end else begin
            headroom = (VCO_VCTRL_LOW - vctrl) / (current * R1 * fref);
            if (proportional < headroom) proportional = headroom;
        end
        fb_phase = fb_phase + gain_hz_per_v() * current * R1 * proportional / N;
    endtask

    // ------------------------------------------------------------------------------
    // Tri-state PFD, pulses split at each edge of a slip
    // ------------------------------------------------------------------------------

    task automatic reference_edge();
        real width;
        bit  flagged;
        if (pfd_state == 0) begin
            pfd_state   = 1;
            pulse_start = now;
        end else if (pfd_state < 0) begin
            width     = now - pulse_start;
            pfd_state = 0;
            pump(-width);
            if (width > cycle_offset) cycle_offset = width;
        end else begin
            width       = now - pulse_start;
            pulse_start = now;
            pump(width);
            if (width > cycle_offset) cycle_offset = width;
        end

        // ref4
        ref_edges = ref_edges + 1;
        if (ref_edges % 2 == 0)
            clk = ~clk;

        // phase monitor: the offset seen in the reference cycle just ended
        flagged = monitor_on && cycle_offset > WIDE_LIMIT;
        if (forced_phase == ref_edges % 4) begin
            flagged      = 1'b1;
            forced_phase = -1;
        end
        wide <= #0.3 flagged;
        cycle_offset = 0.0;

        if (drift_step != 0.0) begin
            drift = drift + drift_step;
            if ((drift_step > 0.0 && drift > drift_end) || (drift_step < 0.0 && drift < drift_end)) begin
                drift      = drift_end;
                drift_step = 0.0;
            end
        end
    endtask

    task automatic feedback_edge();
        real width;
        fb_edges = fb_edges + 1;
        if (fb_edges % 2 == 0)
            fb4 = ~fb4;

        if (pfd_state == 0) begin
            pfd_state   = -1;
            pulse_start = now;
        end else if (pfd_state > 0) begin
            width     = now - pulse_start;
            pfd_state = 0;
            pump(width);
            if (width > cycle_offset) cycle_offset = width;
        end else begin
            width       = now - pulse_start;
            pulse_start = now;
            pump(-width);
            if (width > cycle_offset) cycle_offset = width;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Event loop
    // ------------------------------------------------------------------------------

    initial begin : events
        real    next, wait_ns;
        integer seen;
        forever begin
            seen = generation;
            next = ref_next < fb_next ? ref_next : fb_next;
            wait_ns = next * 1e9 - $realtime;
            if (wait_ns < 0.0) wait_ns = 0.0;
            #(wait_ns);

            if (seen == generation) begin
                if (frequency > 0.0)
                    fb_phase = fb_phase + (next - now) * frequency / N;
                now = next;

                if (next == fb_next) begin
                    if (fb_phase < fb_target)
                        fb_phase = fb_target;
                    fb_target = fb_target + 1.0;
                    if (running())
                        feedback_edge();
                end
                if (next == ref_next) begin
                    ref_next = ref_next + 1.0 / fref;
                    reference_edge();
                end
                if (!running()) begin
                    pfd_state = 0;
                    fb4       = 1'b0;
                end
                update_frequency();
            end
        end
    end

endmodule
