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

* ==============================================================================
* Cells of the fitted loop model (model/behavioural.py)
* ==============================================================================

* Every XSPICE delay here is set, because the default is 1 ns, and none can be
* under 1 ps. model/behavioural.py counts these 1 ps delays in the loop delay
* and in the phase offset.

* ------------------------------------------------------------------------------
* Oscillator output to a digital clock
* ------------------------------------------------------------------------------

* The oscillator bounds its step to end within edge_step after each crossing,
* so the bridge's edge lands that close to the true crossing. The clock runs
* only while enable is high.
.subckt clock_sense in_p in_n enable clock
Esense sense 0 in_p in_n 1
Asense [sense] [raw] sense_adc
Agate [raw enable] clock gate_and

.model sense_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model gate_and  d_and(rise_delay=1p fall_delay=1p input_load=1f)
.ends clock_sense

* ------------------------------------------------------------------------------
* Reference input to a digital clock
* ------------------------------------------------------------------------------

* The reference source ramps over 10 fs, so the bridge sees its half-swing
* crossing on the next time point.
.subckt reference_sense in clock level=0.6
Asense [in] [clock] sense_adc
.model sense_adc adc_bridge(in_low={level} in_high={level} rise_delay=1p fall_delay=1p)
.ends reference_sense

* ------------------------------------------------------------------------------
* Tri-state PFD
* ------------------------------------------------------------------------------

* ref_delay - fb_delay sets the static phase offset, reset the UP and DN
* overlap, and out_delay the rest of the loop delay after the flip-flops.
.subckt pfd_model ref fb up dn reset=200p ref_delay=1p fb_delay=1p out_delay=1p
Aref  ref ref_late ref_buffer
Afb   fb  fb_late  fb_buffer
Ahigh one pullup
Aup   one ref_late NULL clear up_early NULL edge_dff
Adn   one fb_late  NULL clear dn_early NULL edge_dff
Aand  [up_early dn_early] clear clear_and
Aup_out up_early up out_buffer
Adn_out dn_early dn out_buffer

.model ref_buffer d_buffer(rise_delay={ref_delay} fall_delay={ref_delay} input_load=1f)
.model fb_buffer  d_buffer(rise_delay={fb_delay} fall_delay={fb_delay} input_load=1f)
.model out_buffer d_buffer(rise_delay={out_delay} fall_delay={out_delay} input_load=1f)
.model pullup     d_pullup(load=1f)
.model edge_dff   d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0
+                       rise_delay=1p fall_delay=1p data_load=1f clk_load=1f
+                       set_load=1f reset_load=1f)
.model clear_and  d_and(rise_delay={reset - 1p} fall_delay=1p input_load=1f)
.ends pfd_model

* ------------------------------------------------------------------------------
* Charge pump, hold switch and loop filter
* ------------------------------------------------------------------------------

* The pump gives icp<k> at trim code k, taken across a code change by
* linear interpolation while the trim levels ramp. Its current falls to zero
* within 0.2 V of either rail, standing in for the output devices leaving
* saturation. hold turns the pump off and ties vctrl to vmid through hold_ohm.
.subckt pump_model up dn hold trim0 trim1 trim2 trim3 vctrl vmid
+ icp0=500u icp1=500u icp2=500u icp3=500u icp4=500u icp5=500u icp6=500u icp7=500u
+ icp8=500u icp9=500u icp10=500u icp11=500u icp12=500u icp13=500u icp14=500u icp15=500u
+ hold_ohm=1.5k vdd=2.5 r1=12.9k c1=5.1p c2=0.4p ramp=10p
Alevels [up dn hold trim0 trim1 trim2 trim3] [up_level dn_level hold_level t0 t1 t2 t3] level_dac

Bgain gain 0  v = pwl(v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3),
+        0, {icp0}, 1, {icp1}, 2, {icp2}, 3, {icp3},
+        4, {icp4}, 5, {icp5}, 6, {icp6}, 7, {icp7},
+        8, {icp8}, 9, {icp9}, 10, {icp10}, 11, {icp11},
+        12, {icp12}, 13, {icp13}, 14, {icp14}, 15, {icp15})
Bup   0 vctrl  i = v(gain) * v(up_level) * (1 - v(hold_level))
+                * min(1, max(0, ({vdd - 0.2} - v(vctrl)) / 0.3))
Bdn   vctrl 0  i = v(gain) * v(dn_level) * (1 - v(hold_level))
+                * min(1, max(0, (v(vctrl) - 0.2) / 0.3))
Bhold vctrl vmid i = v(hold_level) * (v(vctrl) - v(vmid)) / {hold_ohm}

R1 vctrl zero {r1}
C1 zero  0    {c1}
C2 vctrl 0    {c2}

.model level_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+                           t_rise={ramp} t_fall={ramp})
.ends pump_model

* ------------------------------------------------------------------------------
* Phase monitor
* ------------------------------------------------------------------------------

* wide is high for the reference cycle after one in which fb came more than
* threshold after ref, or ref more than threshold after fb. Each clock is
* sampled threshold after the other's edge, and the inverter and bridge
* delays of 1 ps are taken out of the sampling delays.
.subckt monitor_model ref fb wide threshold=200p
Aref_late ref ref_late late_ref
Afb_late  fb  fb_late  late_fb
Afb_low   fb  fb_low   low
Aref_low  ref ref_low  low
Aslow     fb_low  ref_late NULL NULL fb_slow  NULL sample_dff
Afast     ref_low fb_late  NULL NULL ref_slow NULL sample_dff
Aor       [fb_slow ref_slow] wide wide_or

.model late_ref   d_buffer(rise_delay={threshold} fall_delay={threshold} input_load=1f)
.model late_fb    d_buffer(rise_delay={threshold + 2p} fall_delay={threshold + 2p} input_load=1f)
.model low        d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model sample_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0
+                       rise_delay=1p fall_delay=1p data_load=1f clk_load=1f
+                       set_load=1f reset_load=1f)
.model wide_or    d_or(rise_delay=1p fall_delay=1p input_load=1f)
.ends monitor_model
