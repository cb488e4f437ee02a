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
and DN drivers are the same circuit. In each driver the true side passes an
inverter and the complement a transmission gate of about the same delay, a
weak cross-coupled pair pulls the two into step, and two equal inverters give
up and up_b (or dn and dn_b) at 1.2 V. No hv stage lies between the phase
decision and the pump.

The pump has an always-on PMOS source and NMOS sink of 350 uA, each steered
by a pair of switches between the output and a replica node that a
unity-gain amplifier holds at vctrl. The four switch gates are AC-coupled
from the drivers through 0.8 pF cap_cmim each, as listed below, so each pair
commutes at the crossing of a true and complement signal from one driver.
The coupled swing is about 1.1 V.

.. list-table::
   :header-rows: 1
   :widths: 14 18 16 52

   * - Gate
     - Switch
     - Coupled from
     - On level
   * - gu
     - UP out (PMOS)
     - up_b
     - low, restored toward vgu during the pulse
   * - gu_d
     - UP dump (PMOS)
     - up
     - low, restored toward vgu while idle
   * - gd
     - DN out (NMOS)
     - dn
     - high, restored toward vgd during the pulse
   * - gd_d
     - DN dump (NMOS)
     - dn_b
     - high, restored toward vgd while idle

A gate that is only AC-coupled and biased through a resistor settles with
its average at the bias. In lock the out switch is on for about 0.12 of the
cycle and the dump switch for the rest, so their on levels would differ by
about 0.76 of the swing, and the tail would move by that much at every
pulse. Each on level is therefore restored instead by a one-way clamp (a
source follower, NMOS for the UP gates and PMOS for the DN gates) referred
to a replica, while a current of about 10 uA pulls the gate back toward the
clamp between pulses. The clamp of an out switch conducts only during the
pulse, so it is four times as wide as the clamp of its dump switch. The
ratio was set by simulation so that UP and DN move the same charge per pulse
in lock.

The restored levels come from diode-connected replicas of the switches at
1/20 of their width and current, so they follow the threshold at every
corner. Each replica sits one rppd drop (about 0.45 V) from its rail. That
drop is constant over the corners, because Icp is a voltage across an rppd,
and it is the drain voltage that the source (or sink) keeps while its switch
is saturated. The clamp references and replica levels are held by 0.5 to
1 pF of cap_cmim against the gate edges.

The pulses at the switches come out wider than the phase difference that
makes them, so the charge moved per second of phase is about 1.4 times the
sources' current. With 500 uA sources the gain at code 8 read 671 to
731 uA at the loop bench's lock points (clean-clone CI run of e35d31f), and
bandwidth stayed above 12 MHz at slow even at trim 0 (Design failures,
section 34, item 6). The sources are therefore 3.5 times their references,
350 uA, and the settled gain at code 8 is about 490 uA at typ. The out
gates' levels follow the pulse widths over a few cycles, so in the cycles
after a phase step the pump moves 1.07 to 1.23 times its settled gain, and
the loop model takes that step gain (Loop model, section 2; Design
failures, section 34, item 8). The 4-bit trim sets
Icp = Inom x (1 + (trim - 8) / 32) through the
reference mirror, from which the replicas and clamp references are taken as
well. hold forces gu to vdd25 and gd to vss, ties both tails to the replica
node and ties out to vmid through a CMOS hold switch of about 125 ohm at typ.
The out gates still take the coupled edges under hold. A capacitor of 8 fF
from each dump gate to out returns most of the charge that the out switch's
overlap capacitance couples, and the hold switch is three times as wide as
its resistance alone would need, so that the rest decays within the edge.
vmid carries 2 pF of cap_cmim at the pump, so that this charge does not move
it behind the bias block's 1 kohm. The replica amplifier is that of the
previous pump (0.25 pF reservoir, 300 uA and 200 uA tails). The DN inputs
carry 20 fF more than the UP inputs, because the DN pair's gates load the
driver less, and DN crossed 5 to 8 ps early without them.

An out gate must stay off under hold for a full coupled swing, so gu sits
0.78 to 0.98 V above its idle level and gd 0.54 to 0.83 V below it when hold
falls (section 5). The 10 uA pulls alone took about 65 ns at typ to close
that gap. For about
7 ns after hold falls, a window of hold and its RC-delayed copy (about
60 kohm and 100 fF) switches on a pull of 100 uA on gu and 80 uA on gd,
taken from the same mirrors as the 10 uA pulls. The pull on gd is the
smaller, because an overshoot of gd turns the DN out switch partly on
between pulses.

2. Nets
=======

The benches and the loop model start the PFD and the pump from the idle
state. The storage and coupled nodes and their idle levels are listed below.
The whole-loop decks set only the two out gates, because the dump gates sit
at their restored levels in lock as at rest, and held past their clamps they
stopped the whole loop's operating point at fast (Design failures, section
34, item 7).

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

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
     - vdd25 - 0.85 V
     - UP out gate, off
   * - xcp.gu_d
     - vdd25 - 1.85 V
     - UP dump gate, on
   * - xcp.gd
     - 0.7 V
     - DN out gate, off
   * - xcp.gd_d
     - 1.65 V
     - DN dump gate, on

The gate levels are starting values on the side that the clamps correct
within a few cycles. Settled, gu is 0.70 to 0.85 V below vdd25, gu_d 1.75 to
1.85 V below, gd 0.46 to 0.69 V and gd_d 1.47 to 1.64 V over the corners
(design runs of the pfd_cp circuit of 60 ns with fb on ref). From the other
side only the 10 uA pulls move a gate, at about 10 mV a cycle. This is the
case after hold is released, and the release window covers most of it
(section 5).

3. Measured figures
===================

The pfd_cp bench runs the PFD, pump and filter from a preset vctrl with fb
20 ps early and 20 ps late, and reads the net charge per cycle from the drift
of the filter. Its zero-charge phase is the static offset and the change of
charge over the 40 ps is the gain. A third run with fb on ref gives the
charge moved and returned within the cycle. The skew is the difference of
the instants at which gu crosses gu_d and gd crosses gd_d after the ref
edge, each placed by interpolation between time points.

With the 350 uA sources, the figures below are ranges over the bench's
eight mismatch samples at each corner, from the clean-clone CI run of
commit 4315ef2 (the pfd_cp bench of ``signoff run signoff/pll.toml``). R1
does not enter this bench. The gain at 1.2 V fell by about the sources'
0.7 against the 500 uA figures further below. The gain against 1.2 V came
closer at 0.6 V at typ and fast and stayed within 10% at 1.8 V there, but
at slow it is -11.5 to -18.9% at 1.8 V. The static offset widened to
-25.1 ps (slow, sample 2, 0.6 V) and +24.7 ps (fast, sample 5, 1.8 V),
because the charge errors are now divided by a smaller current.

The typical corner over 8 samples is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quantity
     - 0.6 V
     - 1.2 V
     - 1.8 V
     - Target
   * - Skew, UP minus DN
     - -10.6 to 6.6 ps
     - -9.7 to 7.8 ps
     - -8.3 to 9.2 ps
     - 5 ps at most
   * - Charge moved and returned
     - 8.6 to 13.5 fC
     - 7.5 to 16.0 fC
     - 21.5 to 27.6 fC
     - 12 fC at most
   * - Gain
     - 432 to 466 uA
     - 508 to 533 uA
     - 463 to 501 uA
     - within 10% of 1.2 V
   * - Static offset
     - -19.7 to 3.1 ps
     - -9.0 to 13.5 ps
     - -4.9 to 17.0 ps
     - within 15 ps
   * - Gain against 1.2 V
     - -16.3 to -12.6 %
     - 
     - -9.0 to -6.1 %
     - within 10%

The slow corner over 8 samples is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quantity
     - 0.6 V
     - 1.2 V
     - 1.8 V
     - Target
   * - Skew, UP minus DN
     - -17.7 to 8.0 ps
     - -15.7 to 10.5 ps
     - -11.6 to 14.4 ps
     - 5 ps at most
   * - Charge moved and returned
     - 6.9 to 11.8 fC
     - 7.6 to 14.3 fC
     - 30.2 to 33.8 fC
     - 12 fC at most
   * - Gain
     - 414 to 449 uA
     - 502 to 537 uA
     - 415 to 475 uA
     - within 10% of 1.2 V
   * - Static offset
     - -25.1 to 3.7 ps
     - -20.6 to 7.9 ps
     - -17.4 to 11.1 ps
     - within 15 ps
   * - Gain against 1.2 V
     - -19.4 to -12.2 %
     - 
     - -18.9 to -11.5 %
     - within 10%

The fast corner over 8 samples is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quantity
     - 0.6 V
     - 1.2 V
     - 1.8 V
     - Target
   * - Skew, UP minus DN
     - -6.4 to 5.4 ps
     - -6.0 to 5.9 ps
     - -5.6 to 6.2 ps
     - 5 ps at most
   * - Charge moved and returned
     - 10.3 to 14.4 fC
     - 12.2 to 20.4 fC
     - 19.8 to 27.2 fC
     - 12 fC at most
   * - Gain
     - 450 to 502 uA
     - 539 to 563 uA
     - 503 to 538 uA
     - within 10% of 1.2 V
   * - Static offset
     - -14.3 to 2.6 ps
     - 3.2 to 21.6 ps
     - 6.5 to 24.7 ps
     - within 15 ps
   * - Gain against 1.2 V
     - -18.1 to -10.8 %
     - 
     - -6.7 to -4.5 %
     - within 10%

The figures below, with the 500 uA sources, are ranges over the bench's
eight mismatch samples at each corner, from ``signoff sim -j 1
signoff/pll.toml pfd_cp --corner C`` on commit 8a5d76d. Each sample's offset lies within 0.6 ps of its value on
commit e9433a7, because the pump's changes are off in this bench and add
only the drain capacitance of the wider hold switch to out.

The typical corner over 8 samples is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quantity
     - 0.6 V
     - 1.2 V
     - 1.8 V
     - Target
   * - Skew, UP minus DN
     - -10.1 to 7.1 ps
     - -9.3 to 8.2 ps
     - -7.9 to 9.5 ps
     - 5 ps at most
   * - Charge moved and returned
     - 7.2 to 11.3 fC
     - 9.7 to 21.4 fC
     - 25.0 to 33.3 fC
     - 12 fC at most
   * - Gain
     - 593 to 630 uA
     - 751 to 783 uA
     - 667 to 732 uA
     - within 10% of 1.2 V
   * - Static offset
     - -19.2 to 3.1 ps
     - -10.8 to 11.3 ps
     - -8.1 to 13.8 ps
     - within 15 ps
   * - Gain against 1.2 V
     - -21.6 to -17.7 %
     - 
     - -11.3 to -6.5 %
     - within 10%

The slow corner over 8 samples is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quantity
     - 0.6 V
     - 1.2 V
     - 1.8 V
     - Target
   * - Skew, UP minus DN
     - -17.0 to 8.7 ps
     - -15.2 to 11.0 ps
     - -11.4 to 14.3 ps
     - 5 ps at most
   * - Charge moved and returned
     - 6.5 to 10.6 fC
     - 10.6 to 19.5 fC
     - 34.0 to 39.1 fC
     - 12 fC at most
   * - Gain
     - 564 to 657 uA
     - 727 to 774 uA
     - 496 to 663 uA
     - within 10% of 1.2 V
   * - Static offset
     - -24.8 to 2.9 ps
     - -20.9 to 7.4 ps
     - -18.3 to 11.0 ps
     - within 15 ps
   * - Gain against 1.2 V
     - -24.9 to -11.2 %
     - 
     - -32.9 to -14.4 %
     - within 10%

The fast corner over 8 samples is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quantity
     - 0.6 V
     - 1.2 V
     - 1.8 V
     - Target
   * - Skew, UP minus DN
     - -6.1 to 5.7 ps
     - -5.7 to 6.1 ps
     - -5.3 to 6.6 ps
     - 5 ps at most
   * - Charge moved and returned
     - 6.9 to 11.4 fC
     - 15.1 to 26.4 fC
     - 23.7 to 33.8 fC
     - 12 fC at most
   * - Gain
     - 611 to 671 uA
     - 801 to 834 uA
     - 740 to 794 uA
     - within 10% of 1.2 V
   * - Static offset
     - -13.4 to 3.4 ps
     - -0.3 to 17.4 ps
     - 2.1 to 19.6 ps
     - within 15 ps
   * - Gain against 1.2 V
     - -25.2 to -19.5 %
     - 
     - -8.1 to -4.7 %
     - within 10%

4. UP headroom
==============

At vdd25 2.375 V, 125 C (slow) and vctrl 1.8 V the source and its out switch
share 0.575 V. The budget is listed below, from the 500 uA sizing. The
350 uA source is the same device at 0.7 of its width, so its current
density and Vdsat are those of the table, and the switch, which is in
triode and unchanged, drops about 0.7 of the listed figure (scaled, not
simulated again). The source's figure is the drain
voltage at which its current is 1% (or 2%) below its saturated value at
500 uA, and the switch's is its drop at 500 uA with its gate at the on level
of the slow corner (0.46 V). Both come from DC sweeps of the devices alone
at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 44 20 18 18

   * - Device
     - Vdsat or drop
     - Allowed
     - Margin
   * - Source (Xpsrc, 400 um by 2 um), within 1%
     - 477 mV
     - 514 mV
     - 37 mV
   * - Source, within 2%
     - 386 mV
     - 514 mV
     - 128 mV
   * - UP out switch (Xsuo), drop at 500 uA
     - 61 mV
     - 61 mV
     - in triode
   * - Total, source within 1%
     - 538 mV
     - 575 mV
     - 37 mV

The out switch is in triode at this point, because an hv PMOS saturated at
500 uA with a drain margin that fits here would be about 400 um wide, with
twice the gate and drain capacitance that the coupling and vctrl allow. The
source keeps its current within 1% with the switch's drop in series. During
the crossings the tail rises by up to 0.17 V at slow, and the source then
leaves that margin for a few tens of picoseconds.

5. Hold and power
=================

The hold bench runs the PFD with full-width pulses (ref and fb 1 ns apart)
while hold is high and reads the largest pull of vctrl off vmid. The figures
are listed below, each from ``signoff sim -j 1 signoff/pll.toml hold
--corner C`` on commit b883d13, and commit 8a5d76d gave the same figures
to 0.01 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - typ
     - slow
     - fast
   * - vctrl_pull_mv (at most 10 mV)
     - 7.09 mV
     - 6.84 mV
     - 6.46 mV
   * - Hold switch resistance
     - 124 ohm
     - 248 ohm
     - 66 ohm

The release was simulated with the hold deck's circuit, fb on ref and hold
falling at 100 ns, in design runs of ngspice on commit b883d13. The time
until each out gate stays within 30 mV of its final level, sampled before
every reference edge, and the largest excursion of vctrl in the open loop
are listed below. The same run at typ without the release pull (commit
e9433a7 with the vmid capacitor) took 68 ns for gu and 64 ns for gd, and
vctrl fell by 179 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - typ
     - slow
     - fast
   * - gu within 30 mV
     - 8 ns
     - 38 ns
     - 18 ns
   * - gd within 30 mV
     - 6 ns
     - 36 ns
     - 20 ns
   * - Largest excursion of vctrl
     - -86 mV
     - -173 mV
     - -90 mV

At slow the pull moves gu by about 0.73 V of the 0.98 V that it needs, and
the 10 uA pull does the rest. At fast both gates pass their levels by 0.11
to 0.14 V and come back through their clamps.

The supply currents of the pfd_cp deck at typ with fb on ref (bias block and
control shifters included, averaged over three reference cycles) are listed
below. The previous figures are from the same deck with the PFD and pump of
commit 73eb952, the new ones with those of commit e9433a7, both design runs
of ngspice outside signoff.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Supply
     - Previous
     - New
     - Change
   * - vdd25
     - 3.843 mA
     - 2.821 mA
     - -1.022 mA
   * - vdd12
     - 0.516 mA
     - 0.737 mA
     - +0.221 mA
   * - Power
     - 10.23 mW
     - 7.94 mW
     - -2.29 mW

The hv shifter chain and its bias are gone from vdd25, and the drivers of
the coupling capacitors add to vdd12.
The wider hold switch, the vmid capacitor and the release pull of commits
8a5d76d and b883d13 add no path for current outside hold and its release
window, so these figures stand.

6. Missed targets
=================

The targets that the circuits of commit b883d13 miss are listed below with
their best figures, from the runs of sections 3 and 5. The attempts made on
each are recorded in Design failures, section 33.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Target
     - Limit
     - Best figure
   * - Skew at the switches
     - 5 ps
     - 1 to 3 ps at typ without mismatch (design runs), but -17 to +14 ps
       over the mismatch samples, most of it from the flip-flops and
       drivers, whose lv devices are small
   * - Static offset
     - 15 ps (row 20 ps)
     - -24.8 ps at slow and -19.2 ps at typ (sample 2 at 0.6 V), +19.6 ps
       at fast (sample 5 at 1.8 V). In sample 2 at slow the pulse widths
       account for about -8.6 ps and the current mismatch with the injected
       charge for about -16 ps
   * - Charge moved and returned
     - 12 fC
     - 6.5 to 11.4 fC at 0.6 V, but 9.7 to 26.4 fC at 1.2 V and 23.7 to
       39.1 fC at 1.8 V, since both switches of a pair are nearly off at
       their crossing and the tail carries the current through it
   * - Gain over 0.6 to 1.8 V
     - 10%
     - -11 to -25% at 0.6 V at every corner, and -14 to -33% at 1.8 V at
       slow
   * - Arrival at the switches
     - about 300 ps
     - 331 to 346 ps at typ, 470 to 493 ps at slow and 247 to 257 ps at fast
   * - Out gates after hold is released
     - a few reference cycles
     - 6 to 8 ns at typ, but 36 to 38 ns at slow (section 5)
   * - UP out switch saturated at 1.8 V, slow
     - saturated
     - in triode with 61 mV across it (section 4)

The reference spur meets its planned -50 dBc at every corner. The spur
bench names the PFD's ports and storage nodes in benches/spur.py and
benches/loop.py, which still name those of the previous PFD, so it was run
on a copy of commit 8a5d76d in which both name the nets of section 2 (with
the pump's gates started as there), by
``signoff sim -j 1 signoff/pll.toml spur --corner C``. The release pull
changed in commit b883d13 is off in this bench. The figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - typ
     - slow
     - fast
   * - ref_spur (at most -42 dBc, -50 planned)
     - -54.77 dBc
     - -53.33 dBc
     - -61.18 dBc
   * - Static offset in the spur bench
     - +0.84 ps
     - -3.64 ps
     - +7.28 ps
