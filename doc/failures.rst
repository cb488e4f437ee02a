.. ------------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=================
Design failures
=================

Each failure met while the blocks and the loop were designed is listed below
with its symptom, its cause and its fix, grouped by block. Where the run that
showed it is known, it is named with its corner. Decks under benches/ and
model/ are in the project, and the other deck names are hand runs outside it.
Every run is a schematic simulation in ngspice 45.

1. Bias block
=============

1.1 First design
----------------

1. The operating point stopped with "The temperature limiting function
   received NaN", gmin and source stepping failed, and the transient then
   reported "Timestep too small". The cause was the self-heating thermal node
   of npn13G2 in an early cut, with every bias node starting at zero.
   Self-heating is off (selft=0) on the block's own junctions, which carry
   10 uA and warm by under 0.1 K.

2. A ``dc temp`` sweep gave currents that alternated by about 1 mV from point
   to point, while separate operating points at each temperature were smooth.
   benches/blocks/bias.sp therefore steps the temperature with ``set temp`` in
   a control loop, one transient a temperature.

3. The default reltol of 1e-3 left a 1.3% error in an output current at
   -40 C (102.1 against 100.77 uA). benches/blocks/bias.sp sets reltol=1e-5.

4. In the first committed cut the reference mirror gate was wired to vg, so
   every output read zero. The gate was reconnected to pg2.

5. The start-up circuit stayed on. Made stronger for speed, its kick exceeded
   the core current at -40 C, the core amplifier turned Xn2 off, the detector
   saw no current and the kick held the outputs at 108.6 uA with vmid at
   1.292 V. The detector now senses a copy of the mirror current, which
   includes the kick, and the kick lifts n1 through a follower.

6. The start-up never fired after en rose, because the weak sink was gated by
   en and s2 floated high while the block was off. The core started by
   coupling alone. The sink gate now goes to vdd25.

7. The start-up relaxed for 0.8 us. The kick on pg1 was released before the
   amplifier output n1 had risen, so the core fell back and the kick fired
   again. The kick now drives n1 itself.

8. The block took 2 us to start and rang afterwards. The 11 pF of output
   mirror gates were slewed by 10 uA and the core loop had 5 to 14 degrees of
   phase margin. The core PMOS devices went to l=2u, the voltage-to-current
   amplifier got a 40 uA tail and the core compensation is 3 pF, which gives
   67 to 71 degrees.

9. The vmid buffer had 11 to 25 degrees of phase margin into 6 pF through the
   hold switch. A 1.0 kohm isolation resistor outside the loop and a 3.75 pF
   Miller capacitor give 60 degrees or more.

10. A full supply step with uic stopped at t = 6 ps at 125 C ("Timestep too
    small" at xb.qa). The bench ramps the supply from zero, or starts with en
    low from an operating point.

11. Mismatch gave a vf sigma of 2.3% and output pairs up to 1.6% apart (20
    seeds, typ). The kit's HBT mismatch is a 10% area sigma for every
    instance whatever its Nx, and the core amplifier's offset is multiplied by
    R3/R2. The core ratio went from 8 to 24, qa and vf2 are two instances each,
    the amplifier pair and loads are 160 um2 and the output units 40 um2,
    which gives 1.1% and 0.74% (mmstat.py, typ, 20 seeds).

1.2 Failures seen from other benches
------------------------------------

12. The block is slow to start after a supply ramp. Alone, it needs 200 to
    400 ns after a 1 ns vdd25 ramp (typ and slow at -40 and 125 C), and in the
    loop swap runs every output still delivered under 0.13 uA 20 ns after a
    1 ns or 10 ns ramp, with vmid at 1.50 to 1.55 V. The cause is 11 pF of
    output mirror gates (64 units of w=20u l=2u) slewed by a 40 uA tail,
    behind a 3 pF core compensation at 10 uA and a 10 uA cascode bias.
    benches/div2.sp holds its supplies constant and the swap runs ramp only
    vdd33, so both start the bias from its operating point.

13. The block has no DC solution at -40 C. benches/div2.sp at typ -40 C and
    slow -40 C stopped with "Transient op failed, timestep too small" at
    xdut.xq1a after gmin and source stepping failed, and the bias block alone
    has none at slow -40 C (biasop.sp). The same fragility showed as single
    failures in xbias.xq1a in plot_tuning.py (one of 80 runs, typ) and in the
    swap decks, and as 32 failures in 32 vco_bands runs at the ss -40 C
    crossing. The cause is many high-gain loops with slow nodes and an off
    state that Newton finds hard to leave.

1.3 Rework for a DC solution and a fast start
---------------------------------------------

The entries below were met in a rework of the block that addresses entries
12 and 13. With it, every point of its hand-run harness converges (typ, slow
and fast at -40, 27 and 125 C, ff at 2.375 V, and the passive crossings),
with dynamic gmin stepping running first.

14. A size written as ``w={wc}u`` with a parameter came out in metres, not
    microns, because ngspice appends the suffix to the printed value. Every
    size parameter now carries its unit in its value.

15. A PMOS sense of the core current was fooled by the cascode bias. During a
    1 ns ramp pc charged to vdd - Vth through its diode, the cascodes blocked
    the core, but an uncascoded sense copy conducted, so no kick fired. A
    cascoded copy fired 5 ns late, because its detector node had 200 kohm and
    25 fF. The core npn current itself is now sensed against a small PMOS
    current and buffered by two inverters, and the kick also pulls pc to
    ground so that a blocked core always restarts.

16. A weak long-channel pull-up on the detector coupled to en_b through its
    gate and held the node below ground for 13 ns after en rose. It was
    removed.

17. A kick device of w=4u made the core overshoot to four times its current
    and settle with its own 1.5 ns time constant. The kick is w=1u l=0.5u,
    because weaker kicks (l=1u, 2u) made the start on en slower at every
    point.

18. An NMOS follower driving the diode-connected output reference needed
    vg + Vgs with body effect at its gate, 2.2 V at ss -40 C and 2.375 V, so
    the five-transistor amplifier left saturation (loop gain 3.6 dB, output
    2.4% low). An npn13G2 follower (Vbe 0.84 V at 200 uA, -40 C) leaves the
    headroom.

19. A single-stage amplifier gave 34 to 40 dB of gain whatever its lengths,
    and the output was 1% low. A two-stage amplifier (NMOS pair, PMOS common
    source) gives 62 to 69 dB.

20. NMOS input pairs at vf (1.04 V) starved at ss -40 C. The tail had 0.17 to
    0.2 V, so a transistor tail sat in triode and slewed at a quarter of its
    current. Resistor tails (rppd 5.2 kohm) keep 40 to 64 uA.

21. A scaled-down vf through a divider with PMOS input pairs (vf 0.91 V,
    divided to 0.6 V) was tried. The PMOS input capacitance coupled the tail
    step into the 14 kohm tap and the second stage could pull up only with its
    current source, so it took 27 to 48 ns. The scheme was abandoned.

22. The start on en lagged the start on a supply ramp by several ns at every
    point, because the internal nodes began at different rails (pg2 at vdd,
    pc and ng at ground). en now switches the internal supply vddi through a
    400 um PMOS (Xsw), so that en rising is a fast supply ramp of the core. A
    100 um switch dropped 107 mV at ss -40 C and pushed the core mirrors into
    triode, where 400 um drops 26 to 32 mV.

23. With en low and the PMOS n-wells at vdd25, the operating point failed at
    27 C ("timestep too small" at xq1a). The internal nodes floated on
    junction leakage (pg2 at 1.42 V). The PMOS bulks are on vddi, so the whole
    core sits at 0 V when off, and pg2 is pulled down while off.

24. At start-up the compensation capacitor coupled the first-stage output into
    the follower base (ng at 2.2 V, npn saturated, vg above vf for 8 ns at
    slow 125 C). The kick now holds ng at ground until the core carries
    current.

25. In transient the MOS diode loads (ib_cp, ib_cvt) showed about 0.4% of
    trapezoidal ringing from point to point. The settling measure averages
    four samples and takes the last 2 ns as the final value.

2. Oscillator, coil and output buffer
=====================================

1. Kvco fell at the top of the window (kvco.sp, typ, band 8). With four
   varactor slices 1/3 V apart (gates at 0.6, 0.73, 0.87 and 1.0 vdd25) Kvco
   was 391 to 450 MHz/V over 0.9 to 1.5 V, because the top slice cannot be
   biased above vdd25 and the plateau ends near 1.45 V. The single-slice bump
   and its step position against gate bias were measured, slice offsets and
   weights were fitted by superposition, and the result is 372 to 406 MHz/V
   over 0.9 to 1.5 V at typ, within 4.4%.

2. The bank steps were not binary (vco_bands by hand, typ). The step from band
   7 to 8 was 212 MHz against 147 MHz around it, and the least overlap was
   53%, because the parasitic capacitance of the equal bias resistor on every
   switch node weakens the small bits. The unit area is trimmed per bit (x1.09,
   x1.03, x1.01 and x1.0), so the steps rise smoothly and the least overlap is
   60% at typ.

3. The first cut ran too high (17.93 GHz at band 15 and vctrl 1.2 V, typ),
   from the first guess of the fixed capacitance. The fixed cap_cmim was
   retuned to the 14.6 to 17.5 GHz band set with 5 fF of tank wiring inside
   the block and 4 fF in the bench, centred between the slow f_high and fast
   f_low margins.

4. The tail currents were 4.56 mA and 7.05 mA against 5 and 8 mA (opcheck.sp,
   typ). Base current of the mirror (beta 800 at typ, 267 at slow 125 C, 2780
   at fast -40 C) and the contact resistance of the 5 um rppd degeneration
   took the difference. The degeneration was shortened, giving 4.99 mA and
   7.96 mA at typ. The slow corner still loses about 17% of the reference to
   base current, because a beta helper would lift the ib node above 1.6 V at
   -40 C.

5. The operating point of vco_bands failed with the real div2_first at typ in
   all 32 runs ("Transient op failed, timestep too small", xdiv1.mirror NaN),
   and rshunt, gmin, gminsteps and srcsteps did not help. vdd33 from zero
   converged the operating point but stopped the transient at 1e-14 s in
   xdiv1.xcopy, a ramp of every supply left the bias off, and vdd33 from
   0.75 of its value failed 3 of 32 runs at fast. benches/vco_bands.sp starts
   vdd33 at 0.9 of its value and ramps it to full in 0.5 ns, with no failure
   in 32 runs at each corner.

6. The frequency overshoots by about 35 MHz 0.5 ns after the start kick and
   settles within 1 MHz by 1.6 ns (ramp33.sp, slow, band 8). It follows an
   amplitude overshoot of the tank (2.05 Vpp at 0.5 ns, 1.62 Vpp settled) and
   the tail node moving from 0.81 to 0.74 V, and smaller bias resistors and
   decoupling did not change it. benches/vco_bands.sp measures from 1.4 ns
   over 6 cycles.

7. benches/vco_bands.sp took 391 s at typ with the real divider (10 cycles,
   2.2 ns runs). It now measures 6 cycles in 1.9 ns runs, 5.5 min in signoff.
   A 1.25 ps step saved only 6% and moved frequencies by 6 to 10 MHz, so the
   step stays at 1 ps.

8. benches/plot_tuning.py failed once on the bias block's operating point
   (typ, one of 80 runs, trouble in xbias.xq1a). The script runs each band on
   its own and retries a failed band with vdd33 starting at 0.92 and 0.88 of
   its value.

9. At ss -40 C the thermal node of the tail mirrors stopped the transient in
   its first steps. Self-heating is off in the vco and out_buffer mirrors,
   which it warms by about 1 K.

10. Kvco was not flat within 5% over vmid +-0.3 V (0.9 to 1.5 V) on the 16.0
    GHz band of typ and fast while the slice gates sat at fixed fractions of
    vdd25, and it was flat at slow. benches/kvco.sp steps
    vctrl by 0.1 V in one transient, times ten cycles at each point and prints
    the spread as half the range of the six step slopes over their mean. The
    figures below are from ``make kvco KVCO_BAND=B KVCO_CORNER=C`` on commit
    a77edcb.

    The figures for slices biased at fixed fractions of vdd25 are listed below.

    .. list-table::
       :header-rows: 1

       * - Corner, band
         - Tank
         - Kvco per step, 0.9 to 1.5 V
         - Spread
       * - typ, band 8
         - 2.57 Vpp
         - 331, 373, 392, 410, 402, 358 MHz/V
         - 10.5%
       * - slow, band 12
         - 2.02 Vpp
         - 383, 402, 414, 419, 409, 381 MHz/V
         - 4.7%
       * - fast, band 4
         - 3.15 Vpp
         - 258, 299, 344, 368, 398, 387 MHz/V
         - 20.4%
       * - slow, band 8
         - 1.67 Vpp
         - 327, 330, 334, 372, 409, 375 MHz/V
         - 11.6%
       * - fast, band 8
         - 3.48 Vpp
         - 277, 335, 373, 422, 443, 421 MHz/V
         - 22.0%

    The 4.4% at typ of item 1 is not reproduced with the blocks as they are
    now. Separate runs at each vctrl, the form of the earlier hand deck, give
    the same shape at typ within 3 MHz a point, but the bias block's first
    step stopped at 1.0 V at every vdd33 start, so the bench solves one
    operating point and steps vtune through the hold switch.

    Every slice adds a bump of Kvco about its step, smeared by the gate swing
    (half the tank swing, 0.8 to 1.7 Vpp over the corners), and the offsets
    are fixed fractions of vdd25. At fast, vdd25 is 5% high and the swing is
    1.6 times that at slow, so the steps and bumps move up and Kvco at 0.9 V
    falls to 0.75 of its mean. The top slice already sits at vdd25, so no bump
    can be placed above about 1.6 V, and Kvco falls at 1.4 to 1.5 V at typ.

    Attempt 1 moved weight to the bottom of the window by swapping the sizes
    of slices 1 and 3 (slice 1 6.6 um with 36 fF, slice 3 4.4 um with 24 fF),
    which leaves the capacitance at the window ends, and so the band set,
    nearly unchanged. On a scratch copy of commit a77edcb it gave 10.1% at typ
    band 8 (360, 378, 372, 368, 345, 307 MHz/V), 8.5% at slow band 12 (387,
    365, 356, 352, 348, 326 MHz/V) and 12.5% at fast band 4 (295, 325, 350,
    364, 381, 347 MHz/V). Kvco at the bottom was mended at typ and fast, but
    the top fell and slow got worse, so circuits/vco.spice is unchanged.
    vco_bands was not run for it.

    Offsets that are fixed fractions of vdd25 cannot hold the flatness. The
    step of one slice, read from its small-signal capacitance at 16 GHz with
    its gate at 1.6 and 2.4 V (cv.sp, slice 1 alone), lies 0.82 to 0.94 V
    below the gate bias at typ, 0.86 to 0.98 V at slow and 0.78 to 0.88 V at
    fast. With the 5% supply change on the ladder, every step moves down by
    0.12 to 0.17 V at slow and up by 0.13 to 0.18 V at fast, half of the +-0.3
    V window.

    Attempt 2 biased slices 1 to 3 from the threshold. Each gate bias is the
    Vgs of a diode-connected replica of the slice device (sg13_hv_nmos, 4.4 um
    by 0.45 um in four fingers) whose source stands on a tap of an rppd ladder
    from vdd25, so the replica carries the body effect of a step at the tap's
    voltage. Each replica is fed from vdd25 through rppd (170, 125 and 28 kohm
    from round b on, 6 to 12 uA). Its Vgs is 0.80 to 0.92 V at typ, about 0.01
    V more at slow and 0.04 V less at fast (operating point of the bias
    network alone), which follows the step offsets above within 0.04 V. Slice
    4 stays at vdd25, because a replica there leaves its feed no headroom at
    slow. Round a kept the step positions and sizes of the fixed fractions.
    Rounds b to e refitted the taps and slice widths, each from a quasi-static
    model (the C-V curves above averaged over the gate swing) corrected by the
    measured residual of the round before. Rounds f and g took the linear
    blend of rounds c to f whose measured Kvco, blended alike, was flattest.
    Every coupling capacitor stays at 6 fF per 1.1 um of slice width. The
    rounds ran on scratch copies of commit 7016a04 with only
    circuits/vco.spice changed (uncommitted working tree), with ``make kvco
    KVCO_BAND=B KVCO_CORNER=C``.

    The rounds of attempt 2 are listed below, with the taps at typ and the
    widths of slices 1 to 4.

    .. list-table::
       :header-rows: 1

       * - Round
         - Taps at typ
         - Slice widths
         - typ, band 8
         - slow, band 12
         - fast, band 4
       * - a
         - 0.721, 0.901, 1.361 V
         - 4.4, 8.8, 6.6, 7.7 um
         - 11.0%
         - 6.7%
         - 15.8%
       * - b
         - 0.585, 0.889, 1.420 V
         - 6.6, 7.7, 3.3, 8.8 um
         - 9.8%
         - 9.7%
         - 8.7%
       * - c
         - 0.620, 0.902, 1.355 V
         - 8.69, 6.6, 2.86, 8.36 um
         - 6.7%
         - 7.0%
         - 5.0%
       * - d
         - 0.662, 0.938, 1.280 V
         - 8.97, 5.74, 3.66, 8.15 um
         - 6.7%
         - 4.6%
         - 4.0%
       * - e
         - 0.690, 0.941, 1.254 V
         - 8.73, 5.58, 1.99, 10.23 um
         - 4.4%
         - 7.0%
         - 3.8%
       * - f
         - 0.704, 0.958, 1.223 V
         - 8.93, 5.19, 2.82, 9.60 um
         - 4.6%
         - 4.2%
         - 5.1%
       * - g
         - 0.696, 0.952, 1.236 V
         - 8.91, 5.34, 2.82, 9.48 um
         - 3.91%
         - 4.99%
         - 4.88%

    Round g gave 334, 338, 320, 330, 334, 312 MHz/V at typ (3.91%), 364, 337,
    344, 372, 361, 342 at slow (4.99%) and 282, 304, 298, 300, 312, 292 at
    fast (4.88%). The mean Kvco falls from 378 to 328 MHz/V at typ, from 401
    to 354 at slow and from 342 to 299 at fast, because less slice capacitance
    steps inside the window.

    Attempt 3 used five slices, four on replica biases (taps 0.653, 0.827,
    1.148 and 1.306 V at typ, widths 6.72, 5.18, 4.64 and 2.73 um) and the top
    one at vdd25 (8.23 um), placed by the model corrected with the residual of
    round d. It gave 8.1% at slow (367, 350, 361, 387, 378, 328 MHz/V) and
    3.6% at fast (292, 313, 308, 296, 307, 295 MHz/V). At typ the transient
    stopped at 1e-14 s in the start-up of the bias block (xbias.xqs, "Timestep
    too small"), so the bench printed no figure there.

    Round g (commit 5595260) meets 5% at the three corners, but with 0.01
    point to spare at slow and 0.1 point at fast, and it was taken out again
    (next paragraph but two). Round f, within 0.15 um of it in every
    width and 0.013 V in every tap, gave 5.1% at fast. The remaining spread
    comes from three sources that the replicas do not remove: the taps still
    follow vdd25 by 5% (0.03 to 0.06 V), the top slice at vdd25 moves its step
    from about 1.40 V at slow to 1.75 V at fast, and the gate swing widens
    every bump by 1.6 times from slow to fast. From round d on, each refit
    that lowered one corner raised another. Taps from a supply-independent
    level (such as vmid, which the oscillator does not receive) would remove
    the first source.

    vco_bands on round g met every row. At fast it gave bands_low 15.376 GHz,
    bands_high 18.114 GHz, a least overlap of 56.2% and an output swing of
    1237 mV, and at slow 13.967 GHz, 16.775 GHz, 52.4% and 711 mV (``signoff
    sim -j 1 signoff/pll.toml vco_bands --corner C`` on the circuit of commit
    5595260, before it was committed). The bands move up by 16 to 70 MHz at
    the window ends against the fixed fractions.

    At typ the same circuit stopped every run at 1e-14 s in the start-up of
    the bias block (xbias.xqs, "Timestep too small"): vco_bands printed no
    figure (``signoff sim -j 1 signoff/pll.toml vco_bands --corner typ`` on
    the circuit of 5595260), the tuning plot failed on band 0 at every vdd33
    start, and the transistor loop at typ stopped at 12.5 fs and, in its
    settling run, at 16.1 ns. The stops are in the same start-up sense
    transistor as those at slow_cold (Crossings of the ranges, section 4.1),
    and their path from the replica ladders, which draw 6 to 12 uA from
    vdd25, was not traced. The slices on fixed
    fractions of vdd25 were put back, so the flatness stays open with its
    three attempts. The best figures are those of round g, and the built
    design keeps 10.5%, 4.7% and 20.4%.

3. Divider chain
================

1. The first divider raced at a slow clock (benches/div2.sp, typ 27 C,
   fin 2 GHz). The ratio read 0.661, with an 11 ps glitch at every other clock
   edge, because one input gain stage left the clock within 50 mV of zero for
   about 40 ps and both latches were transparent together. A second gain stage
   (about 34 small-signal in all) and common-mode drop resistors in place of
   shift resistors in the clock path fix it at every corner and temperature.

2. The transient stopped with "Timestep too small" at 2 GHz (typ 27 C,
   t = 263 ps, in the ib reference HBT). Steps of 10 ps (1/(50 fin)) crossed
   the first latch toggle with the self-heating network of the model. The
   maximum step is min(1/(50 fin), 2.5 ps).

3. The operating point failed at 125 C (typ and fast), with every HBT node
   NaN and "The temperature limiting function received NaN". It failed for
   div2_first alone with an ideal 100 uA as well. The bench of that time
   ramped vdd25 and vdd33 from zero over 1 ns, so the operating point was
   solved at zero supply. Entry 9 gives the bench that replaced it.

4. The bias bus ran away by avalanche (fast 125 C, div2_first alone). The
   supply drew 26 mA instead of 9.5 mA, the beta helper was cut off and the
   run stopped. Sinks at 2.4 to 2.7 V Vce and the copy at up to 3.0 V, above
   BVceo, had their bases on a bus that could only be pulled up, so reversed
   base current drove it up. An
   rppd ballast sits in series with every sink collector (Vce 0.4 to 1.8 V),
   the input reference follower has a 12 kohm load, the copy transistor has a
   ballast, the bleed is 4 kohm and the helper is an sg13_hv_nmos follower.

5. npn13G2 beta spreads from 210 to 275 at slow 125 C, 470 to 820 at typ
   27 C and 960 to 2800 at fast -40 C (ft.sp, Nx=1, 30 uA to 3.8 mA). A plain
   npn mirror from ib would lose about 40% of the tail currents to base
   current at slow 125 C. The bias runs ib through a diode, a 1:1 copy, a
   PMOS mirror (x2) and a unit reference with a helper, with every sink at
   200 uA a unit of Nx at 100 uA in.

6. A 20u/1u PMOS mirror took over 3 ns to settle after the ramp, from its gate
   capacitance on 1/gm. The mirror is 10u/0.5u.

7. In div2_hbt at 143 uA the copy transistor saturated (slow -40 C, Vce
   0.07 V) with a 12 kohm ballast, and the stage-2 master follower sinks had
   0.30 V. The copy ballast is 8 kohm, and the master follower ballasts are
   2.1 kohm in div2_hbt and 3 kohm in div2_first.

8. The low-frequency amplitude margin was under two (typ, slow and fast at
   125 C, fin 2 GHz, 150 mVpp). The ratio read 0.70, 1.15 and 0.66 with
   250 and 150 ohm buffer loads. Buffer loads of 333 and 200 ohm (0.4 V swings)
   with common-mode drops of 0.75 and 0.45 V pass 150 mVpp at 2 and 20 GHz at
   all six corner and temperature points, and the least clock-pair Vce falls
   from 0.46 to 0.39 V (stage 1, fast -40 C).

9. With the project's bias block the supply-ramp bench gave ratio = 31, a
   stuck output, at typ, 2 and 16 GHz, because the bias needs 200 to 400 ns
   to start after the ramp (section 1, entry 12). A 400 ns pre-roll stopped
   in the bias core HBT at 401 ns with a 20 ps step cap, and a 2.5 ps cap made
   it far too long. benches/div2.sp holds its supplies constant, so the
   operating point holds the bias settled, and it starts the record at 2 ns.
   At typ -40 C and slow -40 C it still finds no DC solution (section 1,
   entry 13).

10. A stuck divider made the post script print inf, and signoff reported "no
    value" for the ratio instead of a miss (planted fault
    tests/faults/div2_uncrossed.patch). The script prints the input edge count
    as a lower bound when the output never toggles, so the fault now reads
    ratio = 39, or 31 with 32 cycles, and the row is missed.

4. CMOS blocks and level shifter
================================

1. benches/blocks/level_shift.sp ran the transient twice and every ``let`` on
   a measure failed, because the .meas lines stood outside the .control block
   that held ``run``. Every measure is inside .control, with thresholds taken
   from the measured supply.

2. benches/blocks/div4_cmos.sp printed no figures at fast and at ff, bcs,
   125 C with low supplies, because the measure window asked for the fifth
   output rise after 24 ns, beyond the 60 ns run at some output phases. The
   window starts at 20 ns and the run is 64 ns.

3. The div2_cmos and div4_cmos benches gave a duty cycle of -50%, because the
   falling edge was found before the rising edge that starts the period. The
   falling edge is measured after the rising edge.

4. The first cut of cml_to_cmos had its first tail at 0.13 V at ss, wcs,
   -40 C with low supplies. The 2u/0.5u ib diode gave about 0.3 V of
   overdrive, and 0.33 V across the loads left too little above the tail. The diode is 4u/0.5u with 8u/0.5u tails and
   2.5 kohm loads (0.25 V drop), and the tails sit at 0.20 V or more there.

5. cml_to_cmos gave a duty cycle of 53 to 54% at every corner, because the
   first output inverter (1.5:1) switched below the middle of the second
   stage's 0.25 to 1.17 V swing. A 2.5:1 inverter (0.4u n, 1u p) gives 48.5
   to 51.7%.

6. The bias of benches/blocks/cml_to_cmos.sp delivered 60 uA and the duty
   cycle was 54 to 56%, because the 4u/1u reference PMOS had a Vsg near 1.5 V
   and left little across its rppd. The reference and output PMOS are 20u/1u
   with a 1u/50u rppd, giving 100 uA at typ. The duty cycle moves by about +3%
   at 60% of the nominal ib.

5. PFD, charge pump and loop filter
===================================

1. The classic cross-coupled level shifter took 410 to 750 ps for its slow
   edge, far too slow for a 200 ps pulse (ls.py to ls7.py, every corner),
   because an hv NMOS driven at vdd12 gives 26 uA/um at slow against 114 uA/um
   for a fully driven hv PMOS. A mirror shifter took 150 to 230 ps and failed
   at slow. The PFD shifters are lv drivers into hv pass gates biased one
   threshold above vdd12, with an hv latch precharged to vdd12 and pulled low
   through 2 V of gate drive.

2. Output pulses were swallowed in the hv chain at slow (t4.py), because the
   latch node rises slowly and up was taken from the short-pulse node. up and
   up_b both come from the node that falls at the start, through three
   inverters, with up_b the complement of up.

3. In the first cut a net named up inside the PFD shorted the shifter to the
   output port. The shifter nodes are named lu* and ld*.

4. The phase error moved by about 70 ps across vctrl 0.6 to 1.8 V (pe.py, typ).
   The switch thresholds follow pu and nd, and the channel charge of the out
   switches grows with vctrl for UP and shrinks for DN (feedthrough of -360 to
   +860 uA around the edges). Smaller switches and stronger drivers cut it to
   40 ps, and dummies on out driven by the dump gates cut it to about 10 ps.

5. The UP current fell to 431 uA at vctrl 1.8 V at slow (op.py), with 0.26 V
   across the switch. The source is 400u/2u and the switches 40u.

6. The pump output capacitance was 0.61 pF (cout.py), mostly the replica
   amplifier's input pairs. The pairs were cut to 10 and 20 um2, and the
   output is now 0.26 pF.

7. The operating point of the benches failed, or converged to a state with a
   flip-flop set, so vctrl was pumped from 0.6 to 0.2 V before the first edge
   (signoff, pfd_cp typ, sample 4). The flip-flops and latches have several
   DC states and vctrl floats at DC. The filter is preset through the hold
   switch instead of an .ic, the idle state is given by .nodeset, and
   benches/pfd_cp.sp sets rshunt=1e12, with no failure in 30 trial runs over
   corners and two mismatch seeds (gmin=1e-10 alone failed 14 of 30).

8. alterparam with spaces around the equals sign silently broke the pfd_cp
   runs (typ). The benches write ``alterparam name=value``.

9. In benches/spur.py a stopped oscillator as the vctrl load broke the first
   time step at slow, with or without rshunt. The oscillator's vctrl
   capacitance is measured by an AC run at the lock voltage and carried by a
   cap_cmim square.

10. In the first cut of benches/spur.py the band and trim shifter inputs were
    left floating by a naming slip, so every band read 17.64 GHz. The inputs
    were connected.

11. The pump's gain fell by half at vctrl 0.6 V (and by a third at 1.8 V at
    slow). The out switch that conducts is deep in triode at the ends of the
    window, so during the make-before-break overlap the current divides
    between vctrl and the replica node, and the node between the current
    device and its switches (about 0.23 pF) follows vctrl. Shorter or
    narrower current devices, half-width switches and clamped gate swings
    were tried (PFD and charge pump, section 6), and none held the gain over
    the window without losing gain at vmid or adding offset. The pump is
    left as built.

12. With C1 at 15.3 pF the hold bench found no operating point at slow
    (xq1a of the bias block), in the clean-clone CI run of b1966df, and the
    cold start's hold deck, which reuses its netlist, failed with it. Five
    bias nodes had hints. Every bias node now gets its typ value as a hint,
    as in the loop bench, and hold ran at typ, slow, fast and the four
    crossings (8.44, 7.72 and 9.54 mV, and 7.29 to 8.79 mV).

6. Measurement code
===================

1. A waveform file cut mid-line can still hold every field, with its last
   number shortened (1.92000000e-01 cut to 1.9200000). daystar/measure.py
   refuses a file whose last line has no newline, since ngspice ends every row
   with one.

2. A hysteresis rule that needs only a pass of level - h/2 before a rising
   crossing would count a runt that never reaches level + h/2, and then the
   next real edge too. crossings() needs the signal to reach the far threshold
   before an edge counts, as a Schmitt trigger, and times the edge at its last
   pass through the level.

3. A least-squares linear trend over one or two periods takes part of the
   sinusoid with it (about 30% of A1 over a single period). spur_dbc takes the
   trend from the means of whole periods and needs at least two of them.

4. A plain sample mean of power is wrong on ngspice's uneven time grid. Power
   and period means use exact trapezoid integrals, and a test covers it.

7. Loop
=======

7.1 Behavioural model
---------------------

1. The OSDI oscillator stood still in transient, although ``op`` gave the
   right phase. At the transient's initial solution ngspice's OSDI sets only
   the tran flag and drops ddt, so the phase node had no equation and settled
   near 4.7e13. The phase is pinned to phase0 while the time is zero.

2. ngspice ended with a segmentation fault and an empty log in the first deck
   of model/swap.py, because bench bias currents for absent blocks fed
   floating nodes. swap.py sources only the currents that a present block
   receives, and it fails on the exit code.

3. The adc bridges place digital edges on the analog time grid, so the
   per-cycle error moves in steps of the time step. The step decks use
   0.25 ps, and swap.py shows 1.25 ps steps at the loop's 50 steps a cycle.

4. At full rate d_fdiv by 32 rises on the first 16 GHz edge, so the first fb
   edge comes 40 ps after the start, before any ref edge. A full-rate run uses
   the hold and release scheme, with ref after the second fb edge.

7.2 Block swaps in the loop
---------------------------

Groups of transistor blocks were swapped into the behavioural loop with
model/swap.py at typ (Loop bring-up, section 3). Each swap and what it broke
are listed below.

1. cmos (cml_to_cmos, div2_cmos). The -30 ps step grew to -114 ps by cycle 4
   and was still +16.8 ps at cycle 40 (swap.py --swap cmos, no settle, ideal
   bias). The converter's AC coupling and self-bias settle over about 12 ns
   and move the fb phase by 115 ps. The pump is held for 15 ns before the
   step, after which the error ends at +1.89 ps.

2. hbt (div2_first, three div2_hbt). The operating point failed with
   "Timestep too small" in xbias.xq1a, and with bench currents in
   xdiv1.xreference. With every supply ramped from zero the four stages then
   stayed balanced with no output, because the bias block had not started
   (section 1, entry 12). Only vdd33 ramps, and the chain divides without any
   kick.

3. vco (vco, coil, out_buffer). The tuning runs stopped at their first step
   (1.25e-14 s, xdiv1.xcopy) at vctrl 1.0 and 1.2 V, because vdd33 from zero
   left the first divider's mirror in a state that the first step could not
   leave. vdd33 starts at 75% of its value and ramps to full in 0.5 ns. The
   swap also showed Kvco about 400 MHz/V in band 8 (plan 330 MHz/V) and a
   filter C2 of only 0.13 pF at the time, which relies on the varactors' load
   on vctrl (111 fF at 1.2 V).

4. core (pfd, charge_pump, loop_filter). The transient's initial solution
   failed ("Timestep too small", xbias.xq1a), although a plain ``op`` of the
   same deck converged. The pump's hold presets vctrl in place of an .ic and
   gminsteps is 200, which in turn broke the cmos and hbt deck, so swap.py
   raises it only with the transistor pump. The loop then settles at +7 to
   +8 ps against +1.4 ps with the model pump, the static phase error of the
   PFD and pump.

5. All four groups. Neither the transient's initial solution nor a plain
   ``op`` converged (xbias.xq1a, xcp.t1 NaN), with more gmin, source and
   Newton steps, with nodesets from the sub-decks and with bench currents in
   place of the bias block. Started from zero supplies with no operating point
   (swap.py --from-zero, 20 ns settle), the loop did not settle in 40 cycles
   (+337.71 ps worst of the last 10), because the pump is not settled 20 ns,
   or even 60 ns, after a zero start. Section 7.3 gives the cause and the fix
   of the operating point.

7.3 Whole transistor loop
-------------------------

1. The DC operating point of the whole transistor loop did not converge at
   typ ("The temperature limiting function received NaN", gmin and source
   stepping failed). With no input, cml_to_cmos rested at its trip point, so
   div2_cmos and the PFD sat metastable and the flip-flops had many
   solutions. The converter's replica is tapped so that its inverting input
   rests 20 mV above the other (200 ohm rppd, about three sigma of pair
   mismatch), and its output pull-down is 1x to win back the duty cycle.
   daystar/loop_decks.py also starts every flip-flop and level shifter in a set
   state with .ic.

2. In the decks that hold the oscillator or the model tank, the divider chain
   has no DC solution at full vdd33 (section 2, entry 5, and section 7.2,
   entries 2 and 3). daystar/loop_decks.py and model/swap.py start vdd33 at three
   quarters of its value and ramp it to full in 0.5 ns, and
   benches/vco_bands.sp starts it at 90%.

3. An early cut of benches/loop.py set .ic on xtop.xlf.mid, a node that does
   not exist, because circuits/loop_filter.spice names it zero. The bench sets
   .ic on vctrl and xtop.xlf.zero.

4. An early cut of benches/loop.py placed ref 30 ps before fb, so the +20 mV
   preset cancelled the step and a loop that did not act would have ended
   near -3 ps. The reference is now stepped 30 ps late, the feedback leads
   and the preset adds to the step, so a loop that does not act ends near
   -60 ps.

5. The run with the pump held off (benches/loop.py --pump-open, typ, run
   outside CI) stopped at the settling run's initial solution with "Transient
   op failed, timestep too small". vctrl and the filter zero were held by the
   .ic, but with its output left open the pump's own output node floated
   between two off switches and the replica amplifier's gates. An .ic on that
   node let the operating point converge, which confirmed the cause. The
   bench's option is now --pump-off, which holds the pump's up and dn inputs
   at their idle levels and leaves its output on vctrl.

6. That pump-off run (signoff sim -j 1 signoff/pll.toml loop --corner typ,
   with the bench command given --pump-off) gave lock_error_ps 39.22,
   shrinking from
   -48.75 ps at cycle 1 to -36.10 ps at cycle 40 instead of growing towards
   -60 ps. Two faults of the bench caused it. The settling run tied ref to fb
   with a 0 V source, so fb carried the reference input's load there and not
   in the main run, and its edges came 18.0 to 18.4 ps later. The step was
   therefore about 48.7 ps and not 30 ps. The oscillator also ran 2.6 MHz
   below the target at the preset, because its lock voltage in the loop is
   about 26 mV above that of the tuning deck, so the preset sat below lock
   and the error shrank. The settling run now copies fb onto the reference
   source through the reference's own resistor, and a first settling run
   measures the oscillator's frequency and mean vctrl in the loop and
   corrects the lock voltage before the preset is added. The pump-off run
   then started at -30.67 ps and grew by 1.17 ps a cycle to -76.95 ps at
   cycle 40 (lock_error_ps 76.955), and the normal run found the same lock
   voltage within 0.7 mV (1.3468 V against 1.3475 V, band 8). Both runs are
   ``signoff sim -j 1 signoff/pll.toml loop --corner typ``, the first with
   the bench command given --pump-off.

7. With the reworked bias block, the initial solution of the pfd_cp bench
   failed in 9 of its 24 runs and that of the spur bench at every corner
   ("Transient op failed, timestep too small", NaN in the bias core after gmin
   and source stepping). Both decks preset the filter through the hold switch
   and the pump's vmid port. The pump alone, the PFD and pump alone, and the
   whole deck without the PFD each converged, so no single block is at fault,
   and nodesets on every bias node did not help. The filter, the PFD's
   flip-flops and latches and the level shifters now start from .ic, hold
   stays low and the pump's vmid port takes the bias block's vmid, as in the
   loop bench. The spur bench then gave -44.7 dBc at typ
   (``signoff sim -j 1 signoff/pll.toml spur --corner typ``).

8. The hold bench's initial solution failed at slow, with the bias block's
   vmid buffer closed on the filter through the hold switch. Nodesets on
   five bias nodes (pg1, pg2, o1, o3, vmo) at their typ values fixed it.

9. With the lock voltage correction, the second settling run of the loop
   bench failed its initial solution at fast ("Transient op failed,
   timestep too small", trouble at xtop.xbias.xq1a), although the first one
   had converged 45 mV lower with every other line the same. The spur
   bench's tuning deck failed in the same way at fast, in band 7 and then in
   band 2. Hints on every bias node at its typ operating point fixed the
   tuning decks at every corner, but in the whole loop they only moved the
   failure from one vctrl to another (3 of 6 start voltages failed at fast).
   The loop bench now runs a probe of 16 time steps of the first settling
   deck, which converges, writes every node and gives those values as
   .nodeset to the second settling run and the main run. A probe of two
   steps failed its first step at typ and slow. At fast this converged at
   1.137, 1.15 and 1.2 V. At 1.10 V the initial solution converged but the
   first time step failed (xtop.xbias.xqs), which is not yet understood.
   KLU takes a nodeset only on a node with a diagonal entry, so the thermal
   nodes, the bench nodes and the two nodes of div2_first that join only
   rppd terminals are left out.

10. The static phase error of sample 4 (-33.6 ps at vctrl 0.6 V, typ) was
    traced by setting the mismatch of one group of devices to zero at a
    time, keeping the sample's other random values (the deck of
    ``signoff sim -j 1 signoff/pll.toml pfd_cp --corner typ``, sample 4,
    run by hand at vctrl 0.6 V only). The PFD dominates: UP
    is 17.4 ps wider than DN at the pump inputs, against 0.7 ps nominal,
    while the flip-flop outputs are equal, and a nominal PFD core or a
    nominal PFD level shifter alone brings the error to -6.3 or -3.3 ps. The
    pump's switches, sources and drivers add about 6, 6 and 2 ps. At vctrl
    0.6 V the nominal error of -10.8 ps comes from a net 1.8 fC per cycle
    read through a charge slope of 0.20 fC/ps, less than half of its 0.45
    fC/ps at 1.2 V. The DN sink node was seen to fall from 0.55 to 0.22 V
    at each pulse, but no run has isolated it as the cause. Wider devices in the PFD level shifter and a stronger DN
    dump drive are the proposed fixes, not yet simulated, and the row stays
    pending.

8. Control logic
================

1. en_vco rose 63 cycles after en_bias against the intended 64 (logic
   testbench, cases range_low_seed2 and after, ``python3 tb/logic_bench.py``).
   The sequencer's timer was loaded with 63 at reset, and its first count fell
   on the edge that raised en_bias. The timer is now loaded with 64 at reset.

2. tb/make_vco_table.py accepted a frequency written with two decimal points
   and then stopped on a Python ValueError, not on its own error (pytest case
   test_vco_log_garbled_line_fails). Its pattern took any run of digits and
   points. The pattern now takes one optional decimal part and one optional
   exponent.

3. A loop that slips more slowly than about 1e-4 shows lock for a while in
   every reference cycle that it slips. With the oscillator railed at 1.8 V
   and 3e-5 slow, locked rose 6 times in 400 windows with no_research set,
   where 1e-4, 3e-4 and 1e-3 gave none (a scan of the slow_slip_s1 case in
   Icarus on the loop model, outside the bench). The offset then stays under
   the phase monitor's 200 ps for more than the two windows that lock needs.
   With no_research clear, the slip sum still reaches +-2 after about 500
   windows and starts a new search. No fix is made, and the limit is stated
   in Control logic, section 5.

4. ``make logic`` stopped with "vvp exited with 255" ("Unable to open input
   file"), because tb/logic_bench.py ran vvp inside the output folder with the
   image path relative to the root. The script now resolves the folder first.

9. Bias start-up sense
======================

1. Transient runs stopped with a time step too small in the start-up sense
   npn Xqs of the bias block: the loop bench's tuning deck (band 11, 1.05 V,
   typ), the model's tuning run (band 10, 0.95 V, slow), and 13 of the 32
   vco_bands runs at the slow_cold crossing. Once the core runs, Xqs sinks far
   more than its Xsu reference and holds the sense node s at 10 mV at every
   corner, deep in saturation.

2. A source-only NMOS follower (Xsc, 20u/0.5u, gate at np) was tried. It held
   s at 0.41 to 0.80 V, moved the output currents, vmid and the start-up time
   by under 0.1%, and cut the vco_bands failures at slow_cold from 13 to 5
   (``signoff sim -j 1 sweeps/crossings.toml vco_bands --corner slow_cold``).
   The five left named the bias follower Xqn, whose collector-base junction is
   forward biased by 0.61 V at ss and -40 C, and copies that lifted Xqn then
   named the out_buffer tails and the oscillator core. With the clamp, the
   whole loop's settling run and the model's divider-chain run had no
   operating point at fast (singular matrix at the divider followers and the
   output buffer's tail), which they had without it, so the clamp was taken
   out and the sense stands as first designed. The runs that stop in Xqs are
   handled where they occur (sections 10 and 12), and the slow_cold crossing
   stays listed in Crossings of the ranges, section 4.

10. Loop model and behavioural loop
===================================

1. The divider-chain delay run and the noise estimate's oscillator deck had
   no initial solution at fast with the CMOS divide-by-2 in the deck. The
   divider is replaced by its 3 fF input load, and the delay window is
   widened to 0.8 to 2.2 ns so that the divide-by-4 gives two edges.

2. A tuning run of the model failed at its first step (slow, band 10,
   0.95 V) in the bias block's Xqs, and the same deck ran at 0.97 V. A failed
   tuning point now moves 20 mV up and keeps the voltage that ran. Section 9
   gives the cause.

3. The band outputs of the logic went unknown through d_cosim after a search
   ran to band 15. rst_n started low, so Icarus saw no falling edge, and the
   fb4-side flip-flops, which get no clock during reset, were never reset.
   The cold-start deck now starts rst_n high, drops it at 1 ns and releases it
   at 40 ns. The logic resets on the level, as silicon does.

4. The cold-start runs saved every node over about two million points, which
   took about 1.3 GB and 30 s of system time a run. Only v(vctrl) is saved.

5. The cold-start bench took 731 s at fast with four tuning runs for the
   varactor curve. The curve is now taken from the lock point of the
   measured parameters, which brought it to 593 s.

11. Jitter estimate
===================

1. The impulse sensitivity fit came out exactly zero, because least-squares
   columns near 1e-26 against 1 cut off its terms. The columns are scaled.

2. A .noise deck ran over 10 minutes without finishing. Holding the coil's
   inner nodes made inductor loops with the held tank nodes. The coil nodes
   are left free, and each frozen point takes about 1 s.

3. The frozen points were biased at the 3.3 V supply's start-up value,
   because that supply ramps. The frozen decks set it to its DC value.

4. div1 first showed 2.2 ps of edge jitter. A latch frozen at its crossing
   shows a false gain at low frequency, so only noise above each stage's own
   edge rate is counted.

5. The tank swing read 7% low, because the amplitude was still growing before
   the first kick. The frozen cycle now sits after the last kick.

12. Transistor loop bench
=========================

1. With the second settling run, the main run did not retrace it before the
   step. The feedback drifted 6.4 to 15.9 ps and vctrl parted by 25 to 55 mV
   from the first falling reference edge, and a reference built from the
   settling run's samples failed its first time step in Xqs. The main run now
   copies fb to the reference until the step, and three latches in the
   reference source start a clock at fref 30 ps after the next rising
   feedback edge. They can fire up to one time step early, so the step is
   measured in every run and held to 30 +- 2 ps.

2. Pausing the main run at the step and resuming it failed on the first step
   after the pause at 487.5 MHz, with and without an alter. The latches need
   no pause.

3. The settling runs at typ and slow stopped with a time step of 1.6e-24 s,
   naming Xqs, Xqn or a clock transistor of div2_first. Every point up to the
   stop time had been written, and a run with its stop 50 ps later failed in
   the same way at its own end. ngspice tries one more step of about 1e-24 s
   after it reaches the stop time, and a VBIC transistor cannot take it. The
   main runs at typ and slow ended the same way, and batch mode then added
   "incomplete or empty netlist". A transient that stops this way within 1 ps
   of its stop time is now taken as complete, and the bench prints that it
   did. Any other failure stops the
   bench. Stop times are also written to nine digits, since seven put the
   end 5 fs past the intended half step.

13. Phase monitor
=================

1. The phase_monitor bench stopped with a time step too small at 8 ns at typ
   with a 187.5 ps offset, just after a near-metastable sample. No tolerance,
   integration method or solver setting helped. A 2 ps maximum step runs.

2. The bench printed no figures, because an indexed vector and vectors made
   after the first run were lost at reset. Scalars declared before the first
   run hold the results.

3. With 38 um rppd the threshold was 181, 214 and 151 ps at typ, slow and
   fast, close to the fast limit. 41 um gives 196, 233 and 165 ps.

14. Feedback edge and the loop's offset
=======================================

1. The locked transistor loop settled at -16.8 ps at typ and -29.7 ps at
   slow, while the pump's zero-charge offset with equal 30 ps edges on ref
   and fb was +4 ps at typ. fb left div2_cmos through one 2x inverter with
   a 91 ps edge (10% to 90%, typ) against 24 ps on the reference, and the
   PFD's input inverters answer a slow edge later than a fast one, so the
   PFD balanced with fb's half-swing crossing well ahead of ref's. Run with
   fb from div2_cmos and the loads of the loop (the model's pump-gain deck at
   the lock points of the c2ac232 loop runs), the offset was -16.8, -27.7 and
   -8.5 ps at typ, slow and fast. A driver of three tapered stages halves
   the edge and gives -2.4, -9.3 and +0.8 ps in the same deck.

2. The model took the pump's offset from a deck with equal edges on ref and
   fb, +4 ps at typ against the loop's -16.8 ps, so the behavioural loop
   settled the other way after the step and model_error_pct read 75.6% at
   typ and 113.5% at slow. The pump-gain deck now drives fb from div2_cmos
   with the fb4 and ref4 dividers as loads, and reads each block's phase at
   half swing of the PFD inputs as the loop bench does.

3. The loop bench's settling copied fb onto the reference as it was, slow
   edge included. With equal edges the PFD sat near its +4 ps offset, while
   the behavioural loop, whose copy reads zero error, was pushed by the whole
   -17 ps during the copy. It started the step with a frequency error of its
   own and fell 6 ps further before it turned. The copy now squares fb about
   half swing, so the reference keeps its own edge until the step.

15. Loop filter
===============

1. The phase margin was 50.4 degrees at slow against 55 (model bench on
   c2ac232), with C1 at 5.1 pF and R1 at 12.9 kohm. The filter had been
   placed for 55 degrees without delay, and the 1.5 ns from the tank to the
   pump's switches plus half a reference period of sampling cost about 9
   degrees at 10 MHz. The pump's 0.26 pF at vctrl leaves no room to shrink C2,
   so the zero is moved down. With C1 at 10.2 pF and R1 at 11.0 kohm, and the
   trim table regenerated, the model bench at slow gave 56.3 to 57.3 degrees
   at 10.0 to 10.2 MHz (signoff sim -j 1 signoff/pll.toml model --corner slow
   on 812f0dc).

2. With R1 at 11.0 kohm (rppd 1u x 42.5u) the whole loop's initial solution
   failed at fast, in the bias block's xq1a, while typ and slow ran. The
   settling deck of that run, cut to 3 ps, failed with R1 drawn 40, 42.5 and
   43 um long and converged with 46, 48 and 49.9 um, with every other line
   the same. Starting vctrl 10 or 20 mV either side, stronger gmin and source
   stepping, a 1 Tohm shunt, the sparse solver and hints from the tuning
   deck's own operating point all failed as well. R1 is drawn 46 um long
   (11.9 kohm). With it and two C1 units the trim table's lock points at slow
   came to 55.6 degrees, since slow already takes the lowest trim code, so
   C1 is three units (15.3 pF). The same cut deck converged with that filter
   at typ, slow and fast. The whole loop's initial solution at fast stays
   fragile, which the bias block's start-up loop makes so (Crossings of the
   ranges, section 4).

16. Crossing at ss and -40 C
============================

1. vco_bands stopped in 13 of 32 runs at slow_cold within 8 ps, before the
   start kick. The rfmode=1 varactor slices and bank switches carry the PSP
   model's NQS states, which are not at rest at the transient's initial
   solution. They kick the band lines by about 34 mV and the tank and vctrl
   at up to 2e9 V/s in the first 3 ps, and at ss and -40 C the
   forward-biased junctions of the bias block (Xqs, Xqn) and of the tails
   cannot follow. Clamping the start-up sense node, a larger or an NMOS
   follower and lower tail degeneration each moved the stop to the next
   stiff device. The quasi-static card (rfmode=0) ran every case, but it
   also drops the RF card's gate resistance and substrate network from the
   tank, so it is not taken (Crossings of the ranges, section 4).

17. Sign check of the ten-cycle run
===================================

1. A ten-cycle run at fast with the pump's inputs held idle passed the sign
   check, which then asked vctrl to move 0.1 mV. The oscillator ran slightly
   slow, so fb drifted back towards the locked offset by itself (-9.41 to
   -3.78 ps) while vctrl moved 0.118 mV. The working loop moves vctrl by 17.8
   to 35.9 mV over the ten cycles, so the check now asks for 5 mV, which the
   pump-off run fails and the bench's own run passes with -25.55 mV
   (Transistor loop runs, section 5).

18. Runs side by side
=====================

1. The first model run with its runs side by side stopped at fast with a
   pump sweep that printed 31 of its 32 points. ngspice's stdout and stderr
   went to one file, and the unbuffered stderr lines landed inside buffered
   stdout lines. The two streams now go to separate files and are joined
   after the run, as before, and a test prints 2000 values beside 2000
   warnings and reads every one.

19. Static outputs of the logic flow
====================================

1. The first constraints of the logic flow cut band, trim, hold and the
   enables with set_false_path, since they are static after the search.
   check_setup, in the flow's floorplan log and in a hand run of the final
   timing on that layout, listed those 12 ports as outputs with no output
   delay and as unconstrained endpoints, and the flow bench takes any
   check_setup line as a failure. Each port now has an output delay of 0
   against clk
   and no exception, so it is timed to the whole period and every endpoint
   is constrained (Logic flow, section 3).

20. Random-jitter estimate
==========================

1. The pump's share of the jitter estimate was 0.168 ps at typ and 16 GHz,
   the largest source. Every pump and bias current density at vctrl was
   scaled by the out switches' duty (0.176), which holds only for noise much
   wider than the reference frequency. The pump's density at 1 MHz is led by
   the reference branch of the DN sink, whose noise falls about 20 times
   between 10 and 100 MHz, and a slow current gated at fref enters with the
   duty squared.
   Each gated density is now windowed by its own spectrum through the gate's
   harmonics (Random-jitter estimate, section 2.1), which takes the pump's
   share to 0.107 ps and leaves the dividers the largest source.

2. The noise transfers left out the half-period sampling delay that the
   phase margin takes, which understated the dividers' share by 3.8% at typ
   and 16 GHz. They now come from the phase margin's own open loop, and a
   test checks that the noise loop's gain is unity at the model's bandwidth
   with the model's margin.

3. Nine assertions of the noise tests compared densities or times of 1e-34
   to 2e-11 with pytest.approx, whose default absolute tolerance of 1e-12
   passed any value far below it and widened the rest. The edge jitter's
   variance divided by the slope instead of its square passed. Every
   comparison there now sets abs=0, and that slip fails.

21. Asynchronous wide flag
==========================

1. The first flag for wide was a flip-flop clocked by the rising edge of wide
   and cleared from clk. A slipping loop holds wide high over many
   consecutive reference cycles with no new edge, so after its first clear
   the flag stayed low and locked rose while the loop slipped. The logic
   bench, run on the working tree before commit 945d7fa, printed "case
   slow_slip_s1 FAIL: locked rose 1 times while slipping", and at a slip of
   3e-5 locked was high for 48,651 of 51,200 cycles. The flag is now a
   flip-flop on clk with an asynchronous set from the level of wide, so it
   stays set while wide is high, and clk clears it while the second
   synchroniser stage holds it (Control logic, section 5).

22. Phase margin with the idle pump
===================================

1. The model bench took the pump's part of C2 from an AC run with both out
   switches off (250 to 261 fF at slow) and reported 57.4 to 58.4 degrees
   at slow. In lock each out switch connects pu or nd to vctrl once a
   reference cycle, and the replica amplifier, slowed by its 2 pF
   reservoir, returned those nodes to vctrl only several nanoseconds later.
   The pump therefore loaded vctrl with another 303 to 353 fF while it
   switched, and with that C2 the margin was 48.0 to 48.7 degrees (model
   bench at slow on 26b1417). The model now reads the pump's part with the
   pump switching at the lock offset (Loop model, section 2.1) and takes
   that C2 everywhere except the spur bench. The replica amplifier's
   reservoir is 0.25 pF with twice its tail currents, which brought the
   switching share to 76 to 81 fF and the margin to 52.8 to 53.6 degrees at
   slow (Loop model, section 4.1). The margin still misses 55 degrees.

23. Early phase step of the whole loop at slow
==============================================

1. To fit the whole loop at fast in 30 minutes, the loop bench was run with
   the step after 8.5 ns instead of 16 ns, the settling run to 13.1 ns and
   40 time steps a cycle. At slow model_error_pct rose from 19.40 to 28.51%
   and lock_error_ps moved from 9.234 to 6.743 ps. The oscillator had not
   settled there: its feedback periods in the settling run grew from 1992.6
   to 1999.4 ps over the first 13 ns, so the loop ran 38.87 MHz fast before
   the step, against the preset's 8 MHz. The change was reverted, the step
   stays after 16 ns, and fast keeps the two-run method (Transistor loop
   runs, section 6).

24. Late start of the phase count
=================================

1. With the replica amplifier of 0.25 pF the two-run method's settling run at
   fast stopped with "the settling run's step came out 32.15 ps, not 30 ps"
   (``signoff sim -j 1 signoff/pll.toml loop --corner fast`` on c12ff88),
   where it had given 29.86 ps. The bench was unchanged. The latch that
   counts from fb's rising crossing started at the first time point past
   the crossing, and at the settling run's 5 ps maximum step that point lay
   3.8 ps past it. In an ngspice deck with smooth fb edges the hard start
   was off by -2.24 to +1.93 ps over six positions of the crossing between
   time points. The latch now starts on a tanh of fb with a 0.15 V span,
   symmetric about the crossing, and latches once the count reaches 0.1 ns.
   In the same deck it is within 0.35 ps for edges of 20 and 40 ps, which a
   test checks.

25. Initial solution of the whole loop at fast
==============================================

1. With the 0.25 pF replica reservoir the lock-voltage run of the two-run
   method at fast found no initial solution from 1.09232 V, nor from 1 mV to
   either side, after gmin and source stepping, each failing at the bias
   block's xbias.xq1a (``signoff sim -j 1 signoff/pll.toml loop --corner
   fast`` on 21d5a60). The same deck converged from 1.09032 V, and with the
   bias block's hints from 1.09232 V but not from 1 mV to either side, so
   the hints were not taken. The settling run of the whole loop and the
   lock-voltage run now share one function that tries starts of up to 3 mV
   to either side, since the start does not enter the lock voltage found.

26. Model agreement with the switched C2 and the new reservoir
==============================================================

1. In the clean-clone CI run of 43b0729 model_error_pct rose at slow from
   19.40% to 21.63% against the whole transistor loop, over its 20% limit,
   while typ fell from 13.90% to 8.96%. Both loops changed in that commit
   range, the model by the switched C2 and the transistors by the 0.25 pF
   replica reservoir, and the runs do not separate the two. At fast the new
   comparison with the ten transistor cycles gave 56.51%, because the
   transistor loop leaves its copied reference in another state than the
   model (Transistor loop runs, section 5.8). The row stands in
   signoff/pending, and no repair has been tried yet.

27. Start and step of the model comparison
==========================================

1. At slow the model's step response stayed up to 6.5 ps more negative than
   the transistor loop's (cycle 18, clean-clone CI run of 43b0729). Both
   started 20 mV above the lock voltage that the lock-voltage run read
   before 16 ns, but the oscillator was still slowing there, and the main
   run's own cycles before the step put its lock voltage 5.8 mV higher, so
   the transistor loop started 14.2 mV above it. The model's preset is now
   the transistor run's start less the lock voltage that the run shows over
   its four feedback cycles before the step.
2. At fast the ten-cycle run's reference was placed 10 ps late on the
   settling run's locked offset, but its pump saw a step of 14.10 ps from
   the last copied edge, while the model was stepped 10 ps from its own.
   Both loops are now taken from the last copied cycle, and the model is
   stepped by the distance that the ten-cycle run's first placed edge has
   from it.
3. At fast the model's lock point was measured at the tuning deck's lock
   voltage (1.0723 V), 48 mV below the ten-cycle loop's, where Kvco and the
   pump's gain are 5% lower. It is now measured at the loop's own lock
   voltage. With the three changes the model's part, run again on the
   saved records of 43b0729, gives 7.93% at typ, 16.85% at slow and 3.36%
   at fast (Loop model, section 6.1).

28. Switching share that moves with its fitted window
=====================================================

1. Shorter runs of the pump's switched capacitance were tried at slow to
   halve its CPU time (Loop model, section 2.1). None kept the switching
   share within 10 fF of the clean-clone CI run of 43b0729. Refits of that
   run's own waveforms showed why. The charge into R1 drifts by 26 to
   42 fC over the fitted sine period, while the share's own part of the
   sine is under 1 fC, so the reading at fref/50 follows where the window
   starts and the order of the drift polynomial (20 to 109 fF at the
   three lock points) rather than the step, which a 5 ps run showed
   converged. The settings were left as they were, and the spread is
   recorded beside the share. No repair of the measurement has been tried.

29. CI over its time
====================

1. The clean-clone CI run of 43b0729 took 87 minutes on eight cores, and
   the CI service stopped a run of the same code at 120 minutes. The
   switched-capacitance runs (section 28) add about 470 s of CPU at every
   lock point, which the model bench makes at three, cold_start at two and
   the loop bench at one, and the planted fault of the pump mirror runs the
   model bench again at every corner. Eight simulations side by side on
   this machine also take 1.5 to 2.3 times the CPU of one run alone
   (Transistor loop runs, section 6.2), so the loop bench, the longest,
   took 3,637 s of wall time at typ and 3,731 s at fast.
2. The loop bench now measures the model's lock point beside its main run
   (whole loop) or beside its ten-cycle run (two-run method), and the
   two-run method's settling and lock-voltage runs go side by side, which
   takes the model's part and the settling run off the bench's critical
   path (Bench CPU time, section 6). The figures are those of the runs made
   one after the other.
3. A cache of block runs, which would have let cold_start take its 22 block
   runs at 15.6 and 16.4 GHz from the model bench (about 950 s of CPU a
   corner), was built and not taken, because each bench must work only in
   its own run folder and share no results with another.
4. The clean-clone CI run of 2960505 took 94 minutes (spec check 3,966 s,
   planted faults 1,588 s), since the spec check is bound by the CPU time of
   every bench on eight cores rather than by the loop bench alone. The loop
   bench took 57 minutes of wall time at typ and 52 at fast, against 60 and
   62 before. CI stays over its aim until the pump's switching share, and
   with it the switched-capacitance runs, is cut in the pump's redesign.
5. The CI service ran 5175b40 (the same code as 2960505) for 7,185 s and
   ended in SIGNOFF FAIL on the spec check, after 1,470 s of planted
   faults. The tail that it printed does not name the failed item. The
   spec check took about 90 minutes there, which is the loop bench's
   time-out, while the planted faults took 0.93 times their local time,
   so the loop bench, the longest chain of runs, most likely ran out of
   time on a machine where many more runs shared the cores than in the
   faults. The model and cold-start benches now run at nice 10, so on a
   loaded machine they give the cores to the loop bench and take the idle
   ones, and their time-out is 80 minutes. The pump's clocked and idle
   switching runs go side by side, and the clocked run takes a 20 ps step
   with a 60 mV drive (Loop model, section 2.1), which took 38% less CPU
   at typ and 16.0 GHz.

30. Drawn first divider
=======================

1. The first cut of layout/div2_first.py had 29 M2.b errors in the kit's
   main DRC deck (0.155 um of Metal2 space), at every npn13G2 whose base or
   collector bar climbed to Metal4. The via stack put a 0.4 um square Metal2
   pad on top of the flat 0.5 x 0.29 um pad that clears the emitter plate.
   The stack now draws one pad for each metal.
2. The same cut had two V3.a and two V3.b errors where a supply lane's via
   array met a pin's via a fraction of the grid apart, since device
   positions were not on the 5 nm grid. Positions and via centres are now
   snapped, and a via within the via spacing of one already drawn is left
   out.
3. On its extraction the first cut divided only up to 24 GHz at typ, at both
   -40 and 125 C. Each clock net carried about 39 fF of wiring, because the
   slave clock transistor driven by clock_p sat in the n row, so both clock
   nets crossed the axis and ran through three channels. The lanes of
   buffer_p and buffer_n also ran side by side across three rows. The p row
   now holds the slave clock transistor driven by clock_p, both latches
   place their clock pair next to the clock followers, a lane starts where
   its trunks are shortest, the two lanes of a differential pair are kept
   3 um apart and other signal lanes 1 um apart. The extraction then
   divides in 4 GHz steps from 2 to 36 GHz at typ, -40 and 125 C, and fails
   at 40 GHz at 125 C (signoff sim divide, corner typ, on the commit that
   adds this sentence).
4. The first lane placement by shortest trunks gave two M4.b errors, where
   a lane ran 0.1 um beside a climb of its own net and left a notch. A lane
   of a signal net now either lies on such a climb or clears it by the wire
   space.

31. Drawn first divider's speed
===============================

The first drawn state of div2_first (commit d0bbb66) passed DRC and LVS but
divided only to 24 GHz at typ and 125 C on its extraction, against 64 GHz
for the schematic. Its clock nets ran through three channels and crossed
the axis row, with 39 fF of wiring each against the 8 fF that the
schematic had estimated, and the buffer outputs ran side by side with
13 fF of coupling between them. Each latch's clock transistors were placed
so that clock_p stays in the p row and clock_n in the n row, the clock
pairs were set beside the clock followers, and the lanes of a pair were
kept 3 um apart. The clock nets fell to 24 and 18 fF, the coupling to
0.75 fF, and the block divides to 36 GHz (Drawn first divider, section 3).

32. Operating point of the divider chain at fast
================================================

With the extracted div2_first in every bench, the chain deck of the model,
cold-start and loop benches found no operating point at fast in the
clean-clone CI run of a34c87c ("Transient op failed, timestep too small",
after gmin and source stepping, with singular-matrix warnings at the
collector of xdiv1.xcopy, ib_div2 and a varactor slice). Run by hand
(ngspice -b on the saved chain decks, 20 ps of transient):

- The chain deck of the loop bench at vctrl 1.07541 V converged with the
  schematic of div2_first and failed with its extraction, also with the
  extraction's capacitors and floating pieces taken out, with its MOS
  fingers' junction areas or its rppd b=0 taken out, and with nodesets at
  the schematic's operating point.
- vdd33 starts below its value in these decks, since the static dividers
  have no DC solution at full supply. From 0.6 of vdd33 in place of 0.75,
  the saved chain decks of the model bench at typ, slow and fast converged,
  but the model, cold-start and loop benches run at fast with that start
  (signoff sim -j 1 signoff/pll.toml BENCH --corner fast on 67ba42b) each
  failed in a chain deck again, so the start was put back to 0.75.
- The loop bench's chain deck of that run, at vctrl 1.07071 V,
  failed from every start of vdd33 between 0.5 and 0.9, at vctrl from
  1.06871 to 1.07571 V, with itl1 500, gminsteps 100, srcsteps 100, rshunt
  1e9 or noopiter, and with the schematic of div2_first as well.
- The same deck at 1.07071 V converged with nodesets on every node of the
  top level, the bias block and the four dividers, read from the operating
  point of the deck at 1.07541 V that had converged, and with ngspice's
  default sparse solver, since KLU refuses a nodeset on some of those
  nodes. The top level's nodesets alone did not converge.

The operating point of the whole chain at fast is therefore fragile with
either netlist, and the extraction's small shift of the lock voltage moved
the benches onto points where it fails. In the same CI run, vco_bands at
fast, whose decks hold the drawn block too, did not finish within its
30 minutes: its log ends in the dynamic gmin stepping of its first
operating point.

Cause. At fast and -40 C, Newton, gmin stepping and source stepping fail
on the decks that hold the oscillator with its four static dividers, and
ngspice's own fallback, a transient operating point of 10 us in 100 ns
steps, fails at once. Which points converge changes from millivolt to
millivolt of vctrl and with the start of vdd33: the loop's lock-voltage deck
at fast (ngspice -b on its saved deck, 50 ps of transient) found no
operating point from any of the seven start voltages 1.09241 to 1.09841 V
with vdd33 starting at 0.75 or 0.85 of its value, and from two of them
with 0.9 (1.09241 and 1.09541 V). During
gmin stepping the VBIC transistors' self-heating received NaN. Forced
latch states (.ic on every latch output of the four dividers) and
balanced nodesets on them did not converge either, so the dividers'
latches are not the only fragile part.

Fix. Two fallbacks, each used only where the first try finds no operating
point, so every deck that converged before runs as before:

- The chain deck and the jitter estimate's oscillator deck are run again
  with the operating point from ngspice's transient (optran) of 4 ns from
  zero in 1 ps steps with the supplies ramped over 1 ns, and a 1 Tohm
  rshunt, without which that transient's first step found a singular
  matrix at a varactor's internal node (daystar/spice.py, run_or_ramp).
  The rshunt is not in the first try, because with it gmin stepping failed
  on tuning decks at fast that converge without it.
- The loop's lock-voltage run tries vdd33 starting at 0.9 and 0.6 of its
  value as well as 0.75 at each start voltage, and the main or ten-cycle
  run takes the share that converged. The ramped transient does not serve
  the whole loop: its VBIC self-heating received NaN and the transient
  failed at once.

vco_bands at fast took 11 minutes beside six other runs, so its time-out in
signoff/pll.toml is 60 minutes.

In the clean-clone CI run of 209d2cf every bench gave its figures at fast.
The ramped transient served the chain decks of the model, cold-start and
loop benches and the oscillator decks of the three jitter estimates at
fast, and the lock-voltage run at fast took vdd33 starting at 0.9 after
0.75 had failed; no deck of the spec check at typ or slow needed either
fallback (the planted faults' runs were not looked at).

33. PFD drive and steered pump
==============================

1. The first PFD shifted each flip-flop output to 2.5 V through about six hv
   stages of 100 to 130 ps each at slow, and its PMOS out switch needed an
   active-low gate where the NMOS switch needed an active-high one, so UP
   and DN were not one structure. The switch gates were skewed by 38 to
   75 ps, 34 to 106 fC moved at every edge, static_phase reached -36 ps and
   the gain at vctrl 0.6 V was 45% of its vmid value. The PFD now runs on
   vdd12 alone with one identical complementary driver per output, and each
   pair of switches commutes at the crossing of its true and complement
   gate, both AC-coupled from that driver (PFD and charge pump, section 1).

2. In the first cut of the steered pump (commit e07f713) the out gates
   started from their DC level, which is the on level, and their clamps
   restored them by only about 40 mV a cycle, because they conduct only
   during a pulse. Within the pfd_cp run the static offset was -24.7 ps at
   0.6 V and +35.1 ps at 1.2 V at typ, 31 to 42 fC moved per edge and the
   tails swung 0.33 to 0.53 V. The bench now starts each coupled gate near
   its idle level, on the side its clamp corrects, and the out clamps were
   made three times as wide.

3. The out gates then still drifted away from their clamp level by 6 to
   7 mV a cycle (design runs of the pfd_cp circuit at typ, 1.2 V, 60 ns).
   The clamps' gate capacitance coupled every gate edge into the clamp
   references, and vcu fell from 1.56 to 1.30 V during each pulse, so the
   clamp followed the gate. vcu and vcd are held by 1 pF and the replica
   levels vgu and vgd by 0.5 pF.

4. Once settled, UP moved 3.0 to 7.6 fC more per pulse than DN over the
   three corners and vctrl 0.6 to 1.8 V (same design runs). The out gates
   keep part of their undershoot through the pulse, so the out switches are
   driven harder than the dump switches. Wider DN switches (+11.6 fC at
   typ, 1.2 V, against +6.4 fC), drivers twice as strong (+18.6 fC), 100 fF
   more at nd (no change), a smaller DN gate swing (no change) and drivers
   with fast falling edges for UP and fast rising edges for DN (+5.5 fC)
   did not help. The out clamps were cut from seven to four times the dump
   clamps' width, which left -4.9 to +4.8 fC.

5. The DN pair crossed 5 to 8 ps ahead of the UP pair at typ, because its
   gates load the driver less. dn and dn_b carry 20 fF more inside the pump,
   which left 1 to 3 ps.

6. Under hold the out gates still take the full coupled edge of every PFD
   pulse, and their overlap capacitance to out put spikes of 21 mV on vctrl
   in the hold bench (``signoff sim -j 1 signoff/pll.toml hold --corner
   typ`` on commit 5d88dc0 and on later working trees). Tying both tails to
   the replica node left 21.0 mV, and shorting each pair's gates through
   4 um switches left 21.3 mV, since such a switch cannot follow an edge into
   0.8 pF. A capacitor from each dump gate to out, which moves the other
   way, was tried at 8, 10 and 14 fF (and 8 fF for UP with 6 or 10 fF for
   DN). 8 fF on both gave the lowest pull, 9.1 mV with UP at full width and
   10.5 mV with DN at full width, and 14 fF gave 16.9 mV. The row is still
   missed, at 10.51 mV at typ, 12.41 mV at slow and 11.66 mV at fast (PFD and
   charge pump, section 5).

7. The gain falls by 11 to 25% at vctrl 0.6 V against 1.2 V in the pfd_cp
   runs with mismatch, and by 13% in design runs of 60 ns at typ, where the gate levels
   have settled. At 0.6 V the DN out switch and the DN dump switch are in
   triode and vctrl dips by 0.08 V within a pulse, and the DN charge then
   changed by only 7.9 fC for 40 ps of phase against 11.0 fC at 1.2 V.
   Source and sink at 1 um length with their width cut to keep W/L (a third
   of the drain area on the tails) gave -10% at 0.6 V but a static offset of
   -15.2 ps, and were not kept.

8. 10.5 to 42.3 fC moves and returns at each edge at 1.2 and 1.8 V (7.0 to
   12.3 fC at 0.6 V). At the symmetric crossing of a pair both switches are nearly off,
   because the coupled swing (about 1.1 V) is larger than the overdrive of
   either switch (0.4 to 0.65 V), so each tail carries the current for the
   crossing and returns it through whichever switch is on after it. The DN
   pair's current fell to 0 to 85 uA at its crossings and the UP pair's to
   about 90 uA. Half-width dummies on out driven by the dump gates changed
   the net charge by under 1 fC, and drivers with fast falling edges for UP
   and fast rising edges for DN, which made the UP crossing make before
   break (239 uA at the crossing), left DN breaking and were not kept,
   since the drivers are to be identical.

9. The static offset reaches -24.7 ps at slow and -19.1 ps at typ in
   mismatch sample 2 of the pfd_cp bench, with -8.6 ps of it in the pulse
   widths at slow and the rest in the current mismatch and injected charge.
   With every clamp and clamp reference four times as wide, the same sample
   gave -24.3 ps at slow and -18.4 ps at typ (``signoff sim -j 1
   signoff/pll.toml pfd_cp --corner C`` on a copy of commit cbc21f9 with
   that change), so the clamps are not the main term, and the change was not
   kept. The PFD's flip-flops and drivers, whose lv devices are small, and
   the current mirrors remain to be separated.

10. Under hold the pull came from fast spikes on vctrl at the ends of the
    PFD pulses, and from vmid moving with vctrl behind the bias block's
    1 kohm. Design runs of the hold deck at typ (both fb lags, 300 ns) gave
    the following. A 2 pF capacitor on vmid alone gave 7.4 mV with DN at full
    width but 11.3 mV with UP at full width, where the largest spike came at
    the end of the short DN pulse that follows each UP pulse. A dump gate
    capacitor of 4.5 to 12 fF on either pair instead of 8 fF left 10.3 to
    13.8 mV. Holding the out gates by one-way clamps, so that they stay off
    the substrate diodes that clip their coupled edges, was dropped, because
    after a long idle the first coupled edge would turn the out switch on
    before such a clamp can follow. Keeping the out gates at their restored
    levels under hold cannot work while the tails are tied to the replica
    node, since an out switch that is on then takes most of the tail current
    into out, at about 120 ohm against the 600 ohm of the tail's hold switch.
    With the vmid capacitor and the hold switch twice and three times as
    wide, UP gave 8.9 and 7.3 mV, and the three-times switch was kept (PFD and charge pump,
    section 5).

11. After hold is released, gu is about 0.85 V above its idle level and gd
    about 0.65 V below it, and the 10 uA pulls took about 65 ns to bring
    them within 30 mV, while vctrl fell by 180 mV with fb on ref (design runs
    of the hold deck with fb on ref and hold falling at 100 ns, typ, on the
    circuits of commit e9433a7 with the vmid capacitor). A pull of 100 to 155 uA on each out
    gate for about 7 ns after hold falls settled gu within 12 to 22 ns. With
    100 uA on gd it overshot to 0.94 V, which turns the DN out switch
    partly on between pulses, and vctrl fell by 160 mV. With 40 to 60 uA it
    stopped short, and gd then took 26 to 36 ns.

12. All lv widths of the PFD doubled lengthened both pulses by about 45 ps
    (typ, mismatch sample 1, vctrl 1.2 V), because the reset driver's gate is
    part of the reset delay's RC, and the charge moved per edge rose from
    18.6 to 28.5 fC with the gain down from 753 to 647 uA. Doubling only the
    drivers and the flip-flops' output inverters lengthened them by about
    25 ps, with 28.6 fC and 650 uA. Neither was kept. The static offset of
    every sample stays within 0.6 ps of its value on commit e9433a7, at
    -24.8 ps at slow (sample 2) and +19.6 ps at fast (sample 5) on commit
    8a5d76d (PFD and charge pump, section 3).

34. Loop model on the steered pump
==================================

1. The model found each out switch's pulses where its gate crossed half of
   vdd25. The steered pump's gates swing about 1 V about their restored
   levels, so a pulse is now read where a pair's two gates cross (the out
   gate against its dump gate), and the pairs are found in the netlist.
   The hold ties from each tail to the replica node first counted as a
   second dump switch ("the pump's UP pair has 2 dump switches to rep",
   loop bench at typ on ec2e5b8), so a dump switch must also have its gate
   driven by the PFD, through a coupling capacitor or directly.

2. The gain at each trim code was scaled by a DC sweep of the pump with UP
   and then DN held on. The AC-coupled gates pass no DC, so the sweep
   cannot switch the pump, and the scale now comes from the trim ladder,
   Icp = Inom (24 + code) / 32 (Loop model, section 2).

3. The pump's capacitance at vctrl was its idle AC reading plus a switching
   share read against a run with ref and fb held low. At rest the steered
   pump's pairs split their current and the replica amplifier closes a loop
   through them, and the AC run read -90 to -106 fF at typ and -175 to
   -256 fF at fast, which made C2 negative at fast and stopped the trim
   table ("the lock point at 15.6 GHz lacks c1, c2, r1", make trim-table on
   d573bbd). C2 is now the whole node read in lock by the switching run,
   253 to 325 fF at the same points, and the idle run is gone.

4. A switching run at typ (band 6, 15.6 GHz) stopped at 46.4 ns with a
   time step too small in the bias block's start-up sense transistor
   (xbias.xqs), once the gain run's charge no longer held the pump's
   reading at rest (make trim-table on 15ef393). The same point had run
   through with the earlier charge bookkeeping, whose offset and fb timing
   differ slightly, and the cause in xqs was not traced. A stopped
   switching run is taken again once at half its 20 ps step.

5. model_agreement read 96.19%, 80.95% and 179.30% at typ, slow and fast in
   a clean-clone CI run of f8b04a5, stopped before its planted faults. At
   typ the model's offset was +23.41 ps while the transistor loop locked at
   -0.58 ps, so the model settled 25 ps from where it started. The gain
   runs began with the pump at rest, and over their six cycles the UP out
   gate's level before each ref edge climbed from 0.78 to 1.62 V, about
   0.6 of the remaining step a cycle, while the UP pulse narrowed from 288
   to 237 ps, so the three counted cycles were read in that transient. The
   model's decks and the spur bench now start the four gates near their
   levels in lock (the values that pfd_cp starts them at), and the gain and
   noise runs settle for six cycles instead of three.

6. The clean-clone CI run of e35d31f ended in SIGNOFF FAIL for the PLL. With
   the gates settled, the gain runs read 711, 731 and 671 uA at code 8 at
   the loop bench's lock points of typ, slow and fast, about 1.4 times the
   500 uA of the sources, because the PFD widens the pulses by more than
   the phase step. The trim table of 957fbcd had been generated on the
   unsettled gain, so bandwidth read 11.85 to 13.45 MHz (6 of 9 points
   above 12 MHz), and the planted pump_mirror_half fault could then catch
   nothing. The table generated again on e35d31f (make trim-table) puts slow
   at trim 0, the lowest code, and still at 12.09 to 13.29 MHz, so the trim
   range cannot hold the row. The pump's output current must be scaled
   down by about 0.7, which was not done.

   model_agreement read 50.72% at typ and 70.94% at slow, and the loop bench
   at fast stopped ("the ten-cycle run failed its count or sign check"), so
   lock_corners and model_agreement have no fast figure. At typ the
   transistor loop moved 4.0 ps in the first cycle after the 30 ps step and
   crossed zero at cycle 7, while the model moved 0.26 ps and settled
   6 ps short of its start, so the transistors respond about 1.7 times
   faster than the measured gain and C2 predict. The cause was not traced.
   Two candidates are the pump's gain after a sudden change of duty, since
   the AC-coupled gates shift their levels with the duty and the clamps
   restore only the on levels, and C2 read at 10 MHz where the pulse sees a
   smaller capacitance. phase_margin (57.20 to 65.77 degrees), jitter
   (0.1513 to 0.1915 ps, an estimate), cold_start (14.402 us), power
   (115.34 mW), lock_typ (4.631 ps), ref_spur (-53.34 dBc) and hold_pull
   (7.09 mV) were met in the same run.

7. Most of the model's slower response at typ came from the start of the
   compared runs. The whole loop's operating point left the pump's out gates
   at their restored on levels, where both out switches conduct, and in the
   CI run of e35d31f vctrl fell about 70 mV at typ and 170 mV at fast in the
   first 10 ns while the gates went to their levels in lock. It was still
   moving at the step, so the transistor loop ran 23.75 MHz below the target
   at typ there. The model's vctrl stays where it starts while its reference
   is copied, and its preset was the transistor run's start less the lock
   voltage at the step (+11 mV at typ), not vctrl over the cycles before the
   step (-57 mV). A behavioural step run on that lock point with the second
   preset (a scratch run, not kept) followed the transistor loop within
   0.3 ps over the first six cycles. The same drift lifted vctrl by 4.47 mV over the ten cycles at
   fast, so the ten-cycle run failed its sign check with fb early. The
   model's preset is now vctrl over the compared run's cycles before the
   step, and the whole loop starts the two out gates at their levels in
   lock. Starting the dump gates too, past their clamps, left the whole
   loop with no operating point at fast from 1.09541 V at every start of
   vdd33 (loop bench at fast on 1183e35). The dump gates sit at their
   restored levels in lock as at rest, so they are left to the operating
   point. With that, the loop bench at fast on 606413b passed its count and
   sign checks (fb early by 9.63 ps on the locked offset, vctrl down
   7.41 mV), after its first start of 1.09541 V again found no operating
   point and the next, 1 mV above, did.

8. On the 350 uA sources (2e30f9e) the loop bench at typ on 1183e35 read
   model_error_pct 29.66: the transistor loop still corrected its 30 ps step
   about 1.5 times as fast as the model. Runs of the PFD, pump and filter
   with fb stepped 30 ps from ref (Loop model, section 2) showed that the
   pump remembers its pulse widths. Each out gate's on level is restored by
   a one-way clamp against a 10 uA pull, so a wider pulse lets the clamp
   conduct for longer and the gate's levels sink about 55 mV over some five
   cycles. The model now reads icp from steps onto ref after its settled
   blocks, and the offset from the mean of the two steps, which also
   removes the error of extrapolating the offset from 30 ps away (it read
   +10.17 ps at fast on 606413b against the transistor loop's +3.87 ps, and
   model_error_pct 109.01 on a 5.51 ps step).

   A behavioural step run on the lock point of the typ bench with 1.34
   times its settled gain followed the transistor loop within 12.34% (a
   scratch run, not kept), and R1 was first cut to 8.9 kohm for that ratio
   (e6dc3b4). The trim table generated on it put typ and fast at code 15
   and fast at 7.37 MHz, because the ratio there read 0.91 to 1.03: the
   steps' charge counted only the capacitance outside the pump at vctrl,
   and R1's drop moves vctrl by about 50 mV over the cycles after a step.
   Read with the whole node, which the switching run measures, the ratio is
   1.07 to 1.23 on the same points, and R1 is now 11.0 kohm (rppd 1.08 um
   by 46 um). The scratch runs had read the steps with 0.45 pF at vctrl,
   which overstated them. A pump whose gates keep their levels whatever the
   pulse width would need both levels clamped or a restoring path much
   faster than a cycle, and was not built.

9. The loop bench at fast on 174c667 passed its count and sign checks but
   read model_error_pct 89.00. Its placed reference gave the pump a step of
   5.57 ps, and the model took an offset of +8.02 ps from the mean of its
   two steps onto ref, while the settling run locked at +3.82 ps, so the
   model ran towards a point 4 ps away and 1 ps of offset is 18% of that
   step. The UP and DN gates' lags differ (at fast the step from 30 ps late
   left -7 fC a cycle on ref, the one from 30 ps early +0.6 fC), so their
   mean is no settled charge. A third block now holds fb on ref throughout,
   and the offset is its charge and phase over six cycles with the settled
   gain. At fast it read +11.34 ps (loop bench on 4479076), still 7.5 ps
   from the settling run's locked offset, whose oscillator is behavioural
   and leaves the varactors' load off vctrl; that gap was not traced. On the
   ten-cycle run placed 30 ps late on the copied edge, with the preset of
   item 10, the model agreed within 1.54% with the centre block's offset
   and 1.09% with the settling run's (scratch runs on the lock point of the
   loop bench at fast on a352f4a, not kept), and within 1.52% in the CI run
   of 4315ef2.

10. The loop bench at slow on 4479076 read model_error_pct 52.25, with the
    model's preset +59.84 mV from vctrl over the copied cycles. While the
    reference is copied, the PFD sees no phase error, and its offset
    (-13.70 ps at slow) makes the pump move about 7 fC a cycle; that mean
    current holds vctrl about 43 mV above C1 across R1, in the transistor
    loop as in the model. The preset put the whole 60 mV on the model's C1,
    and the model then added its own drop, so it ran about 25 MHz fast and
    its error grew to -38.8 ps where the transistors' stopped at -33.2 ps.
    The model's step run now starts with a probe of its copied cycles, and
    C1 starts that far below vlock + preset that vctrl over the model's own
    copied cycles meets it. Run again on the lock points and transistor
    errors of the benches (scratch runs, not kept), the model agreed within
    6.15% at slow (loop bench on 4479076) and 7.35% at typ (on 174c667).

11. The clean-clone CI run of 4315ef2 met every loop row on the 350 uA
    sources, R1 of 11.0 kohm, the step gain and the matched preset:
    lock_typ 4.951 ps, lock_corners 3.821 to 17.352 ps, model_agreement
    1.52 to 15.40%, bandwidth 9.431 to 10.563 MHz, phase_margin 63.35 to
    66.96 degrees, ref_spur -56.73 dBc, hold_pull 7.12 mV, cold_start
    14.402 us and power 114.96 mW, and the jitter estimate 0.1673 ps.
    static_phase stayed pending (-25.07 ps at slow sample 2, +24.73 ps at
    fast sample 5). The planted fault pump_mirror_half could not be applied,
    because its patch still named the 500 uA sources, so the PLL's run
    ended in SIGNOFF FAIL; the patch was rewritten for the 350 uA sources.
    At typ model_agreement's largest difference, 4.62 ps, fell at cycle 24,
    where the model's error read -0.33 ps between -2.37 and -2.38 ps: one
    edge of the behavioural loop out of line by about 2 ps. Without that
    cycle the difference stays under about 2.5 ps (8%). Its cause was not
    traced.
    The clean-clone CI run of 220ac9d, with the patch moved, exited 0 in
    50 minutes with the same figures and all four planted faults caught.

35. Loop bandwidth over temperature after calibration
=====================================================

1. The band and trim are set once, by the cold start, and stay while the
   chip warms or cools. No bench read the loop at a temperature other than
   the one where its band and trim were found, and the trim table is fitted
   to the nine lock points of typ, slow and fast only. The drift bench
   (Loop model, section 5.1) reads bandwidth and phase margin at the cold
   start's band and trim in place, and again at the other end of -40 to
   125 C. It gave the bandwidths below at 15.6, 16.0 and 16.4 GHz (signoff
   sim sweeps/drift.toml drift --corner C, on the circuits of commit
   71fbd70, and the same figures from make drift on commit e2d17e1, which
   carries the same circuits):

   =========  ====================  ============================
   Corner     In place (MHz)        Moved (MHz)
   =========  ====================  ============================
   fast       10.27, 10.10, 10.65   13.71, 14.42, 13.05 at 125 C
   hot_fast   13.71, 14.42, 11.59   10.27, 10.10, 7.37 at -40 C
   slow       10.60, 10.40, 10.39   8.99, 8.82, 9.52 at -40 C
   =========  ====================  ============================

   Phase margin stayed at 61.51 to 67.69 degrees. cold_slow gave no
   figure, because the oscillator's tuning deck at band 7 and vmid stopped
   in its first steps on each of its four starts (item 6).

2. At ff the pump's gain after a step rose by 28 to 31% from -40 to 125 C
   at the same band and code (band 4, code 14: 652.7 to 843.1 uA; the
   settled gain by 20 to 25%), and by 20 to 23% at ss, while the bias
   block's pump current stayed flat (111.6 to 109.1 uA, bias bench at fast
   with the temperature stepped). The reset pulse at ff is 180 ps at -40 C
   and 162 ps at 125 C, too short for the out switches to turn fully on,
   so the charge per edge rests on their turn-on, which slows as they cool.
   The lock voltage also moved by 0.18 to 0.23 V, and Kvco with it by -16%
   (band 7, 355 to 298 MHz/V) to +13%. A table by band code alone cannot
   hold both ends: fitted offline on these points, bands 6 and 7 at ff kept
   7.84 and 12.64 MHz at their best codes.

3. Attempt 1 made Kvco flatter over the window, on a branch of its own:
   oscillator slices 1 to 3 on threshold-referred replicas (round g of
   section 2, item 10) with the bias block's start-up node clamped. Kvco
   flatness read 3.91, 4.52 and 4.57%, but the lock voltage of band 2 at ff
   moved by 0.220 V over the range against 0.210 V before, because the MOS
   replicas hold near zero temperature slope while the tank without its
   slices still falls by 47 to 52 MHz. It was not taken.

4. Attempt 2 lengthened the PFD's reset with its cap_cmim alone (ff, band 4,
   code 14, at -40 and 125 C; static offset at slow, band 12):

   ======  ===========  =================  =====  ===========
   Cap     Reset (ps)   Gain after step    Ratio  Offset at
   (fF)    -40 / 125 C  (uA) -40 / 125 C          slow (ps)
   ======  ===========  =================  =====  ===========
   14      180 / 162    652.7 / 843.1      1.29   -9.84
   28      215 / 201    570.2 / 643.7      1.13   -18.60
   42      243 / 228    537.3 / 562.7      1.05   -24.88
   56      270 / 253    536.5 / 526.5      0.98
   ======  ===========  =================  =====  ===========

   At 42 fF the gain holds within 5%, but both pulses carry the longer reset
   and the static offset at slow moved to -24.88 ps. It was not kept alone.

5. Attempt 3 (commit 5b82678) took the 42 fF reset (228 to 408 ps over the
   corners), drew the UP source 4% under the sink (336 against 350 uA),
   which put the static offset at -8.85 ps at slow, +0.92 ps at typ and
   +7.98 ps at fast, took R1 to 13.2 kohm for the lower gain, and fitted the
   trim table over the drift bench's points as well as the nine lock
   points. make trim-table on 5b82678 stopped after its runs, because
   signoff sim exits 1 when a drift row misses and the generator took that
   for a failed run, so the table was fitted from the saved logs (--logs
   and --drift-logs). It put every point of fast, hot_fast and slow, in
   place and moved, at 8.38 to 11.82 MHz with at least 62.17 degrees, and
   the nine lock points at 9.18 to 11.12 MHz. It broke two rows that hold on the design now:

   * model_agreement read 29.60% at typ and 29.90% at slow (loop bench at
     each on 5b82678; 11.34% at fast). The transistor loop at slow settled
     near -17 ps, as before, while the pump decks gave the model an offset
     of -9.07 ps. The pump's AC-coupled gates follow the longer pulses to
     levels 42 mV (gu) and 91 mV (gd) from those of the short reset over
     about 25 cycles, and the centre block's charge rose from 2.6 fC a
     cycle where the decks read it, after 6 cycles, to 4.35 fC (the centre
     deck of the loop bench at slow run for 40 cycles, a hand run). With the
     14 fF reset the gates stay within 5 mV of their start.
   * static_phase at typ read +26.18 ps at sample 5, with the eight samples
     at -6.16 to +26.18 ps (pfd_cp at typ on 5b82678), against -19.68 to
     +17.04 ps on the design now. Centring typ would take most of the UP
     skew away, and without it the loop at slow missed lock_corners with
     35.53 ps and model_agreement with 34.72% (loop bench at slow on a copy
     with the UP source at 350 uA).

   A copy with a 28 fF reset, a 2% UP skew and R1 of 12.1 kohm held
   lock_corners (21.65 ps) and model_agreement (18.86%) at slow, but was not
   carried through the table, typ and the mismatch samples, being a fourth
   attempt. The design went back to the 14 fF reset, the 350 uA sources,
   R1 of 11.0 kohm and the table of the nine lock points, and the drift
   rows stay unmet in signoff/pending with the figures of item 1.

6. The KLU solver failed the operating point of many of the drift bench's
   decks, most of them at ff: in make drift on commit e2d17e1, 31 decks at
   hot_fast, 16 at fast and 5 at slow ran again on the sparse solver. Each
   failed deck runs again on the sparse solver, then without the bias
   hints, then with neither. Where two starts both ran, they gave the same
   frequency to six digits. Gear integration and xmu = 0.45 also ran but
   moved the frequency by 14 to 62 MHz and are not used. At cold_slow the
   tuning decks stop in their first steps on every start, as the
   oscillator bench does at ss, -40 C and low supplies
   (crossing_slow_cold), so that corner gives no figure.
