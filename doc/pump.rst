.. ------------------------------------------------------------------------------
.. pump.rst    PFD and charge pump, as built and measured
.. ------------------------------------------------------------------------------

=====================
PFD and charge pump
=====================

1. Design
=========

The PFD is a tri-state detector on vdd12 alone. Two static flip-flops with
their data tied high are set by ref and fb and cleared together through a
NAND, an RC delay of rppd and cap_cmim (about 2.9 kohm and 14 fF) and a reset
driver. Each flip-flop output feeds its own complementary driver, and the UP
and DN drivers are the same circuit with the same load. In each driver the
true side passes an inverter and the complement a transmission gate of about
the same delay, a weak cross-coupled pair pulls the two into step, and two
equal inverters give up and up_b (or dn and dn_b) at 1.2 V. No hv stage lies
between the phase decision and the pump.

The pump has an always-on PMOS source and NMOS sink of 500 uA, each steered
by a pair of switches between the output and a replica node that a
unity-gain amplifier holds at vctrl. The four switch gates are AC-coupled
from the drivers through 0.8 pF cap_cmim each, as listed below, so each pair
commutes at the crossing of a true and complement signal from one driver.

.. list-table::
   :header-rows: 1
   :widths: 14 16 20 50

   * - Gate
     - Switch
     - Coupled from
     - On level
   * - gu
     - UP out (PMOS)
     - up_b
     - low, restored to vgu during the pulse
   * - gu_d
     - UP dump (PMOS)
     - up
     - low, restored to vgu while idle
   * - gd
     - DN out (NMOS)
     - dn
     - high, restored to vgd during the pulse
   * - gd_d
     - DN dump (NMOS)
     - dn_b
     - high, restored to vgd while idle

A gate that is only AC-coupled and biased through a resistor settles with
its average at the bias. In lock the out switch is on for about 0.12 of the
cycle and the dump switch for the rest, so their on levels would differ by
about 0.76 of the swing, and the tail would move by that much at every pulse.
Each on level is therefore restored instead by a one-way clamp (a source
follower, NMOS for the UP gates and PMOS for the DN gates) referred to a
replica, while a 2.5 to 2.8 uA current pulls the gate toward the clamp
between pulses. Since the clamp of an out switch conducts only during the
pulse, it is seven times as wide as the clamp of its dump switch, so that
both carry the same current density in lock and restore the same level.

The restored levels come from diode-connected replicas of the switches at
1/20 of their width and current, so they follow the threshold at every
corner. Each replica sits one rppd drop (about 0.45 V) from its rail. That
drop is constant over the corners, because Icp is a voltage across an rppd,
and it is the drain voltage that the source (or sink) keeps while its
switch is saturated.

hold shorts each pair's gates and ties them and both tails to the replica
node, and ties out to vmid through the CMOS hold switch of the previous pump
(under 1 kohm). The 4-bit trim sets Icp = 500 uA x (1 + (trim - 8) / 32)
through the reference mirror, and the replicas and clamp references are
taken from the trimmed mirror as well. The replica amplifier is that of the
previous pump (0.25 pF reservoir, 300 uA and 200 uA tails).

2. Nets
=======

The benches and the loop model start the PFD and the pump from the idle
state. The storage and coupled nodes and their idle levels are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Idle level
     - Role
   * - xpfd.mu_b, xpfd.md_b
     - 0
     - master latch nodes
   * - xpfd.mu, xpfd.md
     - vdd12
     - master latch nodes
   * - xpfd.qu_b, xpfd.qd_b
     - vdd12
     - slave latch nodes
   * - xpfd.qu, xpfd.qd
     - 0
     - flip-flop outputs
   * - xpfd.ua, xpfd.da
     - 0
     - driver pair, true side
   * - xpfd.ut, xpfd.dt
     - vdd12
     - driver pair, complement side
   * - xcp.gu
     - vdd25 - 0.6 V
     - UP out gate, off
   * - xcp.gu_d
     - vdd25 - 1.7 V
     - UP dump gate, on
   * - xcp.gd
     - 0.3 V
     - DN out gate, off
   * - xcp.gd_d
     - 1.4 V
     - DN dump gate, on

The gate levels are approximate. The clamps of the out switches restore
their gates only during pulses, by about 40 mV a cycle, so a deck that
starts them at zero charge on the coupling capacitors needs tens of cycles
before the UP and DN on levels agree. The same recovery follows the release
of hold, since gu and gd are then at the rails.

3. Measured figures
===================

The pfd_cp bench runs the PFD, pump and filter from a preset vctrl with fb
20 ps early and 20 ps late, and reads the net charge per cycle from the drift
of the filter. Its zero-charge phase is the static offset and the change of
charge over the 40 ps is the gain. A third run with fb on ref gives the
charge moved and returned within the cycle. The skew is the difference of
the instants at which gu crosses gu_d and gd crosses gd_d after the ref
edge. It is read from a 5 ps time step, so it resolves about 2.5 ps.

The figures without mismatch at each corner are listed below beside their
targets. They come from
``signoff sim -j 1 signoff/pll.toml pfd_cp --corner C --samples 0`` on the
circuits and bench of commit e07f713.

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Quantity
     - vctrl
     - typ
     - slow
     - fast
     - Target
   * - Skew, UP minus DN
     - 0.6 V
     - 0 ps
     - 5 ps
     - 2.5 ps
     - 5 ps at most
   * -
     - 1.2 V
     - 5 ps
     - 5 ps
     - 2.5 ps
     -
   * -
     - 1.8 V
     - 5 ps
     - 10 ps
     - 5 ps
     -
   * - Charge moved and returned
     - 0.6 V
     - 10.8 fC
     - 14.0 fC
     - 8.7 fC
     - 12 fC at most
   * -
     - 1.2 V
     - 11.0 fC
     - 11.7 fC
     - 13.8 fC
     -
   * -
     - 1.8 V
     - 21.8 fC
     - 28.3 fC
     - 22.3 fC
     -
   * - Gain
     - 0.6 V
     - 779 uA
     - 771 uA
     - 805 uA
     - within 10% of 1.2 V
   * -
     - 1.2 V
     - 890 uA
     - 822 uA
     - 1014 uA
     -
   * -
     - 1.8 V
     - 788 uA
     - 548 uA
     - 908 uA
     -
   * - Static offset
     - 0.6 V
     - -14.8 ps
     - -22.6 ps
     - -12.1 ps
     - within 15 ps
   * -
     - 1.2 V
     - -11.2 ps
     - -18.8 ps
     - -4.9 ps
     -
   * -
     - 1.8 V
     - -9.5 ps
     - -14.2 ps
     - -2.3 ps
     -

The pairs cross 338 ps (typ), 478 to 488 ps (slow) and 248 to 253 ps (fast)
after the ref edge, and their pulses are 225 to 265 ps wide at typ and 275
to 315 ps at slow with fb 20 ps off ref. The tails swing 110 to 145 mV at
typ, 62 to 153 mV at slow and 175 to 207 mV at fast within the cycle.

The figures with the bench's eight mismatch samples are given in section 6.

4. UP headroom
==============

At vdd25 2.375 V, 125 C (slow) and vctrl 1.8 V the source and its out switch
share 0.575 V. The budget is listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Device
     - Vdsat or drop
     - Allowed
     - Margin
   * - Source (Xpsrc, 400 um by 2 um)
     - KNEE_SRC
     - SRC_ALLOWED
     - SRC_MARGIN
   * - UP out switch (Xsuo), drop at 500 uA
     - SW_DROP
     - SW_ALLOWED
     - SW_MARGIN
   * - Total
     - TOTAL
     - 575 mV
     - TOTAL_MARGIN

The out switch is in triode at this point, since its on level (vgu) is set
for a tail 0.45 V below vdd25 and vctrl is within 0.13 V of that tail. The
source keeps the current as long as it stays above its knee, and the gain
at 1.8 V at slow (548 uA against 822 uA at 1.2 V) shows that it does not
over the whole pulse.

5. Power
========

POWER_TEXT

6. Missed targets
=================

MISSED_TEXT
