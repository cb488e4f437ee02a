vco_bands: oscillator band set at the ends of the tuning window
* ------------------------------------------------------------------------------
* vco_bands.sp    band set, band overlap and output swing
* ------------------------------------------------------------------------------

.param code=0 vtune=0.6

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd25    vdd25    0   {vdd}
Vdd12    vdd12    0   {vdd12}
Vss      vss      0   0

* The divider's operating point does not converge at full vdd33 in this deck,
* so vdd33 starts at 90% of its value and the divider settles within 1 ns.
Vdd33    vdd33    0   pwl(0 {0.9*vdd33} 0.5n {vdd33})

* ------------------------------------------------------------------------------
* Control bits from 1.2 V logic
* ------------------------------------------------------------------------------

Ven      en_source    vss {vdd12}
Vband0   band_source0 vss {vdd12*(code-2*floor(code/2))}
Vband1   band_source1 vss {vdd12*(floor(code/2)-2*floor(code/4))}
Vband2   band_source2 vss {vdd12*(floor(code/4)-2*floor(code/8))}
Vband3   band_source3 vss {vdd12*floor(code/8)}

* logic output resistance, 1 kohm
Xlogic_en    en_source    en_in    vss rppd w=1u l=3.85u
Xlogic_band0 band_source0 band_in0 vss rppd w=1u l=3.85u
Xlogic_band1 band_source1 band_in1 vss rppd w=1u l=3.85u
Xlogic_band2 band_source2 band_in2 vss rppd w=1u l=3.85u
Xlogic_band3 band_source3 band_in3 vss rppd w=1u l=3.85u

xls_en    en_in    en    vdd12 vdd25 vss level_shift
xls_band0 band_in0 band0 vdd12 vdd25 vss level_shift
xls_band1 band_in1 band1 vdd12 vdd25 vss level_shift
xls_band2 band_in2 band2 vdd12 vdd25 vss level_shift
xls_band3 band_in3 band3 vdd12 vdd25 vss level_shift

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xbias en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss bias

* receivers of the unused outputs
Xload_cp   ib_cp   ib_cp   vss vss sg13_hv_nmos w=4u l=1u
Xload_div2 ib_div2 ib_div2 vss vss npn13G2 Nx=1
Xload_div3 ib_div3 ib_div3 vss vss npn13G2 Nx=1
Xload_div4 ib_div4 ib_div4 vss vss npn13G2 Nx=1
Xload_cvt  ib_cvt  ib_cvt  vss vss sg13_lv_nmos w=4u l=1u

* ------------------------------------------------------------------------------
* Tuning voltage
* ------------------------------------------------------------------------------

* hold switch and the rest of the loop's C2, 1 kohm and 240 fF
Vtune        tune_source vss    {vtune}
Xhold_switch tune_source vctrl  vss rppd w=1u l=3.85u
Xfilter      vctrl       vss    cap_cmim w=12.6u l=12.6u
xw_vctrl     vctrl       vss    cparasitic c=8f

* ------------------------------------------------------------------------------
* Oscillator and tank loads
* ------------------------------------------------------------------------------

xvco  tank_p tank_n vctrl band0 band1 band2 band3 ib_vco vdd25 vss vco
xcoil tank_p tank_n vdd25 vss coil
xbuf  tank_p tank_n clk_p clk_n ib_buf vdd25 vss out_buffer
xdiv1 tank_p tank_n div1_p div1_n ib_div1 vdd33 vss div2_first

* tank routing to both receivers
xw_tank_p tank_p vss cparasitic c=4f
xw_tank_n tank_n vss cparasitic c=4f

* serializer clock input, 100 fF a side
Xserializer_p clk_p vss cap_cmim w=8.16u l=8.16u
Xserializer_n clk_n vss cap_cmim w=8.16u l=8.16u

* first divider output to the next stage
xw_div1_p div1_p vss cparasitic c=3f
xw_div1_n div1_n vss cparasitic c=3f

* The operating point is balanced, so a 20 ps kick starts the oscillator.
Ikick     tank_p tank_n pulse(0 1m 10p 5p 5p 20p 1)

* ------------------------------------------------------------------------------
* Band sweep
* ------------------------------------------------------------------------------

.save v(tank_p) v(tank_n) v(clk_p) v(clk_n)
.tran 1p 1.9n 0 1p

.control
set num_threads=1
let f_lo   = vector(16)
let f_hi   = vector(16)
let swing  = vector(32)
let broken = 0

let band = 0
while band < 16
  let end = 0
  while end < 2
    let vt = 0.6 + 1.2*end
    alterparam code = $&band
    alterparam vtune = $&vt
    reset

    * A measure that fails leaves these markers, which the test below catches.
    let t_first = -1
    let t_last  = -1
    let tank_pp = -1
    let out_pp  = -1
    run

    * The start-up transient has settled to 5 MHz by 1.4 ns at every corner.
    let vtank = v(tank_p) - v(tank_n)
    let vout  = v(clk_p) - v(clk_n)
    meas tran t_first when vtank=0 rise=1 from=1.4n
    meas tran t_last  when vtank=0 rise=7 from=1.4n
    meas tran tank_pp pp vtank from=1.5n
    meas tran out_pp  pp vout from=1.5n

    if t_first < 0 | t_last < 0 | out_pp < 0 | tank_pp < 0.3
      echo "error: band $&band at vctrl $&vt did not oscillate"
      let broken = broken + 1
    else
      let freq = 6/(t_last - t_first)
      if end = 0
        let f_lo[band] = freq
      else
        let f_hi[band] = freq
      end
      let swing[2*band + end] = out_pp
      echo "band $&band vctrl $&vt: $&freq Hz, tank $&tank_pp V, output $&out_pp V"
    end
    destroy all
    let end = end + 1
  end
  let band = band + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if broken > 0
  echo "error: $&broken runs failed, no figures printed"
else
  * overlap of neighbours as a share of the narrower band
  let least = 100
  let k = 0
  while k < 15
    let top    = (f_hi[k] + f_hi[k+1] - abs(f_hi[k] - f_hi[k+1]))/2
    let bottom = (f_lo[k] + f_lo[k+1] + abs(f_lo[k] - f_lo[k+1]))/2
    let width0 = f_hi[k] - f_lo[k]
    let width1 = f_hi[k+1] - f_lo[k+1]
    let narrow = (width0 + width1 - abs(width0 - width1))/2
    let share  = 100*(top - bottom)/narrow
    if share < least
      let least = share
    end
    let k = k + 1
  end

  let f_low_ghz       = vecmin(f_lo)/1e9
  let f_high_ghz      = vecmax(f_hi)/1e9
  let overlap_min_pct = least
  let out_swing_mv    = vecmin(swing)*1e3
  print f_low_ghz f_high_ghz overlap_min_pct out_swing_mv
end
.endc

.end
