kvco: oscillator gain across vmid +-0.3 V on one band
* ------------------------------------------------------------------------------
* kvco.sp    oscillator gain flatness over 0.9 to 1.5 V
* ------------------------------------------------------------------------------

.param band=8
.csparam band_number={band}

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
Vband0   band_source0 vss {vdd12*(band-2*floor(band/2))}
Vband1   band_source1 vss {vdd12*(floor(band/2)-2*floor(band/4))}
Vband2   band_source2 vss {vdd12*(floor(band/4)-2*floor(band/8))}
Vband3   band_source3 vss {vdd12*floor(band/8)}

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

* One transient steps vtune by 0.1 V every 2.1 ns, so that the bias and
* divider blocks solve one operating point. Separate runs at each vctrl
* stopped at the first step in the bias block at some points.
Vtune        tune_source vss    pwl(0 0.9 4.8n 0.9 4.82n 1.0 6.9n 1.0 6.92n 1.1 9.0n 1.1 9.02n 1.2
+                                   11.1n 1.2 11.12n 1.3 13.2n 1.3 13.22n 1.4 15.3n 1.4 15.32n 1.5)

* hold switch and the rest of the loop's C2, 1 kohm and 240 fF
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
* Tuning sweep
* ------------------------------------------------------------------------------

.save v(tank_p) v(tank_n) v(vctrl)
.tran 1p 17.6n 0 1p

.control
set num_threads=1
let steps  = 7
let freq   = vector(7)
let vpoint = vector(7)
let broken = 0
run

* Ten cycles are timed at each point, 1.4 ns after its step. The first point
* waits 4 ns after the start kick, because the frequency drifts by 1 MHz
* until then at a fixed vctrl. vctrl is averaged over the same cycles, so a
* step not fully settled still gives the right slope.
let vtank = v(tank_p) - v(tank_n)
meas tran tank_pp pp vtank from=4n

let point = 0
while point < steps
  let t_from = 4.1e-9 + 2.1e-9*point

  * A measure that fails leaves these markers, which the test below catches.
  let t_first = -1
  let t_last  = -1
  let v_mean  = -1
  meas tran t_first when vtank=0 rise=1 from=$&t_from
  meas tran t_last  when vtank=0 rise=11 from=$&t_from
  meas tran v_mean  avg v(vctrl) from=$&t_first to=$&t_last

  if t_first < 0 | t_last < 0 | v_mean < 0 | t_last > t_from + 1.2e-9 | tank_pp < 0.3
    echo "error: band $&band_number did not oscillate at point $&point"
    let broken = broken + 1
  else
    let freq[point]   = 10/(t_last - t_first)
    let vpoint[point] = v_mean
    let f_point = freq[point]
    echo "band $&band_number vctrl $&v_mean: $&f_point Hz"
  end
  let point = point + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if broken > 0
  echo "error: $&broken points failed, no figures printed"
else
  let kvco = vector(6)
  let k = 0
  while k < 6
    let kvco[k] = (freq[k+1] - freq[k])/(vpoint[k+1] - vpoint[k])/1e6
    let v_low  = vpoint[k]
    let k_step = kvco[k]
    echo "kvco from $&v_low V: $&k_step MHz/V"
    let k = k + 1
  end

  * half the range about the mean, so 5% reads as +-5%
  let kvco_mean_mhz   = mean(kvco)
  let kvco_min_mhz    = vecmin(kvco)
  let kvco_max_mhz    = vecmax(kvco)
  let kvco_spread_pct = 100*(kvco_max_mhz - kvco_min_mhz)/(2*kvco_mean_mhz)
  let f_mid_ghz       = freq[3]/1e9
  print f_mid_ghz kvco_mean_mhz kvco_min_mhz kvco_max_mhz kvco_spread_pct
end
.endc

.end
