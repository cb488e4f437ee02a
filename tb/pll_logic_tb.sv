`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// pll_logic_tb.sv    self-checking testbench of the control logic
// ------------------------------------------------------------------------------

module pll_logic_tb;

`include "vco_table.svh"
`include "trim_expected.svh"

    localparam real    VMID            = 1.2;
    localparam integer WINDOW          = 128;
    localparam integer BIAS_CYCLES     = 64;
    localparam integer VCO_CYCLES      = 64;
    localparam integer GUARD           = 12;
    localparam integer PULL_IN_CYCLES  = 256;
    localparam integer STEP_CYCLES     = GUARD + WINDOW + 2;
    localparam integer FINE_CYCLES     = GUARD + 2 * WINDOW + 2;
    localparam integer SEARCH_FULL     = 4 * STEP_CYCLES + 2 * FINE_CYCLES + 2;
    localparam integer SEARCH_SHORT    = 4 * STEP_CYCLES + FINE_CYCLES + 2;
    localparam integer SEARCH_MAX      = 1200;
    localparam integer LOCK_DELAY      = PULL_IN_CYCLES + 2 * WINDOW + 3;
    localparam integer END_BAND_LIMIT  = 720;
    localparam integer LONGEST_RUN     = 64;
    localparam real    SLIP_HIGH_LIMIT = 0.02;
    localparam integer CYCLE_LIMIT     = 4000000;

    // ------------------------------------------------------------------------------
    // Logic and loop
    // ------------------------------------------------------------------------------

    logic       clk, fb4, wide, rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic       reg_we;
    logic       en_bias, en_vco, en_div, hold, locked, cal_fail;
    logic [3:0] band, trim, expected_trim;

    pll_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .fb4      (fb4),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we   (reg_we),
        .reg_rdata(reg_rdata),
        .en_bias  (en_bias),
        .en_vco   (en_vco),
        .en_div   (en_div),
        .band     (band),
        .trim     (trim),
        .hold     (hold),
        .locked   (locked),
        .cal_fail (cal_fail),
        .wide     (wide)
    );

    loop_model model (
        .en_bias(en_bias),
        .en_vco (en_vco),
        .en_div (en_div),
        .band   (band),
        .trim   (trim),
        .hold   (hold),
        .clk    (clk),
        .fb4    (fb4),
        .wide   (wide)
    );

    // expected codes from the testbench's own table, never from rtl/
    assign expected_trim = 4'(trim_expected(band));

    // ------------------------------------------------------------------------------
    // Monitors, cleared at each case
    // ------------------------------------------------------------------------------

    integer cycle = 0;
    integer hold_rises, hold_falls, locked_rises, locked_falls, slips, wide_cycles;
    integer hold_rise_cycle, hold_fall_cycle, en_bias_cycle, en_vco_cycle;
    integer first_lock_cycle, cal_fail_cycle, locked_cycles, band_changes;
    logic   hold_before, locked_before, en_bias_before, en_vco_before, cal_fail_before;
    logic [3:0] band_before;

    task automatic clear_monitors();
        hold_rises      = 0;
        hold_falls      = 0;
        locked_rises    = 0;
        locked_falls    = 0;
        slips           = 0;
        wide_cycles     = 0;
        hold_rise_cycle = -1;
        hold_fall_cycle = -1;
        en_bias_cycle   = -1;
        en_vco_cycle    = -1;
        first_lock_cycle = -1;
        cal_fail_cycle  = -1;
        locked_cycles   = 0;
        band_changes    = 0;
    endtask

    always @(posedge clk) begin
        cycle = cycle + 1;
        if (hold === 1'b1 && hold_before !== 1'b1) begin
            hold_rises      = hold_rises + 1;
            hold_rise_cycle = cycle;
        end
        if (hold !== 1'b1 && hold_before === 1'b1) begin
            hold_falls      = hold_falls + 1;
            hold_fall_cycle = cycle;
        end
        if (locked === 1'b1 && locked_before !== 1'b1) begin
            locked_rises = locked_rises + 1;
            if (first_lock_cycle < 0) first_lock_cycle = cycle;
        end
        if (cal_fail === 1'b1 && cal_fail_before !== 1'b1 && cal_fail_cycle < 0) cal_fail_cycle = cycle;
        if (locked === 1'b1) locked_cycles = locked_cycles + 1;
        if (band !== band_before) band_changes = band_changes + 1;
        if (locked !== 1'b1 && locked_before === 1'b1) locked_falls = locked_falls + 1;
        if (en_bias === 1'b1 && en_bias_before !== 1'b1) en_bias_cycle = cycle;
        if (en_vco === 1'b1 && en_vco_before !== 1'b1)   en_vco_cycle = cycle;
        if (dut.slipped === 1'b1) slips = slips + 1;
        if (wide === 1'b1) wide_cycles = wide_cycles + 1;
        hold_before    = hold;
        locked_before  = locked;
        en_bias_before = en_bias;
        en_vco_before  = en_vco;
        cal_fail_before = cal_fail;
        band_before    = band;
    end

    // Every wait below is bounded, so this only ends a run that has gone
    // wrong in the testbench itself. It prints no summary.
    always @(posedge clk)
        if (cycle > CYCLE_LIMIT) begin
            $display("error: testbench ran past %0d cycles", CYCLE_LIMIT);
            $finish;
        end

    // ------------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------------

    integer failures = 0;
    integer cases    = 0;
    string  case_name;
    string  case_reason;
    bit     case_failed;

    task automatic begin_case(input string name);
        case_name   = name;
        case_reason = "";
        case_failed = 1'b0;
    endtask

    task automatic fail(input string reason);
        if (!case_failed)
            case_reason = reason;
        case_failed = 1'b1;
    endtask

    task automatic end_case();
        cases = cases + 1;
        if (case_failed) begin
            failures = failures + 1;
            $display("case %s FAIL: %s", case_name, case_reason);
        end else
            $display("case %s PASS", case_name);
    endtask

    task automatic note(input string text);
        $display("    %s", text);
    endtask

    // ------------------------------------------------------------------------------
    // Bands at vmid
    // ------------------------------------------------------------------------------

    function automatic real band_at_vmid(input integer code);
        return (vco_low_hz(code) + vco_high_hz(code)) / 2.0;
    endfunction

    function automatic real distance(input integer code, input real target);
        real difference;
        difference = band_at_vmid(code) - target;
        return difference < 0.0 ? -difference : difference;
    endfunction

    function automatic integer nearest_band(input real target);
        integer best;
        best = 0;
        for (int code = 1; code < 16; code++)
            if (distance(code, target) < distance(best, target))
                best = code;
        return best;
    endfunction

    // The fine compare reads each band within one count (fref / 16), so it
    // can take the second-nearest band only where the two distances differ
    // by less than two counts.
    function automatic bit band_acceptable(input integer chosen, input real fref);
        real target;
        integer best;
        target = 32.0 * fref;
        best   = nearest_band(target);
        if (chosen == best)
            return 1'b1;
        return distance(chosen, target) - distance(best, target) < 2.0 * fref / 16.0;
    endfunction

    // ------------------------------------------------------------------------------
    // Register access, driven on the falling edge
    // ------------------------------------------------------------------------------

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        data = reg_rdata;
    endtask

    // ------------------------------------------------------------------------------
    // Start-up and waits, counted in clk cycles
    // ------------------------------------------------------------------------------

    integer release_cycle;

    task automatic cold_start(input real fref, input integer seed);
        integer state, extra;
        real phase;
        state = seed;
        phase = ($unsigned($random(state)) % 4000) / 1000.0;
        extra = $unsigned($random(state)) % 8;
        rst_n    = 1'b0;
        reg_we   = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 8'd0;
        model.configure(fref, phase);
        repeat (4 + extra) @(negedge clk);
        clear_monitors();
        rst_n = 1'b1;
        release_cycle = cycle;
    endtask

    task automatic wait_locked(input integer limit, output integer taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            if (locked === 1'b1) begin
                taken = i + 1;
                break;
            end
        end
    endtask

    task automatic wait_unlocked(input integer limit, output integer taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            if (locked !== 1'b1) begin
                taken = i + 1;
                break;
            end
        end
    endtask

    task automatic wait_hold(input logic level, input integer limit, output integer taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            if (hold === level) begin
                taken = i + 1;
                break;
            end
        end
    endtask

    // 20 us of the cold-start row, in clk cycles of this reference
    function automatic integer lock_limit(input real fref);
        return $rtoi(20e-6 * fref / 4.0);
    endfunction

    // Cold start to lock, with the checks every locking case shares.
    task automatic start_and_lock(input real fref, input integer seed, output integer taken);
        cold_start(fref, seed);
        wait_locked(lock_limit(fref), taken);
        if (taken < 0)
            fail($sformatf("no lock within %0d cycles (band %0d, cal_fail %b)", lock_limit(fref), band, cal_fail));
    endtask

    // ------------------------------------------------------------------------------
    // Cases: reference range and window phases
    // ------------------------------------------------------------------------------

    task automatic case_range(input string name, input real fref, input integer seed);
        integer taken, search, best;
        begin_case(name);
        best = nearest_band(32.0 * fref);

        // the band is judged when the search ends, whether a lock follows or not
        cold_start(fref, seed);
        wait_hold(1'b1, 400, taken);
        wait_hold(1'b0, SEARCH_MAX, taken);
        if (taken < 0)
            fail("search did not end");
        else if (!band_acceptable(band, fref))
            fail($sformatf("band %0d chosen, nearest at vmid is %0d", band, best));
        wait_locked(lock_limit(fref) - (cycle - release_cycle), taken);
        if (taken < 0)
            fail($sformatf("no lock within %0d cycles (band %0d, cal_fail %b)", lock_limit(fref), band, cal_fail));
        else
            taken = cycle - release_cycle;
        search = hold_fall_cycle - hold_rise_cycle;
        if (taken < 0)
            note($sformatf("fref %.1f MHz, band %0d (nearest at vmid %0d), %0d searches, no lock",
                           fref / 1e6, band, best, hold_rises));
        else
            note($sformatf("fref %.1f MHz, band %0d (nearest at vmid %0d), search %0d cycles, lock after %0d cycles, %0d after release",
                           fref / 1e6, band, best, search, taken, first_lock_cycle - hold_fall_cycle));
        if (taken >= 0) begin
            if (!band_acceptable(band, fref))
                fail($sformatf("band %0d chosen, nearest at vmid is %0d", band, best));
            if (cal_fail !== 1'b0)
                fail("cal_fail set");
            if (hold_rises != 1 || hold_falls != 1)
                fail($sformatf("hold rose %0d and fell %0d times", hold_rises, hold_falls));
            if (search != SEARCH_FULL && search != SEARCH_SHORT)
                fail($sformatf("search took %0d cycles, %0d or %0d expected", search, SEARCH_FULL, SEARCH_SHORT));
            if (first_lock_cycle - hold_fall_cycle < LOCK_DELAY)
                fail($sformatf("locked %0d cycles after release, before two windows (%0d)",
                               first_lock_cycle - hold_fall_cycle, LOCK_DELAY));
            if (en_vco_cycle - en_bias_cycle != BIAS_CYCLES)
                fail($sformatf("en_vco rose %0d cycles after en_bias", en_vco_cycle - en_bias_cycle));
            if (hold_rise_cycle - en_vco_cycle != VCO_CYCLES)
                fail($sformatf("search began %0d cycles after en_vco", hold_rise_cycle - en_vco_cycle));
            if (en_div !== 1'b1)
                fail("en_div low");
            if (trim !== expected_trim)
                fail($sformatf("trim %0d against %0d from the table", trim, expected_trim));
            repeat (8 * WINDOW) @(posedge clk);
            if (locked !== 1'b1 || locked_falls != 0)
                fail("lock dropped within 8 windows");
        end
        end_case();
    endtask

    // Eleven references across the range, each from its own window phase.
    task automatic case_sweep();
        integer taken;
        real fref;
        string chosen;
        begin_case("reference_sweep");
        chosen = "";
        for (int point = 0; point <= 10; point++) begin
            fref = 487.5e6 + point * 2.5e6;
            start_and_lock(fref, 21 + point, taken);
            chosen = {chosen, $sformatf(" %0d", band)};
            if (band != nearest_band(32.0 * fref))
                chosen = {chosen, "*"};
            if (taken >= 0 && !band_acceptable(band, fref))
                fail($sformatf("band %0d at %.1f MHz, nearest at vmid %0d", band, fref / 1e6,
                               nearest_band(32.0 * fref)));
        end
        note($sformatf("bands from 487.5 to 512.5 MHz in 2.5 MHz steps (* not the nearest):%s", chosen));
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Cases: targets at and beyond the end bands
    // ------------------------------------------------------------------------------

    // Past the middle of an end band the loop is released on that band and
    // must lock there within END_BAND_LIMIT cycles of release.
    task automatic case_end_band_lock(input string name, input real target, input logic [3:0] end_band);
        integer taken;
        begin_case(name);
        start_and_lock(target / 32.0, 33, taken);
        if (taken >= 0) begin
            note($sformatf("%.3f GHz, band %0d, lock %0d cycles after release, vctrl %.3f V",
                           target / 1e9, band, first_lock_cycle - hold_fall_cycle, model.vctrl));
            if (band !== end_band)
                fail($sformatf("band %0d, expected %0d", band, end_band));
            if (first_lock_cycle - hold_fall_cycle > END_BAND_LIMIT)
                fail($sformatf("locked %0d cycles after release", first_lock_cycle - hold_fall_cycle));
            repeat (8 * WINDOW) @(posedge clk);
            if (locked !== 1'b1 || locked_falls != 0 || cal_fail !== 1'b0)
                fail("lock dropped or cal_fail set within 8 windows");
        end
        end_case();
    endtask

    // Beyond the reach of an end band the attempt must end in cal_fail within
    // END_BAND_LIMIT cycles of release, with the loop held and no new search
    // until a restart. With the pump dead the sum slips too slowly, so the
    // deadline itself must end the attempt. A shift of the whole band set
    // keeps the reference of that case inside the specified range.
    task automatic case_end_band_fail(input string name, input real target, input logic [3:0] end_band,
                                      input bit pump_dead, input real shift);
        integer taken, after_release;
        real released_vctrl;
        logic [7:0] status;
        begin_case(name);
        cold_start(target / 32.0, 1);
        model.drift = shift;
        wait_hold(1'b1, 400, taken);
        // the pump is idle under hold, and dead from the release on
        if (pump_dead)
            model.pump_on = 1'b0;
        wait_hold(1'b0, SEARCH_MAX, taken);
        if (taken < 0)
            fail("search did not end");
        else begin
            for (int i = 0; i < END_BAND_LIMIT + 8 && cal_fail !== 1'b1; i++) begin
                released_vctrl = model.vctrl;
                @(posedge clk);
            end
            after_release = cal_fail_cycle - hold_fall_cycle;
            note($sformatf("%.3f GHz, band %0d, cal_fail %b, %0d cycles after release (%.2f us), vctrl %.3f V before the hold",
                           target / 1e9, band, cal_fail, after_release, after_release * 4.0e6 * 32.0 / target,
                           released_vctrl));
            if (cal_fail !== 1'b1)
                fail($sformatf("no cal_fail within %0d cycles of release", END_BAND_LIMIT + 8));
            else if (after_release < PULL_IN_CYCLES + WINDOW)
                fail($sformatf("cal_fail %0d cycles after release, with no lock attempt", after_release));
            else if (after_release > END_BAND_LIMIT + 2)
                fail($sformatf("cal_fail %0d cycles after release", after_release));
            else if (pump_dead && after_release < END_BAND_LIMIT - 2)
                fail($sformatf("cal_fail %0d cycles after release, before the deadline", after_release));
            if (band !== end_band)
                fail($sformatf("band %0d, expected %0d", band, end_band));
            repeat (2) @(posedge clk);
            if (hold !== 1'b1)
                fail("loop not held after cal_fail");

            clear_monitors();
            repeat (16 * WINDOW) @(posedge clk);
            if (locked_rises != 0 || hold_falls != 0 || band_changes != 0)
                fail($sformatf("after cal_fail locked rose %0d times, hold fell %0d times, band changed %0d times",
                               locked_rises, hold_falls, band_changes));
            read_register(4'd3, status);
            if (status !== {end_band, 4'b0010})
                fail($sformatf("status reads %h", status));

            // only a restart from the register block searches again
            write_register(4'd0, 8'h08);
            read_register(4'd3, status);
            if (status[2:1] !== 2'b10)
                fail($sformatf("status reads %h after a restart", status));
        end
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Cases: drift after lock
    // ------------------------------------------------------------------------------

    // The oscillator drifts down until the band at 1.8 V is 100 MHz short of
    // the target; the loop must drop lock, search again and lock higher.
    task automatic case_drift();
        integer taken, first;
        real target, shortfall;
        begin_case("drift_past_reach");
        start_and_lock(500e6, 11, taken);
        first = band;
        if (taken >= 0) begin
            repeat (2 * WINDOW) @(posedge clk);
            clear_monitors();
            target    = 32.0 * 500e6;
            shortfall = target - vco_high_hz(first) - 100e6;
            model.drift_end  = shortfall;
            model.drift_step = shortfall / (4.0 * 2000.0);
            wait_unlocked(4000, taken);
            if (taken < 0)
                fail("locked stayed high");
            wait_hold(1'b1, 16 * WINDOW, taken);
            if (taken < 0)
                fail("no new search");
            wait_hold(1'b0, SEARCH_MAX, taken);
            wait_locked(lock_limit(500e6), taken);
            if (taken < 0)
                fail("no lock after the new search");
            note($sformatf("band %0d, then %0d after the drift of %.0f MHz; vctrl %.3f V",
                           first, band, shortfall / 1e6, model.vctrl));
            if (band <= first)
                fail($sformatf("band %0d after the drift, %0d before", band, first));
            repeat (4 * WINDOW) @(posedge clk);
            if (locked !== 1'b1)
                fail("lock dropped after the new search");
        end
        end_case();
    endtask

    // The loop rails at 1.8 V with the oscillator 0.1% slow and slips about
    // 0.13 fb4 cycles a window, with new searches disabled.
    task automatic case_slow_slip();
        integer taken, rises_after;
        real target;
        begin_case("slow_slip_s1");
        start_and_lock(500e6, 12, taken);
        if (taken >= 0) begin
            write_register(4'd0, 8'h01);
            repeat (2 * WINDOW) @(posedge clk);
            target = 32.0 * 500e6;
            model.drift_end  = 0.999 * target - vco_high_hz(band);
            model.drift_step = model.drift_end / (4.0 * 2000.0);
            wait_unlocked(4000, taken);
            if (taken < 0)
                fail("locked stayed high");
            repeat (200) @(posedge clk);
            clear_monitors();
            repeat (64 * WINDOW) @(posedge clk);
            note($sformatf("vctrl %.3f V, %0d slips of the sum and %0d wide cycles in 64 windows",
                           model.vctrl, slips, wide_cycles));
            if (model.vctrl < 1.799)
                fail($sformatf("vctrl %.3f V, not at the end of the window", model.vctrl));
            if (locked_rises != 0)
                fail($sformatf("locked rose %0d times while slipping", locked_rises));
            if (hold_rises != 0)
                fail("a search started with no_research set");
        end
        end_case();
    endtask

    // The pump stops when the search ends, so the loop runs free at vmid.
    task automatic case_dead_pump();
        integer taken, best;
        real fref;
        begin_case("dead_pump");
        best = nearest_band(16e9);
        fref = (band_at_vmid(best) + 40e6) / 32.0;
        cold_start(fref, 13);
        wait_hold(1'b1, 400, taken);
        wait_hold(1'b0, SEARCH_MAX, taken);
        model.pump_on = 1'b0;
        if (taken < 0)
            fail("search did not end");
        repeat (32 * WINDOW) @(posedge clk);
        note($sformatf("band %0d, 40 MHz off at vmid; %0d searches, %0d slips of the sum in 32 windows",
                       band, hold_rises, slips));
        if (locked_rises != 0)
            fail($sformatf("locked rose %0d times with the pump dead", locked_rises));
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Case: reset in the middle of a search
    // ------------------------------------------------------------------------------

    task automatic case_reset_in_search();
        integer taken;
        begin_case("reset_in_search");
        cold_start(500e6, 14);
        wait_hold(1'b1, 400, taken);
        repeat (300) @(posedge clk);
        #3;
        rst_n = 1'b0;
        #1;
        if ({en_bias, en_vco, en_div, hold, locked, cal_fail} !== 6'b0 || band !== 4'd0 ||
            trim !== 4'd0 || reg_rdata !== 8'd0)
            fail("outputs not cleared 1 ns after the reset edge");
        repeat (5) @(negedge clk);
        if ({en_bias, en_vco, en_div, hold} !== 4'b0)
            fail("outputs set while reset is held");
        clear_monitors();
        rst_n = 1'b1;
        wait_locked(lock_limit(500e6), taken);
        if (taken >= 0)
            note($sformatf("band %0d after the second start, lock after %0d cycles", band, taken));
        if (taken < 0)
            fail("no lock after reset");
        else if (!band_acceptable(band, 500e6))
            fail($sformatf("band %0d, nearest at vmid %0d", band, nearest_band(16e9)));
        if (hold_rises != 1)
            fail($sformatf("%0d searches after reset", hold_rises));
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Cases: register overrides
    // ------------------------------------------------------------------------------

    task automatic case_band_force();
        integer taken, nearest, changes;
        logic [3:0] previous;
        logic [7:0] status;
        begin_case("band_force");
        start_and_lock(500e6, 15, taken);
        nearest = band;
        if (taken >= 0) begin
            // forced to the band found, a restart locks with no search
            write_register(4'd1, 8'(nearest));
            clear_monitors();
            write_register(4'd0, 8'h0a);
            wait_unlocked(8, taken);
            if (taken < 0)
                fail("restart left locked high");
            wait_locked(8 * WINDOW, taken);
            if (taken < 0)
                fail("no lock at the forced band after a restart");
            if (hold_rises != 0)
                fail("restart searched with band_force set");

            // forced three bands low, the loop slips and no search starts
            write_register(4'd1, 8'(nearest - 3));
            repeat (2) @(posedge clk);
            if (band !== 4'(nearest - 3))
                fail($sformatf("band %0d, forced %0d", band, nearest - 3));
            read_register(4'd3, status);
            if (status[7:4] !== 4'(nearest - 3))
                fail($sformatf("status band %0d, forced %0d", status[7:4], nearest - 3));
            changes  = 0;
            previous = band;
            for (int i = 0; i < 32 * WINDOW; i++) begin
                @(posedge clk);
                if (band !== previous) changes = changes + 1;
                previous = band;
            end
            if (locked !== 1'b0)
                fail("locked high three bands off");
            if (hold_rises != 0 || changes != 0)
                fail($sformatf("%0d searches and %0d band changes while forced", hold_rises, changes));

            // released, a restart searches and finds the band again
            write_register(4'd0, 8'h08);
            wait_hold(1'b1, 8, taken);
            wait_hold(1'b0, SEARCH_MAX, taken);
            wait_locked(lock_limit(500e6), taken);
            note($sformatf("forced %0d and %0d, found %0d after release", nearest, nearest - 3, band));
            if (taken < 0 || band !== 4'(nearest))
                fail($sformatf("band %0d after release, %0d before", band, nearest));
        end
        end_case();
    endtask

    task automatic case_trim_force();
        integer taken;
        logic [7:0] value;
        begin_case("trim_force");
        start_and_lock(500e6, 16, taken);
        write_register(4'd2, 8'h03);
        write_register(4'd0, 8'h04);
        repeat (2) @(posedge clk);
        if (trim !== 4'd3)
            fail($sformatf("trim %0d with trim_force, value 3", trim));
        read_register(4'd4, value);
        if (value !== 8'h03)
            fail($sformatf("trim register reads %h, expected 03", value));
        read_register(4'd2, value);
        if (value !== 8'h03)
            fail($sformatf("trim_value reads %h", value));
        write_register(4'd0, 8'h00);
        repeat (2) @(posedge clk);
        if (trim !== expected_trim)
            fail($sformatf("trim %0d after release, table gives %0d", trim, expected_trim));
        read_register(4'd4, value);
        if (value !== {4'b0, expected_trim})
            fail($sformatf("trim register reads %h after release", value));
        note($sformatf("forced 3, then %0d from the table at band %0d", trim, band));
        end_case();
    endtask

    // A dead pump with the oscillator 150 MHz off makes the loop slip. With
    // no_research set no search starts; once cleared, one starts.
    task automatic case_no_research();
        integer taken;
        logic [7:0] value;
        begin_case("no_research");
        start_and_lock(500e6, 17, taken);
        if (taken >= 0) begin
            write_register(4'd0, 8'h01);
            read_register(4'd0, value);
            if (value !== 8'h01)
                fail($sformatf("control reads %h, expected 01", value));
            clear_monitors();
            model.pump_on = 1'b0;
            model.drift   = 150e6;
            repeat (32 * WINDOW) @(posedge clk);
            if (locked_falls != 1 || locked !== 1'b0)
                fail("lock not dropped by the slip");
            if (hold_rises != 0)
                fail("searched with no_research set");
            write_register(4'd0, 8'h00);
            wait_hold(1'b1, 8 * WINDOW, taken);
            if (taken < 0)
                fail("no search once no_research was cleared");
            model.pump_on = 1'b1;
            model.drift   = 0.0;
            wait_hold(1'b0, SEARCH_MAX, taken);
            wait_locked(lock_limit(500e6), taken);
            if (taken < 0)
                fail("no lock after the search");
            note($sformatf("%0d slips of the sum while no_research was set, band %0d after", slips, band));
        end
        end_case();
    endtask

    task automatic case_restart();
        integer taken, first;
        logic [7:0] value;
        begin_case("restart");
        start_and_lock(500e6, 18, taken);
        first = band;
        if (taken >= 0) begin
            clear_monitors();
            write_register(4'd0, 8'h08);
            read_register(4'd0, value);
            if (value !== 8'h00)
                fail($sformatf("control reads %h after restart", value));
            if (hold_rises != 1 || locked !== 1'b0)
                fail("restart did not start a search");
            wait_hold(1'b0, SEARCH_MAX, taken);
            wait_locked(lock_limit(500e6), taken);
            if (taken < 0)
                fail("no lock after restart");
            if (band !== 4'(first))
                fail($sformatf("band %0d after restart, %0d before", band, first));
        end
        end_case();
    endtask

    task automatic case_registers();
        integer taken;
        logic [7:0] value;
        begin_case("register_reads");
        start_and_lock(500e6, 19, taken);
        if (taken >= 0) begin
            read_register(4'd3, value);
            if (value !== {band, 4'b0001})
                fail($sformatf("status reads %h when locked at band %0d", value, band));
            write_register(4'd1, 8'ha5);
            write_register(4'd2, 8'h5a);
            read_register(4'd1, value);
            if (value !== 8'h05) fail($sformatf("band_value reads %h", value));
            read_register(4'd2, value);
            if (value !== 8'h0a) fail($sformatf("trim_value reads %h", value));
            for (int address = 5; address < 16; address++) begin
                read_register(4'(address), value);
                if (value !== 8'h00) fail($sformatf("address %0d reads %h", address, value));
            end
        end

        // reset clears every written bit
        write_register(4'd0, 8'h07);
        read_register(4'd0, value);
        if (value !== 8'h07) fail($sformatf("control reads %h, expected 07", value));
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int address = 0; address < 4; address++) begin
            read_register(4'(address), value);
            if (value !== 8'h00) fail($sformatf("address %0d reads %h after reset", address, value));
        end
        read_register(4'd4, value);
        if (value !== {4'b0, expected_trim}) fail($sformatf("trim reads %h after reset", value));
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Case: targets a quarter of a band step from a band
    // ------------------------------------------------------------------------------

    // Each target lies a quarter of the way from one band of a neighbouring
    // pair to the other, so the fine compare must keep exactly the nearer.
    task automatic case_quarter_targets();
        integer taken, nearest, wrong, seed;
        real low, high, target;
        string missed;
        begin_case("quarter_targets");
        wrong  = 0;
        seed   = 40;
        missed = "";
        for (int code = 0; code < 15; code++)
            for (int side = 0; side < 2; side++) begin
                low     = band_at_vmid(code);
                high    = band_at_vmid(code + 1);
                target  = side == 0 ? low + 0.25 * (high - low) : low + 0.75 * (high - low);
                nearest = code + side;
                if (nearest_band(target) != nearest)
                    fail($sformatf("testbench: %.4f GHz is nearest to band %0d", target / 1e9, nearest_band(target)));
                cold_start(target / 32.0, seed);
                seed = seed + 1;
                wait_hold(1'b1, 400, taken);
                wait_hold(1'b0, SEARCH_MAX, taken);
                repeat (2) @(posedge clk);
                if (taken < 0 || band !== 4'(nearest)) begin
                    wrong  = wrong + 1;
                    missed = {missed, $sformatf(" %.4f GHz gave %0d for %0d,", target / 1e9, band, nearest)};
                end
            end
        note($sformatf("30 targets a quarter step from bands 0 to 15, %0d not on the nearest band%s", wrong, missed));
        if (wrong != 0)
            fail($sformatf("%0d of 30 targets not on the nearest band", wrong));
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Case: one flagged reference cycle at each phase against clk
    // ------------------------------------------------------------------------------

    task automatic case_wide_each_phase();
        integer taken, searched;
        string cleared;
        begin_case("wide_each_phase");
        start_and_lock(500e6, 30, taken);
        cleared = "";
        for (int phase = 0; phase < 4 && taken >= 0; phase++) begin
            repeat (4 * WINDOW) @(posedge clk);
            if (locked !== 1'b1) begin
                fail($sformatf("locked low before the flagged cycle at phase %0d", phase));
                break;
            end
            clear_monitors();
            model.forced_phase = phase;
            wait_unlocked(16, taken);
            if (taken < 0)
                cleared = {cleared, " kept"};
            else
                cleared = {cleared, $sformatf(" %0d", taken)};
            if (taken < 0) begin
                fail($sformatf("a flagged cycle at phase %0d left locked high", phase));
                taken = 0;
            end else begin
                // a loss of lock starts a new search
                wait_hold(1'b1, 16, searched);
                if (searched < 0)
                    fail($sformatf("no new search after the flagged cycle at phase %0d", phase));
                else
                    wait_hold(1'b0, SEARCH_MAX, searched);
                wait_locked(lock_limit(500e6), taken);
                if (taken < 0)
                    fail($sformatf("no lock again after the flagged cycle at phase %0d", phase));
            end
        end
        note($sformatf("flagged cycle at phases 0 to 3, locked cleared after (cycles):%s", cleared));
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Case: lock rules, window by window
    // ------------------------------------------------------------------------------

    // While rules_on, every window of the detector is replayed from its own
    // count with the rules of architecture section 5.6 (slip at +-2, lock
    // after a run of clean windows that doubles with every loss from 2 to 64),
    // and locked and slipped must follow one cycle later. The phase monitor
    // is off in the model, so only the frequency sum acts.
    bit     rules_on = 1'b0;
    integer rules_detect, rules_sum, rules_clean, rules_need, rules_windows;
    integer rules_errors, rules_slips, rules_losses, rules_rises;
    bit     rules_locked, rules_slipped;
    string  rules_first_error, rules_runs;

    task automatic clear_rules();
        rules_detect      = 0;
        rules_sum         = 0;
        rules_clean       = 0;
        rules_need        = 2;
        rules_windows     = 0;
        rules_errors      = 0;
        rules_slips       = 0;
        rules_losses      = 0;
        rules_rises       = 0;
        rules_locked      = 1'b0;
        rules_slipped     = 1'b0;
        rules_first_error = "";
        rules_runs        = "";
    endtask

    always @(posedge clk) begin : rules
        integer window_count;
        if (rules_on) begin
            if (locked !== rules_locked || dut.slipped !== rules_slipped) begin
                if (rules_errors == 0)
                    rules_first_error = $sformatf("after window %0d locked %b and slipped %b, the rules give %b and %b",
                                                  rules_windows, locked, dut.slipped, rules_locked, rules_slipped);
                rules_errors = rules_errors + 1;
            end
            rules_slipped = 1'b0;

            if (dut.detect !== 1'b1) begin
                rules_detect = 0;
                rules_sum    = 0;
                rules_clean  = 0;
                rules_need   = 2;
                rules_locked = 1'b0;
            end else begin
                rules_detect = rules_detect + 1;
                if (dut.count_done === 1'b1 && rules_detect > WINDOW) begin
                    rules_windows = rules_windows + 1;
                    window_count  = dut.count;
                    rules_sum     = rules_sum + window_count - WINDOW;
                    if (rules_sum > 1 || rules_sum < -1) begin
                        rules_slipped = 1'b1;
                        rules_slips   = rules_slips + 1;
                        if (rules_locked) begin
                            rules_losses = rules_losses + 1;
                            rules_need   = rules_need < LONGEST_RUN ? 2 * rules_need : LONGEST_RUN;
                            rules_runs   = {rules_runs, $sformatf(" %0d", rules_need)};
                        end
                        rules_locked = 1'b0;
                        rules_sum    = 0;
                        rules_clean  = 0;
                    end else begin
                        rules_clean = rules_clean + 1;
                        if (rules_clean >= rules_need && !rules_locked) begin
                            rules_locked = 1'b1;
                            rules_rises  = rules_rises + 1;
                        end
                    end
                end
            end
        end
    end

    // After lock the pump stops and the oscillator runs 0.025 fb4 counts a
    // window slow, so the sum slips about every 80 windows, each loss
    // doubles the run needed, and the run reaches 64 windows and stays there.
    task automatic case_lock_rules();
        integer taken;
        begin_case("lock_rules");
        cold_start(500e6, 31);
        model.monitor_on = 1'b0;
        clear_rules();
        rules_on = 1'b1;
        wait_locked(lock_limit(500e6), taken);
        if (taken < 0)
            fail($sformatf("no lock within %0d cycles", lock_limit(500e6)));
        else begin
            if (first_lock_cycle - hold_fall_cycle != LOCK_DELAY)
                fail($sformatf("locked %0d cycles after release, %0d expected",
                               first_lock_cycle - hold_fall_cycle, LOCK_DELAY));
            write_register(4'd0, 8'h01);
            model.pump_on = 1'b0;
            model.drift   = -0.025 / WINDOW * 32.0 * 500e6;
            repeat (720 * WINDOW) @(posedge clk);
        end
        rules_on = 1'b0;
        note($sformatf("first lock %0d cycles after release; %0d windows, %0d slips, %0d losses, %0d rises; runs after each loss:%s",
                       first_lock_cycle - hold_fall_cycle, rules_windows, rules_slips, rules_losses, rules_rises, rules_runs));
        if (rules_errors != 0)
            fail($sformatf("%0d cycles against the rules, first %s", rules_errors, rules_first_error));
        if (taken >= 0 && rules_losses < 7)
            fail($sformatf("%0d losses of lock, too few to reach the run of %0d", rules_losses, LONGEST_RUN));
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Case: a slow slip with new searches disabled
    // ------------------------------------------------------------------------------

    // The loop rails at 1.8 V with the oscillator 3e-5 slow. The sum hardly
    // moves, and the phase offset stays under 200 ps for a few windows of
    // each beat, so locked must stay low for all but SLIP_HIGH_LIMIT of the
    // 400 windows after the first loss.
    task automatic case_slow_slip_3e5();
        integer taken;
        real target;
        begin_case("slow_slip_3e5");
        start_and_lock(500e6, 32, taken);
        if (taken >= 0) begin
            write_register(4'd0, 8'h01);
            repeat (2 * WINDOW) @(posedge clk);
            target = 32.0 * 500e6;
            model.drift_end  = (1.0 - 3e-5) * target - vco_high_hz(band);
            model.drift_step = model.drift_end / (4.0 * 2000.0);
            wait_unlocked(16000, taken);
            if (taken < 0)
                fail("locked stayed high");
            clear_monitors();
            repeat (400 * WINDOW) @(posedge clk);
            note($sformatf("vctrl %.3f V; after the first loss locked rose %0d times, high %0d of %0d cycles (%.2f%%); %0d slips of the sum, %0d wide cycles",
                           model.vctrl, locked_rises, locked_cycles, 400 * WINDOW,
                           100.0 * locked_cycles / (400.0 * WINDOW), slips, wide_cycles));
            if (model.vctrl < 1.799)
                fail($sformatf("vctrl %.3f V, not at the end of the window", model.vctrl));
            if (locked_cycles > SLIP_HIGH_LIMIT * 400 * WINDOW)
                fail($sformatf("locked high for %0d of %0d cycles", locked_cycles, 400 * WINDOW));
            if (hold_rises != 0)
                fail("a search started with no_research set");
        end
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        rst_n     = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = 4'd0;
        reg_wdata = 8'd0;
        clear_monitors();

        case_range("range_low_seed1",  487.5e6, 1);
        case_range("range_low_seed2",  487.5e6, 2);
        case_range("range_low_seed3",  487.5e6, 3);
        case_range("range_high_seed1", 512.5e6, 1);
        case_range("range_high_seed2", 512.5e6, 2);
        case_range("range_high_seed3", 512.5e6, 3);
        case_range("centre_seed1",     500e6,   1);
        case_sweep();
        case_quarter_targets();
        case_end_band_lock("end_band0_14p664", 14.664e9, 4'd0);
        case_end_band_lock("end_band15_17p327", 17.327e9, 4'd15);
        case_end_band_fail("end_band0_14p4", 14.4e9, 4'd0, 1'b0, 0.0);
        case_end_band_fail("end_band15_17p6", 17.6e9, 4'd15, 1'b0, 0.0);
        case_end_band_fail("below_band0", 0.97 * band_at_vmid(0), 4'd0, 1'b0, 0.0);
        case_end_band_fail("above_band15", 1.03 * band_at_vmid(15), 4'd15, 1'b0, 0.0);
        case_end_band_fail("end_band0_deadline", 15.96e9, 4'd0, 1'b1, 16e9 - band_at_vmid(0));
        case_drift();
        case_slow_slip();
        case_slow_slip_3e5();
        case_wide_each_phase();
        case_lock_rules();
        case_dead_pump();
        case_reset_in_search();
        case_band_force();
        case_trim_force();
        case_no_research();
        case_restart();
        case_registers();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
