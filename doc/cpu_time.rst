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
for is run once), then the three lock points with the divider chain and,
beside them since 590b1b0 (section 9.1), the three jitter estimates' runs,
each with its oscillator and front-end runs side by side. Every ngspice run
reports its own CPU time from wait4, so the CPU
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

8. Clean-clone CI run of 209d2cf
================================

The clean-clone CI run of 209d2cf (``.ci/run`` on eight cores) took 53
minutes. Its parts are listed below in seconds of wall time, taken from the
reports and the file times under build/.

==========================================  =====
Part                                        Wall
==========================================  =====
pytest (tests and model)                    74
signoff/div2_first.toml                     44
signoff/pll.toml, spec check                2,353
signoff/pll.toml, planted faults            716
==========================================  =====

8.1 Spec check
--------------

signoff starts the bench jobs in the order of the rows of the
specification's limits, each on one of its cores. No key of a bench orders
or splits its jobs (minutes is only a time-out), so the locked rows fix
that order. The rows of the loop,
model and cold-start benches come first, so those nine jobs start first,
and the ninth (cold_start at fast) waited until 1,128 s for the first of
them to end. Each of the nine runs its own simulations side by side, so
the eight cores stayed busy, and the other benches' jobs filled them from
1,198 s until the last hold job ended at 2,352 s. The check is therefore
bound by the CPU time of all the benches (about 18,000 s against 18,800 s
of eight cores), and a second saved in any bench saves about an eighth of
a second of it. The benches are listed below with the CPU seconds that the
command benches print and the sum of the wall times of their jobs.

==============  ====  =====  =====  =====  ========
Bench           Jobs  typ    slow   fast   Job wall
==============  ====  =====  =====  =====  ========
loop            3     1,731  1,692  1,715  4,233
model           3     1,442  1,098  1,328  3,716
cold_start      3     852    766    1,009  3,726
pfd_cp          24                         2,230
vco_bands       3                          1,653
spur            3                          702
hold            3                          634
div2            30                         623
phase_monitor   3                          255
flow            1                          246
logic           1                          48
==============  ====  =====  =====  =====  ========

The parts of the three command benches are listed below in the CPU
seconds that they print. At fast the loop bench takes the two-run method,
whose ten cycles stand in the row of the main run and whose settling run
has its own row.

==========  =====================================  =====  =====  =====
Bench       Part                                   typ    slow   fast
==========  =====================================  =====  =====  =====
loop        tuning                                 78     91     139
loop        lock-voltage run                       229    227    345
loop        settling run (two-run method)                        261
loop        main run, or ten cycles                1,221  1,172  709
loop        model's lock point and step            203    202    261
model       tuning                                 225    227    330
model       lock points and divider delay          502    502    620
model       noise at the lock points               715    368    377
cold_start  tuning                                 202    148    239
cold_start  lock points and divider delay          344    345    443
cold_start  oscillator fit and cold starts         305    272    327
==========  =====================================  =====  =====  =====

The pump's clocked and idle switching runs took 27% of the wall time of
the runs of the model bench at typ and 31% of cold_start's. cold_start
measures the lock points at 15.6 and 16.4 GHz that the model bench
measures too, with the same decks, but a bench shares no results with
another (section 6).

8.2 Planted faults
------------------

Each of the four planted faults is run by signoff with a quarter of the
cores, so the halved pump mirror ran the model bench at typ and slow side
by side, and at fast once slow had ended. The faults took 716 s, which is
363 s of the model bench at slow and then 351 s at fast, while the other
three faults ended within 305 s. In every model run the noise runs
followed the lock points. The stages of the runs at slow and fast are
listed below in seconds from the bench's start.

==================================  ==========  ==========
Stage                               slow        fast
==================================  ==========  ==========
tuning                              0 to 99     0 to 124
lock points and divider delay       99 to 255   124 to 258
noise runs                          255 to 363  258 to 350
==================================  ==========  ==========

9. Changes for the CI time
==========================

9.1 Noise runs beside the lock points
-------------------------------------

The jitter estimate's oscillator and front-end runs need only the lock
point's band, lock voltage and trim, which the tuning gives. The model
bench now starts them beside the pump, filter and divider-chain runs, and
computes the estimates from their results once the loop parameters are
known. The decks are the same, so every figure is too. The model bench at
typ, ``DAYSTAR_WORKERS=1 signoff sim -j 1 signoff/pll.toml model --corner
typ --out /work/runs/model/NAME``, printed the figures of the CI run exactly
on both commits listed below. The runs shared the machine with up to five
other simulations.

======================================  ======================  ======================
Quantity                                006c713 (before)        590b1b0 (after)
======================================  ======================  ======================
bandwidth_mhz at 15.6, 16.0, 16.4 GHz   9.319, 9.948, 8.916     9.319, 9.948, 8.916
phase_margin_deg                        58.40, 57.03, 59.25     58.40, 57.03, 59.25
jitter_estimate_ps                      0.1659, 0.1678, 0.1624  0.1659, 0.1678, 0.1624
CPU of the bench (s)                    1,081.8                 1,108.4
Wall time, one run at a time (s)        1,099                   1,116
======================================  ======================  ======================

Only the printed CPU times of the noise runs differ, by up to 8%, with
the load of the machine. The bench's time after the tuning, with every run
of a stage side by side, follows from the time of each run. It is listed
below in seconds, at typ from the run of 590b1b0 and at slow and fast from
the planted fault's runs in the CI run of 209d2cf.

======  ===========================  =================
Corner  Lock points, then the noise  Noise beside them
======  ===========================  =================
typ     284                          175
slow    250                          143
fast    215                          123
======  ===========================  =================

The planted fault of the halved pump mirror would then take about 240 s at
slow and 250 s at fast, or about 490 s where it took 714 s, before the
sharing of the cores adds to it. The spec check keeps its CPU time.

9.2 Tests beside the PLL's run
------------------------------

``make test`` now runs pytest and ``signoff run signoff/div2_first.toml``
beside ``signoff run signoff/pll.toml`` and prints their logs after it.
That takes their 118 s of wall time off the CI run, and adds their CPU time
to a spec check that is bound by CPU, about 15 s of it.

9.3 A run that no figure used
-----------------------------

The settling run of the two-run method takes the HBT dividers' delay and
div4's swing and edge from the divider chain's run, but not the
converter's and CMOS divider's delays, which the converter's run behind it
measured. That run (5 to 6 s at fast in the CI run) is now left out there.
The model's lock point beside the ten cycles still runs the converter.

9.4 Cuts not made
-----------------

The clocked switching run settles for 20 reference cycles before its 50
measured ones (SWITCH_SETTLE in model/blocks.py), while the pump's inner
nodes settle in about 8. The pump's switching share of C2 was read again
with blocks.switching_share from the wrdata of the model bench at typ in
the CI run of 209d2cf, over the 50 cycles that follow fewer settling
cycles, as a shorter run would give them. The share is listed below in
femtofarads for 20 (as run), 12, 10 and 8 settling cycles. It moved by
tens of femtofarads, so the settling span is not overlong and was kept.

==========  ======  ======  ======  ======
Lock point  20      12      10      8
==========  ======  ======  ======  ======
15.6 GHz    95.2    97.3    106.5   111.8
16.0 GHz    84.4    53.1    42.1    37.7
16.4 GHz    136.3   124.0   124.3   123.6
==========  ======  ======  ======  ======

Every other run of the model, cold-start and loop benches feeds a row or a
printed figure, and no run is made twice inside a bench. A coarser step
was not tried, since the loop's figures are printed to 0.001 ps and
0.01%.

9.5 Expected CI time
--------------------

With these changes the CI run should take about 2,370 s of spec check
(2,353 s and the tests' CPU) and roughly 500 to 550 s of planted faults, or
about 48 minutes. That is an estimate from the runs above, not a CI run,
and it misses the 45 minutes by about 3. The spec check would need about
2,400 s less CPU time across the benches. The pump's redesign can give it
where it cuts the switching runs (roughly 2,000 s of CPU in the CI run, at
six lock points a corner) or pfd_cp's 24 samples (2,230 s of job time).

10. Clean-clone CI run of 4315ef2
=================================

The clean-clone CI run of 4315ef2 (``.ci/run`` on eight cores, empty HOME)
took 52 minutes: the PLL's spec check 2,807 s, and its planted faults
277 s, in which pump_mirror_half did not run because its patch no longer
applied. With that fault run, about 540 s as in the run of e35d31f, CI
would take about 57 minutes, 12 over the 45 that it is held to. The
command benches printed the CPU times below in seconds.

==========  =======  =======  =======
Bench       typ      slow     fast
==========  =======  =======  =======
model       1974     1477     1643
cold_start  999      906      1028
loop        2112     2044     2117
==========  =======  =======  =======

The loop row adds the transistor loop (1839, 1796 and 1742 s, the last by
the two-run method) and the model's part (274, 249 and 376 s). Against the
run of e35d31f (model 1104, 940 and 1477 s; cold_start 784, 619 and
799 s) the model bench grew by 11 to 79% and the cold-start bench by 27 to
46%, because every lock point now has a third gain run with fb on ref and
three more cycles after a step in each of the other two (Loop model,
section 2). The cuts
listed in section 9.5 were not made, so CI stays over its 45 minutes.

The clean-clone CI run of 220ac9d, with the fault's patch moved to the
350 uA sources, exited 0 in 50 minutes (12:47 to 13:37 UTC): spec check
2,278 s, planted faults 689 s with all four caught. Its spec figures equal
those of 4315ef2. Fewer other runs shared the cores than in the run of
4315ef2, which took 2,807 s for the same spec check.
