hold testbench: vctrl held at vmid while the PFD and pump run

* ------------------------------------------------------------------------------
* hold.sp    vctrl pull and hold switch resistance under hold
* ------------------------------------------------------------------------------

* hold is high from the start, and the clocks are 1 ns apart, so the PFD
* gives pulses of full width. UP runs with ref_delay 1 ns and fb_delay 2 ns,
* and DN the other way round.
.param ref_delay = 1n
.param fb_delay  = 2n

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
Vref_src   ref_src   0  pulse(0 {vdd12} {ref_delay} 30p 30p 970p 2n)
Vfb_src    fb_src    0  pulse(0 {vdd12} {fb_delay} 30p 30p 970p 2n)
Xref_r     ref_src   ref  vss  rppd w=2u l=1.4u
Xfb_r      fb_src    fb   vss  rppd w=2u l=1.4u
Xw_ref     ref       vss  cparasitic c=5f
Xw_fb      fb        vss  cparasitic c=5f

* ------------------------------------------------------------------------------
* Control bits, trim code 8, hold asserted, bias enabled
* ------------------------------------------------------------------------------

Vlogic_lo  logic_lo  0  0
Vlogic_hi  logic_hi  0  {vdd12}
Xls_t0     logic_lo  trim0  vdd12 vdd25 vss  level_shift
Xls_t1     logic_lo  trim1  vdd12 vdd25 vss  level_shift
Xls_t2     logic_lo  trim2  vdd12 vdd25 vss  level_shift
Xls_t3     logic_hi  trim3  vdd12 vdd25 vss  level_shift
Xls_hold   logic_hi  hold   vdd12 vdd25 vss  level_shift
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

* oscillator end of vctrl
Xvaractor  vctrl vss  cap_cmim w=8.6u l=8.6u                       $ 111 fF of varactor gate
Xw_vctrl   vctrl vss  cparasitic c=8f

* Zero in the transient, 1 A in the AC run, so the AC node voltages read
* as impedances.
Iprobe     vss   vctrl  dc 0 ac 1

* The flip-flops and the drivers' aligning pairs have several DC states. The
* hints give the idle state, and a 1 Tohm shunt at every node lets the Newton
* steps settle.
.options rshunt=1e12
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.qu_b)={vdd12} v(xpfd.qd_b)={vdd12} v(xpfd.rst_b)={vdd12}
.nodeset v(xpfd.ua)=0 v(xpfd.da)=0 v(xpfd.ut)={vdd12} v(xpfd.dt)={vdd12}
.nodeset v(up)=0 v(dn)=0 v(up_b)={vdd12} v(dn_b)={vdd12}

* The bias loops, closed on the filter through the hold switch, missed the
* operating point at slow without hints. Every node of the bias block gets
* its typ value, as in the loop bench, since five of them were not enough
* once C1 grew to 15.3 pF.
.nodeset v(xbias.nbase)=0.731 v(xbias.pg1)=1.548 v(xbias.pg2)=1.526 v(xbias.pc)=0.909 v(xbias.np)=1.396 v(xbias.nt)=0.747
.nodeset v(xbias.qe)=0.089 v(xbias.s)=0.011 v(xbias.sb)=2.47 v(xbias.kick)=0 v(xbias.vf)=1.042 v(xbias.vf2)=0.731
.nodeset v(xbias.o1)=1.555 v(xbias.ng)=1.833 v(xbias.vg)=1.043 v(xbias.d2)=1.423 v(xbias.t2)=0.262 v(xbias.sp)=2.42
.nodeset v(xbias.boost)=0 v(xbias.vddi)=2.47 v(xbias.o3)=1.43 v(xbias.vmo)=1.2

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* The pull is taken against vmid at the operating point, where no pump
* current flows, and against vmid in the same instant, whichever is larger.
* The first catches current forced back through the bias block's 1 kohm.
set worst = 0
set done  = 0

foreach lag 1 -1
  if $lag > 0
    alterparam ref_delay=1n
    alterparam fb_delay=2n
  else
    alterparam ref_delay=2n
    alterparam fb_delay=1n
  end
  reset
  tran 20p 300n

  let last = length(time) - 1
  if time[last] > 299.9n
    let window = time ge 200n
    let pull_op  = vecmax(window * abs(v(vctrl) - v(vmid)[0]))
    let pull_now = vecmax(window * abs(v(vctrl) - v(vmid)))
    let pull_mv  = 1e3 * pull_now
    if pull_op > pull_now
      let pull_mv = 1e3 * pull_op
    end
    let up_peak = vecmax(v(up))
    let dn_peak = vecmax(v(dn))
    echo fb lag $lag ns: up peak $&up_peak V, dn peak $&dn_peak V, pull $&pull_mv mV
    if pull_mv > $worst
      set worst = "$&pull_mv"
    end
    let count = $done + 1
    set done = "$&count"
  else
    echo fb lag $lag ns: run stopped early
  end
end

* every case must reach its end, or the figure is not printed
if $done = 2
  let vctrl_pull_mv = $worst
  print vctrl_pull_mv
else
  echo vctrl_pull_mv not measured
end

* hold switch and vmid source resistance at 1 kHz, pump idle
ac lin 1 1k 1k
let hold_ron_ohm    = real(v(vctrl) - v(vmid))
let vmid_source_ohm = real(v(vmid))
print hold_ron_ohm vmid_source_ohm
.endc

.end
