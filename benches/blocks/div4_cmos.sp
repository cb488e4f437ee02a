div4_cmos testbench: ratio, delay and current at 500 MHz
* ------------------------------------------------------------------------------
* div4_cmos.sp    ratio, delay and current at 500 MHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* both stages come up with the supply in whatever state they find
vdd12   vdd12   0  pwl(0 0  0.5n {vdd12})
vload   vload   0  {vdd12}

* ------------------------------------------------------------------------------
* Input clock
* ------------------------------------------------------------------------------

* 500 MHz with 60 ps edges behind about 1 kohm, like a divider output
vclk    clk     0  pulse(0 {vdd12} 1n 60p 60p 940p 2n)
Xr_src  clk     in  0  rppd w=1u l=4u

* ------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------

Xdut    in  out  vdd12  0  div4_cmos
Xw_out  out 0    cparasitic c=10f

* two logic inputs as 2x inverters
Xn_lg1  lg1 out  0      0      sg13_lv_nmos w=1.48u l=0.13u ng=2
Xp_lg1  lg1 out  vload  vload  sg13_lv_pmos w=2.24u l=0.13u ng=2
Xn_lg2  lg2 out  0      0      sg13_lv_nmos w=1.48u l=0.13u ng=2
Xp_lg2  lg2 out  vload  vload  sg13_lv_pmos w=2.24u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
tran 4p 64n

meas tran v12 find v(vload) at=1n
let half = v12 / 2

* periods over 32 ns after start-up
meas tran in_a  when v(in)=$&half rise=1 td=20n
meas tran in_b  when v(in)=$&half rise=17 td=20n
meas tran out_a when v(out)=$&half rise=1 td=20n
meas tran out_b when v(out)=$&half rise=5 td=20n
meas tran out_f when v(out)=$&half fall=1 td=$&out_a
let ratio = ((out_b - out_a) / 4) / ((in_b - in_a) / 16)
let duty_pct = 100 * (out_f - out_a) / ((out_b - out_a) / 4)

* input edge to each output edge
let td_rise = out_a - 1.9n
let td_fall = out_f - 1.9n
meas tran in_r when v(in)=$&half rise=1 td=$&td_rise
meas tran in_f when v(in)=$&half rise=1 td=$&td_fall
let delay_rise_ps = 1e12 * (out_a - in_r)
let delay_fall_ps = 1e12 * (out_f - in_f)

* divider supply alone, over whole output periods
meas tran i12 avg i(vdd12) from=$&out_a to=$&out_b
let current_ua = -1e6 * i12

print ratio duty_pct delay_rise_ps delay_fall_ps current_ua
.endc

.end
