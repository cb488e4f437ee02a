* ------------------------------------------------------------------------------
* pfd.spice    tri-state PFD with identical complementary drivers
* ------------------------------------------------------------------------------
.subckt pfd ref fb up up_b dn dn_b vdd12 vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

Xri1  ref_b  ref    vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ 3 um of gate, light load on the source
Xri2  ref_b  ref    vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ 2:1 for equal edges
Xri3  ref_c  ref_b  vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ drives the slave clock input
Xri4  ref_c  ref_b  vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ 2:1 for equal edges
Xfi1  fb_b   fb     vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ same as the ref side
Xfi2  fb_b   fb     vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ same as the ref side
Xfi3  fb_c   fb_b   vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ same as the ref side
Xfi4  fb_c   fb_b   vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ same as the ref side

* ------------------------------------------------------------------------------
* UP flip-flop, data tied high
* ------------------------------------------------------------------------------

* master, mu_b = not(rst_b and (ref_b or mu))
Xum1  mu_b   rst_b  um_n   vss    sg13_lv_nmos w=2u   l=0.13u   $ series pair, 2x unit
Xum2  um_n   ref_b  vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ series pair, 2x unit
Xum3  um_n   mu     vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ holds the stored one
Xum4  mu_b   rst_b  vdd12  vdd12  sg13_lv_pmos w=2u   l=0.13u   $ reset pull-up, off the critical path
Xum5  um_p   ref_b  vdd12  vdd12  sg13_lv_pmos w=2u   l=0.13u   $ keeper, unit
Xum6  mu_b   mu     um_p   vdd12  sg13_lv_pmos w=2u   l=0.13u   $ keeper, unit
Xum7  mu     mu_b   vss    vss    sg13_lv_nmos w=1u l=0.13u   $ drives two gates
Xum8  mu     mu_b   vdd12  vdd12  sg13_lv_pmos w=2u   l=0.13u   $ 2:1

* slave, qu_b = not(rst_b and (ref_c and mu or qu))
Xus1  qu_b   rst_b  us_n1  vss    sg13_lv_nmos w=3u l=0.13u   $ 3-high set stack, 1.5 um each
Xus2  us_n1  ref_c  us_n2  vss    sg13_lv_nmos w=3u l=0.13u   $ 3-high set stack
Xus3  us_n2  mu     vss    vss    sg13_lv_nmos w=3u l=0.13u   $ 3-high set stack
Xus4  us_n1  qu     vss    vss    sg13_lv_nmos w=1u l=0.13u   $ keeper
Xus5  qu_b   rst_b  vdd12  vdd12  sg13_lv_pmos w=6u   l=0.13u   $ reset edge sets the pulse width
Xus6  us_p   ref_c  vdd12  vdd12  sg13_lv_pmos w=1u l=0.13u   $ keeper
Xus7  us_p   mu     vdd12  vdd12  sg13_lv_pmos w=1u l=0.13u   $ keeper
Xus8  qu_b   qu     us_p   vdd12  sg13_lv_pmos w=1u l=0.13u   $ keeper
Xus9  qu     qu_b   vss    vss    sg13_lv_nmos w=4u   l=0.13u   $ drives reset gate, keepers, driver
Xus10 qu     qu_b   vdd12  vdd12  sg13_lv_pmos w=8u   l=0.13u   $ 2:1

* ------------------------------------------------------------------------------
* DN flip-flop, data tied high
* ------------------------------------------------------------------------------

Xdm1  md_b   rst_b  dm_n   vss    sg13_lv_nmos w=2u   l=0.13u   $ mirror of the UP master
Xdm2  dm_n   fb_b   vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ mirror of the UP master
Xdm3  dm_n   md     vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ mirror of the UP master
Xdm4  md_b   rst_b  vdd12  vdd12  sg13_lv_pmos w=2u   l=0.13u   $ mirror of the UP master
Xdm5  dm_p   fb_b   vdd12  vdd12  sg13_lv_pmos w=2u   l=0.13u   $ mirror of the UP master
Xdm6  md_b   md     dm_p   vdd12  sg13_lv_pmos w=2u   l=0.13u   $ mirror of the UP master
Xdm7  md     md_b   vss    vss    sg13_lv_nmos w=1u l=0.13u   $ mirror of the UP master
Xdm8  md     md_b   vdd12  vdd12  sg13_lv_pmos w=2u   l=0.13u   $ mirror of the UP master

Xds1  qd_b   rst_b  ds_n1  vss    sg13_lv_nmos w=3u l=0.13u   $ mirror of the UP slave
Xds2  ds_n1  fb_c   ds_n2  vss    sg13_lv_nmos w=3u l=0.13u   $ mirror of the UP slave
Xds3  ds_n2  md     vss    vss    sg13_lv_nmos w=3u l=0.13u   $ mirror of the UP slave
Xds4  ds_n1  qd     vss    vss    sg13_lv_nmos w=1u l=0.13u   $ mirror of the UP slave
Xds5  qd_b   rst_b  vdd12  vdd12  sg13_lv_pmos w=6u   l=0.13u   $ mirror of the UP slave
Xds6  ds_p   fb_c   vdd12  vdd12  sg13_lv_pmos w=1u l=0.13u   $ mirror of the UP slave
Xds7  ds_p   md     vdd12  vdd12  sg13_lv_pmos w=1u l=0.13u   $ mirror of the UP slave
Xds8  qd_b   qd     ds_p   vdd12  sg13_lv_pmos w=1u l=0.13u   $ mirror of the UP slave
Xds9  qd     qd_b   vss    vss    sg13_lv_nmos w=4u   l=0.13u   $ mirror of the UP slave
Xds10 qd     qd_b   vdd12  vdd12  sg13_lv_pmos w=8u   l=0.13u   $ mirror of the UP slave

* ------------------------------------------------------------------------------
* Reset with delay
* ------------------------------------------------------------------------------

Xra1  rs_a   qu     rs_n   vss    sg13_lv_nmos w=4u   l=0.13u   $ series pair, fast falling edge
Xra2  rs_n   qd     vss    vss    sg13_lv_nmos w=4u   l=0.13u   $ series pair
Xra3  rs_a   qu     vdd12  vdd12  sg13_lv_pmos w=2u   l=0.13u   $ release edge is not timed
Xra4  rs_a   qd     vdd12  vdd12  sg13_lv_pmos w=2u   l=0.13u   $ release edge is not timed
Xrb1  rs_b   rs_a   vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ release edge is not timed
Xrb2  rs_b   rs_a   vdd12  vdd12  sg13_lv_pmos w=6u   l=0.13u   $ charges the delay capacitor

* The RC sets most of the delay, because rppd times cap_cmim spreads less
* over the corners than a chain of gates.
Xrr   rs_b   rs_c   vss    rppd w=0.5u l=5.5u                   $ about 2.9 kohm
Xrc   rs_c   vss    cap_cmim w=3u l=3u                          $ about 14 fF
Xrd1  rst_b  rs_c   vss    vss    sg13_lv_nmos w=8u   l=0.13u   $ drives both flip-flops, 22 um of gate
Xrd2  rst_b  rs_c   vdd12  vdd12  sg13_lv_pmos w=1u l=0.13u   $ weak, low threshold speeds the assertion

* ------------------------------------------------------------------------------
* UP driver
* ------------------------------------------------------------------------------

* The true side passes an inverter and the complement a transmission gate of
* about the same delay, and a weak cross-coupled pair pulls the two into step,
* so up and up_b cross at one instant.
Xub1  ubq    qu     vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ light load on the flip-flop
Xub2  ubq    qu     vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ 2:1
Xua1  ua     ubq    vss    vss    sg13_lv_nmos w=3u   l=0.13u   $ true side
Xua2  ua     ubq    vdd12  vdd12  sg13_lv_pmos w=6u   l=0.13u   $ 2:1
Xut1  ubq    vdd12  ut     vss    sg13_lv_nmos w=3u   l=0.13u   $ complement side, delay of Xua1
Xut2  ubq    vss    ut     vdd12  sg13_lv_pmos w=6u   l=0.13u   $ complement side
Xux1  ua     ut     vss    vss    sg13_lv_nmos w=0.5u l=0.13u   $ weak pair aligns ua and ut
Xux2  ua     ut     vdd12  vdd12  sg13_lv_pmos w=1u   l=0.13u   $ weak pair aligns ua and ut
Xux3  ut     ua     vss    vss    sg13_lv_nmos w=0.5u l=0.13u   $ weak pair aligns ua and ut
Xux4  ut     ua     vdd12  vdd12  sg13_lv_pmos w=1u   l=0.13u   $ weak pair aligns ua and ut
Xuo1  up_b   ua     vss    vss    sg13_lv_nmos w=8u   l=0.13u   $ drives the coupling capacitor of gu
Xuo2  up_b   ua     vdd12  vdd12  sg13_lv_pmos w=16u  l=0.13u   $ 2:1
Xuo3  up     ut     vss    vss    sg13_lv_nmos w=8u   l=0.13u   $ same as Xuo1
Xuo4  up     ut     vdd12  vdd12  sg13_lv_pmos w=16u  l=0.13u   $ same as Xuo2

* ------------------------------------------------------------------------------
* DN driver
* ------------------------------------------------------------------------------

Xdb1  dbq    qd     vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ copy of the UP driver
Xdb2  dbq    qd     vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ copy of the UP driver
Xda1  da     dbq    vss    vss    sg13_lv_nmos w=3u   l=0.13u   $ copy of the UP driver
Xda2  da     dbq    vdd12  vdd12  sg13_lv_pmos w=6u   l=0.13u   $ copy of the UP driver
Xdt1  dbq    vdd12  dt     vss    sg13_lv_nmos w=3u   l=0.13u   $ copy of the UP driver
Xdt2  dbq    vss    dt     vdd12  sg13_lv_pmos w=6u   l=0.13u   $ copy of the UP driver
Xdx1  da     dt     vss    vss    sg13_lv_nmos w=0.5u l=0.13u   $ copy of the UP driver
Xdx2  da     dt     vdd12  vdd12  sg13_lv_pmos w=1u   l=0.13u   $ copy of the UP driver
Xdx3  dt     da     vss    vss    sg13_lv_nmos w=0.5u l=0.13u   $ copy of the UP driver
Xdx4  dt     da     vdd12  vdd12  sg13_lv_pmos w=1u   l=0.13u   $ copy of the UP driver
Xdo1  dn_b   da     vss    vss    sg13_lv_nmos w=8u   l=0.13u   $ copy of the UP driver
Xdo2  dn_b   da     vdd12  vdd12  sg13_lv_pmos w=16u  l=0.13u   $ copy of the UP driver
Xdo3  dn     dt     vss    vss    sg13_lv_nmos w=8u   l=0.13u   $ copy of the UP driver
Xdo4  dn     dt     vdd12  vdd12  sg13_lv_pmos w=16u  l=0.13u   $ copy of the UP driver

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw1   rst_b  vss    cparasitic c=3f                             $ reset line to both flip-flops
Xw3   up     vss    cparasitic c=4f                             $ route to the pump, about 40 um
Xw4   up_b   vss    cparasitic c=4f                             $ route to the pump
Xw5   dn     vss    cparasitic c=4f                             $ route to the pump
Xw6   dn_b   vss    cparasitic c=4f                             $ route to the pump

.ends pfd
