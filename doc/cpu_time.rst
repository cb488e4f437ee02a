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
