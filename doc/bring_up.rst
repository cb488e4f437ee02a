.. ------------------------------------------------------------------------------
.. bring_up.rst    closing the loop, model first, then transistors
.. ------------------------------------------------------------------------------

==============
Loop bring-up
==============

The loop was first closed on behavioural blocks in ngspice, and the
transistor blocks were then swapped in one group at a time. Every figure below
names the deck or command that made it and its corner. Phase error is
t_fb - t_ref at the PFD inputs, taken at half of vdd12 on rising edges, so a
negative error means fb leads.

1. Behavioural loop
===================

The oscillator is a Verilog-A model (model/vco_behav.va) compiled by OpenVAF
into build/models/vco_behav.osdi by the rule in model/models.mk. Its
frequency is f0 + kvco (vctrl - v0) + kvco2 (vctrl - v0)\ :sup:`2`. The phase
is integrated on a unit capacitor and the output is the sine of the phase of
f / divide, so divide=16 gives the fourth divider's 1 GHz output and
divide=1 the tank. OpenVAF's event and delay operators are not used, because
they compile but are wrong.

The remaining cells are in model/loop_cells.spice. The feedback divider is an
XSPICE d_fdiv between an adc_bridge and a dac_bridge. The PFD is a pair of
d_dff flip-flops reset by a d_and whose 200 ps delay sets the reset pulse.
The pump is a pair of matched current sources, and the filter is R1, C1 and C2
as ideal elements. Every XSPICE delay is set explicitly (1 to 10 ps) because
the default is 1 ns. The loop values are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Quantity
     - Value
   * - f0 at v0
     - 16 GHz at 1.2 V
     - Icp
     - 500 uA
   * - Kvco
     - 330 MHz/V
     - R1
     - 12.9 kohm
   * - N
     - 32 (f/16 and d_fdiv by 2)
     - C1
     - 5.1 pF
   * - fref
     - 500 MHz
     - C2
     - 0.32 pF

2. Phase-step run
=================

model/loop_behav.sp starts with vctrl 20 mV above the lock voltage
(6.6 MHz high) and fb leading ref by 30 ps, so the two disturbances add. It
runs 40 reference cycles, prints the per-cycle error and writes it with
wrdata. model/loop_behav_hold.sp is the same run with the pump held off.
The per-cycle error is measured by model/phase_error.ctl, which fails the run
when a reference cycle has no fb edge. Both decks use a 0.25 ps time step,
because the adc bridges place edges on the time grid. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Deck
     - Cycle 1 (ps)
     - Worst of cycles 31 to 40 (ps)
     - CPU time
   * - model/loop_behav.sp
     - -30.18
     - +1.12
     - 3.0 s
   * - model/loop_behav_hold.sp
     - -30.18
     - -62.38
     - 3.0 s

The closed loop crosses zero near cycle 23 and ends with the small overshoot
of a type-II loop recovering from a frequency step. With the pump held off the
error grows by 0.83 ps a cycle, as the 6.6 MHz offset predicts. A full-rate
variant (divide=1 and d_fdiv by 32) stays within 3.0 ps of the f/16 deck in
every cycle at the same CPU time.

3. Swapping in transistor blocks
================================

model/swap.py runs the loop with chosen groups of blocks as their transistor
subcircuits from circuits/ and the rest as the model. The groups are listed
below in the order in which they were swapped.

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
     - Model in its place
   * - core
     - pfd, charge_pump, loop_filter
     - core_behav
   * - cmos
     - cml_to_cmos, div2_cmos
     - div_behav by 2 on the model's f/16 output
   * - hbt
     - div2_first, div2_hbt (three stages)
     - model oscillator at f/16
   * - vco
     - vco, coil, out_buffer
     - model oscillator at the tank (divide=1)

The script takes the model header as an argument (a corner's models, .temp
and the supply parameters), so signoff's header can be passed in place of a
hand-run one. Bias currents come from circuits/bias.spice when it exists, and
from bench current sources otherwise, and every bias output that no present
block receives ends in a diode of the receiving kind. Control bits reach the
blocks through level_shift from 1.2 V levels, with the trim code at 8. Each
block is loaded as in circuits/pll_top.spice, with the same estimated wire
loads. The filter's C2 counts on the oscillator's varactors, so a model
oscillator driven by the transistor pump is loaded with a 111 fF cap_cmim, the
varactors' small-signal capacitance at vctrl 1.2 V (typ). The model core's C2
is reduced by the same amount when the transistor oscillator is present.

The 3.3 V supply starts at 75% of its value and reaches it in 0.5 ns, which
gives the HBT dividers an operating point, while the other supplies start at
their values. With the transistor oscillator, a first run can measure its
frequency in the chosen band at vctrl of 1.0, 1.2 and 1.4 V with all its
loads, and the lock voltage is interpolated from it. In band 8 at the typical
corner this gave 15.893, 15.971 and 16.052 GHz, so Kvco is about 400 MHz/V
there and the lock voltage is 1.272 V.

A first run with the reference held low finds the first fb edge after a
settling time of 15 ns, during which the pump is in hold with vmid at the
preset. The main run starts the reference 30 ps after that fb edge and
releases hold 0.5 ns after the first reference edge, so the first cycle shows
the step before any correction. The settling time is needed because the
converter's start-up moves the fb phase by about 115 ps in its first 12 ns.
The model pump has no hold switch, so an .ic presets vctrl instead. The time
step is 1.25 ps (50 steps a 16 GHz cycle). The converter runs took vdd33 from
zero, which no block in them uses, and every other run used the settings
described here. The runs are listed below, all at
the typical corner unless stated.

.. list-table::
   :header-rows: 1

   * - Transistor groups
     - Run
     - Cycle 1 (ps)
     - Worst of cycles 31 to 40 (ps)
     - CPU time
   * - none
     - swap.py
     - -30.00
     - +1.38
     - 1.1 s, and 0.3 s for the first-edge run
   * - core
     - swap.py --swap core
     - -30.22
     - +8.34
     - 403 s, and 65 s
   * - cmos
     - swap.py --swap cmos
     - -30.00
     - +1.89
     - 106 s, and 23 s
   * - cmos
     - swap.py --swap cmos, slow corner
     - -30.00
     - +2.09
     - 100 s, and 20 s
   * - cmos
     - swap.py --swap cmos, fast corner
     - -30.00
     - +1.65
     - 104 s, and 22 s
   * - cmos, hbt
     - swap.py --swap cmos,hbt
     - -30.00
     - +1.62
     - 434 s, and 92 s
   * - cmos, hbt, vco
     - swap.py --swap cmos,hbt,vco --vlock 1.2719 --band 8
     - -30.00
     - -0.53
     - 1411 s, and 274 s
   * - core, from zero
     - swap.py --swap core --from-zero --settle 20e-9
     - -30.23
     - -232.91, not settled
     - 320 s, and 61 s
   * - core, from zero
     - swap.py --swap core --from-zero --settle 60e-9
     - -30.23
     - +85.84, not settled
     - 398 s, and 140 s
   * - all four
     - swap.py --swap core,cmos,hbt,vco --vlock 1.2719 --band 8 --from-zero
       --settle 20e-9
     - -30.22
     - +337.71, not settled
     - 1185 s, and 236 s

With the four HBT stages swapped in, the chain divides the model's 1.18 Vpp
tank at 16.01 GHz with 0.42 to 0.57 Vpp between stages. Its error stays
within 1.02 ps of the model's run in every cycle, which is within the model's
1.25 ps edge grid at this time step. The transistor pump settles at +7 to
+8 ps, where the model pump settles near +1.4 ps, and this offset is the
static phase error of the PFD and pump. The run with the oscillator group
predates the varactor correction above, so vctrl carried 0.32 pF and the
varactors.

The whole loop on transistors has no operating point in ngspice, although
each group alone has one, so it was started from zero supplies with no
operating point (section 4). Started that way, the loop did not settle in 40
cycles. Under hold, vctrl sat near 1.19 V instead of the 1.292 V preset, and
within 18 ns of the release it fell to 0.59 V, although fb was late and called
for UP current. The oscillator dropped to 15.67 GHz, and the loop then pulled
in with vctrl near 2.1 V at 16.11 GHz. The error peaked at +507 ps in cycle
18 and was falling by 14 ps a cycle at cycle 40, with no cycle slip. The pump
group alone started the same way shows the same fall of vctrl after the
release, while from its operating point it locks as listed above. With a
60 ns settle, vctrl under hold still creeps from 1.107 V to 1.165 V against
1.22 V, so the pump relaxes from a zero start over far more than 60 ns. The
whole loop has therefore not yet been run from a settled pump. A run from zero
would need a settle of some hundreds of nanoseconds at about 12 s of CPU time
a simulated nanosecond, and it was not run.

The whole transistor loop is now the bench loop (daystar/loop_decks.py, run by
model/pll_model.py loop, which adds the model comparison), which
starts from an operating point as failures section 7.3 describes. It finds
the lock voltage in the loop itself, which at typ lies 30 mV above the
tuning deck's (1.3468 V against 1.3167 V in band 8). Two runs of it at the
typical corner are listed below, the second with the pump's inputs held at
their idle levels (--pump-off), so the loop does not act.

.. list-table::
   :header-rows: 1

   * - Run
     - Cycle 1 (ps)
     - Cycle 40 (ps)
     - lock_error_ps
     - CPU time
   * - signoff sim -j 1 signoff/pll.toml loop --corner typ
     - -46.46
     - -16.75
     - 16.753
     - 417 s settling, 1091 s main run
   * - the same, bench command given --pump-off
     - -30.67
     - -76.95
     - 76.955
     - 417 s settling, 1086 s main run

With the pump held off the error grows by 1.17 ps a cycle, as the 20 mV
preset (about 8 MHz) predicts, so the lock row fails on a loop that does
not act. The closed loop's first cycle shows -46.46 ps rather than the 30
ps step, because its pump acts on the static phase error before the step.
The feedback edges of its main run before the step have not yet been
compared with those of the settling run. The settling and main runs took
1508 s of CPU time at typ. The tuning runs took about 93 s in an earlier
run of the bench (1394.6 s in all, less 219.6 s of settling and 1082 s of
main run), so one run takes about 27 minutes, under 30, and the
specification's two-run method is not needed there.

4. Faults found during bring-up
===============================

The faults below were met while closing the loop. Each is listed with the
fix or workaround that the runs above use, and two of them remain open.

.. list-table::
   :header-rows: 1

   * - Symptom
     - Cause
     - Fix
   * - The model's output stood still in transient, although the operating
       point was right.
     - At the transient's initial solution ngspice's OSDI sets only the tran
       flag and drops ddt, so the phase node had no equation and settled at
       about 4.7e13.
     - The phase is pinned to phase0 while the time is zero.
   * - ngspice ended with a segmentation fault and an empty log.
     - Bench bias currents for blocks that were not in the deck fed floating
       nodes.
     - Only the currents that a present block receives are sourced.
   * - With the converter swapped in, the step grew to -114 ps and the loop
       was still 17 ps off after 40 cycles.
     - The converter's AC coupling and self-bias settle over about 12 ns and
       move the fb phase by 115 ps.
     - The pump is held for 15 ns before the step.
   * - With the HBT dividers swapped in, the operating point failed with
       "Timestep too small".
     - No operating point was found for the divider chain with every supply
       at its value.
     - vdd33 ramps up over the first 0.5 ns.
   * - With every supply ramped from zero, all four HBT stages stayed
       balanced with no output.
     - The bias block does not start on a supply ramp. Every output stays
       under 0.13 uA after 20 ns, with ramps of 1 ns and 10 ns and with en
       raised after the supplies. From its operating point it gives 100.0 uA.
     - Open in the bias block. The swap runs ramp only vdd33, which the bias
       does not use.
   * - With the oscillator swapped in, two of three tuning runs stopped at
       their first time step with "Timestep too small".
     - vdd33 ramped from zero left the first divider's mirror in a state
       that the first step could not leave.
     - vdd33 starts at 75% of its value.
   * - With the pump swapped in, the transient's initial solution failed in
       the bias core, while a plain operating point of the same deck passed.
     - The .ic on vctrl together with the default gmin stepping. More
       Newton iterations or a smaller gmin did not help.
     - The transistor pump's hold presets vctrl instead of an .ic, and
       gminsteps is raised to 200.
   * - With every group swapped in, no operating point was found, although
       each group alone started.
     - Not found with the swap decks. More gmin steps, source steps, Newton
       iterations and nodesets from the sub-decks' operating points all
       failed, with the bias block and with bench currents in its place.
       The transistor loop later showed the cause: with no input,
       cml_to_cmos rested at its trip point, so div2_cmos and the PFD sat
       between states (see the design failures, section on the loop).
     - swap.py --from-zero starts every supply and logic level at zero with
       no operating point, presets vctrl and the filter's zero node, and takes
       the bias currents from the bench, because the bias block does not start
       on a ramp.
