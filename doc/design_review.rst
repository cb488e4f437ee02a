.. ------------------------------------------------------------------------------
.. design_review.rst    faults found in the plan, and their cover
.. ------------------------------------------------------------------------------

=============================
daystar-clock design review
=============================

1. Findings of the first review
===============================

The plan was reviewed before design work by reading and arithmetic, with no
circuit simulation. Five faults were found and fixed in the plan. Each is
listed below with the case that failed, its severity, the fix, the test or run
that covers it, and whether that cover exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and status
   * - R1
     - With 32-cycle search windows one fb4 count is 500 MHz, three band
       steps. At 487.5 MHz the search ends two bands high, vctrl would need
       0.36 V and the loop never locks.
     - high
     - Binary steps count 128 cycles (125 MHz a count). A fine compare of
       the result and its neighbour counts both fb4 edges over 256 cycles.
       Cold start is budgeted at 13.8 us.
     - Logic bench cases at both ends of the reference range, and
       cold_start at 487.5 and 512.5 MHz at every corner.
   * - R2
     - A band-code trim that follows the nominal f\ :sup:`3` mis-trims the
       cap corners by up to 17%, and with a Vbe/R pump reference the
       bandwidth spans 6.8 to 14.1 MHz.
     - high
     - Pump current is a temperature-flat voltage across an rppd of the
       filter's kind. Offset-biased varactor slices, 3.1% trim steps
       (Icp = Inom x (1 + (trim - 8) / 32)), and a trim table chosen over
       three corners and three output frequencies.
     - Built into bias, vco and charge_pump. Model rows bandwidth and
       phase_margin at 15.6, 16.0 and 16.4 GHz, the generated trim table,
       and the halved pump mirror fault on bandwidth.
   * - R3
     - One count a 128-cycle window accepts 125 MHz of error, so a slipping
       loop or a start-up band 125 MHz short is declared locked.
     - high
     - A running sum of (count - target) over windows, lost at +-2. The
       cold-start lock time also needs the phase error within 25 ps to the
       end of the run.
     - Logic bench case drift_past_reach, and cold_start. See also case S1
       below.
   * - R4
     - With a 14.8 to 17.3 GHz band set the fast corner reaches 15.60 GHz
       exactly, and the slow corner leaves 31% overlap.
     - medium
     - Band set 14.6 to 17.5 GHz, about 165 MHz steps, 400 MHz or more of
       tuning a band.
     - vco_bands rows bands_low, bands_high and bands_overlap at every
       corner, and the crossings run once outside CI.
   * - R5
     - After a 60 ps step the error over cycles 31 to 40 is still 8 to 13
       ps, plus 12.5 ps of static error against 25 ps. The 40-cycle run may
       exceed 30 minutes a corner.
     - medium
     - A 30 ps step with vctrl 20 mV above the lock voltage found at the
       corner. The run time is measured at the first lock.
     - lock_typ and lock_corners on the loop bench, its recorded CPU time,
       and one run with the pump held off (lock_error_ps 76.955 at typ,
       against 16.753 with the pump acting; Loop bring-up, section 3).

2. Findings of the second review
================================

A second reading of the plan gave the cases below. Each was checked with the
shortest simulation that shows it, or, for a part that is not built, its rule
was written into that part's description.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and status
   * - S1
     - A loop that slips slowly (vctrl at its end, 0.1% low) loses only
       0.128 fb4 cycles a window, so the slip sum takes 8 to 16 windows to
       reach -2. If the sum restarts, locked rises again within two
       windows, and a dead pump after a search slips one count in two
       windows.
     - high
     - Lock is also judged by phase. The 1.2 V cell phase_monitor flags a
       reference cycle whose ref-to-fb offset exceeds about 200 ps, and the
       flag clears locked and restarts both windows. The sum restarts at
       each attempt.
     - Logic bench cases slow_slip_s1 and dead_pump (Control logic,
       section 9), and the project row monitor_threshold (140 to 260 ps)
       on the phase_monitor bench at every corner.
   * - S2
     - During the band search hold ties vctrl to vmid, but the pump keeps
       driving. With 1 kohm in the hold path the pump moves vctrl by up to
       0.5 V (165 MHz), so neighbouring bands read the target count.
     - high
     - While hold is high both pump currents are steered to the replica
       node. The hold switch is at most 1 kohm and vmid at most 2 kohm.
     - Project row hold_pull (hold bench, at most 10 mV): 8.44, 7.73 and
       9.53 mV at typ, slow and fast, hold switch 373, 745 and 197 ohm, vmid
       1044, 1176 and 932 ohm (``signoff sim -j 1 signoff/pll.toml hold``
       at each corner). The peak is edge feedthrough of about 100 ps, and
       the mean offset is under 0.2 mV. The cold-start model measures these
       resistances from the hold deck at its corner.

3. Findings on the first transistor loop
========================================

The first transistor loop was read netlist by netlist, with its benches and
the waveforms of a clean-clone CI run (D1 to D6), and the plan was read again
after it changed (E1 to E4). Each finding is listed below with its fix, the
test or run that covers it, and its state. Figures name their runs, and
PFD and charge pump, section 5, records the repair attempts of the pump.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and status
   * - D1
     - The DN out-switch gate had one stage more than the UP gate, balanced
       by sizing at typ. pfd_cp's zero-charge offset spanned -36 to +16 ps
       over vctrl and samples at slow.
     - high
     - UP and DN paths of the same structure with a skew within 5 ps. Three
       drive schemes were tried and none worked at slow, so the first
       landing's drive stands.
     - pfd_cp prints the widths, arrival and skew at the switch gates (skew
       -87 to -38 ps over the corners). static_phase stays pending. The
       locked loop's own offset came mostly from fb's slow edge, which a
       three-stage fb driver removed (Design failures, section 14), and
       lock_corners is met (3.9, 9.2 and 4.4 ps at typ, slow and fast,
       signoff sim -j 1 signoff/pll.toml loop on 0b95f41).
   * - D2
     - The shifted pulses reached the switches about 550 ps after the edge,
       lasted about 450 ps and were skewed by tens of picoseconds, and about
       38 fC moved and returned at each edge.
     - high
     - Pulses within about 300 ps of the edge, about 250 ps wide, at most
       12 fC moved. Not achieved, because each hv stage takes 100 to 130 ps
       at slow.
     - pfd_cp prints arrival (471 to 906 ps) and charge per edge (33 to
       111 fC). ref_spur stays pending at slow.
   * - D3
     - The pump's gain fell to about 220 uA at vctrl 0.6 V against about
       500 uA at 1.2 V.
     - medium
     - Gain within +-10% of its vmid value where the loop can sit. It holds
       over 1.1 to 1.4 V at every corner only, and the window comparator
       that would restart the search outside it is not built.
     - pfd_cp prints the gain and the sink and source headroom at 0.6, 1.2
       and 1.8 V. The cause (out switches in triode at the window ends) and
       three attempts are in PFD and charge pump, section 6. A window
       comparator at 1.1 and 1.4 V would restart the search at lock points
       that the search itself picks, so it is not built, and the item is
       open.
   * - D4
     - The tank swing spreads from 1.24 V at slow to 2.82 V at fast.
     - medium
     - Judged by the jitter estimate. The oscillator's share is 0.018 to
       0.052 ps and never the largest source (the dividers or the pump
       are), so no swing
       regulation is added.
     - Model bench jitter by source at every corner (Random-jitter
       estimate, section 4).
   * - D5
     - The loop bench tuned over vmid +-0.15 V only, so a target whose
       nearest band locks 0.25 V from vmid stopped the bench.
     - medium
     - The bench tunes across the whole window, takes the band whose lock
       voltage is nearest vmid, and accepts any reference of the range.
     - Runs at 487.5 and 512.5 MHz at typ, 19.25 and 22.37 ps (Transistor
       loop runs, section 2). Closed.
   * - D6
     - The transistor loop took about 26 minutes of CI time at each corner
       before the model was added.
     - medium
     - One settling run instead of two, its node voltages as hints for the
       main run, and the step placed inside the main run.
     - CPU time of every bench at every corner (Bench CPU time). The
       bench takes the two-run method at fast (Transistor loop runs,
       section 5), whose runs took 1478 s of CPU in the clean-clone CI run
       of 7b0fd3f, where the whole loop took 1684 s at typ and 1598 s at
       slow, and that CI run took 43 minutes. Closed.
   * - E1
     - Where the gain falls the loop stays locked at 4.8 or 13 MHz and no
       search starts.
     - high
     - As D3. The trim table is chosen over the nine lock points with the
       gain measured at each, so bandwidth holds at the lock points.
     - bandwidth met at every corner. phase_margin is met after the loop
       filter moved its zero down (C1 15.3 pF, R1 11.9 kohm, Design
       failures, section 15), 57.24 degrees worst at slow (signoff sim -j 1
       signoff/pll.toml model --corner slow on 0b95f41).
   * - E2
     - A larger C2 cannot buy the spur margin, since at 1 pF the phase
       margin falls to 42 degrees.
     - high
     - Total capacitance at vctrl at most 0.4 pF and at most 12 fC moved at
       each edge. The model measures about 0.41 pF, of which the pump's
       output is 0.21 to 0.26 pF.
     - The model prints every capacitance at vctrl. ref_spur stays pending
       (-41.94 dBc at slow).
   * - E3
     - 12.5 ps of offset was budgeted and -36 ps measured.
     - high
     - The offset is budgeted term by term at 0.6, 1.2 and 1.8 V, under
       15 ps with mismatch. The gate-width term alone is -74 to -8 ps.
     - pfd_cp prints the terms (PFD and charge pump, section 4).
       static_phase stays pending.
   * - E4
     - The loop comparison on absolute errors counted the static offset a
       second time, and the bench had no time to spare.
     - high
     - model_error_pct compares each loop's error relative to its own error
       in the cycle before the step. The cold start and the jitter estimate
       are benches of their own.
     - model_agreement on the loop bench at every corner, and the CPU time
       record. The model's pump offset is read with the loop's own fb edge,
       which took the row from 113.5% to 19.4% at slow. At fast the row
       compares the model with the two-run method's settling run, 13.12% in
       the clean-clone CI run of 7b0fd3f (Loop model, section 6), which
       P3 below replaced by the ten transistor cycles. The time is as under
       D6. Closed.

4. Findings on the logic, the model and the corners
===================================================

The landing of the logic, the model and the corners was read with its
clean-clone CI run, the loop logs at each corner, the RTL and its testbench,
and the model and noise scripts, and the plan was read again after it
changed (F1 to F3). Each finding is listed below with its fix, its cover and
its state.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and status
   * - P1
     - UP and DN each cross about six hv stages after the 1.2 V decision,
       and the PMOS and NMOS out switches need gates of opposite sense, so
       the two paths differ by a stage and are skewed by 38 to 75 ps.
     - high
     - A drive in which UP and DN switch at the crossing of signals from
       identical drivers, with no hv logic chain after the decision.
     - Open. The redesign of the PFD and pump follows the layout.
       static_phase and ref_spur stay pending.
   * - P2
     - The model read the pump's output capacitance with both switches off,
       so the phase margin left out the charge that pu and nd exchange with
       vctrl in every cycle.
     - high
     - The pump's part of C2 is read while it switches at the lock offset,
       and that C2 is used in the bandwidth, the phase margin, the noise
       transfers and the behavioural loop. The spur estimate keeps the idle
       value.
     - The model bench prints C2 by part at every lock point (filter, wires,
       oscillator, pump idle and pump switching; Loop model, section 4).
       With the first replica amplifier the switching share was 303 to
       353 fF and the margin 48.04 to 48.71 degrees at slow. phase_margin
       stays pending at 52.81 degrees at slow after three recorded attempts
       (Loop model, section 4.1).
   * - P3
     - At fast the model was compared with the two-run method's settling
       run, whose oscillator is the model's own.
     - high
     - The whole loop at fast was shortened by a breakpoint end, a coarser
       time step and an earlier step, each measured against its error
       (Transistor loop runs, section 6). No set both fitted 30 minutes with
       margin and kept model_error_pct at slow (28.51% with the step after
       8.5 ns), and the unchanged whole loop gave 21.33% there. Fast keeps
       the two-run method, and the model is compared there with its ten
       transistor cycles from their own start.
     - model_agreement on the loop bench, at typ and slow against the whole
       transistor loop and at fast against the ten-cycle run (Transistor
       loop runs, section 5.8). In the clean-clone CI run of 43b0729 it
       gave 8.96% at typ, 21.63% at slow and 56.51% at fast. Three recorded
       attempts (Loop model, section 6.1) took both loops at fast from the
       last copied cycle with the step that the transistor pump sees,
       measured the model there at the ten-cycle loop's own lock voltage,
       and took every preset from the lock voltage that the compared run
       shows before its step. The clean-clone CI run of 2960505 gave 7.93%
       at typ, 16.86% at slow and 3.35% at fast, and the row is met. The
       whole loop at fast does not fit 30 minutes. Closed.
   * - P4
     - Every pump and bias noise source was windowed by the duty d, which
       holds only for noise much wider than fref, and the noise transfers
       left out the sampling delay and the switched C2.
     - medium
     - Each source is windowed by its own spectrum (d squared below fref, d
       above), and the transfers come from the phase margin's loop.
     - The model bench prints jitter by source at every lock point of every
       corner (Random-jitter estimate, section 3), 0.144 to 0.196 ps in the
       clean-clone CI run of 43b0729, with the dividers the largest source
       at fast and typ and the pump at slow. Closed.
   * - L1
     - wide lasted one reference cycle and was sampled on clk, so three
       flagged cycles in four were never seen.
     - high
     - wide sets a flag asynchronously, and clk clears it after the
       synchroniser has taken it. wide clears locked and the run of clean
       windows only.
     - Logic bench case wide_each_phase, which failed on 05a56aa and passes
       since 945d7fa (Control logic, section 9). Closed.
   * - L2
     - The trim cases took their expected codes from rtl/trim_table.sv
       itself.
     - high
     - The expected codes come from tb/trim_expected.svh, which the trim
       generator writes from the model's lock points.
     - Every case checks trim against that table. A test applies a patch
       that changes one code of rtl/trim_table.sv to a copy and expects the
       bench to fail. Closed.
   * - L3
     - The fine compare, the lock and slip windows and the band-switch
       transient were untested.
     - high
     - Targets three quarters of the way between neighbouring bands, a
       case that replays every window against the lock rules, a band
       switch that settles over 15 ns, and the wrong-side neighbour as a
       planted fault.
     - Cases quarter_targets (30 of 30) and lock_rules, and the planted
       fault fine_wrong_side on logic_bench. Closed.
   * - L4
     - A slowly slipping loop with new searches disabled was declared
       locked again two windows after each slip.
     - medium
     - After each loss the run of clean windows that raises locked doubles
       from 2 to 64. The first lock after a search keeps two windows.
     - Case slow_slip_3e5 (locked high for at most 2% of 400 windows) and
       lock_rules, and cold_start at every corner. Closed.
   * - L5
     - Targets that only band 0 or band 15 reaches set cal_fail with no
       lock attempt.
     - medium
     - The loop is released on the end band, and cal_fail is set only if
       that attempt fails.
     - Cases end_band0_14p664 and end_band15_17p327. Closed.
   * - A1
     - benches/loop.py and the model imported each other, and models/ sat
       beside model/.
     - low
     - One folder for the model, and the deck builders that both use in one
       module below them.
     - The model is in model/, and the loop decks, runs and checks in
       daystar/loop_decks.py. tests/test_layers.py fails when benches/ and
       model/ import each other. Closed.
   * - F1
     - With the switching figure in C2 the phase margin falls below 55
       degrees unless the switching share is budgeted.
     - high
     - About 70 fF of switching share above idle, or a filter of C1 10 pF,
       R1 5.75 kohm and about 1.1 mA.
     - The replica amplifier with a 0.25 pF reservoir brought the switching
       share to 48 to 127 fF over the nine lock points. Smaller pu and nd
       nodes and a filter of C1 10.2 pF and R1 5.98 kohm with the pump
       doubled were tried and did not raise the margin (Loop model, section
       4.1). Open, with P1.
   * - F2
     - The drive row of the plan had been met by a trial that failed, and
       P1's small nodes, replica gate levels and UP headroom were missing.
     - high
     - The pfd and charge_pump rows carry identical drivers, replica gate
       levels, small or cascoded nodes and an UP headroom budget.
     - Open, with P1.
   * - F3
     - An end-band attempt that cannot lock never ended, because wide flags
       restarted every window.
     - high
     - No lock within 6 us (720 clk cycles) of release sets cal_fail and
       holds the loop. The frequency sum runs on through wide flags, and
       only the register block restarts the search.
     - Cases end_band0_14p4, end_band15_17p6 and end_band0_deadline, and
       the deadline of 718 to 722 cycles. Closed.
   * - T1
     - Band and trim held while -40 to 125 C moves the loop: outside 8 to
       12 MHz at ff, and below 8 MHz at ss calibrated at -40 C.
     - high
     - None kept; a 42 fF reset broke model_agreement and static_phase.
     - Drift bench rows, pending (Design failures, section 35). Open.
