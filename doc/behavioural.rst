.. ------------------------------------------------------------------------------
.. behavioural.rst    behavioural loop in ngspice, as built
.. ------------------------------------------------------------------------------

==================
Behavioural loop
==================

The behavioural loop is the closed loop in ngspice with a Verilog-A
oscillator compiled by OpenVAF, XSPICE dividers, PFD and phase monitor,
behavioural sources for the pump and hold switch, the filter as ideal R1, C1
and C2, and the control logic of rtl/ run in Icarus through d_cosim. Every
value in it comes from params, the block measurements that model/blocks.py
makes at the corner of the run, or from tuning and hold decks run on the
corner's netlist by model/behavioural.py itself. It serves the two benches
that the transistor loop cannot run in time: the cold start from reset
(cold_start) and the model side of the phase-step comparison (loop).

1. Design
=========

The cells are in model/loop_cells.spice and the oscillators in
model/vco_banded.va (cold start) and model/vco_behav.va (phase step). The
oscillator emits the phase of the fourth divider's output (f / 16), so a
20 us cold start takes about a million time points. An adc_bridge turns that
output into a digital clock, and XSPICE d_fdiv stages give fb (divide by 2),
fb4 and ref4 (divide by 4). The parts and the values that set them are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Part
     - Model
     - Set by
   * - Oscillator
     - vco_banded: 1/f\ :sup:`2` quadratic in vctrl for each of 16 bands
     - Tuning decks of daystar/loop_decks.py at the corner (section 2)
   * - Dividers
     - d_fdiv, f / 16 to fb, fb to fb4, ref to ref4
     - N = 32
   * - PFD
     - Two d_dff reset through a d_and, input delays for the offset and an
       output delay for the loop delay
     - params reset, offset and delay
   * - Pump
     - Current sources of the gain at the trim code in use, off within 0.2 V
       of either rail
     - params icp_per_code (cold start) or icp (phase step)
   * - Hold switch
     - Conductance from vctrl to vmid while hold is high, pump off
     - Hold deck at the corner (section 3)
   * - Filter
     - R1 in series with C1, C2 in shunt
     - params r1, c1, c2 (every capacitance at vctrl)
   * - Phase monitor
     - Two d_dff that sample each clock 200 ps after the other's edge
     - threshold 200 ps
   * - Logic
     - rtl/\*.sv compiled by iverilog, d_cosim with simulation="ivlng"
     - The logic as built, its trim table included

Every XSPICE gate, bridge and flip-flop has its delay set to 1 ps, because
the default is 1 ns. These fixed delays are taken out of the PFD's own
delays, so the loop delay and the static offset are those of params. The
phase error is t_fb - t_ref at the PFD inputs on rising edges, positive when
fb is late, as in the transistor loop bench.

2. Oscillator fit
=================

The oscillator's frequency in band k is modelled as

   1 / f\ :sup:`2` = a\ :sub:`k` + b\ :sub:`k` u + c\ :sub:`k` u\ :sup:`2`,
   u = vctrl - 1.2 V,

fitted about vmid and carried on with its end slope beyond vmid ± 0.3 V.
1/f\ :sup:`2` is linear in the tank capacitance, so the bank's switches add.
The bands at vmid are measured at the corner with the loop bench's tuning
deck, which holds the oscillator with its loop loads. They are the bands
with one switch closed (14, 13, 11, 7), bands 15 and 0, and the lock band
that params name with its two neighbours. The four switch weights and a
second-order term of the bank follow from the six bank bands, and every band
measured at vmid keeps its own value, so the fit is exact at vmid where the
search ends. Band frequencies at vmid that params already carry from the
block measurement are reused, and each point is run once in a process.

The varactor's b and c come from the lock point in params (vlock, the target
frequency and kvco there). The curve of the lock band passes through the
target at vlock with the slope of kvco. Where vlock lies within 0.1 V of
vmid, c is set to zero and b is the slope. Bands between two lock bands take
b and c in proportion to their closed capacitance, and the others take those
of the nearest lock band. No tuning run is spent on the varactor.

The fit was checked at typ against eight tuning points that it does not use
(band 8 at vmid, bands 6 and 11 near their lock voltages, and bands 0 and 15
at 0.9 and 1.5 V), all from the loop bench's tuning deck in the run
directory of ``signoff sim -j 1 signoff/pll.toml cold_start --corner typ``
before the varactor runs were dropped. With the lock points of bands 6 and
11 the fit lies within 2 MHz of the points on the lock bands, 6.7 MHz off at
band 8, where the search takes its first step, and 8.5 MHz off at band 15 at
1.5 V, the point farthest from a lock band.

The oscillator model bounds its time step so that a time point falls within
10 fs after every crossing of its output. The adc_bridge places an edge on
the first time point past a crossing, so edges are placed to 10 fs without a
fine step everywhere. The phase is integrated on a unit capacitor, because
OpenVAF's idtmod, cross, timer, transition and absdelay compile but are
wrong.

3. Hold switch and vmid
=======================

While hold is high the pump is off and vctrl is tied to vmid through the
hold switch and the bias block's vmid source. The model takes vmid and both
resistances from the hold bench's netlist (benches/hold.sp) run at the
corner: vmid at the operating point and the resistances from its 1 kHz AC
run. The sum of the two resistances is the model's hold_ohm. The values
measured by the cold-start bench (hold.log in its run directory) are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - vmid, V
     - Hold switch, ohm
     - vmid source, ohm
   * - typ
     - 1.2045
     - 373
     - 1,044
   * - fast
     - 1.1998
     - 197
     - 932

4. Phase step
=============

phase_step runs the loop on one band with f = fref N + kvco (vctrl - vlock)
from params. As in the transistor loop bench, a settling run of 16 ns with
the reference copied from fb starts vctrl at vlock + preset, and the main
run repeats its edges and then steps the reference late by step and holds
it at fref. The phase errors of the two cycles before the step and of the
cycles after it are returned. The run uses a 2 ps maximum step and takes
about 1 s of CPU.

The settling run of the loop bench's two-run method (Transistor loop runs,
section 5) uses the same oscillator model at f/16 in front of the transistor
blocks from the CML-to-CMOS converter on. settling_deck builds that deck.
The oscillator's sine is shaped into the div4 output by tanh(g sin) / tanh(g),
where edge_gain chooses g so that the crossings of -30% and +30% of the
swing lie as far apart as those that the divider-chain deck measures on div4.

5. Cold start
=============

cold_start runs from power-up with vctrl at 0 V and the oscillator at the
frequency of band 0. rst_n is released at 40 ns, and the logic then runs its
own sequence (bias wait, band search with hold high, pull-in, lock
detection). The run first lasts 26 us after the release, and 60 us when it
has not locked by then. The lock time runs from the release to the later of
two instants: the last rise of locked, and the first reference edge after
the last phase error outside 25 ps. locked must be high at the end of the
run, and the run must go on for at least 5 us after the lock time. A
reference edge with no fb edge within half a period counts as outside. A
run that does not meet these rules raises NoLock.

Note that rst_n starts high and falls at 1 ns. Icarus sees no edge on an
input that starts low, and the fb4 flip-flops, which get no clock during
reset, would then stay unknown and the search would read unknown counts.

6. Results
==========

The cold start was run by the sign-off bench, with params measured at the
same corner by model/blocks.py (the switched C2 among them) and the trim
table of rtl/trim_table.sv. The results are listed below, from the
cold_start bench at each corner in the clean-clone CI run of 43b0729, where
it ran side by side with the rest of CI.

.. list-table::
   :header-rows: 1
   :widths: 12 14 10 12 18 34

   * - Corner
     - fref, MHz
     - Band
     - Trim (table)
     - Lock time, us
     - CPU of the bench, s
   * - typ
     - 487.5
     - 6
     - 4
     - 14.402
     - 1315 (both)
   * - typ
     - 512.5
     - 11
     - 1
     - 13.698
     -
   * - slow
     - 487.5
     - 10
     - 2
     - 14.402
     - 1201 (both)
   * - slow
     - 512.5
     - 14
     - 0
     - 13.698
     -
   * - fast
     - 487.5
     - 1
     - 13
     - 14.402
     - 1534 (both)
   * - fast
     - 512.5
     - 6
     - 4
     - 13.698
     -

Every case locks in the band nearest the target at vmid. The lock time is
set by the logic's own sequence, about 1755 clk cycles from the release, so
it is the same at every corner and scales with the reference period. Of the
bench's CPU time, the behavioural loop took 364 s at typ, 268 s at slow and
485 s at fast for both references. The rest is the block measurement, of
which the pump's switched runs are part.

The phase step is run by the loop bench, which compares it with the
transistor loop at the same corner (model_error_pct).

7. Limits of the model
======================

The pump's gain does not change with vctrl inside the window, and its
charge per edge follows the PFD pulses exactly, so spur and ripple are not
modelled. The oscillator has no amplitude and runs at full swing as soon as
en_vco rises. The phase monitor's threshold is exactly 200 ps, where the
circuit's spreads over 140 to 260 ps across corners. adc_bridge places each
edge on a time point, so edges carry up to 10 fs of placement error.

8. Tests
========

tests/test_behavioural.py checks the measurement code without a kit or a
simulator. The records in tests/cases/lock*.vcd are written by
tests/cases/make_lock_cases.py in the layout of ngspice's eprvcd. The cases
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - Known answer
   * - Edge errors
     - 12 ps late reads +12 ps and 7 ps early reads -7 ps, the nearest edge
       on either side is taken, an edge beyond half a period is missing
   * - Lock time
     - The later of the flag and the phase, 25 ps in either sign, a missing
       error counts as outside, 5 us of run after lock
   * - Recorded case
     - Lock at 21 ns from the phase, 31 ns with half the limit
   * - Never locks
     - Flag low or unknown at the end, phase out at the end, too little run
       after lock, and a cold start whose every run ends unlocked
   * - Worst frequency
     - The longer of two unequal lock times, in both orders
   * - Bad records
     - Garbled, truncated mid-line, cut at a line end, missing, or with no
       definitions, each fails
   * - Oscillator fit
     - A bank of unequal switches with a bent tuning curve is met within
       2e-5 at every band, a measured band is kept, a missing or non-tuning
       band fails
