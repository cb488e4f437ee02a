* ------------------------------------------------------------------------------
* charge_pump.spice    replica-steered charge pump with 4-bit trim
* ------------------------------------------------------------------------------
.subckt charge_pump up up_b dn dn_b out trim0 trim1 trim2 trim3 hold vmid ib vdd25 vss

* ------------------------------------------------------------------------------
* Reference and trim
* ------------------------------------------------------------------------------

* Itrim = 3.125 uA x (24 + code), so 100 uA at code 8
Xref   ib     ib     vss    vss    sg13_hv_nmos w=2u   l=3u   m=32  $ 32 units of 3.125 uA, ib near 0.9 V
Xtb    tsum   ib     vss    vss    sg13_hv_nmos w=2u   l=3u   m=24  $ 24 units always on
Xt0    t0     ib     vss    vss    sg13_hv_nmos w=2u   l=3u   m=1   $ trim0, 1 unit
Xt1    t1     ib     vss    vss    sg13_hv_nmos w=2u   l=3u   m=2   $ trim1, 2 units
Xt2    t2     ib     vss    vss    sg13_hv_nmos w=2u   l=3u   m=4   $ trim2, 4 units
Xt3    t3     ib     vss    vss    sg13_hv_nmos w=2u   l=3u   m=8   $ trim3, 8 units
Xs0    tsum   trim0  t0     vss    sg13_hv_nmos w=1u   l=0.45u      $ 3 uA, drop under 10 mV
Xs1    tsum   trim1  t1     vss    sg13_hv_nmos w=1u   l=0.45u      $ 6 uA
Xs2    tsum   trim2  t2     vss    sg13_hv_nmos w=2u   l=0.45u      $ 12.5 uA
Xs3    tsum   trim3  t3     vss    sg13_hv_nmos w=4u   l=0.45u      $ 25 uA

Xpr    tsum   tsum   vdd25  vdd25  sg13_hv_pmos w=80u  l=2u   ng=8  $ 1/5 of the UP source
Xpc    nref   tsum   vdd25  vdd25  sg13_hv_pmos w=80u  l=2u   ng=8  $ copy of Xpr for the DN side
Xnr    nref   nref   vss    vss    sg13_hv_nmos w=72u  l=3u   ng=8  $ 1/5 of the DN sink
Xcpb   vdd25  tsum   cap_cmim w=20u l=20u                          $ 0.6 pF holds the source gate
Xcnb   nref   vss    cap_cmim w=20u l=20u                          $ 0.6 pF holds the sink gate

* ------------------------------------------------------------------------------
* Current sources
* ------------------------------------------------------------------------------

Xpsrc  pu     tsum   vdd25  vdd25  sg13_hv_pmos w=400u l=2u   ng=40 $ 500 uA, saturated down to 0.4 V at ss
Xnsnk  nd     nref   vss    vss    sg13_hv_nmos w=360u l=3u   ng=40 $ 500 uA, saturated down to 0.4 V at ss

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

Xsuo   out    gu_b   pu     vdd25  sg13_hv_pmos w=40u  l=0.4u ng=4  $ 0.12 V drop at vctrl 1.8 V, ss
Xsud   rep    gu     pu     vdd25  sg13_hv_pmos w=40u  l=0.4u ng=4  $ same as Xsuo, so pu stays put
Xsdo   out    gd     nd     vss    sg13_hv_nmos w=14u  l=0.45u ng=2 $ 0.05 V drop at vctrl 0.6 V
Xsdd   rep    gd_b   nd     vss    sg13_hv_nmos w=14u  l=0.45u ng=2 $ same as Xsdo

* Each dummy turns on as its out switch turns off and takes back the channel
* charge, which grows with vctrl for UP and shrinks with it for DN.
Xdmu   out    gu     out    vdd25  sg13_hv_pmos w=40u  l=0.4u ng=4  $ area of Xsuo, set by simulation
Xdmd   out    gd_b   out    vss    sg13_hv_nmos w=20u  l=0.45u ng=2 $ 1.4x Xsdo, set by simulation

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------

* Every input presents 16 um of gate, so the PFD outputs see equal loads. The
* dump switches lag the out switches by a stage, so the current commutes
* through both at the leading edge.

* hold is buffered, so the shifter driving it sees 3 um of gate
Xhi1   hold_n hold   vss    vss    sg13_hv_nmos w=1u   l=0.45u      $ light load on the hold input
Xhi2   hold_n hold   vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u       $ 2:1
Xhi3   hold_i hold_n vss    vss    sg13_hv_nmos w=4u   l=0.45u      $ drives 60 um of heads and switch gate
Xhi4   hold_i hold_n vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u       $ 2:1
Xhi5   hold_b hold_i vss    vss    sg13_hv_nmos w=4u   l=0.45u      $ drives 60 um of feet and switch gate
Xhi6   hold_b hold_i vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u       $ 2:1

* UP out, gu_b = not(up and hold_b)
Xgu1   gu_b   up     gu_n   vss    sg13_hv_nmos w=8u   l=0.45u      $ turn-on edge into 40 um of gate
Xgu2   gu_n   hold_b vss    vss    sg13_hv_nmos w=12u  l=0.45u ng=2 $ static foot, wider than Xgu1
Xgu3   gu_b   up     vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u       $ turn-off edge
Xgu4   gu_b   hold_b vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u       $ static

* UP dump, gu = not(up_b or hold)
Xgv1   gu     up_b   vss    vss    sg13_hv_nmos w=4u   l=0.45u      $ turn-on edge
Xgv2   gu     hold_i vss    vss    sg13_hv_nmos w=2u   l=0.45u      $ static
Xgv3   gv_p   hold_i vdd25  vdd25  sg13_hv_pmos w=24u  l=0.4u ng=4  $ static head, twice Xgv4
Xgv4   gu     up_b   gv_p   vdd25  sg13_hv_pmos w=12u  l=0.4u ng=2  $ turn-off edge into 80 um of gate

* DN out, gd = dn and hold_b
Xgd1   gd_x   dn     gd_n   vss    sg13_hv_nmos w=8u   l=0.45u      $ same input as Xgu1
Xgd2   gd_n   hold_b vss    vss    sg13_hv_nmos w=12u  l=0.45u ng=2 $ static foot
Xgd3   gd_x   dn     vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u       $ same input as Xgu3
Xgd4   gd_x   hold_b vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u       $ static
Xgd5   gd     gd_x   vss    vss    sg13_hv_nmos w=5u   l=0.45u      $ turn-off edge, sets the UP/DN balance
Xgd6   gd     gd_x   vdd25  vdd25  sg13_hv_pmos w=7u   l=0.4u       $ turn-on edge, sets the UP/DN balance

* DN dump, gd_b = dn_b or hold
Xge1   gd_y   dn_b   vss    vss    sg13_hv_nmos w=4u   l=0.45u      $ same input as Xgv1
Xge2   gd_y   hold_i vss    vss    sg13_hv_nmos w=2u   l=0.45u      $ static
Xge3   ge_p   hold_i vdd25  vdd25  sg13_hv_pmos w=24u  l=0.4u ng=4  $ static head
Xge4   gd_y   dn_b   ge_p   vdd25  sg13_hv_pmos w=12u  l=0.4u ng=2  $ same input as Xgv4
Xge5   gd_b   gd_y   vss    vss    sg13_hv_nmos w=4u   l=0.45u      $ turn-off edge into 34 um of gate
Xge6   gd_b   gd_y   vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u       $ turn-on edge

* ------------------------------------------------------------------------------
* Replica amplifier
* ------------------------------------------------------------------------------

* Both input pairs are needed, because the NMOS pair stops below about 1.1 V
* and the PMOS pair above about 1.2 V at vdd25 2.375 V.
Xan1   an_d   out    an_t   vss    sg13_hv_nmos w=10u  l=1u   ng=1  $ 10 um2, small gate load on vctrl
Xan2   rep    rep    an_t   vss    sg13_hv_nmos w=10u  l=1u   ng=1  $ matches Xan1
Xan3   an_d   an_d   vdd25  vdd25  sg13_hv_pmos w=80u  l=1u   ng=8  $ low Vdsat, rep reaches 1.8 V at ss
Xan4   rep    an_d   vdd25  vdd25  sg13_hv_pmos w=80u  l=1u   ng=8  $ matches Xan3
Xan5   an_t   ib     vss    vss    sg13_hv_nmos w=2u   l=3u   m=96  $ 300 uA tail
Xap1   ap_d   out    ap_t   vdd25  sg13_hv_pmos w=20u  l=1u   ng=2  $ 20 um2, small gate load on vctrl
Xap2   rep    rep    ap_t   vdd25  sg13_hv_pmos w=20u  l=1u   ng=2  $ matches Xap1
Xap3   ap_d   ap_d   vss    vss    sg13_hv_nmos w=20u  l=4u   ng=2  $ long load for gain
Xap4   rep    ap_d   vss    vss    sg13_hv_nmos w=20u  l=4u   ng=2  $ matches Xap3
Xap5   ap_t   pa     vdd25  vdd25  sg13_hv_pmos w=20u  l=3u   ng=2  $ 200 uA tail
Xap6   pa     pa     vdd25  vdd25  sg13_hv_pmos w=20u  l=3u   ng=2  $ mirror of Xap5
Xap7   pa     ib     vss    vss    sg13_hv_nmos w=2u   l=3u   m=64  $ 200 uA into Xap6
Xcrep  rep    vss    cap_cmim w=13u l=13u                          $ 0.25 pF, dominant pole

* ------------------------------------------------------------------------------
* Hold switch
* ------------------------------------------------------------------------------

Xhn    out    hold_i vmid   vss    sg13_hv_nmos w=14u  l=0.45u ng=2 $ with Xhp under 1 kohm at vmid 1.2 V, ss
Xhp    out    hold_b vmid   vdd25  sg13_hv_pmos w=28u  l=0.4u ng=4  $ with Xhn under 1 kohm

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw1    pu     vss    cparasitic c=5f                               $ source to switches
Xw2    nd     vss    cparasitic c=5f                               $ sink to switches
Xw3    rep    vss    cparasitic c=5f                               $ replica node across the core
Xw4    out    vss    cparasitic c=5f                               $ switches to the output pin

.ends charge_pump
