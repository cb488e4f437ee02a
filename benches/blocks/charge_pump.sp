charge_pump testbench: currents over vctrl and trim, hold switch, output capacitance

* ------------------------------------------------------------------------------
* charge_pump.sp    static currents, replica tracking, hold and load
* ------------------------------------------------------------------------------

.include ../../circuits/charge_pump.spice
.include ../../circuits/bias.spice

.param code = 8
.param vout = 1.2
.param up_on = 0
.param dn_on = 0
.param hold_on = 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vvdd25    vdd25    0  {vdd}
Vvss      vss      0  0

Xbias     vdd25 ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss  bias
Xload_vco ib_vco  ib_vco  vss vss  npn13G2 Nx=1 selft=0
Xload_buf ib_buf  ib_buf  vss vss  npn13G2 Nx=1 selft=0
Xload_d1  ib_div1 ib_div1 vss vss  npn13G2 Nx=1 selft=0
Xload_d2  ib_div2 ib_div2 vss vss  npn13G2 Nx=1 selft=0
Xload_d3  ib_div3 ib_div3 vss vss  npn13G2 Nx=1 selft=0
Xload_d4  ib_div4 ib_div4 vss vss  npn13G2 Nx=1 selft=0
Xload_cvt ib_cvt  ib_cvt  vss vss  sg13_lv_nmos w=10u l=0.5u

* ------------------------------------------------------------------------------
* Static 2.5 V controls
* ------------------------------------------------------------------------------

Vtrim0    trim0    0  {vdd*(code-2*floor(code/2))}
Vtrim1    trim1    0  {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2    trim2    0  {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3    trim3    0  {vdd*floor(code/8)}
Vhold     hold     0  {vdd*hold_on}
Vup       up       0  {vdd*up_on}
Vup_b     up_b     0  {vdd*(1-up_on)}
Vdn       dn       0  {vdd*dn_on}
Vdn_b     dn_b     0  {vdd*(1-dn_on)}

* vctrl is held by a source here, so that its current is the pump's output
Vout      out      0  dc {vout} ac 1

Xdut      up up_b dn dn_b out trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss  charge_pump

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* UP and DN currents and the replica offset at the ends of the window
foreach v 0.6 1.2 1.8
  alterparam vout=$v
  alterparam up_on=1
  alterparam dn_on=0
  reset
  op
  let up_ua = 1e6 * i(vout)
  alterparam up_on=0
  alterparam dn_on=1
  reset
  op
  let dn_ua = -1e6 * i(vout)
  alterparam dn_on=0
  reset
  op
  let rep_mv = 1e3 * (v(xdut.rep) - $v)
  let mismatch_pct = 100 * (up_ua - dn_ua) / dn_ua
  echo vctrl $v V: up $&up_ua uA, dn $&dn_ua uA, mismatch $&mismatch_pct %, replica offset $&rep_mv mV
end

* pump current at the trim codes, vctrl 1.2 V
alterparam vout=1.2
foreach c 0 8 15
  alterparam code=$c
  alterparam up_on=1
  reset
  op
  let up_ua = 1e6 * i(vout)
  echo trim code $c: up $&up_ua uA
end
alterparam code=8
alterparam up_on=0

* hold switch resistance at vmid, and the output capacitance at 20 MHz
alterparam hold_on=1
reset
ac lin 1 20e6 20e6
let hold_ohm = 1 / real(-i(vout))
alterparam hold_on=0
reset
ac lin 1 20e6 20e6
let out_ff = 1e15 * imag(-i(vout)) / (2 * pi * 20e6)
print hold_ohm out_ff
.endc

.end
