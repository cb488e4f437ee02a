* ------------------------------------------------------------------------------
* loop_behav_bench.spice    behavioural loop netlist for the step decks
* ------------------------------------------------------------------------------

* The including deck sets icp.

* ------------------------------------------------------------------------------
* Loop settings
* ------------------------------------------------------------------------------

.param fref      = 500e6
.param f0        = 16e9
.param kvco      = 330e6
.param v0        = 1.2
.param vpreset   = {v0 + 20m}
.param tstep     = -30p
.param tref1     = 1n

* The bridges and divider delay fb by 12.3 ps after the oscillator's crossing.
.param tbridge   = 12.3p
.param fpreset   = {f0 + kvco * (vpreset - v0)}
.param phase0    = {-(tref1 + tstep - tbridge) * fpreset / 16}

.csparam cycles      = 40
.csparam last_cycles = 10
.csparam level       = 0.6
.csparam period      = {1 / fref}
.csparam tstop       = {tref1 + 41 / fref}

.include loop_cells.spice

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

Vref ref_drive 0 pulse(0 1.2 {tref1 - 15p} 30p 30p {0.5 / fref - 30p} {1 / fref})
Rref ref_drive ref 100

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

Xosc  vctrl osc_p osc_n osc_behav f0={f0} kvco={kvco} v0={v0} divide=16
+                              vcm=0.6 amplitude=1.2 phase0={phase0}
Xdiv  osc_p osc_n fb div_behav ratio=2
Xcore ref fb vctrl core_behav icp={icp}

.ic v(vctrl)={vpreset}
