pfd_cp testbench: static phase error of PFD, pump and filter

* ------------------------------------------------------------------------------
* pfd_cp.sp    static phase error before trim, at three vctrl
* ------------------------------------------------------------------------------

* The filter starts at vctrl0 and the pump runs into it with fb 20 ps early
* and 20 ps late. The net charge per reference cycle at each offset is read
* from the drift of the filter, and the offset of zero charge is found by
* linear interpolation. It is positive when fb lags ref.

.param vctrl0  = 1.2
.param dt_fb   = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdd25     vdd25     0  {vdd}
Vvdd12     vdd12     0  {vdd12}
Vvss       vss       0  0

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* 500 MHz, 30 ps edges, about 200 ohm of source resistance
Vref_src   ref_src   0  pulse(0 {vdd12} 1n 30p 30p 970p 2n)
Vfb_src    fb_src    0  pulse(0 {vdd12} {1n + dt_fb*1p} 30p 30p 970p 2n)
Xref_r     ref_src   ref  vss  rppd w=2u l=1.4u
Xfb_r      fb_src    fb   vss  rppd w=2u l=1.4u
Xw_ref     ref       vss  cparasitic c=5f
Xw_fb      fb        vss  cparasitic c=5f

* ------------------------------------------------------------------------------
* Control bits, trim code 8, hold low, bias enabled
* ------------------------------------------------------------------------------

Vlogic_lo  logic_lo  0  0
Vlogic_hi  logic_hi  0  {vdd12}
Xls_t0     logic_lo  trim0  vdd12 vdd25 vss  level_shift
Xls_t1     logic_lo  trim1  vdd12 vdd25 vss  level_shift
Xls_t2     logic_lo  trim2  vdd12 vdd25 vss  level_shift
Xls_t3     logic_hi  trim3  vdd12 vdd25 vss  level_shift
Xls_hold   logic_lo  hold   vdd12 vdd25 vss  level_shift
Xls_en     logic_hi  en     vdd12 vdd25 vss  level_shift

* ------------------------------------------------------------------------------
* Bias and the receivers of its other outputs
* ------------------------------------------------------------------------------

Xbias      en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss  bias
Xload_vco  ib_vco  ib_vco  vss vss  npn13G2 Nx=1 selft=0
Xload_buf  ib_buf  ib_buf  vss vss  npn13G2 Nx=1 selft=0
Xload_d1   ib_div1 ib_div1 vss vss  npn13G2 Nx=1 selft=0
Xload_d2   ib_div2 ib_div2 vss vss  npn13G2 Nx=1 selft=0
Xload_d3   ib_div3 ib_div3 vss vss  npn13G2 Nx=1 selft=0
Xload_d4   ib_div4 ib_div4 vss vss  npn13G2 Nx=1 selft=0
Xload_cvt  ib_cvt  ib_cvt  vss vss  sg13_lv_nmos w=10u l=0.5u

* ------------------------------------------------------------------------------
* PFD, pump and filter
* ------------------------------------------------------------------------------

Xpfd       ref fb up up_b dn dn_b vdd12 vdd25 vss  pfd
Xcp        up up_b dn dn_b vctrl trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss  charge_pump
Xlf        vctrl vss  loop_filter

* The initial solution failed in 9 of 24 runs with the hold switch presetting
* the filter (NaN in the bias core after gmin and source stepping). The filter,
* every flip-flop and latch and every level shifter start from .ic instead,
* as in the loop bench, and hold stays low.
.ic v(vctrl)={vctrl0} v(xlf.zero)={vctrl0}
.ic v(xpfd.mu_b)=0 v(xpfd.mu)={vdd12} v(xpfd.qu_b)={vdd12} v(xpfd.qu)=0
.ic v(xpfd.md_b)=0 v(xpfd.md)={vdd12} v(xpfd.qd_b)={vdd12} v(xpfd.qd)=0
.ic v(xpfd.lun)=0 v(xpfd.lun_b)={vdd} v(xpfd.ldn)=0 v(xpfd.ldn_b)={vdd}
.ic v(xls_t0.hi)=0 v(xls_t0.hi_b)={vdd} v(xls_t1.hi)=0 v(xls_t1.hi_b)={vdd}
.ic v(xls_t2.hi)=0 v(xls_t2.hi_b)={vdd} v(xls_t3.hi)={vdd} v(xls_t3.hi_b)=0
.ic v(xls_hold.hi)=0 v(xls_hold.hi_b)={vdd} v(xls_en.hi)={vdd} v(xls_en.hi_b)=0

* about 0.1 pF of varactor gate at the oscillator end of vctrl
Xvaractor  vss vctrl vss vss  sg13_hv_nmos w=10u l=2u
Xw_vctrl   vctrl vss  cparasitic c=8f

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------

.options klu

.control
set num_threads=1

* Charge is read as C1 v(zero) + C2 v(vctrl), sampled 100 ps before the ref
* edges of cycles 4 and 10, once the pump and the replica node have settled.
* Results are kept in variables, because every run opens a new plot.
set worst = 0
set done  = 0

foreach vc 0.6 1.2 1.8
  alterparam vctrl0=$vc

  alterparam dt_fb=-20
  reset
  tran 5p 20n
  meas tran za find v(xlf.zero) at=7.9n
  meas tran va find v(vctrl)    at=7.9n
  meas tran zb find v(xlf.zero) at=19.9n
  meas tran vb find v(vctrl)    at=19.9n
  let q = (5.1e-12*(zb - za) + 0.45e-12*(vb - va)) / 6
  set q_lead = "$&q"

  alterparam dt_fb=20
  reset
  tran 5p 20n
  meas tran za find v(xlf.zero) at=7.9n
  meas tran va find v(vctrl)    at=7.9n
  meas tran zb find v(xlf.zero) at=19.9n
  meas tran vb find v(vctrl)    at=19.9n
  let q_lag  = (5.1e-12*(zb - za) + 0.45e-12*(vb - va)) / 6
  let q_lead = $q_lead

  * UP must gain charge as fb lags, or the pump does not act
  if q_lag > q_lead
    let error_ps = -20 - q_lead * 40 / (q_lag - q_lead)
    echo vctrl $vc V: $&q_lead C at -20 ps, $&q_lag C at +20 ps, zero charge at $&error_ps ps
    if abs(error_ps) > abs($worst)
      set worst = "$&error_ps"
    end
    let count = $done + 1
    set done = "$&count"
  else
    echo vctrl $vc V: the net charge does not rise with the fb delay
  end
end

* the figure is printed only when all three vctrl gave a crossing
if $done = 3
  let phase_error_ps = $worst
  print phase_error_ps
else
  echo phase_error_ps not measured
end
.endc

.end
