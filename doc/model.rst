.. ------------------------------------------------------------------------------
.. model.rst    loop model datasheet
.. ------------------------------------------------------------------------------

============
Loop model
============

1. Design
=========

The loop model is one script, model/pll_model.py, that serves three benches
of signoff/pll.toml. At the corner that signoff sets it simulates the blocks
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, builds the loop's parameters at
each lock point from those runs (model/blocks.py), and evaluates them. Every
figure it prints comes from the runs of that bench, and nothing is kept
between runs. The pump trim table, rtl/trim_table.sv, is generated from the
same measurements at three corners (section 5).

The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Bench
     - Command
     - Figures
   * - model
     - pll_model.py model
     - bandwidth_mhz and phase_margin_deg at 15.6, 16.0 and 16.4 GHz from
       the linear model (section 3), and jitter_estimate_ps with its sources
       from model/noise.py at the same lock points
   * - cold_start
     - pll_model.py cold_start
     - lock_time_us at 487.5 and 512.5 MHz from the behavioural loop with
       the logic (model/behavioural.py)
   * - loop
     - pll_model.py loop
     - lock_error_ps and power_mw from the transistor loop (daystar/loop_decks.py),
       and model_error_pct from the behavioural loop run from the same
       preset and step (section 6)

Signoff takes the worst of the values printed under one name, so the model
bench's rows are judged at every lock point of every corner.

2. Lock points
==============

A lock point is the band, the lock voltage and every loop value at one
output frequency. The model bench measures three, at 15.6, 16.0 and 16.4 GHz
(references of 487.5, 500 and 512.5 MHz with N = 32). Each takes the band
that the search would keep and the trim that rtl/trim_table.sv gives that
band, so bandwidth and phase margin are judged after trim.

The measurements are listed below. The decks are written by model/blocks.py
into the run's folder and reuse the loop bench's oscillator deck, so the
oscillator carries the loads it has in the loop.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Value
     - Measurement
   * - band
     - Oscillator deck at vmid (1.2 V) for the bands the search would try.
       The band nearest the target at vmid is kept, as the fine compare of
       the search keeps it.
   * - vlock, kvco
     - Secant through vmid and a run 0.25 V from it towards the target,
       repeated about the new estimate while the lock voltage lies more than
       30 mV off the middle of the secant. The three frequencies are searched
       side by side, each on its own points (Bench CPU time, section 4)
   * - r1, c1
     - Each element of loop_filter alone in a 10 MHz AC run at the corner.
       The netlist is parsed for the roles: the one resistor from vctrl is
       R1, and the capacitors on its far node make C1.
   * - c2
     - Every capacitance at vctrl with the pump switching in lock (section
       2.1): the filter's shunt capacitor and wire loads, the top level's
       vctrl wire, the pump, and the oscillator's varactors (AC run of the
       oscillator deck at vlock)
   * - icp, offset
     - PFD, pump and filter with the oscillator's capacitance at vctrl. The
       reference comes through the loop bench's own resistor, and fb from
       div2_cmos clocked at twice fref, with the fb4 and ref4 dividers as
       loads, so both edges are those of the loop. fb is placed about 30 ps
       early in one block and 30 ps late in another, the size of the loop
       bench's step. The pump's AC-coupled gates start near their levels in
       lock, and after six cycles the charge on C1 and on vctrl is read
       100 ps before each of three reference edges. fb then steps onto ref
       and three more cycles are read. The settled gain is the change of
       charge per cycle from block to block over the change of phase read
       at half swing of the PFD inputs. icp is the gain of the two steps
       onto ref, each the change of charge per cycle over the change of
       phase from the settled cycles to those after the step, and their
       mean. The offset is the phase that would give no charge, from the
       mean charge and phase after the two steps and the settled gain.
   * - icp_per_code
     - The gain at the table's code scaled by the trim ladder,
       Icp = Inom (24 + code) / 32. The pump's sources are always on, so
       no DC sweep reaches the current that an out switch passes
   * - reset
     - Overlap of the UP and DN pulses at the switches, each pulse lasting
       while the out switch's gate leads its dump switch's gate
   * - delay
     - Tank to fb, plus fb or ref to the switch gate. The HBT stages are
       timed in the oscillator deck with the whole divider chain behind
       div2, the converter and the CMOS divider from a 1 GHz CML source with
       the swing and edge that div4 gave there. The chain is run once, at
       the lock point nearest 16 GHz.

The step gain is taken because the pump remembers its pulse widths. Each
out gate is AC-coupled and its on level is restored by a one-way clamp
against a 10 uA pull, so a wider pulse leaves the clamp more time to
conduct and the gate's levels settle about 55 mV lower over some five
cycles. The charge of a step is read with the whole capacitance at vctrl
(section 2.1), pump included, because R1's drop changes by about 50 mV
over the cycles after a step. On the nine lock points of the trim table
generated on commit e6dc3b4, read again so, the step gain was 1.07 to 1.23
times the settled gain (1.07 to 1.14 at typ, 1.10 to 1.15 at slow, 1.12 to
1.23 at fast). Runs of the PFD, pump and filter at typ with fb stepped 30 ps
from ref after ten cycles (scratch decks made from the pfd_cp bench without
mismatch on the circuits of commit 2e30f9e, not kept) had shown the same
lag, 703 uA in the first cycle after the step against 416 uA after twenty,
but they read vctrl with the 0.45 pF of that bench's charge formula, which
overstates the steps. At the loop's crossover near 10 MHz a lag of about
four cycles leaves a gain between the two, so the bandwidth read with the
step gain is high by up to about 10%, the side on which the row's upper
limit is judged.

The pump switches are found in the netlist as the MOS devices with one
channel terminal on the pump's output and the other on a node inside the
pump, and each one's dump switch as the device that joins the same node to
the replica node, the one inner node that both pairs reach. A pair
commutes where its two gates cross, so the gain is measured on the pump as
drawn. This is what lets a
change of the pump's output mirror move the model's bandwidth (section 7).

2.1 Pump capacitance in lock
----------------------------

Each out switch connects its pair's common source (pu or nd) to vctrl once
a reference cycle, and the dump switch returns it to the replica node
afterwards. When the replica node lags vctrl, every pulse moves a charge
that follows the slope of vctrl, so the switching pump loads vctrl with
more than its own node capacitance. The model reads the whole node in lock
at each lock point.

PFD, pump and filter run at the lock point's trim and offset, with C1
replaced by a sine source of 60 mV at fref/50 (9.75 to 10.25 MHz, near the
loop's bandwidth) behind R1, and the oscillator's capacitance at vctrl as a
cap_cmim stand-in. The current into R1 is integrated to charge, and charge
and vctrl are read once a reference cycle, where the switches are idle, so
the ripple within the cycle drops out. After 20 cycles of settling, one
period of the sine (50 cycles) is fitted with a polynomial and the sine, and
the admittance at vctrl is j omega Q / V. Its imaginary part over omega is
the node's capacitance, and the in-phase part is printed beside it. The
pump's part is that capacitance less the filter's shunt capacitor, the wires
and the stand-in, whose capacitance an AC run of the same cap_cmim gives,
and c2 puts the oscillator's own capacitance in place of the stand-in. The
run is checked for one UP and one DN pulse in every counted cycle and for
fb within 10 ps of the lock offset.

The first pump was read as its idle capacitance plus a switching share, the
difference of this run and the same deck with ref and fb held low. The
redesigned pump has no such idle state: with ref and fb held low its
AC-coupled gates settle at their restored levels, where each pair splits
its current, and the replica amplifier then closes a loop through both
pairs. An AC run of the pump in that state read -90 to -106 fF at typ and
-175 to -256 fF at fast, while the whole node read 253 to 325 fF in lock at
the same points (make trim-table on d573bbd, the node read again from its
switching runs), so the state at rest is no reference for the loop.

The bandwidth, the phase margin, the noise transfers (Random-jitter
estimate) and the behavioural loop of the loop and cold-start benches all
take c2. The spur bench does not use the model, since it simulates PFD,
pump and filter at 500 MHz as transistors, where the switching share is not
a capacitor.

At slow the clocked run takes 351 to 509 s of CPU and the idle run 27 to
37 s (``signoff sim -j 1 signoff/pll.toml model --corner slow --out
build/speed_slow`` on commit 644a40a, whose block decks are those of 567940f,
three runs side by side). Shorter
runs were tried at slow to halve that cost. Each was ``ngspice -b`` on the
decks that pump_switching_deck writes at that commit with the constants
changed, placed at the lock points of the clean-clone CI run of 43b0729
(its vctrl, trim, stand-in and fb timing). A shorter settling time needs no
new run, since the deck is the same up to the end of its period, so it was
read by fitting the CI run's own waveforms from an earlier cycle. The
switching share of each setting is listed below, with the CI run's figures
in the first row. A blank was not run.

========  ======  ====  ======  =========  =======  =======  =======
Settling  Period  Step  Cycles  Clocked    15.6     16.0     16.4
cycles    cycles  (ps)  run     run CPU    GHz      GHz      GHz
                                (s)        (fF)     (fF)     (fF)
========  ======  ====  ======  =========  =======  =======  =======
20        50      10    70      351 to     76       77       81
                                509
10        50      10    60      refit      45       45       48
20        50      20    70      330                 152
20        25      10    45      273, 275   155      157
20        25      20    45      156                 128
20        50      5     70      896                 78
========  ======  ====  ======  =========  =======  =======  =======

No setting halves the run and keeps the share within 10 fF of the CI run,
so the run kept 20 cycles of settling, a period of 50 cycles and a 10 ps
step with the 12 mV sine. The 5 ps run shows that the 10 ps step is converged at 16.0 GHz and
the 20 ps step is not. There the 20 ps step cut the run's time points by
43% but its CPU time by only 16%.

With a 12 mV sine the share's own part of the charge is under 1 fC against
a drift of 26 to 42 fC (Design failures, section 28), so the source now
drives 60 mV (about 50 mV at vctrl) and the run takes a 20 ps step. The
decks of the clean-clone CI run of 2960505 at typ and 16.0 GHz (band 8)
were run again with ``ngspice -b`` with the amplitude and step changed,
five at a time on the eight cores, and the share was read by
switching_share. The results are listed below.

=========  ====  =========  ==========================================
Amplitude  Step  Share      Clocked run CPU (s)
(mV)       (ps)  (fF)
=========  ====  =========  ==========================================
12         10    60.9       207, alone (the CI run's setting)
12         20    43.0       195
60         10    69.8       290
60         20    63.8       180
60         40    78.4       172
=========  ====  =========  ==========================================

At 60 mV the 20 ps step lies 6 fF from the 10 ps step, against 18 fF at
12 mV, and it took 38% less CPU than the 10 ps run beside it. The same
60 mV run read from cycle 10 instead of 20 gave 51.8 fF, so the fitted
window still moves the share by about 18 fF, and a sine of fref/25 over 25
cycles gave 126.4 fF, which is why the period stays at 50 cycles. The
clocked and idle runs now go side by side. These settings were not run at
slow and fast before the clean-clone CI run that took them.

The period of 25 cycles (19.5 to 20.5 MHz) reads about twice the share,
and refits of those runs from windows starting at cycles 4 to 20, with
drift polynomials of order 1 to 4, stay within 125 to 182 fF. The same
refits of the CI run at fref/50 give 20 to 109 fF at the three lock points,
because the charge into R1 drifts by 26 to 42 fC over the fitted period,
against under 1 fC of the share's own sine (Design failures, section 27).
The share read at fref/50 is therefore that of the window used, and the
2.6 degrees of phase margin that it costs at slow (section 4) carry that
spread.

3. Linear model
===============

The loop is the third-order charge-pump loop with the measured loop delay
and the sampling delay of the PFD. The filter's impedance at vctrl is

.. math::

   Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2)\,(1 + s \tau_p)}, \qquad
   \tau_p = \frac{R_1 C_1 C_2}{C_1 + C_2}

and the open-loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco} Z(s)}{N s} e^{-s \tau}, \qquad
   \tau = \tau_{loop} + \frac{1}{2 f_{ref}}

with Icp in A (charge per edge over the phase error in seconds) and Kvco in
Hz/V. The bandwidth fc is the frequency at which the magnitude of G is 1,
found by bisection, since the magnitude falls monotonically. The phase margin
is

.. math::

   \varphi_m = \arctan(2 \pi f_c R_1 C_1) - \arctan(2 \pi f_c \tau_p) - 2 \pi f_c \tau

Half a reference period stands for the PFD's sampling, which is the usual
continuous-time approximation while fc is a small part of fref (2% here).
The measured loop delay is added to it, because a phase change at the tank
reaches the pump only after the divider chain and the PFD. The budget's loop
(12.9 kohm, 5.1 pF, 0.32 pF, 330 MHz/V, N = 32, 500 uA, 1 ns) gives
9.96 MHz and 59.1 degrees, and tests/test_model_linear.py holds this case
and the budget's 220 uA and 700 uA cases.

4. Results
==========

This section and sections 4.1 and 6 record the model on the first PFD and
pump, whose switch drive crossed six hv stages. The model's figures on the
redesigned pump (PFD and charge pump datasheet) are those of the sign-off
run named in the datasheet's results table.

The figures are listed below for each lock point, from the runs
"signoff sim -j 1 signoff/pll.toml model --corner C" with the replica
amplifier of commit 5b38e92 (PFD and charge pump, section 7), each run on a
copy of the working tree at commit 1abeac7 with "patience = 2" added to the
copy's configuration (section 4.1). The runs took the trim table of commit
7461b78. C2 is the whole capacitance at vctrl with the pump switching, C2
idle the same with the pump idle, and the delay is the measured loop delay
without the sampling delay.

======  =====  ====  ======  =======  ====  ======  =====  =====  =====  ======  ======  ======
Corner  GHz    Band  vlock   Kvco     Trim  Icp     C2     C2     Delay  fc      PM      PM
                     (V)     (MHz/V)        (uA)    (fF)   idle   (ps)   (MHz)   (deg)   idle
                                                           (fF)                          (deg)
======  =====  ====  ======  =======  ====  ======  =====  =====  =====  ======  ======  ======
typ     15.6   6     1.1388  363.6    4     481.4   496    421    1152   9.527   58.43   60.73
typ     16.0   8     1.3220  397.4    2     489.8   483    426    1152   10.508  56.91   58.77
typ     16.4   11    1.0379  413.6    1     410.2   512    385    1152   9.228   58.67   62.56
slow    15.6   10    1.1719  380.9    2     455.1   497    421    1602   10.324  53.64   56.19
slow    16.0   12    1.2655  415.2    0     436.4   494    418    1602   10.739  52.81   55.44
slow    16.4   14    1.3232  402.7    0     444.5   491    410    1601   10.635  53.31   56.08
fast    15.6   1     1.1396  321.5    12    613.9   483    426    866    9.695   60.22   61.88
fast    16.0   4     1.0655  326.5    12    590.8   483    404    867    9.493   60.64   62.92
fast    16.4   6     1.3360  412.4    4     522.3   510    431    866    10.428  58.26   60.62
======  =====  ====  ======  =======  ====  ======  =====  =====  =====  ======  ======  ======

Bandwidth holds 8 to 12 MHz. The phase margin holds 55 degrees at typ and
fast and misses it at every lock point of slow (52.81 to 53.64 degrees),
where the loop delay is longest. With the idle C2 the slow corner would
read 55.44 to 56.19 degrees, so the pump's switching share alone costs
about 2.6 degrees there. The regenerated trim table (section 5) moves three
points, typ at 16.0 GHz to code 1 (10.15 MHz, 57.67 degrees), and fast at
15.6 and 16.0 GHz to codes 13 and 14 (9.94 MHz, 59.81 degrees and
9.97 MHz, 59.85 degrees), and leaves slow as above.

The jitter estimate of model/noise.py (10 kHz to 100 MHz, reference left
out, Random-jitter estimate) and the bench's CPU time are listed below for
the same runs, except that slow is a second run of the same copy
(build/model_slow2), which completed and printed the same lock points. Each
bench took more CPU time than its 20 minutes, so it stays inside them only
with its lock points side by side (DAYSTAR_WORKERS unset), which these runs
did not test.

======  ==========  =======
Corner  Jitter      CPU (s)
        (ps)
======  ==========  =======
typ     0.1641 to   1636
        0.1673
slow    0.1885 to   1640
        0.1962
fast    0.1421 to   1841
        0.1504
======  ==========  =======

The C2 by part is listed below for the same runs. The filter and wire terms
are those of one corner at all three lock points.

======  =====  ======  =====  ==========  ====  =========
Corner  GHz    Filter  Wires  Oscillator  Pump  Pump
               (fF)    (fF)   (fF)        idle  switching
                                          (fF)  (fF)
======  =====  ======  =====  ==========  ====  =========
typ     15.6   38      18     113         252   75
typ     16.0   38      18     104         266   57
typ     16.4   38      18     115         213   127
slow    15.6   42      20     104         255   76
slow    16.0   42      20     95          261   77
slow    16.4   42      20     88          261   81
fast    15.6   35      16     117         257   57
fast    16.0   35      16     125         228   79
fast    16.4   35      16     114         267   79
======  =====  ======  =====  ==========  ====  =========

The largest switching share, 127 fF at typ and 16.4 GHz, is at the lowest
lock voltage of the nine (1.038 V), where the NMOS input pair of the replica
amplifier is near the end of its range.

4.1 Phase margin repairs
------------------------

With the first replica amplifier (2 pF reservoir, tails of 150 and 100 uA)
the pump's switching share was 303 to 353 fF at slow, C2 was 719 to 757 fF,
and the margin was 48.04 to 48.71 degrees against 57.44 to 58.44 degrees
with the idle C2 (model bench at slow on 26b1417, kept as
tests/cases/model_switched.log). Three repairs were each judged with one
model run at slow, the worst corner, side by side on copies of the working
tree at commit 1abeac7 (5b38e92 merged with main) with the changes below.
They are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 18 18

   * - #
     - Change
     - Pump switching (fF)
     - fc (MHz)
     - PM (deg)
   * - A
     - Replica amplifier with a 0.25 pF reservoir and tails of 300 and
       200 uA (commit 5b38e92)
     - 76, 77, 81
     - 10.324, 10.739, 10.635
     - 53.64, 52.81, 53.31
   * - B
     - A, with the output source and sink and their reference mirrors at
       half width and half length (Xpsrc 200/1 um, Xnsnk 180/1.5 um), so
       pu and nd are smaller at the same current and vdsat
     - 59, 54, 48
     - 10.933, 11.423, 11.398
     - 52.78, 52.01, 52.76
   * - C
     - A, with the filter of R1 5.98 kohm (rppd 1 x 23 um) and C1 10.2 pF
       (two cap_cmim of 5.1 pF), and the pump doubled to 1 mA at code 8
       (source, sink, switches, dummies and switch drivers at twice their
       width), so that Icp x R1 and the trim table are unchanged
     - 296, 299, 305
     - 9.792, 10.575, 10.673
     - 50.03, 48.80, 48.76

The figures are at 15.6, 16.0 and 16.4 GHz. Each run was "signoff sim -j 1
signoff/pll.toml model --corner slow" in its own copy, with "patience = 2"
added to that copy's configuration, because with DAYSTAR_WORKERS=1 the
three lock points run one after another, and the bench passed its 20
minutes in the jitter estimate. Attempt A's run ended at that time-out after it had printed the
lock points. None of the three meets 55 degrees at slow.

Attempt B cut the switching share by another 20 to 33 fF, but the pump's
gain rose by 6 to 9% with the shorter devices, and slow already takes the
lowest trim code, so its bandwidth rose and its margin fell below A's. Its
shorter devices also widened the offset under mismatch (pfd_cp at slow
gave -42.14 ps in sample 4, against -36.16 ps as built). Attempt C doubled
the pump's nodes, so its switching share came back to 296 to 305 fF, and
its idle pump grew to 408 to 420 fF. With C2 at 0.87 pF its margin is below
A's. A filter of R1 shorter than 46 um has also left the whole loop with no
initial solution at fast before (Design failures, section 15). Attempt A is
kept.

5. Pump trim table
==================

The trim code sets the pump current from the band code. The corners move
the band that reaches a given frequency by up to five codes, and the loop
gain at a given frequency differs between corners, so the table is chosen on
the lock points of all three corners at once. model/trim_table.py measures
the nine lock points of typ, slow and fast (each in a configuration of its
own, so that signoff gives it the corner's header and netlist), computes the
bandwidth of each at every code from icp_per_code, and picks for each band
the code with the least worst error against 10 MHz over the points that land
on it. Between two measured points of a corner, the bands that the corner
passes are given inferred points, with the band code and every response
taken as linear in the output frequency. A band that no point lands on takes
the code of the nearest band that one does. Ties go to the better worst
phase margin and then to the code nearest 8.

The table is not flat. The slow corner needs the lowest codes and the fast
corner the highest, because Kvco at 16 GHz is 421 MHz/V at slow and
326 MHz/V at fast (make trim-table on 957fbcd). Each corner reaches the output range with its own
bands (typ 6 to 11, slow 10 to 14, fast 1 to 6), so a table by band code can
still trim each corner. The rows of the generated file list every point with
the bandwidth and phase margin at its chosen code.

rtl/trim_table.sv and the testbench's tb/trim_expected.svh are written by
the generator and say so in their first lines. They are regenerated with
make trim-table, which takes about 20 minutes, or from three logs of the
model bench with --logs and --expected. They must be generated again
whenever the pump or the filter changes. The committed files were generated
by make trim-table on commit 174c667, on R1 of 11.0 kohm and the step gain,
and put every measured and inferred point at 9.40 to 10.70 MHz with 63.43 to
68.07 degrees of phase margin. The table is not fitted to the points of the
drift bench (section 5.1), where the band and trim are held while the
temperature moves.

5.1 Drift bench
---------------

The logic searches the band and sets the trim once, and again only after a
loss of lock (Control logic, section 5), so the chip may warm or cool
anywhere in -40 to 125 C with both held. model/drift.py calibrates the loop
model in place at its corner with the logic's own cold start on the
behavioural loop at 487.5, 500 and 512.5 MHz, and reads bandwidth and phase
margin there. It then reads them again with the same band and trim at the
other end of the temperature range, the process, passives and supplies
unchanged. Each lock point is found by secant steps along the band's own
tuning curve (at most six, to within 5 mV), and Kvco is the slope over
+-50 mV about it. sweeps/drift.toml holds the bench and its four rows at four
corners: fast and slow, and hot_fast (ff, bcs, 125 C, supplies +5%) and
cold_slow (ss, wcs, -40 C, supplies -5%), their other ends. It is kept out of
signoff/ so that CI does not run it, and make drift runs it.

The bandwidths are listed below at 15.6, 16.0 and 16.4 GHz, from make drift
on commit e2d17e1. Phase margin is 61.51 to 67.69 degrees at every
point.

=========  ====================  ============================
Corner     In place (MHz)        Moved (MHz)
=========  ====================  ============================
fast       10.27, 10.10, 10.65   13.71, 14.42, 13.05 at 125 C
hot_fast   13.71, 14.42, 11.59   10.27, 10.10, 7.37 at -40 C
slow       10.60, 10.40, 10.39   8.99, 8.82, 9.52 at -40 C
=========  ====================  ============================

The bandwidth rows miss at hot_fast in place and at both ff ends moved. The
moved figures are those of the bands that the bench's search kept: at
15.6 GHz and 125 C the search can keep the next band up, and read at -40 C
the loop then falls further below 8 MHz. cold_slow gives no figure, because
the oscillator's tuning decks there stop in their first steps on every
start, and there ss, wcs and -5% supplies calibrated at -40 C and read at
125 C fall below 8 MHz at 15.6 GHz. The rows stay in signoff/pending. The
pump's gain at ff rises by 28 to 31% from -40 to 125 C at the same band and
code, and the table, which is set by band code alone, cannot hold both ends
(Design failures, section 35).

6. Model agreement and cold start
=================================

The loop bench runs the transistor loop of daystar/loop_decks.py, then measures a
lock point at the loop's own band, lock voltage and trim, and runs the
behavioural loop with it from the same preset and the same 30 ps step. The
preset is the transistor run's start less the lock voltage that the run
itself shows over its four feedback cycles before the step, from their mean
period, vctrl's mean over them and the tuning deck's Kvco. Each loop's phase
error is taken relative to its own error in the cycle before the step, so
the static offset (which has its own rows) is not counted twice.
model_error_pct is 100 times the largest difference of the two relative
errors over the 40 cycles after the step, divided by 30 ps.

At fast the bench takes the two-run method (Transistor loop runs, section
5), and the model is compared in the same way with its ten-cycle run, which
is whole transistors. The lock point is measured at that run's own lock
voltage, and both loops are taken from the last copied cycle before the
placed reference. The model is stepped by the distance of the first placed
edge from that copied edge less one period (14.10 ps in the clean-clone CI
run of 43b0729), which is the step that the ten-cycle run's pump sees, and
the largest difference over the ten cycles is divided by that step.

The cold-start bench measures the lock points at 15.6 and 16.4 GHz and runs
the behavioural loop with the logic from reset release at 487.5 and
512.5 MHz. The lock time ends when locked is asserted and the phase error
stays within 25 ps to the end of the run.

The cold-start results are listed below (signoff sim -j 1 signoff/pll.toml
cold_start --corner C, on commit c2ac232). The lock time is set by the logic's
sequence, because the loop is within 25 ps about 0.2 us after the search ends.

======  =========  =========  =======
Corner  487.5 MHz  512.5 MHz  CPU (s)
        (us)       (us)
======  =========  =========  =======
typ     14.402     13.698     398
slow    14.402     13.698     376
fast    14.402     13.698     572
======  =========  =========  =======

The agreement of the loop bench and its repair are listed below, as
model_error_pct at typ, slow and fast. Each run is the loop bench, ``signoff
sim -j 1 signoff/pll.toml loop --corner C`` on the commit named, except where
the model's part was run again on the saved transistor runs of an earlier
commit with its decks unchanged.

.. list-table::
   :header-rows: 1
   :widths: 8 52 14 26

   * - Step
     - Change
     - typ / slow / fast (%)
     - Run
   * - As built
     - Pump offset read with equal 30 ps edges on ref and fb, 20 ps either
       side
     - 75.63 / 113.50 / 37.73
     - c2ac232 (fast from the CI run of cff5ba8)
   * - 1
     - Pump gain and offset read with fb from div2_cmos and the loop's
       loads, phases read at half swing of the PFD inputs
     - 32.74 / 60.85 / 40.37
     - the model's part of eb6a039 on the transistor runs of c2ac232
   * - 2
     - As 1, with the three-stage fb driver and the squared copy of fb in
       the transistor bench (Design failures, section 14)
     - 15.07 / 22.52 / 18.96
     - eb6a039
   * - (filter)
     - Loop filter of C1 15.3 pF and R1 11.9 kohm for the phase margin,
       not a repair of the model
     - 12.57 / 22.89 / 22.62
     - 0b95f41
   * - 3
     - Pump gain and offset read 30 ps either side, the span of the step
     - 13.90 / 19.40 / 21.33
     - the model's part of b1966df on the transistor runs of 0b95f41, and
       the clean-clone CI run of b6823f7

Before step 1 the model's offset (+4 ps at typ) was that of equal edges,
while the locked loop settled at -16.8 ps, so the two settled apart. After
step 2 both loops leave the cycle before the step with the same error and
agree within 2 ps for about 12 cycles. After that the transistor loop comes
back faster, and at fast it passes its offset by 3.4 ps, while the model
approaches its own from below. The difference peaks at 5 to 7 ps between
cycles 19 and 31. The model holds Kvco as the secant at the lock point and
the pump's gain as one straight line, while the oscillator's Kvco varies by
up to 15.7% over vmid +-0.3 V at fast, but the remaining difference was not
traced further.

The loop bench then took the two-run method at fast, where the whole
transistor loop exceeds 30 minutes, and compared the model with the settling
run, whose oscillator and HBT dividers are behavioural (13.12% on 4e63816).
From commit 43b0729 on it compares the model with the ten-cycle run, and the
attempts of section 6.1 follow from that run. The whole loop at fast runs
outside CI with ``make loop-whole``.

6.1 Model agreement attempts
----------------------------

The clean-clone CI run of 43b0729 gave 8.96% at typ, 21.63% at slow and
56.51% at fast. Its saved transistor records were compared again with the
model by a script outside the repository, which runs bench_loop of a given
commit on a copy of a saved run folder, reads the saved logs and records in
place of the transistor decks, and runs the model's part in full. On the
code of that run it gave 8.96% at typ, 21.63% at slow and 56.50% at fast.
At fast the pump's DC sweep, with a deck equal to the run's, gave currents
up to 0.01 uA apart from the run's, which moved one model cycle by 0.01 ps.

At slow both loops agree on the terms of the loop. A straight line through
the transistor loop's frequency against mean vctrl over the 40 cycles after
the step gives 417.3 MHz/V, against the model's 415.3 MHz/V. The charge
per cycle on C1 and at vctrl, rebuilt from the vctrl record with the model's
R1, C1 and C2, does not lie on one line against the error (0.84 fC rms about
a line of 559 uA and -6.1 ps, against the model's 592.2 uA and -8.48 ps), so
the pump's terms were left as measured. The two loops part in their start. Before the step the transistor loop ran 20.57 MHz fast with a
mean vctrl of 1.3264 V, so its lock voltage at the step was 1.2768 V, 5.8 mV
above the 1.2710 V that the lock-voltage run read before 16 ns. Its
oscillator was still slowing, because its feedback period grew from 1996.97
to 1997.45 ps between 6.8 and 16.7 ns while vctrl rose by 8 mV. The
transistor loop therefore started 14.2 mV above its lock voltage while the
model started 20 mV above its own, and the model's error stayed up to
6.49 ps (cycle 18) more negative.

At fast three things part. The ten-cycle run's reference is placed 10 ps
late on the settling run's locked offset (-4.71 ps), while its copied edge
reads -0.57 ps, so its pump saw a step of 14.10 ps and the model one of
10 ps. The model's lock point was measured at the tuning deck's lock
voltage, 1.0723 V, where Kvco is 326.6 MHz/V and the pump's gain 531.8 uA,
while the ten-cycle loop runs at 1.1204 V, where they are 344.2 MHz/V and
560.2 uA. While its reference is copied, the ten-cycle run's vctrl rises from
1.1111 to 1.1200 V and its feedback period grows from 2000.02 to 2000.40 ps
over the last six copied cycles, so its lock voltage at the step was
1.1258 V, 5.4 mV above the lock-voltage run's.

The attempts are listed below. Each figure is model_error_pct from the
model's part of the commit named, run on the saved transistor records of
43b0729 by the script above, and each was kept. The block decks of the
model's part are the same in every commit, so the lock point of each corner
and lock voltage was measured once and given to the runs of every commit.

.. list-table::
   :header-rows: 1
   :widths: 6 50 22 22

   * - #
     - Change
     - typ / slow / fast (%)
     - Run
   * - 1
     - At fast, both loops taken from the last copied cycle, with the model
       stepped by the placed edge's 14.10 ps from it and the difference
       divided by that step, instead of each from its first cycle after a
       10 ps step
     - 8.96 / 21.63 / 24.52
     - dc7fa2b
   * - 2
     - At fast, the model's lock point at the ten-cycle loop's own lock
       voltage (1.1204 V) instead of the tuning deck's (1.0723 V)
     - 8.96 / 21.63 / 13.86 (43.71 without attempt 1)
     - ea98094 (without attempt 1, 567940f with the lock point moved)
   * - 3
     - The model's preset taken from the lock voltage that the compared run
       shows before its step, instead of that of the lock-voltage run
       (typ 21.44 mV, slow 14.21 mV and fast -14.73 mV, for 20, 20 and
       -9.29 mV)
     - 7.93 / 16.85 / 3.36
     - 64dc90c

With the three attempts the two relative errors at slow agree within 0.9 ps
up to cycle 10, and their difference peaks at 5.05 ps at cycle 19 and is
3.02 ps at cycle 40. The transistor loop comes back faster after the
first peak of the error. Its mean vctrl over a feedback cycle falls by
110.9 mV from the cycle before the step to its lowest cycle, against the
model's 100.1 mV, with the same Kvco, while the charge per cycle found above
is no larger than the model's. The remaining difference was not traced
further. At fast the two agree within 0.5 ps over the ten cycles.

The whole bench was run on commit 64dc90c with ``signoff sim -j 1
signoff/pll.toml loop --corner C --out build/agree_C`` at slow and at fast,
side by side, and typ was not run. Both repeated the transistor figures of
the clean-clone CI run of 43b0729 exactly, and the results are listed below.

======  ===============  =============  ========  ===========
Corner  model_error_pct  lock_error_ps  power_mw  cpu_loop_s
======  ===============  =============  ========  ===========
slow    16.86            10.007         94.804    3749.1
fast    3.35             6.118          142.218   3928.6
======  ===============  =============  ========  ===========

The CPU times were taken on a shared machine, with a load average of about
six on its eight cores, and compare only with each other.

The clean-clone CI run of 2960505, which holds the three attempts, gave
7.93% at typ, 16.86% at slow and 3.35% at fast, so the row is met at every
corner.

7. Planted fault
================

tests/faults/pump_mirror_half.patch draws the pump's output current source
and sink at half their width. Because the model measures the pump's gain
from the netlist, the bandwidth row fails under it (fails = "spec:bandwidth"
in signoff/pll.toml).

With the patch applied to a copy, the model bench at typ gave 5.30 to
5.56 MHz (pump gain 198 to 232 uA at the table's codes) against 9.29 to
9.83 MHz without it, in a run of "signoff sim -j 1 signoff/pll.toml model
--corner typ" on the patched copy (450 s of CPU). A fault reruns its row at
every corner, so it costs CI about three model runs.

8. Limitations
==============

The model rests on the following approximations.

* The PFD's sampling is taken as half a reference period of delay.
* The gain is measured over 60 ps about zero phase, the span of the loop
  bench's step, so it is the gain of the loop in lock and after that step. A larger phase error meets a gain
  that the linear model does not hold.
* The gain at codes other than the table's is scaled by the trim ladder.
  The model bench measures each lock point at its own code, so only the
  trim table relies on the scaling. On the first pump, whose DC currents
  a sweep could read, the ladder's ratio stood within 0.7% of the measured
  one at code 15 against code 0 (the model bench at typ in the clean-clone
  CI run of 209d2cf).
* Kvco is the slope at the lock point: in the model bench a secant centred
  on it and reaching as far either side as it lies from vmid (at least
  50 mV), and in the drift bench the slope over +-50 mV (section 5.1).
  Neither follows vctrl while the temperature moves, so the drift bench
  reads only the two ends of the range.
* The divider chain is timed at the lock point nearest 16 GHz only, and its
  delay is used at all three.
* The pump's switching share of C2 is read at one frequency (fref/50) and
  one amplitude (about 10 mV at vctrl), at the lock offset. A larger or
  faster excursion of vctrl meets a share that the model does not hold.
