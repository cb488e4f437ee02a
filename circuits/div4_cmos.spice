* ------------------------------------------------------------------------------
* div4_cmos.spice    two static CMOS divide-by-2 stages on 1.2 V
* ------------------------------------------------------------------------------
.subckt div4_cmos in out vdd12 vss

* ------------------------------------------------------------------------------
* First stage clock buffers
* ------------------------------------------------------------------------------

* 1x inverter, about 3 fF on the driving output
Xn_ckb1   ckb1    in      vss     vss     sg13_lv_nmos w=0.74u l=0.13u
Xp_ckb1   ckb1    in      vdd12   vdd12   sg13_lv_pmos w=1.12u l=0.13u

* 1x inverter, four gates of each latch
Xn_ck1    ck1     ckb1    vss     vss     sg13_lv_nmos w=0.74u l=0.13u
Xp_ck1    ck1     ckb1    vdd12   vdd12   sg13_lv_pmos w=1.12u l=0.13u

* estimated wire loads, short local nets
Xw_ckb1   ckb1    vss     cparasitic c=2f
Xw_ck1    ck1     vss     cparasitic c=2f

* ------------------------------------------------------------------------------
* First stage master, transparent while ck1 is low
* ------------------------------------------------------------------------------

* small pass gate and inverter, 1.5:1 p to n
Xn_tgm1   d1      ckb1    m1      vss     sg13_lv_nmos w=0.5u  l=0.13u
Xp_tgm1   d1      ck1     m1      vdd12   sg13_lv_pmos w=0.75u l=0.13u

* latch inverter, same 1.5:1 sizes as the pass gate
Xn_m1     m_b1    m1      vss     vss     sg13_lv_nmos w=0.5u  l=0.13u
Xp_m1     m_b1    m1      vdd12   vdd12   sg13_lv_pmos w=0.75u l=0.13u

* weak keeper, on while ck1 is high
Xp_kmu1   kmp1    m_b1    vdd12   vdd12   sg13_lv_pmos w=0.3u  l=0.13u
Xp_kmc1   m1      ckb1    kmp1    vdd12   sg13_lv_pmos w=0.3u  l=0.13u
Xn_kmc1   m1      ck1     kmn1    vss     sg13_lv_nmos w=0.2u  l=0.13u
Xn_kmd1   kmn1    m_b1    vss     vss     sg13_lv_nmos w=0.2u  l=0.13u

* ------------------------------------------------------------------------------
* First stage slave, transparent while ck1 is high
* ------------------------------------------------------------------------------

* same sizes as the master
Xn_tgs1   m_b1    ck1     s1      vss     sg13_lv_nmos w=0.5u  l=0.13u
Xp_tgs1   m_b1    ckb1    s1      vdd12   sg13_lv_pmos w=0.75u l=0.13u

* latch inverter, same 1.5:1 sizes as the pass gate
Xn_s1     s_b1    s1      vss     vss     sg13_lv_nmos w=0.5u  l=0.13u
Xp_s1     s_b1    s1      vdd12   vdd12   sg13_lv_pmos w=0.75u l=0.13u

* weak keeper, on while ck1 is low
Xp_ksu1   ksp1    s_b1    vdd12   vdd12   sg13_lv_pmos w=0.3u  l=0.13u
Xp_ksc1   s1      ck1     ksp1    vdd12   sg13_lv_pmos w=0.3u  l=0.13u
Xn_ksc1   s1      ckb1    ksn1    vss     sg13_lv_nmos w=0.2u  l=0.13u
Xn_ksd1   ksn1    s_b1    vss     vss     sg13_lv_nmos w=0.2u  l=0.13u

* ------------------------------------------------------------------------------
* First stage feedback and output
* ------------------------------------------------------------------------------

* small inverter of its own for the fed-back data
Xn_d1     d1      s_b1    vss     vss     sg13_lv_nmos w=0.3u  l=0.13u
Xp_d1     d1      s_b1    vdd12   vdd12   sg13_lv_pmos w=0.45u l=0.13u

* 1x inverter, only the second stage clock buffer follows
Xn_half   half    s_b1    vss     vss     sg13_lv_nmos w=0.74u l=0.13u
Xp_half   half    s_b1    vdd12   vdd12   sg13_lv_pmos w=1.12u l=0.13u

* ------------------------------------------------------------------------------
* Second stage clock buffers
* ------------------------------------------------------------------------------

* 1x inverters as in the first stage
Xn_ckb2   ckb2    half    vss     vss     sg13_lv_nmos w=0.74u l=0.13u
Xp_ckb2   ckb2    half    vdd12   vdd12   sg13_lv_pmos w=1.12u l=0.13u

* 1x inverter, four gates of each latch
Xn_ck2    ck2     ckb2    vss     vss     sg13_lv_nmos w=0.74u l=0.13u
Xp_ck2    ck2     ckb2    vdd12   vdd12   sg13_lv_pmos w=1.12u l=0.13u

* estimated wire loads, short local nets
Xw_ckb2   ckb2    vss     cparasitic c=2f
Xw_ck2    ck2     vss     cparasitic c=2f

* ------------------------------------------------------------------------------
* Second stage master, transparent while ck2 is low
* ------------------------------------------------------------------------------

* small pass gate and inverter, 1.5:1 p to n
Xn_tgm2   d2      ckb2    m2      vss     sg13_lv_nmos w=0.5u  l=0.13u
Xp_tgm2   d2      ck2     m2      vdd12   sg13_lv_pmos w=0.75u l=0.13u

* latch inverter, same 1.5:1 sizes as the pass gate
Xn_m2     m_b2    m2      vss     vss     sg13_lv_nmos w=0.5u  l=0.13u
Xp_m2     m_b2    m2      vdd12   vdd12   sg13_lv_pmos w=0.75u l=0.13u

* weak keeper, on while ck2 is high
Xp_kmu2   kmp2    m_b2    vdd12   vdd12   sg13_lv_pmos w=0.3u  l=0.13u
Xp_kmc2   m2      ckb2    kmp2    vdd12   sg13_lv_pmos w=0.3u  l=0.13u
Xn_kmc2   m2      ck2     kmn2    vss     sg13_lv_nmos w=0.2u  l=0.13u
Xn_kmd2   kmn2    m_b2    vss     vss     sg13_lv_nmos w=0.2u  l=0.13u

* ------------------------------------------------------------------------------
* Second stage slave, transparent while ck2 is high
* ------------------------------------------------------------------------------

* same sizes as the master
Xn_tgs2   m_b2    ck2     s2      vss     sg13_lv_nmos w=0.5u  l=0.13u
Xp_tgs2   m_b2    ckb2    s2      vdd12   sg13_lv_pmos w=0.75u l=0.13u

* latch inverter, same 1.5:1 sizes as the pass gate
Xn_s2     s_b2    s2      vss     vss     sg13_lv_nmos w=0.5u  l=0.13u
Xp_s2     s_b2    s2      vdd12   vdd12   sg13_lv_pmos w=0.75u l=0.13u

* weak keeper, on while ck2 is low
Xp_ksu2   ksp2    s_b2    vdd12   vdd12   sg13_lv_pmos w=0.3u  l=0.13u
Xp_ksc2   s2      ck2     ksp2    vdd12   sg13_lv_pmos w=0.3u  l=0.13u
Xn_ksc2   s2      ckb2    ksn2    vss     sg13_lv_nmos w=0.2u  l=0.13u
Xn_ksd2   ksn2    s_b2    vss     vss     sg13_lv_nmos w=0.2u  l=0.13u

* ------------------------------------------------------------------------------
* Second stage feedback and output
* ------------------------------------------------------------------------------

* small inverter of its own for the fed-back data
Xn_d2     d2      s_b2    vss     vss     sg13_lv_nmos w=0.3u  l=0.13u
Xp_d2     d2      s_b2    vdd12   vdd12   sg13_lv_pmos w=0.45u l=0.13u

* 2x inverter for a few logic gate inputs
Xn_out    out     s_b2    vss     vss     sg13_lv_nmos w=1.48u l=0.13u ng=2
Xp_out    out     s_b2    vdd12   vdd12   sg13_lv_pmos w=2.24u l=0.13u ng=2

.ends div4_cmos
