.. ------------------------------------------------------------------------------
.. logic.rst    control logic, design rules
.. ------------------------------------------------------------------------------

===============
Control logic
===============

The control logic is synthesisable SystemVerilog clocked by ref4 (125 MHz).
It holds the start-up sequencer, the band search, the pump-current trim, the
lock detector and a small register block. It is not built yet, and every part
of it stands in the pending list. The rules below bind its design.

1. Band search
==============

Every binary step counts fb4 against 128 ref4 cycles, so one count is
125 MHz and a wrong decision can only fall between neighbouring bands. A fine
compare of the result and the neighbour on the side of its error then counts
both edges of fb4 over 256 cycles, and the nearer band is kept. A target that
no band reaches asserts cal_fail. The fb4 counter is clocked by fb4 itself,
and its window and result cross to clk through synchronisers.

2. Pump trim
============

The trim code sets Icp = 500 uA x (1 + (trim - 8) / 32). It is read from a
table indexed by band code, chosen to minimise the worst bandwidth error over
the three corners and 15.6, 16.0 and 16.4 GHz.

3. Lock detector
================

The detector keeps a running sum of (count - target) over consecutive
128-cycle windows. Lock is declared when the sum has stayed within +-1 for
two windows and lost when it reaches +-2. Lock is also judged by phase, because
a loop that slips slowly can keep the sum within +-1 for two windows at a
time. An UP or DN pulse more than 200 ps longer than the reset pulse clears
locked and restarts both windows. The sum restarts at each attempt, so a loop
that recovers can show lock again. A loss of lock starts a new search unless
the register block disables it.

4. Hold
=======

hold is asserted for the whole band search. While it is high the charge pump
steers both of its currents to the replica node and ties vctrl to vmid, so
the search measures an oscillator that nothing but vmid tunes.
