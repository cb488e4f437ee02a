* ------------------------------------------------------------------------------
* pfd.spice    tri-state PFD with matched 2.5 V outputs
* ------------------------------------------------------------------------------
.subckt pfd ref fb up up_b dn dn_b vdd12 vdd25 vss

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
Xus9  qu     qu_b   vss    vss    sg13_lv_nmos w=4u   l=0.13u   $ drives reset gate, keepers, shifter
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
* Shifter bias
* ------------------------------------------------------------------------------

* vcas sits one threshold above vdd12, so a pass device conducts while its
* 1.2 V side is low and turns off once its 2.5 V side has passed vdd12.
Xvr   vdd25  vcas   vss    rppd w=0.5u l=80u                    $ about 40 kohm, 10 uA
Xvd   vcas   vcas   vdd12  vss    sg13_hv_nmos w=16u  l=0.45u   $ wide, near threshold at 10 uA
Xvc   vcas   vss    cap_cmim w=12u l=12u                        $ 0.2 pF against pass-gate kicks

* ------------------------------------------------------------------------------
* UP shifter
* ------------------------------------------------------------------------------

Xul1  lux    qu     vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ buffer keeps the reset loop light
Xul2  lux    qu     vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ 2:1
Xul3  luy    qu_b   vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ buffer keeps the reset loop light
Xul4  luy    qu_b   vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ 2:1
Xul5  luh    lux    vss    vss    sg13_lv_nmos w=6u   l=0.13u   $ sinks the latch current through the pass gate
Xul6  luh    lux    vdd12  vdd12  sg13_lv_pmos w=12u   l=0.13u   $ precharges the latch node to vdd12
Xul7  lul    luy    vss    vss    sg13_lv_nmos w=6u   l=0.13u   $ complement of Xul5
Xul8  lul    luy    vdd12  vdd12  sg13_lv_pmos w=12u   l=0.13u   $ complement of Xul6
Xul9  luh    lul    vss    vss    sg13_lv_nmos w=0.6u l=0.13u   $ weak pair aligns luh and lul
Xul10 luh    lul    vdd12  vdd12  sg13_lv_pmos w=1.2u l=0.13u   $ weak pair aligns luh and lul
Xul11 lul    luh    vss    vss    sg13_lv_nmos w=0.6u l=0.13u   $ weak pair aligns luh and lul
Xul12 lul    luh    vdd12  vdd12  sg13_lv_pmos w=1.2u l=0.13u   $ weak pair aligns luh and lul
Xul13 lun    vcas   luh    vss    sg13_hv_nmos w=6u   l=0.45u   $ pass gate, 2 V of drive when pulling low
Xul14 lun_b  vcas   lul    vss    sg13_hv_nmos w=6u   l=0.45u   $ pass gate
Xul15 lun_b  lun    vss    vss    sg13_hv_nmos w=1u   l=0.45u   $ latch
Xul16 lun_b  lun    vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u    $ latch, weaker than the pass-gate pull-down
Xul17 lun    lun_b  vss    vss    sg13_hv_nmos w=1u   l=0.45u   $ latch
Xul18 lun    lun_b  vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u    $ latch
Xul19 lua    lun_b  vss    vss    sg13_hv_nmos w=2u   l=0.45u   $ light load on the latch node
Xul20 lua    lun_b  vdd25  vdd25  sg13_hv_pmos w=4u   l=0.4u    $ 2:1
Xul21 lub    lua    vss    vss    sg13_hv_nmos w=4u   l=0.45u   $ taper x2
Xul22 lub    lua    vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u    $ 2:1
Xul23 up     lub    vss    vss    sg13_hv_nmos w=8u   l=0.45u   $ 16 um pump input and the up_b inverter
Xul24 up     lub    vdd25  vdd25  sg13_hv_pmos w=16u  l=0.4u ng=2 $ 2:1
Xul25 up_b   up     vss    vss    sg13_hv_nmos w=8u   l=0.45u   $ same drive as up
Xul26 up_b   up     vdd25  vdd25  sg13_hv_pmos w=16u  l=0.4u ng=2 $ 2:1

* ------------------------------------------------------------------------------
* DN shifter
* ------------------------------------------------------------------------------

Xdl1  ldx    qd     vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ copy of the UP shifter
Xdl2  ldx    qd     vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ copy of the UP shifter
Xdl3  ldy    qd_b   vss    vss    sg13_lv_nmos w=2u   l=0.13u   $ copy of the UP shifter
Xdl4  ldy    qd_b   vdd12  vdd12  sg13_lv_pmos w=4u   l=0.13u   $ copy of the UP shifter
Xdl5  ldh    ldx    vss    vss    sg13_lv_nmos w=6u   l=0.13u   $ copy of the UP shifter
Xdl6  ldh    ldx    vdd12  vdd12  sg13_lv_pmos w=12u   l=0.13u   $ copy of the UP shifter
Xdl7  ldl    ldy    vss    vss    sg13_lv_nmos w=6u   l=0.13u   $ copy of the UP shifter
Xdl8  ldl    ldy    vdd12  vdd12  sg13_lv_pmos w=12u   l=0.13u   $ copy of the UP shifter
Xdl9  ldh    ldl    vss    vss    sg13_lv_nmos w=0.6u l=0.13u   $ copy of the UP shifter
Xdl10 ldh    ldl    vdd12  vdd12  sg13_lv_pmos w=1.2u l=0.13u   $ copy of the UP shifter
Xdl11 ldl    ldh    vss    vss    sg13_lv_nmos w=0.6u l=0.13u   $ copy of the UP shifter
Xdl12 ldl    ldh    vdd12  vdd12  sg13_lv_pmos w=1.2u l=0.13u   $ copy of the UP shifter
Xdl13 ldn    vcas   ldh    vss    sg13_hv_nmos w=6u   l=0.45u   $ copy of the UP shifter
Xdl14 ldn_b  vcas   ldl    vss    sg13_hv_nmos w=6u   l=0.45u   $ copy of the UP shifter
Xdl15 ldn_b  ldn    vss    vss    sg13_hv_nmos w=1u   l=0.45u   $ copy of the UP shifter
Xdl16 ldn_b  ldn    vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u    $ copy of the UP shifter
Xdl17 ldn    ldn_b  vss    vss    sg13_hv_nmos w=1u   l=0.45u   $ copy of the UP shifter
Xdl18 ldn    ldn_b  vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u    $ copy of the UP shifter
Xdl19 lda    ldn_b  vss    vss    sg13_hv_nmos w=2u   l=0.45u   $ copy of the UP shifter
Xdl20 lda    ldn_b  vdd25  vdd25  sg13_hv_pmos w=4u   l=0.4u    $ copy of the UP shifter
Xdl21 ldb    lda    vss    vss    sg13_hv_nmos w=4u   l=0.45u   $ copy of the UP shifter
Xdl22 ldb    lda    vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u    $ copy of the UP shifter
Xdl23 dn     ldb    vss    vss    sg13_hv_nmos w=8u   l=0.45u   $ copy of the UP shifter
Xdl24 dn     ldb    vdd25  vdd25  sg13_hv_pmos w=16u  l=0.4u ng=2 $ copy of the UP shifter
Xdl25 dn_b   dn     vss    vss    sg13_hv_nmos w=8u   l=0.45u   $ copy of the UP shifter
Xdl26 dn_b   dn     vdd25  vdd25  sg13_hv_pmos w=16u  l=0.4u ng=2 $ copy of the UP shifter

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw1   rst_b  vss    cparasitic c=3f                             $ reset line to both flip-flops
Xw2   vcas   vss    cparasitic c=2f                             $ bias line to four pass gates
Xw3   up     vss    cparasitic c=4f                             $ route to the pump, about 40 um
Xw4   up_b   vss    cparasitic c=4f                             $ route to the pump
Xw5   dn     vss    cparasitic c=4f                             $ route to the pump
Xw6   dn_b   vss    cparasitic c=4f                             $ route to the pump

.ends pfd
