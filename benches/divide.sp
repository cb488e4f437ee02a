divide testbench: drawn first divide-by-2 alone at 300 mVpp through 50 ohm

* ------------------------------------------------------------------------------
* divide.sp    first divide-by-2 alone, loaded by the next stage
* ------------------------------------------------------------------------------

.param fin    = 16e9
.param swing  = 0.3
.param settle = 2n
.param cycles = 32

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vvdd33     vdd33     0  {vdd33}
Vfirst     0  vdd33_first  {-vdd33}
Vvss       vss       0  0
Ifirst     vdd33     ib_first   100u
Isecond    vdd33     ib_second  143u

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* The tank's own sine around vdd, so the slow edges at 2 GHz are the ones
* the block meets in the loop.
Vsource_p  source_p  0  sin({vdd} {swing/4} {fin} 0 0 0)
Vsource_n  source_n  0  sin({vdd} {swing/4} {fin} 0 0 180)
Rsource_p  source_p  in_p  50
Rsource_n  source_n  in_n  50

* ------------------------------------------------------------------------------
* Block and its load
* ------------------------------------------------------------------------------
* The block has a supply of its own, turned so that its current reads positive.
Xfirst     in_p   in_n   div1_p div1_n ib_first  vdd33_first vss  div2_first
Xsecond    div1_p div1_n div2_p div2_n ib_second vdd33 vss  div2_hbt

.include $ROOT/circuits/div2_hbt.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The step is capped at 2.5 ps, since longer steps at 2 GHz end in a
* timestep-too-small stop inside the npn13G2 model.
.tran {1/(50*fin)} {settle + cycles/fin} {settle} {min(1/(50*fin), 2.5p)}

.control
run
meas tran current_a avg i(Vfirst)
let current_ma = 1e3 * current_a
print current_ma
set wr_singlescale
set wr_vecnames
let input  = v(in_p) - v(in_n)
let output = v(div1_p) - v(div1_n)
wrdata div2_wave.txt input output
.endc

.end
