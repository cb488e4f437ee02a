* ------------------------------------------------------------------------------
* loop_cells.spice    behavioural cells of the loop model
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

* Needs vco_behav.osdi loaded. With divide=16 the output stands for the fourth
* divider stage, with divide=1 for the tank.
.subckt osc_behav vctrl out_p out_n
+ f0=16e9 kvco=330e6 kvco2=0 v0=1.2 amplitude=0.8 vcm=2.5 rout=50 divide=1 phase0=0
.model osc_model vco_behav f0={f0} kvco={kvco} kvco2={kvco2} v0={v0}
+ amplitude={amplitude} vcm={vcm} rout={rout} divide={divide} phase0={phase0}
Nosc vctrl out_p out_n osc_model
.ends osc_behav

* ------------------------------------------------------------------------------
* Divider to a CMOS clock
* ------------------------------------------------------------------------------

.subckt div_behav in_p in_n out ratio=2 vhigh=1.2 tedge=20p rout=100
Esense sense 0 in_p in_n 1
Asense [sense] [clock] sense_adc
Adivide clock divided divide_fdiv
Adrive [divided] [drive] drive_dac
Rout drive out {rout}

.model sense_adc   adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model divide_fdiv d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count=0
+                         rise_delay=1p fall_delay=1p)
.model drive_dac   dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2}
+                         input_load=1f t_rise={tedge} t_fall={tedge})
.ends div_behav

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------

* Tri-state PFD with its reset pulse set by the AND gate delay, a matched
* pump of icp each way and the passive second-order filter. The pump is off
* before trelease, like the pump's hold, and icp=0 holds it off throughout.
.subckt core_behav ref fb vctrl
+ icp=500u r1=12.9k c1=5.1p c2=0.32p treset=200p vthreshold=0.6 trelease=0

Asense [ref fb] [dref dfb] sense_adc
Ahigh one pullup
Aup one dref NULL reset up NULL edge_dff
Adn one dfb  NULL reset dn NULL edge_dff
Areset [up dn] reset reset_and
Apump [up dn] [up_level dn_level] pump_dac

Bup 0 vctrl i={icp} * v(up_level) * u(time - {trelease})
Bdn vctrl 0 i={icp} * v(dn_level) * u(time - {trelease})

R1 vctrl zero {r1}
C1 zero 0 {c1}
C2 vctrl 0 {c2}

.model sense_adc adc_bridge(in_low={vthreshold} in_high={vthreshold}
+                           rise_delay=1p fall_delay=1p)
.model pullup    d_pullup(load=1f)
.model edge_dff  d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0
+                      rise_delay=10p fall_delay=10p)
.model reset_and d_and(rise_delay={treset} fall_delay=10p input_load=1f)
.model pump_dac  dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f
+                           t_rise=20p t_fall=20p)
.ends core_behav
