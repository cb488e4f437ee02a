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
pairs holds at vctrl. The amplifier's dominant pole is a 0.25 pF cap_cmim
at the replica node, with tails of 300 uA (NMOS pair) and 200 uA (PMOS
pair), so the replica node follows vctrl closely enough that the pump adds
only 57 to 127 fF to C2 while it switches (section 7). A 4-bit trim sets
Icp = 500 uA x (1 + (trim - 8) / 32)
from the bias block's temperature-flat current, which is a voltage across an
rppd of the filter's kind. hold steers both currents to the replica node and
ties vctrl to vmid through a CMOS switch. The filter is R1 (rppd, 11.9 kohm)
in series with C1 (three cap_cmim of 5.1 pF), with a 40 fF cap_cmim as C2.

The circuits described here are those of the first landing, except the
replica amplifier's reservoir and tails (section 7). The three
attempts to repair the drive (section 5) did not work at slow, so the rows
they were to close are still missed. Three attempts to widen the window over
which the gain holds (section 6) were not kept either.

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
       1.2 V, and 682 to 724 uA at 1.8 V at fast (section 3), with three
       recorded attempts (section 6)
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

6. Gain over the tuning window
==============================

At each end of the window one out switch is deep in triode, and the gain falls
there. At vctrl 0.6 V the DN out switch has its gate at vdd25 and its source
(nd) close to vctrl, and at 1.8 V the UP out switch and pu are in the same
state. A switch in triode passes a current set by its drain voltage, which
gives two losses. During the make-before-break overlap at the leading edge,
the current divides between out and the replica node by their voltages, and
vctrl at that moment depends on how long the other side has already been on.
The node between the output device and its switches (nd or pu, about 0.23 pF)
also follows vctrl while the switch is on and is returned to the replica node
afterwards, so the charge it takes from out grows with vctrl at the end of the
pulse. Both losses oppose the phase error and so lower the gain. At 1.8 V at
fast the gain rises by 25% instead, and the runs below do not separate the
cause.

The output devices leave saturation only for short times, except the source at
1.8 V at slow. The margins below were read from the device operating points
(vds against vdsat) in design runs of the pfd_cp transient with nominal
devices, taking the lower of the runs at fb 20 ps early and late. "Cycle" is
the least margin over the reference cycle and "pulse" the least while the out
switch carries the current, and the switch columns give the out switch's
median margin while it conducts.

.. list-table::
   :header-rows: 1
   :widths: 12 10 15 15 15 15 9 9

   * - Corner
     - vctrl
     - Sink, cycle
     - Sink, pulse
     - Source, cycle
     - Source, pulse
     - DN out
     - UP out
   * - typ
     - 0.6 V
     - -0.04 V
     - +0.21 V
     - +0.20 V
     - +0.63 V
     - -0.71 V
     - +0.44 V
   * - typ
     - 1.2 V
     - +0.28 V
     - +0.68 V
     - +0.15 V
     - +0.58 V
     - -0.33 V
     - -0.16 V
   * - typ
     - 1.8 V
     - +0.44 V
     - +0.82 V
     - -0.03 V
     - +0.06 V
     - +0.25 V
     - -0.69 V
   * - slow
     - 0.6 V
     - -0.08 V
     - +0.16 V
     - +0.02 V
     - +0.45 V
     - -0.64 V
     - +0.38 V
   * - slow
     - 1.2 V
     - +0.09 V
     - +0.52 V
     - -0.01 V
     - +0.39 V
     - -0.20 V
     - -0.22 V
   * - slow
     - 1.8 V
     - +0.16 V
     - +0.59 V
     - -0.09 V
     - -0.03 V
     - +0.36 V
     - -0.70 V
   * - fast
     - 0.6 V
     - -0.02 V
     - +0.22 V
     - +0.37 V
     - +0.80 V
     - -0.77 V
     - +0.45 V
   * - fast
     - 1.2 V
     - +0.40 V
     - +0.74 V
     - +0.32 V
     - +0.75 V
     - -0.44 V
     - -0.14 V
   * - fast
     - 1.8 V
     - +0.67 V
     - +1.01 V
     - +0.04 V
     - +0.17 V
     - +0.10 V
     - -0.72 V

The sink's vdsat is 0.24 to 0.30 V and the source's 0.26 to 0.34 V over the
corners. The pfd_cp bench prints, at each vctrl, the lowest drain voltage of
the sink and the lowest drain voltage of the source below vdd25 within the
cycle, to be read against these figures. The sink's worst margin falls in the
gap after the DN out switch turns off, when both DN switches are open for
about one stage and nd discharges. Two design runs at typ and 0.6 V separate
the losses. With an ideal 500 uA source and 200 fF in place of the sink the
gain rose from 232 to 247 uA, and with nd's capacitance also cut to 20 fF it
rose to 341 uA. The loss of saturation therefore accounts for less than a
tenth of the shortfall at 0.6 V, and the switches in triode for the rest. At
1.8 V at slow the source is below vdsat during the pulse as well.

Every figure below is from the pfd_cp deck without mismatch, as run by
``signoff sim -j 1 signoff/pll.toml pfd_cp --corner C --samples 0``. The
attempts were design runs of the same deck outside signoff with the variant
in place of the charge_pump subcircuit, which give the built circuit's
figures to the last digit. The attempts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 14

   * - #
     - Change
     - Result
     - Run
   * - 0
     - Circuit as built.
     - 0.6 V at -49 to -62% of the vmid gain at every corner, 1.8 V at -36%
       at slow and +25% at fast.
     - signoff sim, each corner
   * - 1a
     - Source and sink at half length (1 um and 1.5 um) with their
       reference devices, to lower their vdsat.
     - 1.8 V at slow improved to -20%, 0.6 V unchanged, 1.8 V at fast
       +34%, offsets to -22.6 ps.
     - design deck, each corner
   * - 1b
     - Source and sink at a third of their width with W/L kept (140 um by
       0.7 um, 120 um by 1 um), so that pu and nd carry a third of the
       drain capacitance.
     - 0.6 V at -49 to -67%, gain at vmid up by 15 to 17%.
     - design deck, each corner
   * - 2a
     - Out, dump and dummy switches at half width (UP 20 um, DN 7 um, dummies
       20 um and 10 um), for less conductance in triode.
     - 0.6 V improved to -41 to -43%, 1.8 V at slow fell to -44% with a
       +44.4 ps offset.
     - design deck, each corner
   * - 2b
     - 2a with the output devices of 1a.
     - 0.6 V at -40 to -44%, 1.8 V at slow -28% with a +28.8 ps offset.
     - design deck, each corner
   * - 3a
     - Gate swing limited so that the on switch works in saturation. A
       series clamp in each final driver stage (an NMOS in the DN gates'
       pull-ups, a PMOS in the UP gates' pull-downs) takes its gate from a
       diode stack fed by a copy of the trim current.
     - Gain within -9.3 to +2.6% at every corner, but the clamps leave gd
       at about 1.1 V and gu_b at 1.4 V within the pulse. nd falls to
       0.1 V at typ, and the sink and source run in triode with 320 to
       360 uA through the dump switches and less within the pulse. The gain
       at vmid drops to 274 to 467 uA and the offset is +39 to +71 ps.
     - design deck, each corner
   * - 3b
     - Final driver stages of the DN gates from a rail at gate high and of
       the UP gates from a rail at gate low (1.6 V and 0.8 V at typ, 1.75 V
       and 0.65 V at slow, 1.5 V and 0.85 V at fast), held by ideal sources
       to test the idea before building their bias.
     - No crossing at typ, and at slow at 1.8 V. Where there is one, the
       gain at vmid is 742 uA (slow) and 1,101 uA (fast) with offsets to
       +53 ps. With the rail drivers at four times the width there was no
       crossing at 0.6 and 1.2 V at typ.
     - design deck, each corner, and typ for the wide drivers

The gain and the static offset of each attempt are listed below, with the
gain's deviation from its value at 1.2 V in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 6 8 15 11 15 11 11 11

   * - #
     - Corner
     - Gain, 0.6 V
     - Gain, 1.2 V
     - Gain, 1.8 V
     - Offset, 0.6 V
     - Offset, 1.2 V
     - Offset, 1.8 V
   * - 0
     - typ
     - 232 uA (-54.7%)
     - 512 uA
     - 497 uA (-2.9%)
     - -10.8 ps
     - +2.3 ps
     - -5.7 ps
   * - 0
     - slow
     - 225 uA (-48.9%)
     - 440 uA
     - 283 uA (-35.5%)
     - -12.5 ps
     - +0.6 ps
     - +7.6 ps
   * - 0
     - fast
     - 222 uA (-61.7%)
     - 579 uA
     - 724 uA (+25.0%)
     - -12.2 ps
     - +4.8 ps
     - -5.7 ps
   * - 1a
     - typ
     - 218 uA (-54.4%)
     - 480 uA
     - 520 uA (+8.5%)
     - -17.7 ps
     - +8.2 ps
     - +5.8 ps
   * - 1a
     - slow
     - 216 uA (-48.9%)
     - 424 uA
     - 339 uA (-20.1%)
     - -15.1 ps
     - +5.5 ps
     - +8.1 ps
   * - 1a
     - fast
     - 207 uA (-61.0%)
     - 531 uA
     - 711 uA (+33.9%)
     - -22.6 ps
     - +11.7 ps
     - +7.9 ps
   * - 1b
     - typ
     - 249 uA (-57.9%)
     - 591 uA
     - 524 uA (-11.3%)
     - -13.1 ps
     - +1.2 ps
     - -8.3 ps
   * - 1b
     - slow
     - 262 uA (-49.0%)
     - 514 uA
     - 323 uA (-37.2%)
     - -21.4 ps
     - -4.6 ps
     - +2.6 ps
   * - 1b
     - fast
     - 217 uA (-67.3%)
     - 664 uA
     - 770 uA (+16.0%)
     - -4.9 ps
     - +7.8 ps
     - -7.7 ps
   * - 2a
     - typ
     - 324 uA (-43.2%)
     - 571 uA
     - 501 uA (-12.2%)
     - -3.2 ps
     - +2.7 ps
     - +8.1 ps
   * - 2a
     - slow
     - 273 uA (-41.4%)
     - 466 uA
     - 262 uA (-43.8%)
     - -8.2 ps
     - +2.0 ps
     - +44.4 ps
   * - 2a
     - fast
     - 362 uA (-43.4%)
     - 640 uA
     - 703 uA (+9.8%)
     - -2.2 ps
     - +4.4 ps
     - +4.2 ps
   * - 2b
     - typ
     - 305 uA (-43.8%)
     - 543 uA
     - 525 uA (-3.4%)
     - -8.1 ps
     - +7.1 ps
     - +14.3 ps
   * - 2b
     - slow
     - 273 uA (-39.9%)
     - 454 uA
     - 328 uA (-27.9%)
     - -10.4 ps
     - +5.3 ps
     - +28.8 ps
   * - 2b
     - fast
     - 336 uA (-44.1%)
     - 601 uA
     - 684 uA (+13.7%)
     - -8.0 ps
     - +9.9 ps
     - +14.1 ps
   * - 3a
     - typ
     - 334 uA (-7.7%)
     - 361 uA
     - 368 uA (+1.9%)
     - +39.9 ps
     - +50.4 ps
     - +59.7 ps
   * - 3a
     - slow
     - 248 uA (-9.3%)
     - 274 uA
     - 275 uA (+0.5%)
     - +42.0 ps
     - +55.9 ps
     - +70.6 ps
   * - 3a
     - fast
     - 432 uA (-7.7%)
     - 467 uA
     - 480 uA (+2.6%)
     - +39.3 ps
     - +47.1 ps
     - +53.2 ps
   * - 3b
     - typ
     - no crossing
     - no crossing
     - no crossing
     - no crossing
     - no crossing
     - no crossing
   * - 3b
     - slow
     - 351 uA (-52.8%)
     - 742 uA
     - no crossing
     - +49.6 ps
     - +52.9 ps
     - no crossing
   * - 3b
     - fast
     - 1020 uA (-7.3%)
     - 1101 uA
     - 871 uA (-20.9%)
     - -19.2 ps
     - -12.4 ps
     - -3.2 ps

The pump's output capacitance with both switches off, from the model bench's
static pump deck at typ and vctrl 0.6, 1.2 and 1.8 V, is 192 to 252 fF as
built and in 1a and 1b, and 144 to 173 fF in 2a and 2b. That deck found no
operating point for 3a and 3b.

Attempt 3a holds the window at every corner (-9.3 to +2.6%), but it does so
by giving up the current source. Its gain is set by the clamped gate levels
and is 62 to 81% of the built circuit's at vmid, and its offset of +39 to
+71 ps without mismatch would make the static_phase row, already missed,
worse. It did cut the charge moved and returned to 16.5 to 27.0 fC per edge,
against 34.5 to 105.9 fC as built. No attempt was kept, and the pump is left
as built.

The pump can hold the gain only where the out switch and its output device
are both saturated over the whole pulse. On the DN side that takes the
sink's vdsat (0.24 to 0.30 V) and the switch's (0.38 to 0.49 V at 500 uA)
above vss, which is more than 0.6 V even before the ripple, and within the
pulse vctrl falls to 0.36 to 0.44 V. The UP side needs 0.70 to 0.83 V below
vdd25, while vctrl comes within 0.46 to 0.60 V of vdd25 at 1.8 V. Switches
with a vdsat that fits at slow would be at least 12 (DN) and 15 (UP) times as
wide by the square law, and their drains would add about 0.8 pF at vctrl,
twice the 0.4 pF held there. The window
over which the gain holds therefore stays at 1.1 to 1.4 V (section 3), and
the cover left is a narrower window with the window comparator of the
architecture (tuning budget).

7. Replica amplifier and the pump's capacitance in lock
=======================================================

While the pump switches in lock, each out switch connects pu or nd to vctrl
for a pulse, and the dump switch then returns that node to the replica
node. The first replica amplifier had a 2 pF reservoir at the replica node
and tails of 150 uA (NMOS pair) and 100 uA (PMOS pair), and its output
lagged vctrl, so each pulse moved a charge that followed the slope of vctrl.
The pump then loaded vctrl with 303 to 353 fF more than its idle output
capacitance at slow, which cost the loop about 9 degrees of phase margin
(Loop model, section 2.1). The reservoir is now 0.25 pF (cap_cmim 13 x
13 um) and both tails are doubled (Xan5 m=96, Xap7 m=64), which brings the
switching share to 76 to 81 fF at slow and 57 to 127 fF over the three
corners (Loop model, section 4).

The change was checked at slow against the pump as built on the rows that
the replica amplifier sets. The figures are listed below. Each run was
"signoff sim -j 1 signoff/pll.toml BENCH --corner slow" on a copy of the
working tree at commit 1abeac7, and the as-built column of pfd_cp is the
same run with the charge pump of commit 26b1417.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row (bench)
     - As built
     - 0.25 pF reservoir
     - Limit
   * - static_phase (pfd_cp), worst
     - -36.16 ps, sample 4
     - -36.12 ps, sample 4
     - -20 to 20 ps
   * - static_phase (pfd_cp), samples 1 to 8
     - -15.41, +15.91, -14.77, -36.16, +12.19, -12.07, -18.19, -14.86 ps
     - -13.81, +20.95, +13.77, -36.12, +18.69, +16.79, -17.15, -13.39 ps
     - one sample outside as built, two with the new reservoir
   * - ref_spur (spur)
     - -41.94 dBc (CI run of 7b0fd3f)
     - -42.38 dBc
     - at most -42 dBc
   * - hold_pull (hold)
     - 7.72 mV (CI run of 7b0fd3f)
     - 7.65 mV
     - at most 10 mV

The worst static offset and the hold pull are unchanged and the spur is
0.44 dB lower. The offsets of the other samples moved by up to 29 ps, and
sample 2 now misses the row as well (+20.95 ps). The runs do not separate
the cause. One candidate is the amplifier's offset under mismatch, since its
input pairs now run at twice the current with the same loads.

In the clean-clone CI run of 43b0729 the worst static offset was -37.67 ps
at fast, -36.12 at slow and -34.32 at typ (each sample 4), against -35.88,
-36.16 and -33.90 before the new reservoir, so fast is 1.8 ps worse. The
spur was -48.58 dBc at typ and -44.91 dBc at fast, and the hold pull 7.65
to 9.52 mV over the corners.
