div2 testbench: first divide-by-2 at 300 mVpp from a tank-level source

* ------------------------------------------------------------------------------
* div2.sp    first divide-by-2 ratio at one input frequency
* ------------------------------------------------------------------------------

.param fin    = 16e9
.param swing  = 0.3
.param settle = 2n
.param cycles = 32

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The supplies are on from the start, since the bias block needs 200 to
* 400 ns to start up after a supply ramp.
Vvdd25     vdd25     0  {vdd}
Vvdd33     vdd33     0  {vdd33}
Vvss       vss       0  0

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* 300 mVpp differential around the tank level, 50 ohm each side
Vsource_p  source_p  0  sin({vdd} {swing/4} {fin} 0 0 0)
Vsource_n  source_n  0  sin({vdd} {swing/4} {fin} 0 0 180)
Xsource_p  source_p  in_p  vss  rppd w=4u l=0.51u
Xsource_n  source_n  in_n  vss  rppd w=4u l=0.51u

* ------------------------------------------------------------------------------
* Bias and the receivers of its other outputs
* ------------------------------------------------------------------------------
Xbias      vdd25 ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss  bias
Xload_vco  ib_vco  ib_vco  vss vss  npn13G2 Nx=1
Xload_buf  ib_buf  ib_buf  vss vss  npn13G2 Nx=1
Xload_cp   ib_cp   ib_cp   vss vss  sg13_hv_nmos w=10u l=1u
Xload_div4 ib_div4 ib_div4 vss vss  npn13G2 Nx=1
Xload_cvt  ib_cvt  ib_cvt  vss vss  sg13_lv_nmos w=10u l=0.5u

* ------------------------------------------------------------------------------
* Divider chain
* ------------------------------------------------------------------------------
* The third stage loads the second, so the first sees a stage that runs as
* it does in the chain.
Xfirst     in_p   in_n   div1_p div1_n ib_div1 vdd33 vss  div2_first
Xsecond    div1_p div1_n div2_p div2_n ib_div2 vdd33 vss  div2_hbt
Xthird     div2_p div2_n div3_p div3_n ib_div3 vdd33 vss  div2_hbt

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The step is capped at 2.5 ps, since longer steps at 2 GHz end in a
* timestep-too-small stop inside the npn13G2 model.
.tran {1/(50*fin)} {settle + cycles/fin} {settle} {min(1/(50*fin), 2.5p)}

.control
run
set wr_singlescale
set wr_vecnames
let input  = v(in_p) - v(in_n)
let output = v(div1_p) - v(div1_n)
wrdata div2_wave.txt input output
.endc

.end
