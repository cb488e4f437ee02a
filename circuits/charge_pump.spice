* ------------------------------------------------------------------------------
* charge_pump.spice    steered-pair charge pump with 4-bit trim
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

Xpr    tsum   tsum   vdd25  vdd25  sg13_hv_pmos w=80u  l=2u   ng=8  $ 1/3.5 of the UP source
Xpc    nref   tsum   vdd25  vdd25  sg13_hv_pmos w=80u  l=2u   ng=8  $ copy of Xpr for the DN side
Xnr    nref   nref   vss    vss    sg13_hv_nmos w=72u  l=3u   ng=8  $ 1/3.5 of the DN sink
Xcpb   vdd25  tsum   cap_cmim w=20u l=20u                          $ 0.6 pF holds the source gate
Xcnb   nref   vss    cap_cmim w=20u l=20u                          $ 0.6 pF holds the sink gate

* ------------------------------------------------------------------------------
* Current sources
* ------------------------------------------------------------------------------

* The pulses at the switches come out wider than the phase difference that
* makes them, so the charge moved per second of phase is about 1.4 times
* the current (gain 671 to 731 uA at code 8 with 500 uA sources, CI run of
* e35d31f). The sources are 3.5 times the references, so that the gain,
* which is the loop's Icp, is near 500 uA at code 8.
Xpsrc  pu     tsum   vdd25  vdd25  sg13_hv_pmos w=280u l=2u   ng=28 $ 350 uA, always on
Xnsnk  nd     nref   vss    vss    sg13_hv_nmos w=252u l=3u   ng=28 $ 350 uA, always on

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------

Xsuo   out    gu     pu     vdd25  sg13_hv_pmos w=48u  l=0.4u ng=4  $ gate area of Xsdo, so both pairs swing alike
Xsud   rep    gu_d   pu     vdd25  sg13_hv_pmos w=48u  l=0.4u ng=4  $ same as Xsuo, so pu stays put
Xsdo   out    gd     nd     vss    sg13_hv_nmos w=40u  l=0.45u ng=4 $ 0.2 V drop at vctrl 0.6 V
Xsdd   rep    gd_d   nd     vss    sg13_hv_nmos w=40u  l=0.45u ng=4 $ same as Xsdo

* ------------------------------------------------------------------------------
* Gate coupling
* ------------------------------------------------------------------------------

* Each gate sees the 1.2 V driver through 0.8 pF against about 0.13 pF of
* its own, which gives a swing of about 1 V.
Xcgu   up_b   gu     cap_cmim w=22.7u l=22.7u                      $ 0.8 pF
Xcgud  up     gu_d   cap_cmim w=22.7u l=22.7u                      $ 0.8 pF
Xcgd   dn     gd     cap_cmim w=22.7u l=22.7u                      $ 0.8 pF
Xcgdd  dn_b   gd_d   cap_cmim w=22.7u l=22.7u                      $ 0.8 pF

* ------------------------------------------------------------------------------
* Gate levels
* ------------------------------------------------------------------------------

* The on level of each pair is the gate of a diode-connected switch replica
* at 1/20 of the switch's current and width, one rppd drop (about 0.45 V,
* constant because Icp is a voltage over an rppd) from the supply, so that
* the tail sits that drop from its rail.
Xlpb   vgu_s  vdd25  vss    rppd w=0.5u l=36u                      $ about 18 kohm
Xlpd   vgu    vgu    vgu_s  vdd25  sg13_hv_pmos w=2.4u l=0.4u      $ 1/20 of Xsuo
Xlps   vgu    nref   vss    vss    sg13_hv_nmos w=20u  l=3u   ng=2  $ 28 uA, replica and clamp reference
Xlnb   vgd_s  vss    vss    rppd w=0.5u l=36u                      $ about 18 kohm
Xlnd   vgd    vgd    vgd_s  vss    sg13_hv_nmos w=2u   l=0.45u     $ 1/20 of Xsdo
Xlns   vgd    tsum   vdd25  vdd25  sg13_hv_pmos w=22u  l=2u   ng=2  $ 28 uA, replica and clamp reference

* ------------------------------------------------------------------------------
* Level restoration
* ------------------------------------------------------------------------------

* Each on level is restored by a one-way clamp referred to its replica, and a
* 10 uA current pulls the gate back toward the clamp between pulses. The clamp
* of an out switch conducts only during the pulse, so it is four times the
* width of the dump switch's clamp. The ratio was set by simulation so that
* UP and DN move the same charge per pulse in lock, because the out gates
* keep part of their undershoot through the pulse.
Xcur   vcu    vcu    vgu    vss    sg13_hv_nmos w=6u   l=0.45u     $ clamp reference, as Xcud
Xcus   vcu    tsum   vdd25  vdd25  sg13_hv_pmos w=2u   l=2u        $ 2.5 uA
Xcuo   vdd25  vcu    gu     vss    sg13_hv_nmos w=24u  l=0.45u ng=4 $ out clamp, 4x
Xcud   vdd25  vcu    gu_d   vss    sg13_hv_nmos w=6u   l=0.45u     $ dump clamp
Xpuo   gu     nref   vss    vss    sg13_hv_nmos w=8u   l=3u        $ 11 uA pull-down
Xpud   gu_d   nref   vss    vss    sg13_hv_nmos w=8u   l=3u        $ 11 uA pull-down

Xcdr   vcd    vcd    vgd    vdd25  sg13_hv_pmos w=6u   l=0.4u      $ clamp reference, as Xcdd
Xcds   vcd    nref   vss    vss    sg13_hv_nmos w=2u   l=3u        $ 2.8 uA
Xcdo   vss    vcd    gd     vdd25  sg13_hv_pmos w=24u  l=0.4u ng=4 $ out clamp, 4x
Xcdd   vss    vcd    gd_d   vdd25  sg13_hv_pmos w=6u   l=0.4u      $ dump clamp
Xpdo   gd     tsum   vdd25  vdd25  sg13_hv_pmos w=8u   l=2u        $ 10 uA pull-up
Xpdd   gd_d   tsum   vdd25  vdd25  sg13_hv_pmos w=8u   l=2u        $ 10 uA pull-up

* The clamps' gate capacitance couples every gate edge into the references,
* which then followed the gates and stopped restoring, so all four are held.
Xdcu   vdd25  vcu    cap_cmim w=26u l=26u                          $ 1 pF
Xdcd   vcd    vss    cap_cmim w=26u l=26u                          $ 1 pF
Xdgu   vdd25  vgu    cap_cmim w=18u l=18u                          $ 0.5 pF
Xdgd   vgd    vss    cap_cmim w=18u l=18u                          $ 0.5 pF

* The DN pair's gates load the driver less than the UP pair's, and DN
* crossed 5 to 8 ps early at typ, so both DN inputs carry 20 fF more.
Xbdn   dn     vss    cap_cmim w=3.6u l=3.6u                        $ 20 fF
Xbdnb  dn_b   vss    cap_cmim w=3.6u l=3.6u                        $ 20 fF

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------

Xhi1   hold_n hold   vss    vss    sg13_hv_nmos w=1u   l=0.45u      $ light load on the hold input
Xhi2   hold_n hold   vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u       $ 2:1
Xhi3   hold_i hold_n vss    vss    sg13_hv_nmos w=4u   l=0.45u      $ drives the hold switch
Xhi4   hold_i hold_n vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u       $ 2:1
Xhi5   hold_b hold_i vss    vss    sg13_hv_nmos w=4u   l=0.45u      $ drives the hold switch
Xhi6   hold_b hold_i vdd25  vdd25  sg13_hv_pmos w=8u   l=0.4u       $ 2:1

* Under hold both out switches are forced off and both tails are tied to the
* replica node, since a full PFD pulse opens the dump switch and the tail
* would otherwise run to its rail.
Xhgu   gu     hold_b vdd25  vdd25  sg13_hv_pmos w=4u   l=0.4u       $ holds gu at vdd25
Xhgd   gd     hold_i vss    vss    sg13_hv_nmos w=2u   l=0.45u      $ holds gd at vss
Xhpu   pu     hold_b rep    vdd25  sg13_hv_pmos w=40u  l=0.4u ng=4  $ 0.3 V at 500 uA
Xhnd   nd     hold_i rep    vss    sg13_hv_nmos w=10u  l=0.45u ng=2 $ 0.3 V at 500 uA

* The out gates still take the full coupled edge under hold, and their
* overlap capacitance to out put 21 mV spikes on vctrl. Each dump gate, which
* moves the other way, couples the same charge back through a capacitor.
Xkgu   gu_d   out    cap_cmim w=2.3u l=2.3u                        $ 8 fF, set by the hold bench
Xkgd   gd_d   out    cap_cmim w=2.3u l=2.3u                        $ 8 fF, set by the hold bench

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

* The coupled gate edges still leave spikes of a few femtocoulombs on out
* under hold. The switch is three times the width that its resistance alone
* needs, so that they decay within the edge, and vmid is held by a capacitor
* so that the charge does not move it.
Xhn    out    hold_i vmid   vss    sg13_hv_nmos w=42u  l=0.45u ng=6 $ with Xhp about 125 ohm at typ
Xhp    out    hold_b vmid   vdd25  sg13_hv_pmos w=84u  l=0.4u ng=12 $ with Xhn, 3x the 1 kohm need
Xdvm   vmid   vss    cap_cmim w=36.5u l=36.5u                      $ 2 pF, 2 ns behind the bias block's 1 kohm

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw1    pu     vss    cparasitic c=5f                               $ source to switches
Xw2    nd     vss    cparasitic c=5f                               $ sink to switches
Xw3    rep    vss    cparasitic c=5f                               $ replica node across the core
Xw4    out    vss    cparasitic c=5f                               $ switches to the output pin

* ------------------------------------------------------------------------------
* Release boost
* ------------------------------------------------------------------------------

* Hold leaves gu near vdd25 and gd near vss, 0.5 to 1 V beyond their idle
* levels, and the 10 uA pulls alone took 65 ns to bring them back. For
* about 7 ns after hold falls, 100 uA on gu and 80 uA on gd pull them toward
* their idle levels. An overshoot on gd turns the DN out switch partly on
* between pulses, so its pull is the smaller.
Xrlr   hold_i hr     vss    rppd w=0.5u l=120u                     $ about 60 kohm
Xrlc   hr     vss    cap_cmim w=8u l=8u                            $ about 100 fF, 6 ns with Xrlr
Xrli1  hr_b   hr     vss    vss    sg13_hv_nmos w=1u   l=0.45u      $ delayed hold, inverted
Xrli2  hr_b   hr     vdd25  vdd25  sg13_hv_pmos w=2u   l=0.4u       $ 2:1
Xbu1   gu     hr     bu1    vss    sg13_hv_nmos w=4u   l=0.45u      $ window switch
Xbu2   bu1    hold_b bu2    vss    sg13_hv_nmos w=4u   l=0.45u      $ window switch
Xbu3   bu2    nref   vss    vss    sg13_hv_nmos w=72u  l=3u   ng=8  $ 9x Xpuo, 100 uA
Xbd1   gd     hr_b   bd1    vdd25  sg13_hv_pmos w=8u   l=0.4u       $ window switch
Xbd2   bd1    hold_i bd2    vdd25  sg13_hv_pmos w=8u   l=0.4u       $ window switch
Xbd3   bd2    tsum   vdd25  vdd25  sg13_hv_pmos w=64u  l=2u   ng=8  $ 8x Xpdo, 80 uA, no overshoot at typ

.ends charge_pump
