.. ------------------------------------------------------------------------------
.. flow.rst    logic place-and-route datasheet
.. ------------------------------------------------------------------------------

============
Logic flow
============

1. Design
=========

The control logic (module pll_logic, Control logic datasheet) is taken from
rtl/ to a routed block by the stock OpenROAD flow of $FLOW_HOME (ORFS, with
OpenROAD 26Q2 and Yosys 0.69) on the ihp-sg13g2 standard cells. The project
holds only the flow's settings, the constraints and a script. The flow runs
unchanged in a folder of its own under build/, or under the bench's
$SIGNOFF_DIR, and never in $FLOW_HOME or the source tree. The routed block is
then timed once at each corner, and the bench prints the worst setup and hold
slack of the two corners and the router's violation count.

The files are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - flow/config.mk
     - Settings of the stock flow (section 2)
   * - flow/pll_logic.sdc
     - Clocks, port delays and exceptions (section 3)
   * - flow/pins.tcl
     - Sides of the pins
   * - flow/tracks.tcl
     - Routing tracks on the cells' grid
   * - flow/fastroute.tcl
     - Global-routing layers and capacity adjustment
   * - flow/final_timing.tcl
     - Timing of the routed block at one corner (section 4)
   * - flow/logic_flow.py
     - Runs the flow and the final timing, prints the figures
   * - flow/routed_image.py
     - PNG of the final GDS, in KLayout

``python3 flow/logic_flow.py FOLDER`` runs the flow in FOLDER/orfs after
emptying it. It is the flow bench of signoff/pll.toml, with no corners
because it times its own slow and fast Liberty corners, and ``make flow``
runs it in build/flow and also writes doc/plots/logic_routed.png.

2. Settings
===========

Every setting that differs from the platform's default is listed below.

.. list-table::
   :header-rows: 1
   :widths: 32 26 42

   * - Variable
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - The sources are SystemVerilog
   * - ABC_CLOCK_PERIOD_IN_PS
     - 7000
     - fb4, the faster clock
   * - CORNERS
     - slow fast
     - The flow repairs both corners, not one
   * - SLOW_LIB_FILES, FAST_LIB_FILES
     - 1.08 V and 125 C, 1.32 V and -40 C
     - The kit's two corner libraries
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns
     - Room for the 5% derate of the final timing
   * - CORE_UTILIZATION
     - 40%
     - A 260 um square die at about 43% use, which routes with no
       violation left
   * - IO_CONSTRAINTS
     - flow/pins.tcl
     - Register interface on the left, fb4 and wide at the bottom, static
       controls on the right towards the level shifters
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree's leaves and root
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - The platform's tracks miss the cells' grid (Tool notes, section 6)
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - In place of the platform's 0.05, with the tracks above (Tool notes,
       section 6)
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - No decap cells
   * - NUM_CORES, OR_SEED
     - 1, 1
     - One core and a fixed router seed, so a run repeats exactly

Metal fill is not drawn (USE_FILL is not set).

3. Constraints
==============

The SDC names ports and clocks only, never a register or a module's pin, so
it holds when registers are renamed or merged. Synthesis merges the top Gray
and binary bits of each fb4 count (the crossing starts at fall_binary[9], not
fall_gray[9]), and a list of registers would miss that bit.

The clocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Clock
     - Period
     - Basis
   * - clk
     - 7.8 ns
     - ref4 at 128.1 MHz, the top of the reference range over 4
   * - fb4
     - 7.0 ns
     - Above the 136 MHz that fb4 reaches at the top of band 15 during the
       search (Control logic datasheet, section 6). Both edges are used

The port delays are listed below, each against clk.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Ports
     - Delay
     - Basis
   * - reg_addr, reg_wdata, reg_we (input)
     - 1.56 ns
     - 20% of the period
   * - reg_rdata, locked, cal_fail (output)
     - 1.56 ns
     - 20% of the period
   * - band, trim, hold, en_bias, en_vco, en_div (output)
     - 0
     - Static after the search, so each gets the whole period
   * - rst_n, wide (input)
     - 0
     - Needed before their bound, or OpenSTA leaves them untimed

The exceptions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Exception
     - Reason
   * - set_max_delay 7.0 -ignore_clock_latency from clock fb4 to clock clk,
       and set_false_path -hold on the same paths
     - The Gray-coded counts must reach the first synchroniser stage within
       one fb4 period, so that a sample never mixes two count changes
   * - set_max_delay 2.0 -ignore_clock_latency from rst_n and wide, and
       set_false_path -hold from them
     - Both are synchronised. The bound keeps their nets short and covers
       every path from the port, through an asynchronous set or reset pin
       too

No clock groups are declared, because a group would cut the bounded fb4
paths as well. No register path runs from clk to fb4, and the path from
rst_n to the fb4 reset synchroniser is covered by the bound on rst_n.

4. Final timing
===============

After routing, flow/final_timing.tcl times 6_final.odb with the SPEF that
the flow's OpenRCX extracted in its last step (6_final.spef), once at each
corner in an OpenROAD session that holds only that corner's Liberty. Clocks
are propagated, and cells and nets are derated by 0.95 early and 1.05 late.
setup_slack_ns is the worst max slack of the two corners over every path
group, which includes the bounds of section 3 and the recovery checks, and
hold_slack_ns is the worst min slack. route_violations is the detailed
router's last count, from its log, which must equal the number of entries in
its report (5_route_drc.rpt).

The bench fails, with a non-zero exit, when any of the following occurs:

- the flow stops, or a result, log, report or metric is missing;
- read_sdc or read_spef prints anything, since a pattern that matches no
  port is only a warning in OpenSTA;
- check_setup prints anything (an unclocked register, an unconstrained
  endpoint or a combinational loop);
- a slack line cannot be read or holds no number (INF, when no path is
  timed);
- the router's count and its report disagree.

The bench log holds, for each corner, the three worst setup and hold paths of
each path group, the worst fb4 crossing, and any max slew, capacitance or
fanout violator.

5. Results
==========

The results are listed below, from ``signoff sim -j 1 signoff/pll.toml flow
--corner typ --out build/flow-sim`` on commit ee62662 (the routed gate
netlist with the kit's Liberty). ``make flow`` on the same commit routed the
same layout (the flow's per-step odb hashes agree) and printed the same
figures.

.. list-table::
   :header-rows: 1
   :widths: 48 26 26

   * - Quantity
     - slow
     - fast
   * - setup slack, worst
     - 1.579 ns
     - 1.826 ns
   * - hold slack, worst
     - 0.254 ns
     - 0.109 ns
   * - worst setup path
     - rst_n to clk_reset, 2 ns bound
     - rst_n to clk_reset, 2 ns bound
   * - worst setup slack of clk paths
     - 3.929 ns
     - 5.756 ns
   * - worst setup slack of fb4 paths
     - 4.713 ns
     - 6.053 ns
   * - fb4 crossing slack, 7 ns bound
     - 6.442 ns
     - 6.774 ns
   * - worst hold path
     - fall_meta[5] to fall_sync[5]
     - fall_meta[5] to fall_sync[5]

The block itself is listed below.

.. list-table::
   :header-rows: 1
   :widths: 48 52

   * - Quantity
     - Value
   * - standard cells
     - 1229, of which 224 flip-flops, 55 clock buffers and 93 timing repair
       buffers (7999 fill cells besides)
   * - cell area
     - 21673 um2
   * - die
     - 259.6 x 259.6 um (67392 um2)
   * - core
     - 224.16 x 223.02 um (49992 um2)
   * - utilisation
     - 43.4%
   * - route violations
     - 0 (after four iterations of the detailed router)
   * - antenna violations
     - 0 nets, 0 pins (the flow's check_antennas)
   * - wire length
     - 29040 um, on Metal2 to Metal4
   * - run time of the flow
     - 210 s wall and 211 s CPU on one core (bench run), 256 s and 257 s
       (make flow, on a busier machine)

The worst setup slack is that of the 2 ns bound on rst_n, and the clk and
fb4 paths keep 3.9 ns or more. The worst hold slack is that of the
synchroniser's two stages at fast, where the flow repaired with a margin of
0.1 ns and no derate.

The figures above are of the RTL of commit ee62662. On the present RTL
(the wide flag, the doubling runs, the end-band attempts and the trim table
regenerated with the switched C2) the flow bench in the clean-clone CI run
of 43b0729 printed the figures below.

.. list-table::
   :header-rows: 1
   :widths: 48 52

   * - Quantity
     - Value
   * - setup slack, worst
     - 1.579 ns at slow (1.826 ns at fast)
   * - hold slack, worst
     - 0.110 ns at fast (0.259 ns at slow)
   * - route violations
     - 0
   * - standard cells
     - 1460, of which 247 flip-flops
   * - cell area
     - 25777 um2
   * - die and core
     - 75592 um2 and 57039 um2
   * - utilisation
     - 45.2%
   * - run time of the flow
     - 483 s wall and 394 s CPU on one core, side by side with the rest of
       CI

The routed block is shown below (doc/plots/logic_routed.png, generated by
``make flow`` on commit ee62662 from 6_final.gds by flow/routed_image.py).

.. image:: plots/logic_routed.png

6. Checks not made
==================

The flow's ``make lvs`` is not used. As installed it exits 0 and only prints
that LVS is not supported on this platform, because KLAYOUT_LVS_FILE is
commented out in the platform's configuration. The bench runs no KLayout DRC
either, and with no metal fill drawn such a run would report the global
density rules. IR drop is not judged.

7. Verification
===============

tests/test_flow.py (pytest) reads inputs in tests/cases written for it: a
timing log gives its setup and hold slack, a missing section, a missing or
garbled slack line and an INF slack fail, check_setup and read_sdc output
fails, the worst of two corners is taken in either order, the router's count
is read from a log and checked against its report, and a missing report or
metric fails. Each of the 21 cases was seen to fail with a slip put into
flow/logic_flow.py in the working tree of commit ee62662 and then removed
(such as max in place of min, the first violation count in place of the
last, or an INF slack taken as a number).
