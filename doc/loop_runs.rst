Transistor loop runs
====================

1. Bench
--------

The whole-loop bench (benches/loop.py) closes the whole loop on transistors
at one corner and steps its reference phase from near lock. Every figure that
it prints comes from the runs below, made in its own run folder. It takes
longer than 30 minutes of CPU at every corner in CI, so the sign-off bench
loop takes the specification's two-run method of section 5 instead, and the
whole loop runs outside CI with ``make loop-full`` at typ.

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
step came out within 2 ps of 30 ps.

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
with those measurements added, so fast needs either a faster machine than
this shared one or the specification's two-run method (section 5).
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
