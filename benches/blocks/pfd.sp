pfd testbench: reset pulse, output pulses and UP/DN matching

* ------------------------------------------------------------------------------
* pfd.sp    reset pulse and UP/DN matching with ref and fb in phase
* ------------------------------------------------------------------------------

.include ../../circuits/pfd.spice
.include ../../circuits/charge_pump.spice
.include ../../circuits/loop_filter.spice
.include ../../circuits/bias.spice

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------

Vvdd25    vdd25    0  {vdd}
Vvdd12    vdd12    0  {vdd12}
Vvss      vss      0  0

* trim code 8 and hold low as static 2.5 V levels
Vtrim_lo  trim_lo  0  0
Vtrim_hi  trim_hi  0  {vdd}

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* ref and fb in phase, 500 MHz, 30 ps edges, about 200 ohm of source resistance
Vref_src  ref_src  0  pulse(0 {vdd12} 1n 30p 30p 970p 2n)
Vfb_src   fb_src   0  pulse(0 {vdd12} 1n 30p 30p 970p 2n)
Xref_r    ref_src  ref  vss  rppd w=2u l=1.4u
Xfb_r     fb_src   fb   vss  rppd w=2u l=1.4u

* ------------------------------------------------------------------------------
* PFD and its load
* ------------------------------------------------------------------------------

Xbias     vdd25 ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss  bias
Xload_vco ib_vco  ib_vco  vss vss  npn13G2 Nx=1 selft=0
Xload_buf ib_buf  ib_buf  vss vss  npn13G2 Nx=1 selft=0
Xload_d1  ib_div1 ib_div1 vss vss  npn13G2 Nx=1 selft=0
Xload_d2  ib_div2 ib_div2 vss vss  npn13G2 Nx=1 selft=0
Xload_d3  ib_div3 ib_div3 vss vss  npn13G2 Nx=1 selft=0
Xload_d4  ib_div4 ib_div4 vss vss  npn13G2 Nx=1 selft=0
Xload_cvt ib_cvt  ib_cvt  vss vss  sg13_lv_nmos w=10u l=0.5u

Xdut      ref fb up up_b dn dn_b vdd12 vss  pfd
Xcp       up up_b dn dn_b vctrl trim_lo trim_lo trim_lo trim_hi trim_lo vmid ib_cp vdd25 vss  charge_pump
Xlf       vctrl vss  loop_filter

* Operating-point hints for the flip-flops and driver pairs, and a 1 Tohm
* shunt at every node, as in the pfd_cp bench.
.nodeset v(xdut.qu)=0 v(xdut.qd)=0 v(xdut.qu_b)={vdd12} v(xdut.qd_b)={vdd12} v(xdut.rst_b)={vdd12}
.nodeset v(xdut.ua)=0 v(xdut.da)=0 v(xdut.ut)={vdd12} v(xdut.dt)={vdd12}
.options rshunt=1e12
.ic v(vctrl)=1.2 v(xlf.zero)=1.2

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* All edges are taken in the fourth cycle, after the flip-flops have settled.
.control
set num_threads=1
tran 2p 9n

meas tran v12 find v(vdd12) at=1n
let half12 = v12 / 2
meas tran t_ref   when v(ref)=$&half12 rise=1 td=6.9n
meas tran q_rise  when v(xdut.qu)=$&half12 rise=1 td=6.9n
meas tran q_fall  when v(xdut.qu)=$&half12 fall=1 td=6.9n
meas tran up_rise when v(up)=$&half12 rise=1 td=6.9n
meas tran up_fall when v(up)=$&half12 fall=1 td=6.9n
meas tran dn_rise when v(dn)=$&half12 rise=1 td=6.9n
meas tran dn_fall when v(dn)=$&half12 fall=1 td=6.9n
meas tran ub_fall when v(up_b)=$&half12 fall=1 td=6.9n
meas tran ub_rise when v(up_b)=$&half12 rise=1 td=6.9n
meas tran db_fall when v(dn_b)=$&half12 fall=1 td=6.9n
meas tran db_rise when v(dn_b)=$&half12 rise=1 td=6.9n
meas tran i12 avg i(vvdd12) from=5n to=9n

let reset_pulse_ps  = 1e12 * (q_fall - q_rise)
let up_pulse_ps     = 1e12 * (up_fall - up_rise)
let dn_pulse_ps     = 1e12 * (dn_fall - dn_rise)
let updn_rise_ps    = 1e12 * (up_rise - dn_rise)
let updn_fall_ps    = 1e12 * (up_fall - dn_fall)
let pair_skew_up_ps = 1e12 * (ub_fall - up_rise)
let pair_skew_dn_ps = 1e12 * (db_fall - dn_rise)
let delay_ps        = 1e12 * (up_rise - t_ref)
let vdd12_ua        = -1e6 * i12
print reset_pulse_ps up_pulse_ps dn_pulse_ps updn_rise_ps updn_fall_ps
print pair_skew_up_ps pair_skew_dn_ps delay_ps vdd12_ua
.endc

.end
