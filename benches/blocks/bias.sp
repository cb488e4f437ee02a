* bias block testbench
* ------------------------------------------------------------------------------
* bias.sp    bias currents, vmid, temperature and start-up
* ------------------------------------------------------------------------------

.include ../../circuits/bias.spice

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------

* en follows the supply ramp, falls at 7 us and rises again at 11 us
Vdd  vdd25 0   pwl(0 0 1u {vdd})
Ven  en_src 0  pwl(0 0 1u {vdd} 7u {vdd} 7.002u 0 11u 0 11.002u {vdd})
Xren en_src en 0 rppd w=1u l=7.5u

Xdut en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 0 bias

* ------------------------------------------------------------------------------
* Receiving diodes
* ------------------------------------------------------------------------------

Vsvco  ib_vco  dvco  0
Xdvco  dvco  dvco  0 0 npn13G2 Nx=1
Vsbuf  ib_buf  dbuf  0
Xdbuf  dbuf  dbuf  0 0 npn13G2 Nx=1
Vscp   ib_cp   dcp   0
Xdcp   dcp   dcp   0 0 sg13_hv_nmos w=10u l=1u
Vsdiv1 ib_div1 ddiv1 0
Xddiv1 ddiv1 ddiv1 0 0 npn13G2 Nx=1
Vsdiv2 ib_div2 ddiv2 0
Xddiv2 ddiv2 ddiv2 0 0 npn13G2 Nx=1
Vsdiv3 ib_div3 ddiv3 0
Xddiv3 ddiv3 ddiv3 0 0 npn13G2 Nx=1
Vsdiv4 ib_div4 ddiv4 0
Xddiv4 ddiv4 ddiv4 0 0 npn13G2 Nx=1
Vscvt  ib_cvt  dcvt  0
Xdcvt  dcvt  dcvt  0 0 sg13_lv_nmos w=4u l=0.5u

* ------------------------------------------------------------------------------
* vmid load: hold switch and loop filter
* ------------------------------------------------------------------------------

* vctrl is held at 1.8 V until hold closes at 3 us
Vpre   pre_src  0 pwl(0 0 3u 0 3.002u {vdd})
Xrpre  pre_src  pre  0 rppd w=1u l=7.5u
Vhold  hold_src 0 pwl(0 0 3u 0 3.002u {vdd})
Xrhold hold_src hold 0 rppd w=1u l=7.5u
Vtop   top 0 1.8
Xpre   vctrl pre  top  vdd25 sg13_hv_pmos w=10u l=0.5u
Xhold  vmid  hold vctrl 0    sg13_hv_nmos w=10u l=0.5u
Xr1    vctrl zero 0 rppd w=1u l=49.85u
Xc1    zero  0 cap_cmim w=58.3u l=58.3u
Xc2    vctrl 0 cap_cmim w=14.6u l=14.6u

* 20 uA drawn from vmid between 5 and 6 us gives its source resistance
Iprobe vmid 0 pwl(0 0 5u 0 5.01u 20u 6u 20u 6.01u 0)

* ------------------------------------------------------------------------------
* Output compliance at 2.375 V
* ------------------------------------------------------------------------------

Vlow  vdd_low 0 pwl(0 0 1u 2.375)
Xlow  vdd_low lo_vco lo_buf lo_cp lo_div1 lo_div2 lo_div3 lo_div4 lo_cvt lo_mid vdd_low 0 bias
Vlvco  lo_vco  0 0.4
Vlbuf  lo_buf  0 1.6
Vlcp   lo_cp   0 0.4
Vldiv1 lo_div1 0 1.6
Vldiv2 lo_div2 0 1.0
Vldiv3 lo_div3 0 0.4
Vldiv4 lo_div4 0 1.6
Vlcvt  lo_cvt  0 1.0

* Currents are compared to 0.01 %, which the default reltol of 1e-3 cannot resolve.
.options reltol=1e-5

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1

* corner temperature, from zero as the supply ramp starts
tran 5n 14u uic
meas tran i_vco  find i(vsvco)  at=4.9u
meas tran i_buf  find i(vsbuf)  at=4.9u
meas tran i_cp   find i(vscp)   at=4.9u
meas tran i_div1 find i(vsdiv1) at=4.9u
meas tran i_div2 find i(vsdiv2) at=4.9u
meas tran i_div3 find i(vsdiv3) at=4.9u
meas tran i_div4 find i(vsdiv4) at=4.9u
meas tran i_cvt  find i(vscvt)  at=4.9u
meas tran v_mid  find v(vmid)   at=4.9u
meas tran v_load find v(vmid)   at=5.9u
meas tran v_dd   find v(vdd25)  at=4.9u
meas tran i_on   find i(vdd)    at=4.9u
meas tran i_off  find i(vdd)    at=10.9u
meas tran i_leak find i(vsvco)  at=10.9u
meas tran i_end  find i(vsvco)  at=13.9u

let ib_vco_ua  = 1e6*i_vco
let ib_buf_ua  = 1e6*i_buf
let ib_cp_ua   = 1e6*i_cp
let ib_div1_ua = 1e6*i_div1
let ib_div2_ua = 1e6*i_div2
let ib_div3_ua = 1e6*i_div3
let ib_div4_ua = 1e6*i_div4
let ib_cvt_ua  = 1e6*i_cvt
let vmid_v     = v_mid
print ib_vco_ua ib_buf_ua ib_cp_ua ib_div1_ua ib_div2_ua ib_div3_ua ib_div4_ua ib_cvt_ua vmid_v

* matching to ib_vco, with ib_div2 at its nominal 1.43 ratio
let ratio = vector(7)
let ratio[0] = i_buf/i_vco
let ratio[1] = i_cp/i_vco
let ratio[2] = i_div1/i_vco
let ratio[3] = i_div2/i_vco/1.43
let ratio[4] = i_div3/i_vco
let ratio[5] = i_div4/i_vco
let ratio[6] = i_cvt/i_vco
let match_pct = 100*vecmax(abs(ratio - 1))
print match_pct

* vmid source resistance and hold settling from 1.8 V
let vmid_rout_ohm = (v_mid - v_load)/20e-6
let band_hi = v_mid + 0.01
meas tran t_hold when v(vctrl)=$&band_hi fall=1 from=3u
let hold_settle_ns = 1e9*(t_hold - 3.002e-6)
print vmid_rout_ohm hold_settle_ns

* supply power, and the same without the delivered output currents
let out_sum     = i_vco + i_buf + i_cp + i_div1 + i_div2 + i_div3 + i_div4 + i_cvt
let power_mw    = -1e3*i_on*v_dd
let overhead_mw = 1e3*(-i_on - out_sum)*v_dd
let off_ua      = -1e6*i_off
let ib_off_na   = 1e9*i_leak
print power_mw overhead_mw off_ua ib_off_na

* start-up from the supply ramp and from en
let band_lo = 0.99*i_end
meas tran t_ramp when i(vsvco)=$&band_lo rise=1 from=0
meas tran t_en   when i(vsvco)=$&band_lo rise=1 from=11u
let startup_supply_us = 1e6*t_ramp
let startup_en_us     = 1e6*(t_en - 11.002e-6)
print startup_supply_us startup_en_us

* compliance, 0.4 V outputs against 1.6 V outputs
meas tran i_lo_a find i(vlvco)  at=4.9u
meas tran i_lo_b find i(vlbuf)  at=4.9u
meas tran i_lo_c find i(vlcp)   at=4.9u
meas tran i_lo_d find i(vldiv1) at=4.9u
meas tran i_lo_e find i(vldiv3) at=4.9u
meas tran i_lo_f find i(vldiv4) at=4.9u
let step = vector(3)
let step[0] = i_lo_b/i_lo_a
let step[1] = i_lo_d/i_lo_c
let step[2] = i_lo_f/i_lo_e
let compliance_pct = 100*vecmax(abs(step - 1))
print compliance_pct

* ------------------------------------------------------------------------------
* Temperature sweep
* ------------------------------------------------------------------------------

* each current is held against its nominal, 100 uA or 143 uA
setplot const
let ib_all    = vector(40)
let vmid_all  = vector(5)
let vflat_all = vector(5)
let slot = 0
foreach t -40 0 40 85 125
  set temp = $t
  tran 5n 5u uic
  meas tran t_vco  find i(vsvco)   at=4.9u
  meas tran t_buf  find i(vsbuf)   at=4.9u
  meas tran t_cp   find i(vscp)    at=4.9u
  meas tran t_div1 find i(vsdiv1)  at=4.9u
  meas tran t_div2 find i(vsdiv2)  at=4.9u
  meas tran t_div3 find i(vsdiv3)  at=4.9u
  meas tran t_div4 find i(vsdiv4)  at=4.9u
  meas tran t_cvt  find i(vscvt)   at=4.9u
  meas tran t_mid  find v(vmid)    at=4.9u
  meas tran t_flat find v(xdut.vf) at=4.9u
  let const.ib_all[8*const.slot]   = t_vco/100e-6
  let const.ib_all[8*const.slot+1] = t_buf/100e-6
  let const.ib_all[8*const.slot+2] = t_cp/100e-6
  let const.ib_all[8*const.slot+3] = t_div1/100e-6
  let const.ib_all[8*const.slot+4] = t_div2/143e-6
  let const.ib_all[8*const.slot+5] = t_div3/100e-6
  let const.ib_all[8*const.slot+6] = t_div4/100e-6
  let const.ib_all[8*const.slot+7] = t_cvt/100e-6
  let const.vmid_all[const.slot]   = t_mid
  let const.vflat_all[const.slot]  = t_flat
  let const.slot = const.slot + 1
  echo "temp $t: ib_vco $&t_vco ib_div2 $&t_div2 vmid $&t_mid vflat $&t_flat"
end
setplot const
let ib_temp_dev_pct    = 100*vecmax(abs(ib_all - 1))
let ib_temp_spread_pct = 100*(vecmax(ib_all) - vecmin(ib_all))/(vecmax(ib_all) + vecmin(ib_all))
let vmid_temp_mv       = 1e3*(vecmax(vmid_all) - vecmin(vmid_all))
let vflat_temp_mv      = 1e3*(vecmax(vflat_all) - vecmin(vflat_all))
print ib_temp_dev_pct ib_temp_spread_pct vmid_temp_mv vflat_temp_mv
.endc

.end
