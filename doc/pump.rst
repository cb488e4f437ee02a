.. ------------------------------------------------------------------------------
.. pump.rst    PFD and charge pump, as built and measured
.. ------------------------------------------------------------------------------

=====================
PFD and charge pump
=====================

The PFD is a tri-state detector on vdd12. Two static flip-flops with their
data tied high are set by ref and fb and cleared together through a NAND, an
RC delay of rppd and cap_cmim (about 2.9 kohm and 14 fF) and a reset driver.
Each flip-flop output is shifted to 2.5 V by its own shifter. Two lv buffers
drive a pair of hv pass gates, biased at vcas one threshold above vdd12, into
a cross-coupled hv latch, and three hv inverters follow to up (or dn). up_b
(or dn_b) is one inverter after up (or dn).

The pump steers a PMOS source and an NMOS sink of 500 uA between the output
and a replica node, which a unity-gain amplifier with complementary input
pairs holds at vctrl. A 4-bit trim sets Icp = 500 uA x (1 + (trim - 8) / 32)
from the bias block's temperature-flat current, which is a voltage across an
rppd of the filter's kind. hold steers both currents to the replica node and
ties vctrl to vmid through a CMOS switch. The filter is R1 (rppd, 11.0 kohm)
in series with C1 (two cap_cmim of 5.1 pF), with a 40 fF cap_cmim as C2.

The circuits described here are those of the first landing. The three
attempts to repair the drive (section 5) did not work at slow, so the rows
they were to close are still missed.

1. Switch drive
===============

Each switch gate is driven from the PFD outputs as listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 40 32

   * - Gate
     - Switch
     - Logic
     - Stages after the shifter latch
   * - gu_b
     - UP out
     - NAND of up and hold_b
     - 4
   * - gu
     - UP dump
     - NOR of up_b and hold
     - 5
   * - gd
     - DN out
     - NAND of dn and hold_b, then an inverter
     - 5
   * - gd_b
     - DN dump
     - NOR of dn_b and hold, then an inverter
     - 6

The DN out gate is one stage behind the UP out gate, and the two are balanced
by sizing at the typical corner only. The UP and DN paths are therefore not
the same structure.

2. Measured at the switch gates
===============================

The pfd_cp bench runs the PFD, pump and filter from a preset vctrl with fb
20 ps early and 20 ps late, and reads the net charge per cycle from the drift
of the filter. Its zero-charge phase is the static offset. The bench also
reads the pulses at gu_b (UP) and gd (DN) from the time each gate spends past
half supply around the fifth reference edge. The figures below are ranges
over the eight mismatch samples of each corner, from
``signoff sim -j 1 signoff/pll.toml pfd_cp --corner C`` with C typ, slow and
fast.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - typ
     - slow
     - fast
   * - UP arrival after the ref edge
     - 628 to 636 ps
     - 893 to 906 ps
     - 471 to 476 ps
   * - DN arrival after the ref edge
     - 683 to 691 ps
     - 971 to 982 ps
     - 511 to 516 ps
   * - Skew, UP minus DN
     - -62.5 to -52.5 ps
     - -86.7 to -71.9 ps
     - -45.0 to -37.5 ps
   * - Gate pulse widths at fb +-20 ps
     - 315 to 425 ps
     - 424 to 570 ps
     - 240 to 325 ps

The target at the switch gates is an arrival within about 300 ps of the edge,
a width of about 250 ps and a skew of 5 ps at most. The arrival and the skew
are missed at every corner, and the width at typ and slow.
Each hv stage takes 100 to 130 ps at the slow corner, and six hv stages, the
latch included, lie between the DN flip-flop and the DN out gate.

3. Gain and charge per edge
===========================

The gain is the charge per unit of phase, (q(+20 ps) - q(-20 ps)) / 40 ps.
The charge moved and returned is the largest excursion of the filter's charge
within the cycle after the net drift is removed. Both are listed below as
ranges over the samples of the same runs.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - vctrl
     - Gain, typ
     - Gain, slow
     - Gain, fast
     - Moved, typ
     - Moved, slow
     - Moved, fast
   * - 0.6 V
     - 202 to 241 uA
     - 196 to 239 uA
     - 192 to 225 uA
     - 74 to 90 fC
     - 52 to 61 fC
     - 94 to 111 fC
   * - 1.2 V
     - 483 to 518 uA
     - 413 to 442 uA
     - 546 to 580 uA
     - 33 to 39 fC
     - 33 to 41 fC
     - 41 to 47 fC
   * - 1.8 V
     - 431 to 491 uA
     - 221 to 282 uA
     - 682 to 724 uA
     - 53 to 65 fC
     - 38 to 44 fC
     - 61 to 76 fC

The gain must hold within +-10% of its value at vmid over 0.6 to 1.8 V, and
the charge moved must be 12 fC at most. Neither is met. A finer sweep of the
nominal circuit (no mismatch, the pfd_cp deck's circuit and stimulus in
design runs outside signoff) finds the gain within +-10% of its vmid value
over the windows listed below, sampled at 0.1 V steps.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Corner
     - Gain at 1.2 V
     - Window within +-10%
   * - typ
     - 482 uA
     - 1.0 to 1.4 V (438 uA at 1.0 V, 529 uA at 1.4 V, 540 uA at 1.5 V)
   * - slow
     - 427 uA
     - 1.0 to 1.6 V (390 uA at 1.0 V, 411 uA at 1.6 V, 267 uA at 1.8 V)
   * - fast
     - 546 uA
     - 1.1 to 1.4 V (491 uA at 1.0 V, 600 uA at 1.4 V, 650 uA at 1.5 V)

The window common to the three corners is 1.1 to 1.4 V, which leaves 0.1 V
below and 0.2 V above vmid. The window comparator of the architecture
(tuning budget) would be needed at those bounds, and it is not built.

4. Offset budget
================

The static offset is the UP/DN current mismatch times the reset pulse, plus
the path skew, plus the net charge the switches inject over Icp. The bench
splits it into two measured terms. The gate-width term is the fb offset at
which the UP and DN gate pulses are equally wide. The rest is the current
mismatch over the reset pulse together with the injected charge, which the
bench does not separate. The budget and the measured ranges are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 20 20 18

   * - Term
     - Budget
     - typ
     - slow
     - fast
   * - Gate widths (skew)
     - 5 ps
     - -56.5 to -12.7 ps
     - -73.8 to -16.9 ps
     - -41.8 to -8.0 ps
   * - Mismatch over reset with injected charge
     - 7.5 ps and the injected charge
     - -6.5 to 42.9 ps
     - 4.5 to 69.7 ps
     - -15.7 to 32.2 ps
   * - Static offset
     - 15 ps
     - -33.6 to 8.6 ps
     - -35.9 to 16.4 ps
     - -35.7 to 10.5 ps

The two terms are each several times their budget and cancel at vmid by the
sizing of the DN out path. Their sum moves with vctrl and with mismatch. In
the worst sample (sample 4 at every corner) the gate pulses of UP and DN
already differ by about 24 ps in width at the PFD outputs at the slow corner,
growing stage by stage through the hv latch and inverters of the shifters.

5. Missed rows and recorded attempts
====================================

The rows below are missed with the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Row
     - Target
     - Best figure and run
   * - static_phase
     - +-20 ps, 15 ps planned
     - -33.59 ps at typ, -35.88 ps at slow and -35.68 ps at fast, each in
       sample 4 at vctrl 0.6 V (``signoff sim -j 1 signoff/pll.toml pfd_cp``
       at each corner)
   * - ref_spur
     - -42 dBc, -50 dBc planned
     - -41.93 dBc at slow, -48.2 dBc at typ and -44.49 dBc at fast
       (``signoff sim -j 1 signoff/pll.toml spur`` at each corner)
   * - Pump gain
     - +-10% over 0.6 to 1.8 V
     - 192 to 241 uA at 0.6 V at every corner against 413 to 580 uA at
       1.2 V, and 682 to 724 uA at 1.8 V at fast (section 3)
   * - Charge per edge
     - 12 fC
     - 33 to 111 fC (section 3)

Three repairs of the drive were tried at the slow corner without mismatch.
Each used the pfd_cp deck's circuit and stimulus at vctrl 0.6, 1.2 and 1.8 V
in design runs outside signoff, except where a signoff run is named. None
improved on the circuits as built, which were kept.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - #
     - Change
     - Result
   * - 1
     - Pulse-triggered 2.5 V shifter (an inverter delay line forms set and
       reset pulses that pull a NAND latch through vcas pass gates), and
       every switch gate driven from one PFD output through an inverter and
       an AOI21, with hold on the AOI21 tie-offs and make-before-break
       sizing.
     - The 2.5 V latch never set, so the switches never moved. The net charge
       was -1.2 aC at fb -20 ps and -0.8 aC at +20 ps at 0.6 V, and did not
       rise with the fb delay at 1.2 V
       (``signoff sim -j 1 signoff/pll.toml pfd_cp --corner slow --samples 0``).
   * - 2
     - Each switch gate one AOI21 from one PFD output, the four identical,
       with NMOS switches of the PMOS switches' gate area. up and up_b taken
       from the two latch nodes (or split by a transmission gate matched to
       an inverter), so that each steering pair sees mirrored edges at set
       and reset.
     - The regenerating latch node and the slow gate edges do not complete
       within the 350 to 500 ps reset pulse at slow, so the dump switches
       never opened. Gain 42 to 2,098 uA and offsets from -45 ps to
       several ns over the variants. With the transmission-gate split, the
       split path led by 29 ps and the offset was -26.0, -28.9 and -44.5 ps.
   * - 3
     - Circuits as built with the DN out gate driven by one NOR of dn_b, so
       that every gate is one stage from a PFD output, and separately with
       every shifter device of the PFD doubled in width to reduce mismatch.
     - One stage per gate gave +45.5, +75.0 and +69.1 ps, since dn_b is one
       inverter behind dn. Doubled shifters left the mismatch sample 4
       offset at -20.7 ps at 1.2 V against -19.7 ps as built.
