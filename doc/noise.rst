.. ------------------------------------------------------------------------------
.. noise.rst    random-jitter estimate datasheet
.. ------------------------------------------------------------------------------

========================
Random-jitter estimate
========================

1. Design
=========

ngspice has no periodic noise analysis, and its devices are silent in
transient. The random jitter of the loop is therefore an estimate, made by
model/noise.py from simulated sensitivities and from .noise at frozen bias
points, and every figure below is an estimate. It integrates the output's
phase noise from 10 kHz to 100 MHz and leaves the reference out.

The estimate takes one lock point (band, lock voltage, Kvco, trim, pump gain,
filter and loop delay) and runs two transients at that corner through the
corner's header and netlist:

- the oscillator with the coil, the output buffer, the divider chain up to
  the CML-to-CMOS converter, the bias block and the level shifters, at the
  band and lock voltage, with 20 small charge kicks into tank_p;
- the PFD, pump, filter and bias with ref and fb in phase at the reference
  frequency and the trim of the lock point.

Each transient is followed by one deck that ties every node through an
inductor to a source at its voltage at a chosen instant. The 1 kH hold passes
DC only, so the operating point is the transient's state at that instant
while .noise sees the circuit as it is. The tank nodes and vctrl are held
through 1 pH instead, which makes the noise output the short-circuit current
into them. Every noise deck uses .options sparse, because KLU breaks .noise in
this ngspice.

2. Sources
==========

The sources and the way each reaches the output are listed below. The loop's
transfers come from the open loop that gives the phase margin (section 2.2).

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Source
     - Noise taken
     - Path to the output
   * - oscillator
     - Devices of the oscillator, coil, output buffer and first divider, as
       the differential current into the tank at 12 points of one cycle
     - Impulse sensitivity, then the loop's high-pass
   * - pump
     - Pump devices while both out switches conduct, gated by the switches'
       duty through its own spectrum (section 2.1). PFD and switch-driver
       noise at the four switch-gate edges, divided by their slew
     - Current into vctrl, and timing at the PFD input
   * - filter
     - The filter's devices (R1 mostly) as the short-circuit current into
       vctrl
     - Current into vctrl
   * - bias
     - The bias block and the level shifters, both into the tank and into
       the pump's current, the latter gated as the pump's
     - As the oscillator, and as the pump current
   * - dividers
     - Each stage's own devices at its output's rising crossing, divided by
       the slew there, summed over the four HBT stages and the converter to
       one variance per fb edge
     - Timing at the PFD input, the loop's low-pass

The oscillator's impulse sensitivity h (rad/C) is fitted as a Fourier series
of six harmonics to the phase steps that the kicks leave, 4 fC each with
alternating sign, one every 4.35 cycles from 1.8 ns. The frozen points lie in
the first whole cycle two cycles after the last kick, because the amplitude
is still growing by about 7% before the first kick. Noise at the carrier and
its harmonics enters the phase as the mean over the cycle of h² S, with S the
density at the carrier frequency at each point. Baseband noise (flicker and
the white floor of the bias paths) is taken as one source modulated through
the cycle and enters through the squared mean of h √S. The transfer sign of a
device's noise is not known from .noise, so this weighting takes every point
with the same sign. It can misstate a source whose transfer to the tank
changes sign within the cycle.

A frozen latch or mirror has a DC gain that does not hold over one of its
cycles. For the dividers and the PFD edges only noise above the stage's own
edge rate is integrated, so slow noise of their bias mirrors is left out of
the estimate. The four PFD edges are taken as independent, so noise of the
common reset path counts twice where it would cancel. The CMOS divide-by-2
is left out of the oscillator deck, with its clock input kept as 3 fF on
cmos1, because with it that deck found no initial solution at fast, so its
own edge noise is not in the estimate.

2.1 Gated pump and bias noise
-----------------------------

A pump or bias current noise reaches vctrl only while the out switches
conduct, which is a duty d = w fref of every reference cycle, with w the mean
of the UP and DN widths at the switch gates. The gate is taken as a
rectangular pulse train, whose harmonic k carries d² sinc²(kd) of the power
(sinc(x) = sin(πx)/(πx)), and these weights add up to d over all k. A
current of one-sided density S(f) therefore gives at the offset f

.. math::

   S_\mathrm{gated}(f) = d^2 S(f)
      + \sum_{k \ne 0} d^2 \,\mathrm{sinc}^2(k d)\, S(|f - k f_\mathrm{ref}|)

The first term is the current's noise at the offset itself, a slow
modulation of the pulse's charge, and enters with d². The sum folds the noise
about each harmonic down to the offset, and its weights add up to d − d².
Noise confined below fref/2 thus enters with d², and white noise much wider
than fref with d. Each of the pump and the bias is gated with its own
density from the .noise run at the frozen point, summed over its devices.
The sweep ends at 32 GHz, so the harmonics it holds (63 at 500 MHz) are summed
and the rest, about 1% of d, takes the density at the top of the sweep.

At typ, 80% of the pump's density at 1 MHz comes from the reference branch
of the DN sink (Xpc feeding the diode Xnr), whose noise at vctrl falls about
20 times between 10 and 100 MHz. Above about 100 MHz the density is white,
led by the sink and source devices and at a few GHz by the out switches, and
its folded part is about as large as the slow one at 1 MHz. The window that results, the gated density over the ungated
one, is printed at 1, 10 and 100 MHz for each gated source, and at the
16.0 GHz lock points it is listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 14 14 14 14

   * - Corner
     - d
     - d²
     - Pump, 1 MHz
     - Pump, 100 MHz
     - Bias, 1 MHz
     - Bias, 100 MHz
   * - typ
     - 0.1762
     - 0.0310
     - 0.0602
     - 0.1707
     - 0.0330
     - 0.0349
   * - slow
     - 0.2377
     - 0.0565
     - 0.0952
     - 0.2617
     - 0.0575
     - 0.0661
   * - fast
     - 0.1338
     - 0.0179
     - 0.0401
     - 0.1035
     - 0.0206
     - 0.0191

The pump's window at 100 MHz is slightly above d at slow, because its density
rises again above fref and the folded part exceeds the white level at the
offset.

2.2 Loop transfers
------------------

The transfers take the open loop of the linear model, whose crossover gives
the bandwidth and the phase margin (Loop model, section 3). It holds the
filter of R1, C1 and the lock point's C2, Kvco, the pump gain at the trim and
N, with the measured loop delay and half a reference period of sampling
delay. The estimate reads C2 as the lock point gives it, so the margin and
the noise see one C2. The sampling delay raises the closed loop's in-band
peak, and with it the dividers' share at typ and 16.0 GHz by 3.8% (0.1153 to
0.1197 ps in the runs of section 3), with their edge jitter unchanged.

3. Results
==========

The estimate at each corner is listed below at the three lock points that
the model bench measures, with the pump gain at the trim of each. Every
figure is an estimate from .noise of the blocks' transistor schematics and
the linear loop with the pump's switched C2 (Loop model, section 2.1), from
the model bench at each corner in the clean-clone CI run of 43b0729.

======  =====  ====  ======  ======  ======  ======  ======  ======  ======  ========
Corner  GHz    Band  vlock   Icp     Total   Osc.    Pump    Filter  Bias    Dividers
                     (V)     (uA)    (ps)    (ps)    (ps)    (ps)    (ps)    (ps)
======  =====  ====  ======  ======  ======  ======  ======  ======  ======  ========
typ     15.6   6     1.1388  481.4   0.1655  0.0339  0.1030  0.0218  0.0209  0.1213
typ     16.0   8     1.3220  472.2   0.1660  0.0293  0.1042  0.0226  0.0203  0.1221
typ     16.4   11    1.0379  410.2   0.1641  0.0246  0.1132  0.0239  0.0203  0.1120
slow    15.6   10    1.1719  455.1   0.1945  0.0515  0.1417  0.0273  0.0319  0.1154
slow    16.0   12    1.2655  436.4   0.1962  0.0425  0.1464  0.0285  0.0300  0.1164
slow    16.4   14    1.3232  444.5   0.1885  0.0348  0.1423  0.0270  0.0291  0.1118
fast    15.6   1     1.1396  631.1   0.1518  0.0230  0.0707  0.0157  0.0148  0.1306
fast    16.0   4     1.0655  622.8   0.1444  0.0196  0.0717  0.0155  0.0154  0.1218
fast    16.4   6     1.3360  522.3   0.1502  0.0183  0.0794  0.0186  0.0167  0.1237
======  =====  ====  ======  ======  ======  ======  ======  ======  ======  ========

The worst estimate is 0.196 ps, at slow and 16.0 GHz. The dividers are the
largest source at fast and at two of the three typ points, and the pump at
slow, where its out switches stay on longest in each reference cycle. The
bench also prints each source's largest share over the lock points. The
noise runs of the three lock points took 525 s of CPU at typ, 492 s at slow
and 405 s at fast in that run, side by side with the rest of CI.

Before the switched C2, with the idle C2 in the transfers, the same bench
at commit 6d55a39 gave 0.143 to 0.198 ps. With every pump and bias density
scaled by d alone and no sampling delay in the transfers, the bench at
commit 119f1c4 gave 0.173 to 0.256 ps, with the pump the largest source at
eight of the nine points (0.168 ps of 0.213 ps at typ and 16.0 GHz).

The phase noise by source at typ and 16.0 GHz is shown below
(doc/plots/phase_noise_typ.png). It was drawn by
``DAYSTAR_WORKERS=1 make phase-noise-plot`` on commit e35d31f, with the
steered pump, and gives 0.1629 ps at that lock point (oscillator 0.026,
pump 0.087, filter 0.021, bias 0.014 and dividers 0.133 ps), an estimate.

.. image:: plots/phase_noise_typ.png

4. Oscillator swing
===================

The oscillator's differential tank swing spreads over the corners, and at
fast and -40 C the core saturates in every cycle. The estimate judges it by
the oscillator's share at every corner, listed below at 16.0 GHz from the
runs of section 3.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 16 14 14 14

   * - Corner
     - Tank swing (V, differential)
     - ISF rms (rad/pC)
     - Oscillator (ps)
     - Largest source
     - Inside 1.5 ps by (ps)
     - Inside 1.2 ps by (ps)
   * - typ
     - 2.55
     - 1.48
     - 0.029
     - dividers
     - 1.33
     - 1.03
   * - slow
     - 1.99
     - 1.90
     - 0.042
     - pump
     - 1.30
     - 1.00
   * - fast
     - 3.10
     - 1.21
     - 0.020
     - dividers
     - 1.36
     - 1.06

The swing is read over the frozen cycle of the estimate's own transient, at
each lock point, so it differs from the swing that vco_bands prints for
other bands and lock voltages. The oscillator's share is never above the
third of the five sources and stays under 0.051 ps at all nine lock points, inside the 0.1 ps that the jitter budget of the architecture
(section 5.5) gives it. The worst total sits 1.30 ps inside the
specification's 1.5 ps and 1.00 ps inside the 1.2 ps stretch (slow). The
estimate therefore gives no reason to regulate the swing for jitter. It
does not see the loading of the tank by a saturating core at fast beyond
what the frozen points show, and the swing at slow still has to drive the
divider and the buffer, which their own rows judge.

5. Limits of the estimate
=========================

The frozen-bias method takes the circuit as stationary at each instant, so
noise that depends on the rate of change of the bias (charge in moving
junction capacitances) is left out. The supplies, the reference and the
bench parts (drive resistors, stand-in loads and sources) are left out.

The pump and bias noise is read at one frozen point with both out switches
on, and the gate is taken as rectangular with the switch-gate crossings as
its edges. Noise that couples into vctrl through a switch's capacitance
flows while the switch is off as well, but it is gated here like the rest.

The pump's pulses at the switch gates are still 352 ps wide at typ and
475 ps at slow, so the pump's share will fall as they reach the 250 ps that
the reset needs.
