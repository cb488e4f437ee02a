* ------------------------------------------------------------------------------
* cml_to_cmos.spice    AC-coupled CML to CMOS converter on 1.2 V
* ------------------------------------------------------------------------------
.subckt cml_to_cmos in_p in_n out ib vdd12 vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------

* 100 uA, ib sits at 0.51 to 0.60 V over the corners
Xn_ib    ib      ib      vss     vss     sg13_lv_nmos w=4u   l=0.5u
* 2:1, 200 uA tail for the first stage
Xn_t1    t1      ib      vss     vss     sg13_lv_nmos w=8u   l=0.5u  ng=2
* 1:1, half the first stage tail for the common-mode replica
Xn_rep   vcm_p   ib      vss     vss     sg13_lv_nmos w=4u   l=0.5u
* 2:1, 200 uA tail for the second stage
Xn_t2    t2      ib      vss     vss     sg13_lv_nmos w=8u   l=0.5u  ng=2

* ------------------------------------------------------------------------------
* Input coupling and bias
* ------------------------------------------------------------------------------

* 150 fF, against about 20 fF of gate, loses under 1.5 dB
Xc_p     g_p     in_p    cap_cmim w=10u l=10u
Xc_n     g_n     in_n    cap_cmim w=10u l=10u

* bottom plate and wire on the driven side
Xw_p     in_p    vss     cparasitic c=10f
Xw_n     in_n    vss     cparasitic c=10f

* 21 kohm with the coupling cap puts the high-pass corner near 50 MHz
Xr_bp    g_p     vcm_p   vss     rppd w=0.5u l=40u
Xr_bn    g_n     vcm_n   vss     rppd w=0.5u l=40u

* replica of a first stage load at half the tail, so the inputs sit at the
* output common mode of the first stage
Xr_rep   vdd12   vcm_n   vss     rppd w=0.5u l=4.3u  $ 2.3 kohm, with half of Xr_off one load

* The replica is tapped so that g_n rests 20 mV above g_p. Without an input,
* or behind a stopped divider, out then rests low instead of at its trip
* point, where the loop's operating point does not converge and noise would
* make out chatter.
Xr_off   vcm_n   vcm_p   vss     rppd w=1u   l=0.5u  $ 200 ohm, three sigma of pair mismatch at 100 uA
Xc_cm    vcm_n   vss     cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* wide for gm at 100 uA a side
Xn_p1    o1_n    g_p     t1      vss     sg13_lv_nmos w=12u  l=0.13u ng=6
Xn_n1    o1_p    g_n     t1      vss     sg13_lv_nmos w=12u  l=0.13u ng=6

* 2.5 kohm, 0.25 V drop leaves the tails in saturation at 1.14 V
Xr_p1    vdd12   o1_n    vss     rppd w=0.5u l=4.5u
Xr_n1    vdd12   o1_p    vss     rppd w=0.5u l=4.5u

* estimated wire loads, short local nets
Xw_o1p   o1_p    vss     cparasitic c=2f
Xw_o1n   o1_n    vss     cparasitic c=2f

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* differential to single-ended, output swings about 0.2 to 1.1 V
Xn_a2    mir     o1_p    t2      vss     sg13_lv_nmos w=4u   l=0.13u ng=2
Xn_b2    o2      o1_n    t2      vss     sg13_lv_nmos w=4u   l=0.13u ng=2
Xp_a2    mir     mir     vdd12   vdd12   sg13_lv_pmos w=4u   l=0.13u ng=2
Xp_b2    o2      mir     vdd12   vdd12   sg13_lv_pmos w=4u   l=0.13u ng=2

* estimated wire loads, short local nets
Xw_o2    o2      vss     cparasitic c=2f

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

* 2.5:1 p to n puts the threshold near the middle of the o2 swing, which
* centres the duty cycle
Xn_i1    o3      o2      vss     vss     sg13_lv_nmos w=0.4u  l=0.13u
Xp_i1    o3      o2      vdd12   vdd12   sg13_lv_pmos w=1u    l=0.13u

* 2x pull-up into the div2_cmos clock input. The pull-down is 1x, which
* lengthens the high time by about 2% and wins back most of the duty cycle
* that the input offset costs.
Xn_i2    out     o3      vss     vss     sg13_lv_nmos w=0.74u l=0.13u
Xp_i2    out     o3      vdd12   vdd12   sg13_lv_pmos w=2.24u l=0.13u ng=2

.ends cml_to_cmos
