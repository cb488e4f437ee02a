cml_to_cmos testbench: duty cycle and current at 1 GHz, 300 mVpp
* ------------------------------------------------------------------------------
* cml_to_cmos.sp    duty cycle and current at 1 GHz, 300 mVpp
* ------------------------------------------------------------------------------

.param amp=0.15 cm=2.0 edge=150p

* ------------------------------------------------------------------------------
* Supplies and bias current
* ------------------------------------------------------------------------------

vdd12   vdd12   0  {vdd12}
vload   vload   0  {vdd12}
vdd25   vdd25   0  {vdd}
vbias   vbias   0  {vdd}

* bias block output stage, an hv pmos mirror from vdd25. Its reference is an
* rppd to vss, so the current follows the res corner inversely as the bias
* block's does, and also moves with vdd25 and the pmos threshold.
Xp_ref  ref  ref  vdd25  vdd25  sg13_hv_pmos w=20u l=1u ng=4
Xr_ref  ref  0    0      rppd w=1u l=50u
Xp_ib   ib   ref  vbias  vbias  sg13_hv_pmos w=20u l=1u ng=4

* ------------------------------------------------------------------------------
* Input from the last HBT divider stage
* ------------------------------------------------------------------------------

* 1 GHz, amp peak to peak on each side, behind about 500 ohm
vsp     src_p  0  pulse({cm-amp/2} {cm+amp/2} 1n {edge} {edge} {0.5n-edge} 1n)
vsn     src_n  0  pulse({cm+amp/2} {cm-amp/2} 1n {edge} {edge} {0.5n-edge} 1n)
Xr_sp   src_p  in_p  0  rppd w=1u l=2u
Xr_sn   src_n  in_n  0  rppd w=1u l=2u

* ------------------------------------------------------------------------------
* Converter and its load
* ------------------------------------------------------------------------------

Xdut    in_p  in_n  cmos1  ib  vdd12  0  cml_to_cmos
Xw_out  cmos1 0     cparasitic c=5f

Xdiv    cmos1 fb    vload  0   div2_cmos
Xn_fb   fbl   fb    0      0      sg13_lv_nmos w=1.48u l=0.13u ng=2
Xp_fb   fbl   fb    vload  vload  sg13_lv_pmos w=2.24u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
tran 2p 30n

meas tran v12 find v(vload) at=1n
let half = v12 / 2
let vdiff = v(in_p) - v(in_n)

* eight periods after the coupling caps settle
meas tran out_a when v(cmos1)=$&half rise=1 td=20n
meas tran out_b when v(cmos1)=$&half rise=9 td=20n
meas tran high_a when v(cmos1)=$&half fall=1 td=$&out_a
meas tran high_b when v(cmos1)=$&half fall=8 td=$&out_a
let period = (out_b - out_a) / 8
let duty_pct = 100 * ((high_a - out_a) + (high_b - out_a - 7 * period)) / (2 * period)
let freq_ghz = 1e-9 / period

* input zero crossing to output rising edge
let td_in = out_a - 0.9n
meas tran in_a when vdiff=0 rise=1 td=$&td_in
let delay_ps = 1e12 * (out_a - in_a)

meas tran out_max max v(cmos1) from=$&out_a to=$&out_b
meas tran out_min min v(cmos1) from=$&out_a to=$&out_b
meas tran ib_v avg v(ib) from=$&out_a to=$&out_b
meas tran i_ib avg i(vbias) from=$&out_a to=$&out_b
let ib_ua = -1e6 * i_ib
meas tran i12 avg i(vdd12) from=$&out_a to=$&out_b
let current_ua = -1e6 * i12

* the divide-by-2 that follows must divide
meas tran fb_a when v(fb)=$&half rise=1 td=$&out_a
meas tran fb_b when v(fb)=$&half rise=3 td=$&out_a
let div_ratio = (fb_b - fb_a) / (2 * period)

print freq_ghz duty_pct delay_ps out_max out_min ib_v ib_ua current_ua div_ratio
.endc

.end
