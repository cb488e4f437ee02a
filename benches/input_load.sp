input_load testbench: drawn first divider's load on each tank node

* ------------------------------------------------------------------------------
* input_load.sp    capacitance that div2_first adds to a tank node
* ------------------------------------------------------------------------------

.param fin = 16e9

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vvdd33     vdd33     0  {vdd33}
Vvss       vss       0  0
Ifirst     vdd33     ib_first   100u

* ------------------------------------------------------------------------------
* Tank nodes
* ------------------------------------------------------------------------------
* Driven in antiphase at the tank's common level, as the oscillator drives them.
Vtank_p    in_p      0  dc {vdd} ac 0.5
Vtank_n    in_n      0  dc {vdd} ac 0.5 180

Xfirst     in_p   in_n   div1_p div1_n ib_first  vdd33 vss  div2_first

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.ac lin 1 {fin} {fin}

.control
run
let omega   = 2 * pi * frequency
let load_p  = imag(-i(Vtank_p) / v(in_p)) / omega
let load_n  = imag(-i(Vtank_n) / v(in_n)) / omega
let side_p = real(load_p) * 1e15
let side_n = real(load_n) * 1e15
if side_p > side_n
  let tank_load_ff = side_p
else
  let tank_load_ff = side_n
end
print tank_load_ff
.endc

.end
