Transistor loop runs
====================

1. Bench
--------

The whole-loop bench (benches/loop.py) closes the whole loop on transistors
at one corner and steps its reference phase from near lock. Every figure that
it prints comes from the runs below, made in its own run folder. The decks,
runs and checks are in daystar/loop_decks.py, which the model's benches also
use. The sign-off bench loop (model/pll_model.py loop) runs the whole loop at
typ and slow. At fast it takes the specification's two-run method of section
5 instead, because the whole loop there took 1971 s of CPU (about 36 minutes
of wall time) in the clean-clone CI run of b6823f7, over the 30 minutes a
corner, while typ and slow took 1378 and 1271 s. Section 6 gives the runs
that tried to fit the whole loop there. The corners of the two-run method are
listed in TWO_RUN_CORNERS of daystar/loop_decks.py. The two-run method's
settling run is the model's, so it is run by the sign-off bench only, never
by benches/loop.py. ``make loop-whole`` runs the whole loop at fast (or at
the corner given by CORNER) outside CI.

The oscillator is tuned first with the tuning deck, which holds the oscillator
with the loads that it has in the loop. A band search at vmid (1.2 V) finds the
two neighbouring bands whose frequencies lie either side of the target (32
times the reference). Each of them is then tuned in 0.15 V steps from vmid
towards the target, up to the ends of the 0.6 to 1.8 V window, and the lock
voltage is interpolated between the two points that bracket the target. The
band whose lock voltage is nearest vmid is used, and Kvco is the slope of the
bracketing 0.15 V segment. The walk of the second band stops once it is as far
from vmid as the first band's lock voltage. A target that no band reaches
inside the window stops the bench with an error.

The loop runs a few MHz from the tuning deck's frequency at the same vctrl, so a
settling run of the whole loop starts 20 mV above the tuned lock voltage with
the reference copied from the feedback clock through the reference's own
resistor. Its mean oscillator frequency and vctrl over the last four feedback
cycles before 16 ns give the loop's own lock voltage.

The main run starts 20 mV above that voltage, with the node voltages at the
settling run's first time step as .nodeset hints. It copies the feedback
clock onto the reference until fb has risen and fallen after 16 ns, then holds
the reference low, and from the next rising feedback crossing it drives a
clock at the reference frequency whose first edge comes 30 ps later. The
feedback then leads by 30 ps, and the preset keeps it gaining, so a loop that
does not act ends near -60 ps. The error (t_fb - t_ref) is taken at four
reference edges before the step and 40 after it, and the bench checks that the
step came out within 2 ps of 30 ps. A breakpoint on node phase, which counts
nanoseconds from the step's feedback edge, ends the main run 80 ns after that
edge, one period after the last counted edge. The stop time stays as the
bound for the latest start, two periods after 16 ns.

The model's part of the sign-off bench, the lock point at the lock-voltage
run's lock voltage, is measured beside the main run (Bench CPU time, section
6).

The bench prints the figures below.

=================  ==========================================================
Figure             Meaning
=================  ==========================================================
lock_error_ps      largest phase error over the last 10 of the 40 cycles
power_mw           power from the three supplies over those cycles
cpu_tune_s         CPU time of the tuning runs
cpu_settle_s       CPU time of the settling run
cpu_loop_s         CPU time of the main run
cpu_total_s        sum of the three
=================  ==========================================================

The option --fref (487.5e6 to 512.5e6 Hz) sets the reference frequency, which
is 500 MHz in the sign-off. The option --pump-off holds the pump's inputs idle.

2. Runs at the ends of the reference range
------------------------------------------

The bench was run at the typical corner at both ends of the specification's
reference range (487.5 and 512.5 MHz). signoff sim passes no options to a
bench command, so each run was made from the project root as
``python3 benches/loop.py --fref 487.5e6`` (and ``--fref 512.5e6``) with the
environment that ``signoff sim -j 1 signoff/pll.toml loop --corner typ`` gives
the command: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST (header and
netlist written by that command at typ), SIGNOFF_CORNER=typ, SIGNOFF_VDD=2.5,
SIGNOFF_VDD33=3.3, SIGNOFF_VDD12=1.2 and signoff's own ngspice start-up file.
Both runs used the PFD and pump before the repairs of findings D1 to D3. The
results are listed below.

==============================  ===============  ===============
Quantity                        487.5 MHz        512.5 MHz
==============================  ===============  ===============
Target                          15.6000 GHz      16.4000 GHz
Neighbours at vmid (GHz)        5: 15.4683,      10: 16.2906,
                                6: 15.6223       11: 16.4670
Lock voltages, tuning deck      6: 1.1386 V      11: 1.0471 V,
                                                 10: 1.4667 V
Band used                       6                11
Kvco at the lock voltage        362.7 MHz/V      393.4 MHz/V
Lock voltage in the loop        1.1648 V         1.0754 V
vctrl at the start              1.1848 V         1.0954 V
Offset before the step          +4.12 MHz        +7.69 MHz
Error before the step           -0.65 ps         -0.65 ps
Step                            29.43 ps         29.40 ps
Error at cycle 1                -30.08 ps        -30.05 ps
Error at cycle 40               -19.25 ps        -22.13 ps
lock_error_ps                   19.254           22.365
power_mw                        116.813          116.953
==============================  ===============  ===============

The lock voltage of band 11 at 512.5 MHz lies 0.153 V below vmid, outside the
vmid ± 0.15 V that the bench used to tune. Band 5 at 487.5 MHz was walked only
to 1.35 V, because band 6 had already locked nearer vmid. Both lock errors are
under the 25 ps of the lock rows and are mostly the static phase offset of
the present pump.

3. CPU time
-----------

The CPU time of each part is measured from the ngspice child processes (user
and system time). The runs shared the eight cores with other simulations,
which makes each ngspice step slower than on an idle machine. The times of
every run are listed below.

=====================  =======  ==========  =========  ========  ========
Run                    Tuning   Tuning (s)  Settling   Main run  Total
                       runs                 (s)        (s)       (s)
=====================  =======  ==========  =========  ========  ========
typ, 487.5 MHz         5        83.0        186.8      1126.9    1396.6
typ, 512.5 MHz         7        120.3       180.6      1113.1    1414.0
slow, 500 MHz          5        72.7        163.5      971.5     1207.7
fast, 500 MHz          5        112.6       225.9      1395.2    1733.8
=====================  =======  ==========  =========  ========  ========

The slow and fast runs are ``signoff sim -j 1 signoff/pll.toml loop --corner
slow --out /work/runs/loop/slow`` and the same with ``--corner fast``, made
with the PFD and pump before the repairs of findings D1 to D3.

A run takes about 24 minutes at typ, 20 minutes at slow and 29 minutes at
fast. The 30 minutes a corner hold at typ and slow with room for the model's
measurements (3 to 4 minutes). At fast they hold for the bench alone, but not
with those measurements added, so fast takes the specification's two-run
method (section 5).
The earlier bench took 412 s of settling runs and 1,040 s of main run in a
clean-clone CI run at typ, plus a separate probe run. The present bench has
one settling run and no probe run, and its main run includes the 16 ns before
the step that a second settling run used to repeat.

The figures of the slow and fast runs are listed below.

======================  ===============  ===============
Quantity                slow             fast
======================  ===============  ===============
Band used               12               4
Lock voltage, tuning    1.2657 V         1.0723 V
Lock voltage in loop    1.2686 V         1.1193 V
Kvco                    414.2 MHz/V      343.9 MHz/V
Step                    29.41 ps         30.22 ps
Error at cycle 1        -30.06 ps        -30.88 ps
Error at cycle 40       -29.50 ps        -5.07 ps
lock_error_ps           29.731           5.070
power_mw                94.454           141.985
======================  ===============  ===============

At slow the loop misses the 25 ps of lock_corners with 29.731 ps, because the
static phase offset of the present pump (finding D1) holds the error near
the step. The bench prints no model_error_pct, so the model_agreement row is
not measured by these runs.

4. Faults of the bench
----------------------

The faults below were met while the bench was reworked. Each is listed with
its fix.

1. The tuning deck at band 11, vctrl 1.05 V, typ, aborted with "Timestep too
   small" at 3.99999 ns in the bias block's transistor xqs, after its
   frequency had been measured. Its stop time of 4 ns is a whole number of
   1.25 ps steps, which left a last step of about 10 fs. The same deck ran to
   3.8, 4.000625 and 4.1 ns. Every tuning and loop run now stops half a step
   past a whole number of steps.

2. With a second settling run, the main run no longer retraced it before the
   step. Its reference was a clock with 30 ps edges placed on the settling
   run's feedback edges, and before the step the feedback led that reference
   by 6.4 to 13.3 ps at 487.5 MHz and 8.9 to 15.9 ps at 512.5 MHz, growing
   2.3 ps a cycle. The vctrl of the two runs parted at the first falling
   edge of ref and fb (near 1.1 ns, in the short first feedback cycle) and
   stayed 25 to 55 mV apart. Falling edges placed on the settling run's own
   falling edges did not change it, which points to the shape of the
   reference edge at the PFD (the copied edge is slower and overshoots). A reference made of the settling run's feedback samples
   failed its first time step at xqs. The main run now copies the feedback
   clock onto the reference up to the step, so nothing has to be retraced.

3. The step was first placed by pausing the main run at 16 ns, predicting the
   next feedback edge from the last period and setting the step time with
   alter. This worked at 512.5 MHz (step 30.01 ps), but at 487.5 MHz the first
   time step after the pause failed at xqs, with and without the alter. The
   step is now placed by three latches in the reference source (a capacitor
   charged at 1 V/ns once its condition holds), which need no pause. The
   latch that starts the clock fires at the first time point past the
   feedback crossing, so the step comes out up to one time step (1.2 ps)
   short, and it is measured in every run.

5. Two-run method
-----------------

5.1 Settling run
^^^^^^^^^^^^^^^^

The settling run holds every block from the CML-to-CMOS converter on as
transistors. These are the converter, the CMOS divide-by-2, the div4_cmos
dividers of fb4 and ref4, the PFD, the charge pump, the loop filter, the bias,
the level shifters and the top level's wires at fb and vctrl. The top level
is copied from circuits/pll_top.spice at run time without the oscillator, the
coil, the output buffer and the four HBT divide-by-2 stages, and the bias
outputs that those blocks took end in diode receivers.

In their place the OpenVAF oscillator vco_behav emits the phase of f/16. It
runs at 32 times the reference at the tuning deck's lock voltage, with the
Kvco that the tuning measures there. Its sine is shaped into the div4 output
with the swing, common mode and edge that the loop model's divider-chain deck
measures on div4 at that band and voltage, and it drives the converter
through the rppd of the converter's own block deck. The delay of the HBT
chain (54 to 69 ps) is placed on the oscillator's control input through a
matched line, which delays the divided phase by the same time.

The run starts 20 mV above the lock voltage with the reference copied from
fb, and the latches of the whole-loop run step the reference 30 ps late
after 16 ns. It runs the same 40 cycles with a 5 ps maximum time step
(SETTLING_STEP), four times the whole loop's, which section 5.5 compares with
1.25 ps. lock_error_ps is taken from it, and the behavioural loop of the
model is compared with it for model_error_pct.

Note that the latch that starts the stepped clock fires at the first time
point past the feedback crossing, so the longer step can leave the step
shorter. The bench stops when the step lies more than 2 ps from 30 ps, as in
the whole loop.

5.2 Ten-cycle run
^^^^^^^^^^^^^^^^^

The ten-cycle run is the whole transistor deck of section 1. It shares the
tuning with the settling run, and a lock-voltage run (the settling run of
section 1), made beside the settling run, finds the loop's own lock voltage.
The model's lock point at that voltage is measured beside the ten-cycle run.
The ten-cycle run then starts
that far from the lock-voltage run's start, so that vctrl passes the lock
voltage where it was measured. The copied reference pumps a net charge every
cycle, because the PFD's inputs are not at the locked offset, so vctrl
drifts by about 1 mV a cycle while it is copied.

The reference is copied from fb until fb has risen and fallen after 16 ns.
It is copied on through the next rising feedback crossing, and a quarter
period later, with both high, it is handed over to a clock at the reference
frequency. The clock's first rising edge is placed 30 ps late on the last
copied edge, the step of the whole-loop runs at typ and slow, so that the
feedback leads. Placed 10 ps late on the settling run's locked offset, it
made a step of about 5.5 ps, on which 1 ps of the model's offset read as
18% of model_error_pct (Design failures, section 34, item 9). power_mw is
the power of the three supplies over the ten cycles that follow.

5.3 Checks
^^^^^^^^^^

The ten cycles must pass both checks below, and the bench prints each with
its figures and exits non-zero if either fails.

======  ====================================================================
Check   Passes when
======  ====================================================================
count   fb rises exactly ten times from half a period before the first placed
        reference edge to half a period after the last, and every fb period
        in between lies within 0.5% of 1/fref
sign    the error's deviation from the locked offset and vctrl's move have
        the same sign, so that an early fb lowers vctrl, vctrl's mean over
        the ten cycles lies at least 5 mV from its mean over the period
        before them, the slope of a line through the deviations has the
        other sign, and the last deviation is smaller than the first
======  ====================================================================

vctrl's mean over a cycle carries R1 times the pump's mean current, so it
moves with the net charge from the first cycle on.

The move that the sign check asks for was 0.1 mV at first. A ten-cycle run
at fast with the pump's inputs held idle (the pump-off top level of the
whole-loop bench, in its lock-voltage run too) and the reference placed in
the same way passed both checks with it. Its deviation shrank from -9.41 to
-3.78 ps, because the oscillator ran slightly slow (vctrl started 1.8 mV
below the lock voltage) and fb fell back by itself, and vctrl moved by -0.118 mV, while the acting loop moved it by -25.55 mV. The
check now asks for 5 mV, which that run fails. Acting loops have moved vctrl
by 17.8 to 35.9 mV at every corner. The pump-off run took 882.5 s of CPU and
was made outside the bench from the functions of benches/loop.py, with the
header and netlist of the fast run of section 5.4, its band 4, tuned lock
voltage 1.0723 V and locked offset -3.45 ps. Its lock-voltage run found no
initial solution from 1.09230 V and started 1 mV higher.

5.4 Results at fast
^^^^^^^^^^^^^^^^^^^

Each figure of the bench names the run that made it, as listed below.

===================  ======================================================
Figure               Run
===================  ======================================================
lock_error_ps        settling run, largest error over the last 10 of 40
                     cycles
model_error_pct      ten-cycle run against the behavioural loop, both from
                     the last copied cycle with the step that the first
                     placed edge makes from it (section 5.8)
power_mw             ten-cycle run, whole transistor loop
cpu_tune_s           tuning runs
cpu_settling_run_s   settling run with its divider-chain decks
cpu_ten_cycle_run_s  lock-voltage run and ten cycles
cpu_two_run_s        sum of the three
===================  ======================================================

The bench was run at fast on the present loop filter, fb driver, copied
reference and pump gain deck with ``signoff sim -j 1 signoff/pll.toml loop
--corner fast --out /work/runs/fasttwo/fast2`` on commit 4e63816, which holds
the 5 mV move of the sign check (section 5.3). The same command on commit
8d831c9, with the 0.1 mV move and output folder /work/runs/fasttwo/fast, gave
the same figures. They are listed below.

=================================  ==============
Quantity                           fast
=================================  ==============
Band                               4
Lock voltage, tuning deck          1.0723 V
Kvco, tuning deck                  343.9 MHz/V
HBT chain delay                    54.0 ps
div4 swing                         445 mV
div4 edge                          125.4 ps
Step, settling run                 29.86 ps
Error at cycle 40, settling run    -3.45 ps
lock_error_ps                      4.594
model_error_pct                    13.12
Lock voltage in the loop           1.1205 V
Deviation at cycle 1               -9.82 ps
Deviation at cycle 10              +4.71 ps
fb edges for 10 reference edges    10
Worst fb period                    2001.87 ps
vctrl move over the cycles         -25.55 mV
Count and sign checks              passed
power_mw                           141.684
=================================  ==============

The deviation is the phase error less the settling run's error at cycle 40.
The reference was placed 10 ps late, and the loop lowered vctrl and brought
the error through the locked offset within seven cycles. Note that
model_error_pct compares the model with the settling run, whose oscillator
and HBT dividers are behavioural. The whole loop at fast gave 21.33% against
the model in the clean-clone CI run of b6823f7, so the two figures do not
come from the same comparison.

The whole loop at fast was run on commit f5bbf85 with ``make loop-whole``
(section 1 bench, no model's part). Its oscillator ran 8.04 MHz above the
target before the step, and it gave lock_error_ps 4.420 and power_mw 142.020,
against 4.594 and 141.684 from the two runs. It took 1750.1 s of CPU (118.8 s
tuning, 229.1 s settling run, 1402.2 s main run), which leaves 50 s for the
model's part.

5.5 Time step of the settling run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The settling deck of the run of section 5.4 ran with its own 5 ps maximum
step inside the bench. A copy with a 1.25 ps maximum step, in which only the
tran line was changed, was run by ngspice alone at the same time, with
signoff's start-up file of that run, and its phase errors were measured with
the bench's own functions. The errors of every cycle are listed below in ps
(cycles -4 to -1 lie before the step).

=====  ==========  ==========  ==========  =====  ==========  ==========  ==========
Cycle  5 ps        1.25 ps     Difference  Cycle  5 ps        1.25 ps     Difference
=====  ==========  ==========  ==========  =====  ==========  ==========  ==========
-4     -0.65       -0.58       -0.07       19     -9.51       -9.48       -0.02
-3     -0.86       -0.58       -0.28       20     -8.81       -8.81       -0.00
-2     -0.36       -0.57       +0.21       21     -8.18       -8.21       +0.02
-1     -0.91       -0.58       -0.33       22     -7.67       -7.63       -0.04
1      -30.77      -30.83      +0.06       23     -7.16       -7.18       +0.01
2      -31.09      -31.12      +0.04       24     -6.76       -6.73       -0.02
3      -30.33      -30.42      +0.08       25     -6.37       -6.28       -0.08
4      -29.25      -29.21      -0.05       26     -5.90       -5.95       +0.05
5      -27.78      -27.82      +0.05       27     -5.71       -5.64       -0.08
6      -26.21      -26.22      +0.02       28     -5.30       -5.35       +0.04
7      -24.45      -24.54      +0.08       29     -5.11       -5.07       -0.04
8      -22.81      -22.83      +0.02       30     -4.90       -4.82       -0.08
9      -21.07      -21.16      +0.09       31     -4.59       -4.62       +0.02
10     -19.58      -19.55      -0.03       32     -4.47       -4.43       -0.05
11     -17.98      -18.02      +0.04       33     -4.32       -4.25       -0.06
12     -16.63      -16.60      -0.03       34     -4.09       -4.09       +0.01
13     -15.18      -15.28      +0.10       35     -4.01       -3.96       -0.05
14     -14.08      -14.07      -0.01       36     -3.83       -3.83       +0.00
15     -12.92      -12.97      +0.04       37     -3.76       -3.71       -0.05
16     -11.96      -11.95      -0.01       38     -3.62       -3.60       -0.02
17     -11.08      -11.04      -0.04       39     -3.58       -3.52       -0.06
18     -10.15      -10.22      +0.07       40     -3.45       -3.43       -0.02
=====  ==========  ==========  ==========  =====  ==========  ==========  ==========

The two runs differ by at most 0.33 ps (cycle -1, before the step) and by at
most 0.10 ps after the step. The 5 ps run gave a step of 29.86 ps and a lock
error of 4.594 ps, the 1.25 ps run 30.24 ps and 4.618 ps. The 5 ps deck took
199.7 s of CPU and the 1.25 ps deck 593.6 s, each timed by /usr/bin/time for
ngspice alone (the 5 ps deck in a second run of the same deck).

5.6 CPU time
^^^^^^^^^^^^

The CPU time of each part of the two bench runs at fast of section 5.4 is
listed below in seconds. The run on 8d831c9 shared the machine with up to six
other simulations, and the run on 4e63816 with up to four.

===================================  ========  ========
Part                                 8d831c9   4e63816
===================================  ========  ========
Tuning (5 runs)                      155.8     114.2
Settling run, with the chain decks   191.4     172.6
Lock-voltage run                     303.0     212.6
Ten cycles                           699.4     532.5
Two runs in all                      1349.5    1031.9
Model's part                         143.4     115.8
Bench (cpu_loop_s)                   1490.6    1146.1
===================================  ========  ========

The bench takes 1146 to 1491 s at fast, inside the 30 minutes. The whole loop
alone took 1971 s there in the clean-clone CI run of b6823f7 and 1750.1 s in
the run of ``make loop-whole`` above. The lock-voltage run and the ten
cycles, both on the whole transistor loop, take about three quarters of the
two runs.

5.7 Runs on earlier circuits
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The method was first run at every corner with a 1.25 ps settling step and
the loop filter before C1 of 10.2 pF, with ``signoff sim -j 1
signoff/pll.toml loop --corner C --out /work/runs/tworun/C`` for each corner
C, on commit 52c9d88 at fast and typ and on 8053ee1 at slow, which differ
only in the wording of the report. Their figures are listed below.

=================================  ==============  ==============  ==============
Quantity                           typ             slow            fast
=================================  ==============  ==============  ==============
Band                               8               12              4
Lock voltage, tuning deck          1.3167 V        1.2657 V        1.0723 V
Kvco, tuning deck                  415.5 MHz/V     414.2 MHz/V     343.9 MHz/V
HBT chain delay                    69.0 ps         87.7 ps         54.0 ps
div4 swing                         432 mV          404 mV          445 mV
div4 edge                          145.1 ps        153.9 ps        125.4 ps
Step, settling run                 30.25 ps        30.31 ps        30.39 ps
Error at cycle 40, settling run    +1.16 ps        -7.60 ps        +1.89 ps
lock_error_ps                      2.024           7.652           1.892
model_error_pct                    18.85           17.77           14.81
Lock voltage in the loop           1.3484 V        1.2708 V        1.1205 V
Deviation at cycle 1               -10.55 ps       -10.62 ps       -9.89 ps
Deviation at cycle 10              -2.15 ps        +5.05 ps        +1.53 ps
fb edges for 10 reference edges    10              10              10
Worst fb period                    2001.24 ps      2002.24 ps      2001.46 ps
vctrl move over the cycles         -26.50 mV       -35.92 mV       -17.80 mV
Count and sign checks              passed          passed          passed
power_mw                           116.765         94.399          141.691
=================================  ==============  ==============  ==============

The deviation is the phase error less the settling run's error at cycle 40.
Every run placed the reference late, and every loop lowered vctrl and
brought the error back towards the locked offset.

Runs of the whole transistor loop on commit eb6a039, made with ``signoff sim
-j 1 signoff/pll.toml loop --corner C`` before the bench took the two-run
method, gave the figures below for comparison.

===============  ==============  ==============  ==============
Figure           typ             slow            fast
===============  ==============  ==============  ==============
lock_error_ps    0.839           7.966           8.821
power_mw         116.949         94.484          142.027
model_error_pct  15.07           22.52           18.96
===============  ==============  ==============  ==============

The power of the ten cycles lies within 0.4 mW of the whole loop's at every
corner. The lock errors differ by up to 7 ps. The whole loop's main run ran
8 to 20 MHz above the target before its step, because its lock voltage is
estimated from the lock-voltage run, while the settling run's oscillator
starts 20 mV above the tuning deck's lock voltage on that deck's own curve,
so the two runs do not start from the same frequency error.

The CPU time of each part of those runs is listed below in seconds. The
machine was shared with up to ten other simulations.

===================================  ========  ========  ========
Part                                 typ       slow      fast
===================================  ========  ========  ========
Tuning                               81.5      83.4      136.6
Settling run, with the chain decks   799.6     703.3     772.1
Lock-voltage run                     213.0     170.5     295.9
Ten cycles                           540.3     439.3     745.6
Two runs in all                      1634.4    1396.6    1950.2
Bench, with the model's part         1735.3    1474.6    2089.8
Whole-loop bench on eb6a039          1712.6    1630.3    2477.4
===================================  ========  ========  ========

With the whole loop's 1.25 ps maximum step, the transistor blocks of the
settling run cost about half as much a time step as the whole loop, so it
took as long as 40 to 60 ns of the whole loop's main run.
The bench takes 16% less CPU than the whole-loop bench at fast, 10% less at
slow and 1% more at typ.

A copy of that fast settling deck with a 5 ps maximum step, run by ngspice
alone, took 201 s instead of 772 s. Every phase error of its 44 cycles lay
within 0.33 ps of the 1.25 ps run, and its lock error was 1.830 ps against
1.892 ps. This led to the 5 ps step of the present bench.

A ten-cycle run at typ with the pump's inputs held idle (the pump-off top
level of the whole-loop bench, in its lock-voltage run too), and with the
reference placed on the typ settling run's locked offset in the same way,
failed the sign check. Its deviation grew from -10.51 to
-11.52 ps and vctrl moved by -0.16 mV, while the count check passed. It was
made outside the bench from the functions of benches/loop.py, with the
environment of ``signoff sim -j 1 signoff/pll.toml loop --corner typ``.

After the loop filter took C1 of 10.2 pF and R1 of 11.0 kohm (commit
6c58e58), the bench at typ gave lock_error_ps 0.305, model_error_pct 17.65
and power_mw 116.765, and both checks passed (deviation -10.54 ps to
-1.34 ps, vctrl moved -26.89 mV, worst fb period 2001.32 ps). The two runs
took 1226.6 s of CPU and the bench 1304.8 s, on a less loaded machine. At
fast the lock-voltage run found no initial solution from 1.09232 V, after
gmin and source stepping, so the run is now tried again 1 mV to either side
(commit 35330a7). With that commit the bench at fast started its
lock-voltage run from 1.09332 V and gave lock_error_ps 3.44, model_error_pct
12.44 and power_mw 141.687, and both checks passed (deviation -9.82 ps to
+3.32 ps, vctrl moved -21.84 mV, worst fb period 2001.69 ps). The two runs
took 1388.0 s of CPU without the failed attempt, and the bench 1525.6 s with
it. The CPU time of a failed attempt now counts in the lock-voltage run.

5.8 Model comparison at fast
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At fast model_error_pct compares the behavioural loop with the ten-cycle
run, whose loop is whole transistors, because the settling run's oscillator
and HBT dividers are the model's own. The ten-cycle run's last copied
reference edge is its cycle before the step, as the last copied edge is in
the whole loop. Its first placed edge comes one period and the placed delay
less the copy's lag after that edge, so the distance less one period is the
step that its pump sees (14.10 ps in the clean-clone CI run of 43b0729, for
10 ps on the settling run's locked offset).

The behavioural loop is measured at the ten-cycle run's lock voltage from
the lock-voltage run. It starts as far from its own lock voltage as the
ten-cycle run starts from the lock voltage that it shows over its last four
copied cycles (mean feedback period and mean vctrl, with the tuning deck's
Kvco), settles 16 ns with its reference copied from fb, and is then
stepped by the same distance. Each loop's errors are taken less its error
in the cycle before the step, and the largest difference over the ten
cycles is given as a percentage of the step.

In the clean-clone CI run of 43b0729, which still compared each loop from
its own first cycle after a 10 ps step, the ten-cycle run's error from the
locked offset went from -9.56 to +6.05 ps, 15.61 ps over cycles 2 to 10,
while the behavioural loop's went from -10.00 to -0.04 ps, 9.96 ps, and
model_error_pct was 56.51%. While its reference was copied the ten-cycle
run's vctrl rose from 1.1111 to 1.1200 V and its feedback period grew from
2000.02 to 2000.40 ps over the last six copied cycles, so at the step it ran
2.0 MHz slow and its lock voltage was 1.1258 V, against the 1.1204 V of the
lock-voltage run. The model's part with the present comparison, run again
on the saved records of that run, gives 3.36%, and the whole bench at fast
on commit 64dc90c gave 3.35% (Loop model, section 6.1).

6. Whole loop at fast
---------------------

6.1 Aim and changes tried
^^^^^^^^^^^^^^^^^^^^^^^^^

The whole loop at fast took 1750 s of CPU on an idle machine (section 5.4),
and the model's part adds about 116 s (Bench CPU time, section 3). CI shares
eight cores, which adds 10 to 15%, so the bench would have to stay near
1450 s on an idle core to hold the 30 minutes (1800 s) a corner with
margin. The changes below were tried, each in its own copy of the working
tree.

====================  ===========================  ===========================
Item                  Bench                        Tried
====================  ===========================  ===========================
End of the main run   stop time, 16 ns plus 43     breakpoint on node phase,
                      periods                      80 ns after the step's
                                                   feedback edge
Loop decks' step      1.25 ps (50 a cycle)         1.5625 ps (40 a cycle), the
                                                   tuning decks kept at 50
Step                  after fb has risen and       after 13 ns, then after
                      fallen after 16 ns           8.5 ns
Settling run          to 16.1 ns                   to 13.1 ns
Solver options        trap, KLU, ngspice defaults  reltol 2e-3, or vntol 1e-5
                                                   with abstol 1e-11
====================  ===========================  ===========================

Only the breakpoint was kept. The bench still takes the two-run method at
fast, and model_agreement there still compares the model with its settling
run.

6.2 Runs
^^^^^^^^

Every run was ``signoff sim -j 1 signoff/pll.toml loop --corner C --out
build/NAME`` in a copy of the working tree with TWO_RUN_CORNERS empty, three
runs side by side and up to six other simulations on the eight cores. The
runs are listed below.

=========  ==========  ========================================================
Run        Corner      Code
=========  ==========  ========================================================
reference  fast        42218e2
steps      fast        as reference, loop decks at 40 steps a cycle
early      fast        as steps, with the breakpoint, the step after 13 ns and
                       the settling run to 13.1 ns
earliest   fast, typ,  as steps, with the breakpoint, the step after 8.5 ns
           slow        and the settling run to 13.1 ns (code of c62b592,
                       reverted by the next commit)
=========  ==========  ========================================================

The figures of the runs at fast are listed below. The CPU times are those
that the bench prints. The load made each one 1.5 to 1.9 times that of the
idle run of section 5.4, so they compare only runs made at the same time.

=============================  =========  =========  =========  =========
Quantity                       reference  steps      early      earliest
=============================  =========  =========  =========  =========
Lock voltage in the loop (V)   1.1205     1.1569     1.1550     1.1550
Step (ps)                      29.51      29.99      29.95      29.63
Step's feedback edge (ns)      18.79      18.79      14.79      10.79
End of the main run (ns)       102.00     102.00     94.76      90.76
Time points of the main run    81644      65349      60714      58155
lock_error_ps                  4.420      5.717      6.240      6.340
model_error_pct                21.33      22.91      24.97      25.39
power_mw                       142.020    142.063    142.064    142.063
Tuning (s)                     179.9      191.4      262.7      232.7
Settling run (s)               406.8      355.9      281.5      356.5
Main run (s)                   2679.5     2303.5     2137.3     1854.5
Bench, cpu_loop_s (s)          3474.9     3076.9     2901.7     2630.4
Wall time (min)                58.0       51.4       48.5       44.0
=============================  =========  =========  =========  =========

The reference repeats the lock error and power of the run of section 5.4
exactly, and its model_error_pct equals the 21.33% of the clean-clone CI
run of b6823f7. The earliest set at typ and slow gave the figures below,
against those of the clean-clone CI run of 7b0fd3f (model_error_pct at typ
from that of b6823f7).

=================  ==============  ==============  ==============  ==============
Figure             typ, earliest   typ, CI         slow, earliest  slow, CI
=================  ==============  ==============  ==============  ==============
lock_error_ps      4.031           3.887           6.743           9.234
model_error_pct    15.37           13.90           28.51           19.40
power_mw           116.993                         94.554
Bench (s)          1860.8          1783            1766.5          1704
=================  ==============  ==============  ==============  ==============

6.3 Cost of each change
^^^^^^^^^^^^^^^^^^^^^^^

The breakpoint costs no error. The reference's record cut 80 ns after its
step's feedback edge gives the same 44 errors, lock error and power, and
the cut saves 3.2 ns of the 102 ns main run at fast, about 3% of its CPU.

The step of 40 a cycle cut the time points by 20%, but each point took 7%
more CPU, so the main run took 14% less and the settling run 12.5% less.
The short runs of section 6.5 give 10.4%. Its oscillator runs 12.5 MHz
slower at the same vctrl, as the trap rule predicts, so the loop locks 36 mV
higher, with Kvco 353.7 MHz/V at the lock point against 344.3. The errors
moved by up to 1.93 ps (cycle 15), the lock error by +1.30 ps and
model_error_pct by +1.58.

The earlier step cut the main run's time points by another 7% (13 ns) and
11% (8.5 ns), and the shorter settling run took a fifth less CPU. At fast the
errors moved by up to 2.33 and 2.23 ps from the reference. At slow the
oscillator has not settled by 8.5 ns: its feedback periods in the settling
run grew from 1992.6 to 1999.4 ps over the first 13 ns, so the loop ran
38.87 MHz fast before the step instead of the preset's 8 MHz, and
model_error_pct rose from 19.40 to 28.51%, over the 20% limit. The settling
run's lock voltage there came from periods that still grew by 0.2 to 1 ps a
cycle.

On an idle core the reference's parts scaled by these ratios give about
1600 s for the breakpoint and 40 steps with the step after 16 ns (tuning
119 s, settling run 200 s, main run 1168 s, model's part 116 s), which CI
load takes to 1760 to 1840 s, and about 1470 s for the earliest set, which
fails at slow. No set that was run both fits with margin and keeps the
errors at slow, so fast stays on the two-run method.

6.4 Step response at fast
^^^^^^^^^^^^^^^^^^^^^^^^^

The phase errors of every cycle at fast are listed below in ps, each run
with its difference from the reference (cycles -4 to -1 lie before the
step).

=====  =========  =========  =========  =========  =========  =========  =========
Cycle  Reference  Steps      Diff.      Early      Diff.      Earliest   Diff.
=====  =========  =========  =========  =========  =========  =========  =========
-4     -0.58      -0.59      -0.01      -0.60      -0.02      -0.60      -0.02
-3     -0.58      -0.58      +0.00      -0.60      -0.02      -0.59      -0.01
-2     -0.58      -0.57      +0.01      -0.59      -0.01      -0.60      -0.02
-1     -0.58      -0.57      +0.01      -0.59      -0.01      -0.60      -0.02
1      -30.09     -30.56     -0.47      -30.54     -0.45      -30.23     -0.14
2      -30.05     -30.38     -0.33      -30.40     -0.35      -30.31     -0.26
3      -29.01     -29.13     -0.12      -29.24     -0.23      -29.33     -0.32
4      -27.40     -27.33     +0.07      -27.42     -0.02      -27.72     -0.32
5      -25.41     -25.10     +0.31      -25.24     +0.17      -25.62     -0.21
6      -23.20     -22.60     +0.60      -22.75     +0.45      -23.18     +0.02
7      -20.85     -20.00     +0.85      -20.08     +0.77      -20.64     +0.21
8      -18.45     -17.46     +0.99      -17.44     +1.01      -18.03     +0.42
9      -16.07     -14.83     +1.24      -14.84     +1.23      -15.36     +0.71
10     -13.75     -12.28     +1.47      -12.21     +1.54      -12.85     +0.90
11     -11.53     -9.91      +1.62      -9.78      +1.75      -10.39     +1.14
12     -9.42      -7.73      +1.69      -7.52      +1.90      -8.05      +1.37
13     -7.48      -5.74      +1.74      -5.43      +2.05      -5.95      +1.53
14     -5.71      -3.89      +1.82      -3.61      +2.10      -4.01      +1.70
15     -4.11      -2.18      +1.93      -1.88      +2.23      -2.23      +1.88
16     -2.67      -0.78      +1.89      -0.35      +2.32      -0.66      +2.01
17     -1.41      0.48       +1.89      0.92       +2.33      0.65       +2.06
18     -0.31      1.61       +1.92      2.01       +2.32      1.77       +2.08
19     0.62       2.53       +1.91      2.93       +2.31      2.81       +2.19
20     1.43       3.30       +1.87      3.72       +2.29      3.66       +2.23
21     2.12       3.90       +1.78      4.37       +2.25      4.33       +2.21
22     2.67       4.37       +1.70      4.91       +2.24      4.87       +2.20
23     3.14       4.80       +1.66      5.28       +2.14      5.31       +2.17
24     3.51       5.06       +1.55      5.64       +2.13      5.70       +2.19
25     3.78       5.32       +1.54      5.84       +2.06      5.89       +2.11
26     4.03       5.45       +1.42      6.09       +2.06      6.15       +2.12
27     4.19       5.62       +1.43      6.19       +2.00      6.26       +2.07
28     4.31       5.72       +1.41      6.22       +1.91      6.30       +1.99
29     4.38       5.65       +1.27      6.31       +1.93      6.40       +2.02
30     4.41       5.70       +1.29      6.35       +1.94      6.44       +2.03
31     4.42       5.72       +1.30      6.24       +1.82      6.34       +1.92
32     4.41       5.60       +1.19      6.23       +1.82      6.33       +1.92
33     4.38       5.58       +1.20      6.21       +1.83      6.31       +1.93
34     4.35       5.55       +1.20      6.06       +1.71      6.17       +1.82
35     4.29       5.40       +1.11      6.01       +1.72      6.12       +1.83
36     4.23       5.36       +1.13      5.97       +1.74      6.08       +1.85
37     4.16       5.32       +1.16      5.80       +1.64      5.91       +1.75
38     4.09       5.17       +1.08      5.74       +1.65      5.85       +1.76
39     4.01       5.12       +1.11      5.69       +1.68      5.80       +1.79
40     3.94       5.09       +1.15      5.53       +1.59      5.64       +1.70
=====  =========  =========  =========  =========  =========  =========  =========

6.5 Solver options
^^^^^^^^^^^^^^^^^^

The first 10 ns of the reference's main deck were run by ngspice alone with
signoff's start-up file, one run after another on one core, with ``rusage
all`` added. The results are listed below.

=======================  =========  =========  =========  =========
Run                      50 steps   50 steps,  40 steps   40 steps,
                                    reltol                vntol and
                                    2e-3                  abstol
=======================  =========  =========  =========  =========
CPU (s)                  246.1      241.3      220.4      252.3
Time points              8048       8042       6450       6450
Newton iterations        46810      92414      40264      39986
=======================  =========  =========  =========  =========

Every run took the maximum step at almost every point, with five rejected
points, so the options can act only on the Newton iterations (about six a
point). The looser reltol doubled them and ended with "Timestep too small"
at xqs on its last step, and the looser absolute tolerances left them as
they were. KLU was already in use.
