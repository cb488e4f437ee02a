.. ------------------------------------------------------------------------------
.. cpu_time.rst    CPU time of each bench at each corner
.. ------------------------------------------------------------------------------

====================
Bench CPU time
====================

1. Method
=========

Every deck bench of the sign-off configuration was run once at each corner with
``signoff sim -j 1 signoff/pll.toml BENCH --corner CORNER``, one run at a time
on a machine shared with other work. The time given is the user CPU time of
that call as reported by ``/usr/bin/time``. It includes ngspice, any post script
and the preparation by signoff, which took under 1 s. A bench with points (div2
at five input frequencies and two temperatures) or samples (pfd_cp) is counted
whole, as CI runs it. The runs were made on commit 199145e (the crossings on
top of the phase monitor and the control logic), and those of phase_monitor on
its parent 125d5ec, which holds the same cell and bench. pfd_cp and hold ran on
the PFD and pump of that commit, which are the circuits as built. pfd_cp at
slow and fast is timed from runs on the same circuits with the bench's
diagnostic prints (commit ad27d02), and at typ its eight samples took 109 s
each.

2. Deck benches
===============

The CPU time of each deck bench is listed below in seconds.

============== ======= ======= ======= ==========================================
Bench          typ     slow    fast    Contents of one corner
============== ======= ======= ======= ==========================================
vco_bands      394     330     512     32 transients (16 bands, two vctrl ends)
div2           157     172     139     10 transients (5 fin, 2 temperatures)
pfd_cp         870     1064    987     8 samples x 6 transients (3 vctrl, 2 signs)
hold           190     183     206     2 transients of 300 ns (UP, DN)
bias           30      34      32      start-up, loads and a temperature sweep
level_shift    2       2       2       one transient
div2_cmos      15      17      14      one transient
div4_cmos      11      10      10      one transient
cml_to_cmos    11      10      10      one transient
phase_monitor  96      82      83      19 transients (zero offset, 2 x 9)
============== ======= ======= ======= ==========================================

3. Command benches
==================

The command benches are listed below in seconds of user CPU time from the
same kind of call, made on commit c2ac232 (spur on the PFD and pump as
built, before it). Up to nine simulations shared the eight cores during these
runs, which adds to the CPU time. The loop bench holds the tuning, the
settling run, the 40-cycle main run, the measurement of the lock point and the
behavioural step. The logic bench runs once, with no corner.

============== ======= ======= ======= ==========================================
Bench          typ     slow    fast    Contents of one corner
============== ======= ======= ======= ==========================================
loop           1502    1428    1734    transistor loop and model comparison
model          478     452     581     three lock points, linear model, jitter
cold_start     398     376     572     oscillator fit, two 26 us cold starts
spur           212     178     245     tuning and one transient
logic          15      none    none    Icarus testbench and reset test
============== ======= ======= ======= ==========================================

The loop must stay under 30 minutes (1800 s) at each corner, its tuning and
settling run included. The runs of the loop bench on commit 0b95f41 (the fb
driver and the loop filter as built now), made side by side with up to nine
simulations on the eight cores, are listed below in seconds.

======  ======  ========  ========  ==========  ============
Corner  Tuning  Settling  Main run  Transistor  Model's part
                run                 loop
======  ======  ========  ========  ==========  ============
typ     61      181       1089      1332        78
slow    69      173       997       1239        71
fast    123     251       1406      1780        116
======  ======  ========  ========  ==========  ============

The model's part is that of the current revision, run again on the saved
transistor runs.

At fast the transistor loop is 20 s inside the limit there, and on eb6a039,
under heavier load, the same loop took 2314 s. In the clean-clone CI run of
b6823f7 the transistor loop took 1378, 1271 and 1971 s of CPU at typ, slow
and fast, and the loop bench at fast about 36 minutes of wall time, with a
few runs outside CI on the same cores during it.

The loop bench therefore takes the specification's two-run method at fast
(Transistor loop runs, section 5) and keeps the whole transistor loop at typ
and slow. Its runs at fast, ``signoff sim -j 1 signoff/pll.toml loop --corner
fast``, shared the cores with up to six other simulations on commit 8d831c9
and up to four on 4e63816. Their parts are listed below in seconds.

=======  ======  ========  ============  ==========  ============  =======
Commit   Tuning  Settling  Lock-voltage  Ten cycles  Model's part  Bench
                 run       run
=======  ======  ========  ============  ==========  ============  =======
8d831c9  156     191       303           699         143           1491
4e63816  114     173       213           533         116           1146
=======  ======  ========  ============  ==========  ============  =======

The settling run includes its divider-chain decks and runs with a 5 ps
maximum step. ``make loop-whole`` runs the whole transistor loop at fast
outside CI, and on f5bbf85 it took 1750 s (tuning 119 s, settling run 229 s,
main run 1402 s) without the model's part.

Runs aimed at bringing the whole loop at fast near 1450 s of CPU on an idle
core (Transistor loop runs, section 6) cut its main run by up to 31%. They
left it at about 1600 s, or moved model_error_pct at slow from 19.40 to
28.51%, so fast keeps the two-run method. The main run now ends at a
breakpoint one period after its last counted edge, which saves 3.2 ns of
its 102 ns at every corner and changes no figure. Those runs were made side
by side with up to six other simulations, and their parts are listed below
in seconds. Each run after the first took 40 time steps a cycle, and the
time given is the one after which the step came.

=========================  ======  ========  ========  ============  =======
Run                        Tuning  Settling  Main run  Model's part  Bench
                                   run
=========================  ======  ========  ========  ============  =======
fast, 42218e2              180     407       2680      209           3475
fast, 16 ns                191     356       2304      226           3077
fast, 13 ns                263     282       2137      220           2902
fast, 8.5 ns               233     357       1855      187           2630
typ, 8.5 ns                117     226       1365      152           1861
slow, 8.5 ns               154     206       1276      131           1767
=========================  ======  ========  ========  ============  =======

The pump's switched capacitance (Loop model, section 2.1) adds a clocked
and an idle run at every lock point of the model, cold_start and loop
benches. In the clean-clone CI run of 43b0729, side by side with the rest
of CI, the three benches printed the CPU times below in seconds (the loop at
fast by the two-run method).

==========  =======  =======  =======
Bench       typ      slow     fast
==========  =======  =======  =======
model       1830     1833     1961
cold_start  1315     1201     1534
loop        2884     2744     2989
==========  =======  =======  =======

The model and cold_start benches therefore have 40 minutes each in
signoff/pll.toml, and run their lock points side by side.

4. Runs side by side in the model
=================================

The planted fault of the halved pump mirror runs the model bench alone at the
three corners, two corners at a time, and in the clean-clone CI run of
b6823f7 it took 1144 s while six of the eight cores stood idle. The model
therefore runs its band searches for the three output frequencies side by
side (each search sees only its own points, and a point that two searches ask
for is run once), then the three lock points with the divider chain, then
the three jitter estimates, each with its oscillator and front-end runs side
by side. Every ngspice run reports its own CPU time from wait4, so the CPU
figures of runs side by side are their own. The results of one model run at
fast are listed below, from ``signoff sim -j 1 signoff/pll.toml model
--corner fast`` on a machine otherwise almost idle.

=====================================  ==========  ==========  ==========
Quantity                               CI b6823f7  Sequential  Side by side
=====================================  ==========  ==========  ==========
Wall time of the bench (s)             about 670   484         241
CPU time of the bench (s)              590         882         659
bandwidth_mhz, worst                   10.09       10.09       10.144
phase_margin_deg, worst                61.69       61.69       61.60
jitter_estimate_ps, worst              0.1857      0.1857      0.1846
=====================================  ==========  ==========  ==========

The sequential column is the same searches one after another with the lock
points and jitter estimates side by side, whose figures equal the CI run's
exactly. The searches side by side place each band's first Kvco point SIDE
from vmid instead of from the previous frequency's Kvco, so Kvco moves by
its secant's curvature and the figures by up to 0.6%. The trim table was
regenerated with ``make trim-table`` from the new searches. Its code for
band 11 moved from 2 to 1, and every other band kept its code.

pfd_cp reads the charge over the three cycles after the pump settles instead
of six, and its runs end at 14 ns instead of 20 ns. At slow its eight samples
gave phase_error_ps within 0.4 ps of the six-cycle figures of the clean-clone
CI run of b6823f7 (worst -36.16 ps against -36.05 ps, sample 4), in 762 s of
CPU against 1064 s (``signoff sim -j 2 signoff/pll.toml pfd_cp --corner
slow``).

5. Whole CI
===========

The clean-clone CI run of 7b0fd3f (empty HOME, eight cores) took 43 minutes
(2589 s), of which the spec check took 2030 s and the planted faults 544 s
(the halved pump mirror 542 s, against 1144 s in the run of b6823f7). It
holds the 45 minutes by 2 minutes and misses the 30 that CI aims at. The spec
check is bound by the CPU time of all benches on eight cores rather than by
one bench. The loop benches in that run are listed below in seconds of CPU.

======  ================================  ==========  =====
Corner  Loop                              Loop's CPU  Bench
======  ================================  ==========  =====
typ     whole transistor loop             1684        1783
slow    whole transistor loop             1598        1704
fast    two-run method                    1478        1653
======  ================================  ==========  =====

The loop's CPU counts the tuning, the settling runs and the main runs. At typ
it is 116 s inside the 30 minutes and the bench with the model's part only
17 s, so typ is the next corner to take the two-run method if the loop grows.

6. Runs side by side in the loop bench
======================================

The model's part of the loop bench needs only the lock point, so it runs
beside the transistor runs. With the whole loop, the lock point at the
lock-voltage run's lock voltage is measured beside the main run. With the
two-run method, the settling run and the lock-voltage run go side by side
after the tuning, and the lock point at the ten-cycle loop's own lock
voltage is measured beside the ten-cycle run. Each branch counts the CPU of
its own runs, so the printed parts are those of the runs made one after the
other. In the clean-clone CI run of 43b0729 the parts taken off the bench's
critical path were 414 s of CPU at typ (the model's part) and 864 s at fast
(the settling run and the model's part).
In the clean-clone CI run of 2960505 the loop bench took 57 minutes of wall
time at typ, 57 at slow and 52 at fast, against 60, 60 and 62 in that of
43b0729, and the whole CI 94 minutes (spec check 3,966 s, planted faults
1,588 s), because the spec check is bound by the CPU time of all benches
(section 5).

The loop bench at fast, ``signoff sim -j 1 signoff/pll.toml loop --corner
fast`` with DAYSTAR_WORKERS=2 on 567940f with the branches of this section
added, printed the figures of the CI run of
43b0729 exactly (lock_error_ps 6.118, power_mw 142.218, model_error_pct
56.51 on that commit's comparison). Up to eight other simulations shared the
machine, and its CPU parts were 1.3 to 2.3 times those of the CI run, so
only its figures are taken from it.

A cache of block runs, which would let cold_start take 22 of its 24 block
runs at 15.6 and 16.4 GHz from the model bench at the same corner (about
950 s of CPU a corner), was tried and is not used, because each bench works
only in its own run folder and shares no results with another bench
(Design failures, section 29).

7. Priority of the loop bench
=============================

The loop bench is the longest chain of runs, and the CI service most likely
ran out of time on it (Design failures, section 29). The model and cold-start benches
therefore run at nice 10. On a loaded machine they then give the cores to
the loop bench and the deck benches, and they still take every core that
is idle. This changes no figure, only the order in which the benches
finish, so their time-out in signoff/pll.toml is 80 minutes. The pump's
clocked and idle switching runs go side by side at every lock point, which
shortens the model bench under the planted fault of the halved pump mirror,
where few runs share the machine.
