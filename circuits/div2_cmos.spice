* ------------------------------------------------------------------------------
* div2_cmos.spice    static CMOS divide-by-2 on 1.2 V
* ------------------------------------------------------------------------------
.subckt div2_cmos in out vdd12 vss

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------

* 1x inverter, about 3 fF on the converter output
Xn_ckb  ckb    in     vss    vss    sg13_lv_nmos w=0.74u l=0.13u
Xp_ckb  ckb    in     vdd12  vdd12  sg13_lv_pmos w=1.12u l=0.13u

* 1x inverter, four gates of each latch
Xn_ck   ck     ckb    vss    vss    sg13_lv_nmos w=0.74u l=0.13u
Xp_ck   ck     ckb    vdd12  vdd12  sg13_lv_pmos w=1.12u l=0.13u

* estimated wire loads, short local nets
Xw_ckb  ckb    vss    cparasitic c=2f
Xw_ck   ck     vss    cparasitic c=2f

* ------------------------------------------------------------------------------
* Master latch, transparent while ck is low
* ------------------------------------------------------------------------------

* small pass gate and inverter, 1.5:1 p to n, ample for 1 GHz at ss
Xn_tgm  d      ckb    m      vss    sg13_lv_nmos w=0.5u  l=0.13u
Xp_tgm  d      ck     m      vdd12  sg13_lv_pmos w=0.75u l=0.13u

* latch inverter, same 1.5:1 sizes as the pass gate
Xn_m    m_b    m      vss    vss    sg13_lv_nmos w=0.5u  l=0.13u
Xp_m    m_b    m      vdd12  vdd12  sg13_lv_pmos w=0.75u l=0.13u

* weak keeper, on while ck is high
Xp_kmu  kmp    m_b    vdd12  vdd12  sg13_lv_pmos w=0.3u  l=0.13u
Xp_kmc  m      ckb    kmp    vdd12  sg13_lv_pmos w=0.3u  l=0.13u
Xn_kmc  m      ck     kmn    vss    sg13_lv_nmos w=0.2u  l=0.13u
Xn_kmd  kmn    m_b    vss    vss    sg13_lv_nmos w=0.2u  l=0.13u

* ------------------------------------------------------------------------------
* Slave latch, transparent while ck is high
* ------------------------------------------------------------------------------

* same sizes as the master
Xn_tgs  m_b    ck     s      vss    sg13_lv_nmos w=0.5u  l=0.13u
Xp_tgs  m_b    ckb    s      vdd12  sg13_lv_pmos w=0.75u l=0.13u

* latch inverter, same 1.5:1 sizes as the pass gate
Xn_s    s_b    s      vss    vss    sg13_lv_nmos w=0.5u  l=0.13u
Xp_s    s_b    s      vdd12  vdd12  sg13_lv_pmos w=0.75u l=0.13u

* weak keeper, on while ck is low
Xp_ksu  ksp    s_b    vdd12  vdd12  sg13_lv_pmos w=0.3u  l=0.13u
Xp_ksc  s      ck     ksp    vdd12  sg13_lv_pmos w=0.3u  l=0.13u
Xn_ksc  s      ckb    ksn    vss    sg13_lv_nmos w=0.2u  l=0.13u
Xn_ksd  ksn    s_b    vss    vss    sg13_lv_nmos w=0.2u  l=0.13u

* ------------------------------------------------------------------------------
* Feedback and output
* ------------------------------------------------------------------------------

* small inverter of its own for the fed-back data, which keeps the output
* load off the latch timing
Xn_d    d      s_b    vss    vss    sg13_lv_nmos w=0.3u  l=0.13u
Xp_d    d      s_b    vdd12  vdd12  sg13_lv_pmos w=0.45u l=0.13u

* fb driver, three stages tapered by 1.5 and 2
* fb must reach the PFD with the reference's edge. The PFD answers a slow
* edge later than a fast one, and a single 2x inverter gave 90 ps edges,
* which put 9 to 18 ps more offset into the locked loop.
Xn_pre  pre    s_b    vss    vss    sg13_lv_nmos w=1.48u l=0.13u ng=2   $ the former output stage, same load on s_b
Xp_pre  pre    s_b    vdd12  vdd12  sg13_lv_pmos w=2.24u l=0.13u ng=2
Xn_mid  mid    pre    vss    vss    sg13_lv_nmos w=2.2u  l=0.13u ng=2
Xp_mid  mid    pre    vdd12  vdd12  sg13_lv_pmos w=3.4u  l=0.13u ng=2
Xn_out  out    mid    vss    vss    sg13_lv_nmos w=4.4u  l=0.13u ng=4   $ halves the fb edge, 65 ps against 125 ps at ss
Xp_out  out    mid    vdd12  vdd12  sg13_lv_pmos w=6.7u  l=0.13u ng=4

.ends div2_cmos
