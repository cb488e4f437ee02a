.. ------------------------------------------------------------------------------
.. crossings.rst    block benches at the crossings of the ranges
.. ------------------------------------------------------------------------------

===========================
Crossings of the ranges
===========================

1. Corners
==========

The sign-off corners move process, supply, temperature and passives together
(ss, low supplies, 125 C and slow passives, or ff, high supplies, -40 C and fast
passives). The ranges of the specification also allow them to pull against each
other. Each block's shortest bench is therefore run once more at the four
crossings below, outside CI, from the configuration sweeps/crossings.toml. It
holds the benches and limits of the sign-off configuration and corners of its
own, and is kept out of signoff/ so that CI does not run it. The HBT corner
follows the MOS corner (wcs with ss, bcs with ff), and the passives are typical
where the table gives none.

The crossings are listed below.

==================== ===== =========== ===== ====== =============================
Crossing             MOS   res, cap    HBT   Temp   vdd25, vdd33, vdd12
==================== ===== =========== ===== ====== =============================
slow_cold            ss    typical     wcs   -40 C  2.375, 3.135, 1.14 V
fast_hot             ff    typical     bcs   125 C  2.375, 3.135, 1.14 V
fast_slow_passives   ff    wcs         bcs   -40 C  2.625, 3.465, 1.26 V
slow_fast_passives   ss    bcs         wcs   125 C  2.375, 3.135, 1.14 V
==================== ===== =========== ===== ====== =============================

``make crossings`` runs every bench at every crossing. Each figure below comes
from one call of the form
``signoff sim -j 1 sweeps/crossings.toml BENCH --corner CROSSING``, on the
schematics, one corner a call. The runs were made on commit 125d5ec (the
phase monitor on top of the control logic), and those of the blocks changed
since then were made again on b6823f7, as the notes below the tables say.

2. Results against the rows
===========================

The benches that carry rows of the specification or of the project are listed
below, with the limit of each row. The div2 bench runs the row's five input
frequencies (2, 5, 10, 16 and 20 GHz) at the crossing's temperature alone.

========================= =============== =========== ========= ========== ==========
Row (figure)              Limit           slow_cold   fast_hot  fast_slow  slow_fast
                                                                _passives  _passives
========================= =============== =========== ========= ========== ==========
bands_low (GHz)           at most 15.6    no figure   14.62     14.06      15.16
bands_high (GHz)          at least 16.4   no figure   17.51     17.01      17.91
bands_overlap (%)         at least 30     no figure   61.2      57.2       60.2
output_swing (mV)         at least 400    no figure   994       1079       816
div2_range (ratio)        1.99 to 2.01    2 (all 5)   2 (all 5) 2 (all 5)  2 (all 5)
monitor_threshold (ps)    140 to 260      231.4       190.4     215.8      174.8
static_phase (ps)         -20 to 20       -7.46       -9.93     15.43      -6.76
hold_pull (mV)            at most 10      6.83        8.00      6.65       6.62
========================= =============== =========== ========= ========== ==========

static_phase is one nominal run at each crossing, with no mismatch samples.
The static_phase and hold_pull figures are those of the steered pump and
the PFD of one supply, from the same calls on commit 15ef393, with the
pump's 500 uA sources. They were not run again on its 350 uA sources
(commit 2e30f9e on), at which the corners' static offsets widened by up to
about 5 ps in the clean-clone CI run of 4315ef2 (PFD and charge pump,
section 3).

The phase monitor printed the same threshold for fb late and for fb early at
every crossing, because its two halves and the two bench sources are mirror
images.

3. Blocks without rows
======================

The block benches of the 1.2 V and 2.5 V support blocks carry no row. Their
main figures are listed below, and every block worked at every crossing.

========================= =========== ========= ========== ==========
Figure                    slow_cold   fast_hot  fast_slow  slow_fast
                                                _passives  _passives
========================= =========== ========= ========== ==========
bias ib_vco_ua            101.5       97.8      91.4       110.3
bias ib_div2_ua           145.0       139.7     130.6      157.5
bias vmid_v               1.210       1.195     1.196      1.219
bias match_pct            0.100       0.100     0.100      0.101
bias startup_supply_us    0.93        0.82      0.76       0.90
bias power_mw             3.52        3.77      3.77       4.07
level_shift delay_rise_ps 667         588       387        839
level_shift delay_fall_ps 964         1044      630        1347
level_shift static_na     0.004       14.4      0.09       0.45
div2_cmos ratio           2           2         2          2
div2_cmos duty_pct        51.4        50.9      50.8       51.2
div2_cmos delay_rise_ps   332         225       183        337
div4_cmos ratio           4           4         4          4
div4_cmos duty_pct        50.3        50.2      50.2       50.3
div4_cmos delay_rise_ps   506         340       275        515
cml_to_cmos div_ratio     2           2         2          2
cml_to_cmos duty_pct      47.9        50.3      49.2       47.5
cml_to_cmos delay_ps      241         184       168        251
cml_to_cmos current_ua    418         490       537        456
========================= =========== ========= ========== ==========

div2_cmos and div4_cmos were run again on commit b6823f7, with the
three-stage fb driver, which adds 30 to 60 ps to the divider's delay.

The bias currents follow the rppd corner (91 uA at res wcs and 110 uA at res
bcs), as a voltage across a resistor must. The pump trim is set from the band
code, not the corner, so the pump current moves by the same share.

4. Failures
===========

4.1 Oscillator bench at slow_cold
---------------------------------

On commit 812f0dc, vco_bands printed no figure at slow_cold. 13 of its 32 runs
(band and vctrl end) stopped between 1.5 and 7.8 ps with a time step too small,
12 of them naming the start-up sense transistor Xqs of the bias block and one
the core junction Xq1a, so the bench withheld its figures
(``signoff sim -j 1 sweeps/crossings.toml vco_bands --corner slow_cold``,
308 s CPU). The runs stop before the 10 ps start kick, and the bias block's
operating point is the same to four digits in all 32 runs.

The operating points of the bias block were compared with an operating-point
deck of the block alone, at constant supply with the receiving diodes of
benches/blocks/bias.sp, run outside the repository. Every MOS device is in
saturation at every point in the table below, except the supply switch, the
start-up and slew-boost inverters and the slew-sense copy of pg2, which sit at
a rail as intended. Two npn junctions are forward biased, as listed.

============================= ======= ======= ======= ========== ========= =========
Collector-base bias (V)       typ     slow    fast    slow_cold  tt, -40 C ss, -30 C
============================= ======= ======= ======= ========== ========= =========
Xqs (start-up sense)          0.734   0.638   0.797   0.809      0.802     0.800
Xqn (output follower)         0.335   0.357   0.246   0.631      0.550     0.619
pg2, Xqn collector (V)        1.526   1.421   1.668   1.305      1.370     1.309
ng, Xqn base (V)              1.846   1.762   1.899   1.919      1.905     1.911
============================= ======= ======= ======= ========== ========= =========

Xqs is deeply saturated at every corner, because it sinks more than its Xsu
reference once the core runs and pulls s to 10 mV. Xqn has its base at
vf + Vbe and its collector at vddi less the Vsg of the reference mirror Xpr.
At -40 C the Vbe and the PMOS threshold both rise, and ss raises the threshold
further (Vsg 1.04 V at slow_cold against 0.94 V at typ), so the junction is
most forward where ss meets -40 C. In the whole vco_bands deck at slow_cold
the tail mirrors of the output buffer (0.55 V) and the oscillator (0.48 V) are
forward biased as well, against 0.33 V and less at typ.

These junctions fail only because the transient does not start at rest. The
varactor slices and bank switches were instances of sg13_hv_nmos with
rfmode=1, which turns on the NQS states of the kit's PSP model. Copies of the
deck were cut to 3 ps (band 0 at 0.6 V, with the s clamp of attempts 1 and 2
so that they pass their first step). At slow_cold the NQS states moved by up
to 3 in their own units from the initial solution, and at typ and slow_cold
alike the band lines fell by 33 to 35 mV and the tank and vctrl moved at 1.4e9
to 2.0e9 V/s. The likely path into the bias core is ib_vco and the cascode
gate pc, which the core shares with the output cascodes. At ss and -40 C,
with VT at 20 mV, the runs stop in the forward-biased junctions, while the
sign-off corners and the other crossings run through the same kick.

4.2 Attempts
------------

Three changes were run on a copy of the tree, each with
``signoff sim -j 1 sweeps/crossings.toml vco_bands --corner slow_cold``. The
first two are variants of the same idea and are listed with both their
variants.

======= ========================================================= ====================================
Attempt Change                                                    vco_bands at slow_cold
======= ========================================================= ====================================
1a      s clamped by an NMOS follower from np (w=20u l=0.5u), Xqn 8 of 32 stopped, 6 in Xqn and 2 in
        as four Nx=8 devices, tail emitter resistors of the       Xq1a
        oscillator and output buffer at half value
1b      as 1a, with every PMOS unit of the output mirror at       6 of 32 stopped, in a level shifter,
        w=20u (Xqn forward by 0.46 V)                             the bank switch gates, Xq1a, the
                                                                  oscillator core and a tail
2a      s clamped as in 1a, Xqn replaced by an NMOS follower      8 of 32 stopped, 6 in the output
        (w=200u l=0.5u ng=20), so that no follower junction       buffer's tails and 2 in Xq1a
        conducts
2b      as 2a, with the tail emitter resistors at half value      6 of 32 stopped, in a level shifter,
                                                                  the bank switch gates, the
                                                                  oscillator core and its mirror
3       varactor slices and bank switches at rfmode=0, bias       all 32 finished, every figure
        block unchanged                                           printed
======= ========================================================= ====================================

Attempts 1 and 2 took every junction of the bias block out of deep
saturation, but the stops only moved on to the next stiff device, so they were
not kept. Attempt 3 removes the start-up kick itself, but it is not taken
into circuits/vco.spice of this revision. The quasi-static card leaves out
more than the NQS states in those devices. The kit's rfmode=1 card also adds gate resistance, a
substrate resistor network and offsets of the charge geometry, so the
tuning curve moves a little (section 4.3) and the tank losses of the slices
and switches are no longer modelled. The Kvco linearization, the bank unit
areas, the trim table and every loop figure were taken with rfmode=1, so the
change would have to be carried through all of them. The failure is one of
the simulation's start, not of the circuit at that crossing, since the runs
stop before the start kick and every device sits in its region at the
operating point. The circuits keep rfmode=1, vco_bands stays unmeasured at
slow_cold, and the case stands in signoff/pending with this cause.

Xqs is still deeply saturated with either card. A copy of the deck cut to
3 ps, whose first steps are shorter, still stopped at its first step in Xqs at
slow_cold, while the full bench ran. The clamp of attempt 1a passes that copy
at typ and slow_cold. It is left for a later change together with the bias
hints of the loop bench, which start s at 10 mV.

4.3 Benches with the quasi-static card
--------------------------------------

The benches below were run with the circuits of commit 43fca29 (attempt 3),
which this revision does not hold.
The hold bench holds no oscillator, so its run on 812f0dc stands for the
change.

================================================================================ ===================================== =======
Run                                                                              Figures                               CPU (s)
================================================================================ ===================================== =======
``signoff sim -j 1 sweeps/crossings.toml vco_bands --corner slow_cold``          14.60 GHz, 17.49 GHz, 58.2 %, 1030 mV 369
``signoff sim -j 1 signoff/pll.toml vco_bands --corner slow``                    13.95 GHz, 16.83 GHz, 57.1 %, 710 mV  281
``signoff sim -j 1 signoff/pll.toml vco_bands --corner fast``                    15.36 GHz, 18.18 GHz, 61.7 %, 1235 mV 416
``signoff sim -j 1 signoff/pll.toml vco_bands --corner typ``                     14.61 GHz, 17.55 GHz, 59.7 %, 1014 mV 315
``signoff sim -j 1 sweeps/crossings.toml vco_bands --corner fast_hot``           14.65 GHz, 17.61 GHz, 62.7 %, 994 mV  248
``signoff sim -j 1 sweeps/crossings.toml vco_bands --corner fast_slow_passives`` 14.09 GHz, 17.11 GHz, 56.7 %, 1079 mV 352
``signoff sim -j 1 sweeps/crossings.toml vco_bands --corner slow_fast_passives`` 15.19 GHz, 18.02 GHz, 62.3 %, 816 mV  308
``signoff sim -j 1 sweeps/crossings.toml hold --corner slow_cold``               vctrl_pull_mv 7.30 (commit 812f0dc)   232
================================================================================ ===================================== =======

The vco_bands figures are f_low_ghz, f_high_ghz, overlap_min_pct and
out_swing_mv in that order. Before the change the sign-off runs gave
16.73 GHz, 55.4 % and 709 mV at slow, and 15.32 GHz for f_low at fast
(Datasheet, section 6), so every row stays met with about the same margin.
The three other crossings moved by under 0.12 GHz and 2.1 points of overlap
from section 2, and their swing by under 1 mV.

The tuning curve moves with the card. A copy of the vco_bands deck at band 8
and typ, with vctrl at 0.9, 1.05, 1.2, 1.35 and 1.5 V, gave the frequencies
below with each card.

======== ============ ============ ================================
Card     f at 1.2 V   f at 0.9 V   Kvco from 0.9 to 1.5 V, 0.15 V
         (GHz)        to 1.5 V     steps (MHz/V)
======== ============ ============ ================================
rfmode=1 15.944       15.833 to    361, 383, 405, 374
                      16.061
rfmode=0 16.003       15.888 to    366, 401, 423, 384
                      16.124
======== ============ ============ ================================

The band moves up by about 59 MHz, which is 0.15 V of vctrl at the lock
point, and Kvco rises by 1 to 5 %. Anything tuned from the oscillator's
frequencies (the trim table, the model's lock points) must be taken again
from the new card. The whole transistor loop's main deck at fast, taken
from an earlier loop run with the current cells and cut to a 20 ps transient,
reached its operating point and its end with the change, as it did without
it. The bias block is unchanged, so its currents at typ, slow and fast are too.

4.4 Hold bench at slow_cold
---------------------------

hold no longer fails at slow_cold. On commit 812f0dc it found its operating
point and printed vctrl_pull_mv = 7.30 mV against a limit of 10 mV
(``signoff sim -j 1 sweeps/crossings.toml hold --corner slow_cold``). On
commit 125d5ec it had found no operating point. Which of the later pump and
hint commits cured it was not traced.
