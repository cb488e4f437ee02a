* ------------------------------------------------------------------------------
* level_shift.spice    static 1.2 V to 2.5 V level shifter
* ------------------------------------------------------------------------------
.subckt level_shift in out vdd12 vdd25 vss

* ------------------------------------------------------------------------------
* Input inverters on vdd12
* ------------------------------------------------------------------------------

* small input load for the logic driver
Xn_in   in_b   in     vss    vss    sg13_lv_nmos w=0.5u  l=0.13u
Xp_in   in_b   in     vdd12  vdd12  sg13_lv_pmos w=0.75u l=0.13u

* each drives one hv pull-down gate of a few fF
Xn_tr   in_t   in_b   vss    vss    sg13_lv_nmos w=0.5u  l=0.13u
Xp_tr   in_t   in_b   vdd12  vdd12  sg13_lv_pmos w=0.75u l=0.13u

* ------------------------------------------------------------------------------
* Cross-coupled stage on vdd25
* ------------------------------------------------------------------------------

* gates reach only vdd12, yet 3x the current of a full pull-up at ss
Xn_set  hi_b   in_t   vss    vss    sg13_hv_nmos w=3u    l=0.45u ng=2
Xn_rst  hi     in_b   vss    vss    sg13_hv_nmos w=3u    l=0.45u ng=2

* weak pull-ups, long channel
Xp_set  hi_b   hi     vdd25  vdd25  sg13_hv_pmos w=0.5u  l=0.6u
Xp_rst  hi     hi_b   vdd25  vdd25  sg13_hv_pmos w=0.5u  l=0.6u

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------

* drives a cap-bank or trim switch gate of about 100 fF
Xn_out  out    hi_b   vss    vss    sg13_hv_nmos w=1u    l=0.45u
Xp_out  out    hi_b   vdd25  vdd25  sg13_hv_pmos w=2u    l=0.4u  ng=2

.ends level_shift
