* ------------------------------------------------------------------------------
* pll_top.spice    transmit PLL, blocks and coil
* ------------------------------------------------------------------------------
* Not a cell: the loop decks include it, and signoff lists only the leaf blocks.

.subckt pll_top ref clk_p clk_n fb fb4 ref4 vctrl
+ band_in0 band_in1 band_in2 band_in3 trim_in0 trim_in1 trim_in2 trim_in3 hold_in en_in
+ vdd25 vdd33 vdd12 vss

* ------------------------------------------------------------------------------
* Control bits, 1.2 V to 2.5 V
* ------------------------------------------------------------------------------

xls_band0 band_in0 band0 vdd12 vdd25 vss level_shift
xls_band1 band_in1 band1 vdd12 vdd25 vss level_shift
xls_band2 band_in2 band2 vdd12 vdd25 vss level_shift
xls_band3 band_in3 band3 vdd12 vdd25 vss level_shift
xls_trim0 trim_in0 trim0 vdd12 vdd25 vss level_shift
xls_trim1 trim_in1 trim1 vdd12 vdd25 vss level_shift
xls_trim2 trim_in2 trim2 vdd12 vdd25 vss level_shift
xls_trim3 trim_in3 trim3 vdd12 vdd25 vss level_shift
xls_hold  hold_in  hold  vdd12 vdd25 vss level_shift
xls_en    en_in    en    vdd12 vdd25 vss level_shift

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xbias en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss bias

* ------------------------------------------------------------------------------
* Oscillator and output
* ------------------------------------------------------------------------------

xvco  tank_p tank_n vctrl band0 band1 band2 band3 ib_vco vdd25 vss vco
xcoil tank_p tank_n vdd25 vss coil
xbuf  tank_p tank_n clk_p clk_n ib_buf vdd25 vss out_buffer

* tank routing to both receivers, about 40 um of Metal5 a side
xw_tank_p tank_p vss cparasitic c=4f
xw_tank_n tank_n vss cparasitic c=4f

* ------------------------------------------------------------------------------
* Divider chain
* ------------------------------------------------------------------------------

xdiv1 tank_p tank_n div1_p div1_n ib_div1 vdd33 vss div2_first
xdiv2 div1_p div1_n div2_p div2_n ib_div2 vdd33 vss div2_hbt
xdiv3 div2_p div2_n div3_p div3_n ib_div3 vdd33 vss div2_hbt
xdiv4 div3_p div3_n div4_p div4_n ib_div4 vdd33 vss div2_hbt
xcvt  div4_p div4_n cmos1 ib_cvt vdd12 vss cml_to_cmos
xdivc cmos1 fb vdd12 vss div2_cmos

* stage links, about 30 um each
xw_div1_p div1_p vss cparasitic c=3f
xw_div1_n div1_n vss cparasitic c=3f
xw_div2_p div2_p vss cparasitic c=3f
xw_div2_n div2_n vss cparasitic c=3f
xw_div3_p div3_p vss cparasitic c=3f
xw_div3_n div3_n vss cparasitic c=3f
xw_div4_p div4_p vss cparasitic c=5f
xw_div4_n div4_n vss cparasitic c=5f
xw_cmos1  cmos1  vss cparasitic c=3f

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------

xpfd ref fb up up_b dn dn_b vdd12 vss pfd
xcp  up up_b dn dn_b vctrl trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss charge_pump
xlf  vctrl vss loop_filter

* feedback and vctrl routing
xw_fb    fb    vss cparasitic c=5f
xw_vctrl vctrl vss cparasitic c=8f

* ------------------------------------------------------------------------------
* Logic clocks
* ------------------------------------------------------------------------------

xref4 ref ref4 vdd12 vss div4_cmos
xfb4  fb  fb4  vdd12 vss div4_cmos

.ends pll_top
