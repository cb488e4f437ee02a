pfd_cp testbench: static phase error of PFD, pump and filter

* ------------------------------------------------------------------------------
* pfd_cp.sp    static phase error before trim, at three vctrl
* ------------------------------------------------------------------------------

* The filter starts at vctrl0 and the pump runs into it with fb 20 ps early,
* 20 ps late and on ref. The net charge per reference cycle at each offset is
* read from the drift of the filter, and the offset of zero charge is found
* by linear interpolation from the first two. It is positive when fb lags ref.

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

Xpfd       ref fb up up_b dn dn_b vdd12 vss  pfd
Xcp        up up_b dn dn_b vctrl trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss  charge_pump
Xlf        vctrl vss  loop_filter

* The initial solution failed in 9 of 24 runs with the hold switch presetting
* the filter (NaN in the bias core after gmin and source stepping). The filter,
* every flip-flop and every level shifter start from .ic instead, as in the
* loop bench, and hold stays low.
.ic v(vctrl)={vctrl0} v(xlf.zero)={vctrl0}
.ic v(xpfd.mu_b)=0 v(xpfd.mu)={vdd12} v(xpfd.qu_b)={vdd12} v(xpfd.qu)=0
.ic v(xpfd.md_b)=0 v(xpfd.md)={vdd12} v(xpfd.qd_b)={vdd12} v(xpfd.qd)=0
.ic v(xpfd.ua)=0 v(xpfd.ut)={vdd12} v(xpfd.da)=0 v(xpfd.dt)={vdd12}
* The pump's coupled gates start near their idle levels, on the side that
* their clamps correct within a few cycles, since between pulses only a
* 10 uA current moves them the other way.
.ic v(xcp.gu)={vdd - 0.85} v(xcp.gu_d)={vdd - 1.85} v(xcp.gd)=0.7 v(xcp.gd_d)=1.65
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

* Charge is read as C1 v(zero) + C2 v(vctrl) at 7.9 and 13.9 ns, between ref
* edges, over the three cycles after the pump and the replica node settle.
* Results are kept in variables, because every run opens a new plot.
set worst = 0
set done  = 0

foreach vc 0.6 1.2 1.8
  alterparam vctrl0=$vc

  foreach dt -20 20 0
    alterparam dt_fb=$dt
    reset
    tran 5p 14n
    meas tran za find v(xlf.zero) at=7.9n
    meas tran va find v(vctrl)    at=7.9n
    meas tran zb find v(xlf.zero) at=13.9n
    meas tran vb find v(vctrl)    at=13.9n
    meas tran z0 find v(xlf.zero) at=8.8n
    meas tran v0 find v(vctrl)    at=8.8n
    let q = (15.3e-12*(zb - za) + 0.45e-12*(vb - va)) / 3

    * Each pair conducts toward out while its out gate is past its dump gate
    * (gu below gu_d, gd above gd_d). The time spent so around the ref edge at
    * 9 ns, with each crossing placed by linear interpolation between time
    * points, gives the pulse, and a missing pulse reads as zero width and zero
    * arrival instead of a failed measure.
    let half12 = v(vdd12)[0] / 2
    let refwin = (time gt 8.5n) * (time lt 9.5n)
    let refint = integ(refwin * (v(ref) gt half12))
    let t_ref  = 9.5n - refint[length(refint) - 1]
    let win    = (time gt 8.8n) * (time lt 10.8n)
    let nt     = length(time)
    let ta     = time[0,nt-2]
    let tb     = time[1,nt-1]
    let span   = (tb - ta) * (ta gt 8.8n) * (tb lt 10.8n)
    let mid    = (ta + tb) / 2

    let du     = v(xcp.gu_d) - v(xcp.gu)
    let da     = du[0,nt-2]
    let db     = du[1,nt-1]
    let part   = (da gt 0)*(db gt 0) + (da gt 0)*(db le 0)*(da/(da-db+(da eq db))) + (da le 0)*(db gt 0)*(db/(db-da+(da eq db)))
    let up_w   = mean(part * span) * (nt - 1)
    let up_mom = mean(part * span * mid) * (nt - 1)

    let dd     = v(xcp.gd) - v(xcp.gd_d)
    let da     = dd[0,nt-2]
    let db     = dd[1,nt-1]
    let part   = (da gt 0)*(db gt 0) + (da gt 0)*(db le 0)*(da/(da-db+(da eq db))) + (da le 0)*(db gt 0)*(db/(db-da+(da eq db)))
    let dn_w   = mean(part * span) * (nt - 1)
    let dn_mom = mean(part * span * mid) * (nt - 1)

    let up_at  = 0
    let dn_at  = 0
    if up_w > 0
      let up_at = up_mom / up_w - up_w / 2 - t_ref
    end
    if dn_w > 0
      let dn_at = dn_mom / dn_w - dn_w / 2 - t_ref
    end

    * lowest drain voltage of the sink and of the source, and the swing of
    * the two tails, within the cycle
    let sink_low   = vecmin(v(xcp.nd) + 10 * (1 - win))
    let source_low = vecmin(v(vdd25) - v(xcp.pu) + 10 * (1 - win))
    let pu_swing   = vecmax(v(xcp.pu) - 10 * (1 - win)) - vecmin(v(xcp.pu) + 10 * (1 - win))
    let nd_swing   = vecmax(v(xcp.nd) - 10 * (1 - win)) - vecmin(v(xcp.nd) + 10 * (1 - win))

    if $dt < 0
      set q_lead = "$&q"
      set lead_up_w = "$&up_w"
      set lead_dn_w = "$&dn_w"
      set lead_up_at = "$&up_at"
      set lead_dn_at = "$&dn_at"
      set lead_sink = "$&sink_low"
      set lead_source = "$&source_low"
    end
    if $dt > 0
      set q_lag = "$&q"
      set lag_up_w = "$&up_w"
      set lag_dn_w = "$&dn_w"
      set lag_up_at = "$&up_at"
      set lag_dn_at = "$&dn_at"
      set lag_sink = "$&sink_low"
      set lag_source = "$&source_low"
    end
  end

  * The run with fb on ref gives the charge moved and returned within the
  * cycle, net drift removed, free of the charge that the +-20 ps runs move
  * on purpose.
  let q_t   = 15.3e-12*(v(xlf.zero) - z0) + 0.45e-12*(v(vctrl) - v0) - q * (time - 8.8n) / 2n
  let moved = vecmax(win * q_t)
  let back  = vecmax(-1 * win * q_t)
  if back > moved
    let moved = back
  end
  let q_lag  = $q_lag
  let q_lead = $q_lead

  * UP must gain charge as fb lags, or the pump does not act
  if q_lag > q_lead
    let error_ps = -20 - q_lead * 40 / (q_lag - q_lead)
    echo vctrl $vc V: $&q_lead C at -20 ps / $&q_lag C at +20 ps / zero charge at $&error_ps ps
    if abs(error_ps) > abs($worst)
      set worst = "$&error_ps"
    end
    let count = $done + 1
    set done = "$&count"

    * The skew is taken from the mean arrival of the two runs, in which the
    * fb shift cancels, and is positive when UP is late. The gate-width term
    * is the fb offset at which the UP and DN pulses at the pairs are equally
    * wide, and the rest of the offset is the UP/DN current mismatch over the
    * reset pulse plus the net switch charge over Icp.
    let gain_ua  = 1e6 * (q_lag - q_lead) / 40e-12
    let up_arr   = 1e12 * ($lag_up_at + $lead_up_at) / 2
    let dn_arr   = 1e12 * ($lag_dn_at + $lead_dn_at) / 2
    let skew_ps  = up_arr - dn_arr
    let moved_fc = 1e15 * moved
    let w1 = 1e12 * $lead_up_w
    let w2 = 1e12 * $lead_dn_w
    let w3 = 1e12 * $lag_up_w
    let w4 = 1e12 * $lag_dn_w
    echo vctrl $vc V pairs: UP $&w1 ps / DN $&w2 ps wide at fb -20 ps and UP $&w3 ps / DN $&w4 ps at +20 ps
    echo vctrl $vc V pairs: UP crosses $&up_arr ps / DN $&dn_arr ps after ref / skew $&skew_ps ps
    echo vctrl $vc V pump: gain $&gain_ua uA / charge moved and returned $&moved_fc fC per edge
    let sink_mv   = 1e3 * $lag_sink
    let source_mv = 1e3 * $lag_source
    if $lead_sink < $lag_sink
      let sink_mv = 1e3 * $lead_sink
    end
    if $lead_source < $lag_source
      let source_mv = 1e3 * $lead_source
    end
    let pu_mv = 1e3 * pu_swing
    let nd_mv = 1e3 * nd_swing
    echo vctrl $vc V headroom: sink drain down to $&sink_mv mV / source drain down to $&source_mv mV below vdd25
    echo vctrl $vc V tails at fb on ref: pu swings $&pu_mv mV / nd swings $&nd_mv mV
    let d1 = w1 - w2
    let d2 = w3 - w4
    if d2 > d1
      let width_ps = -20 - d1 * 40 / (d2 - d1)
      let rest_ps  = error_ps - width_ps
      echo vctrl $vc V offset terms: pulse widths $&width_ps ps / current mismatch over reset and injected charge $&rest_ps ps
    else
      echo vctrl $vc V offset terms: the pulse widths do not follow the fb delay
    end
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
