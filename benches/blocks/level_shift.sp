level_shift testbench: delay and static current
* ------------------------------------------------------------------------------
* level_shift.sp    delay and static current of the shifter
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and driver
* ------------------------------------------------------------------------------

vdd12   vdd12  0  {vdd12}
vdd25   vdd25  0  {vdd}

* logic output with 80 ps edges behind about 1 kohm
vdrive  drive  0  pwl(0 0  2n 0  2.08n {vdd12}  12n {vdd12}  12.08n 0)
Xr_src  drive  in  0  rppd w=1u l=4u

* ------------------------------------------------------------------------------
* Shifter and its load
* ------------------------------------------------------------------------------

Xdut    in  out  vdd12  vdd25  0  level_shift

* largest cap-bank switch gate and its wire
Xsw     0  out  0  0  sg13_hv_nmos w=20u l=0.45u ng=4
Xw_out  out  0  cparasitic c=20f

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
tran 2p 22n

meas tran v12 find v(vdd12) at=1n
meas tran v25 find v(vdd25) at=1n
let half12 = v12 / 2
let half25 = v25 / 2
meas tran t_rise trig v(in) val=$&half12 rise=1 targ v(out) val=$&half25 rise=1
meas tran t_fall trig v(in) val=$&half12 fall=1 targ v(out) val=$&half25 fall=1
meas tran out_high_v find v(out) at=11.5n
meas tran out_low_v  find v(out) at=21.5n
meas tran i25_high avg i(vdd25) from=9n  to=11.5n
meas tran i25_low  avg i(vdd25) from=19n to=21.5n
meas tran i12_high avg i(vdd12) from=9n  to=11.5n
meas tran i12_low  avg i(vdd12) from=19n to=21.5n

* static current in nA, the larger of the two states
let delay_rise_ps = t_rise * 1e12
let delay_fall_ps = t_fall * 1e12
let static_high = abs(i25_high) + abs(i12_high)
let static_low  = abs(i25_low) + abs(i12_low)
let static_na = 1e9 * static_high
if static_low > static_high
  let static_na = 1e9 * static_low
end
print delay_rise_ps delay_fall_ps out_high_v out_low_v static_na
.endc

.end
