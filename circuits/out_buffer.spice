* ------------------------------------------------------------------------------
* out_buffer.spice    AC-coupled CML clock buffer to the serializer
* ------------------------------------------------------------------------------
.subckt out_buffer in_p in_n out_p out_n ib vdd25 vss

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

* The ratio is set about 5% above 80, so that the tail is 8 mA at typical beta.
* Self-heating is off in the mirror. It warms these junctions by about 1 K,
* and at ss -40 C its thermal node stopped the transient in its first steps.
Xreference       ib          ib  e_reference vss npn13G2 Nx=1 selft=0   $ diode reference, 100 uA in
Xreference_degen e_reference vss vss             rppd w=1u l=7.7u       $ 2 kohm, 0.2 V at 100 uA
Xtail1           tail        ib  e_tail1     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail2           tail        ib  e_tail2     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail3           tail        ib  e_tail3     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail4           tail        ib  e_tail4     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail5           tail        ib  e_tail5     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail6           tail        ib  e_tail6     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail7           tail        ib  e_tail7     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail8           tail        ib  e_tail8     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail_degen1     e_tail1     vss vss             rppd w=5u l=3.26u      $ 184 ohm with its contacts
Xtail_degen2     e_tail2     vss vss             rppd w=5u l=3.26u      $ 184 ohm with its contacts
Xtail_degen3     e_tail3     vss vss             rppd w=5u l=3.26u      $ 184 ohm with its contacts
Xtail_degen4     e_tail4     vss vss             rppd w=5u l=3.26u      $ 184 ohm with its contacts
Xtail_degen5     e_tail5     vss vss             rppd w=5u l=3.26u      $ 184 ohm with its contacts
Xtail_degen6     e_tail6     vss vss             rppd w=5u l=3.26u      $ 184 ohm with its contacts
Xtail_degen7     e_tail7     vss vss             rppd w=5u l=3.26u      $ 184 ohm with its contacts
Xtail_degen8     e_tail8     vss vss             rppd w=5u l=3.26u      $ 184 ohm with its contacts

* ------------------------------------------------------------------------------
* Input coupling and bias
* ------------------------------------------------------------------------------

Xinput_cap_p  in_p   base_p     cap_cmim w=4u l=4u    $ 25 fF, loads each tank node by about 14 fF
Xinput_cap_n  in_n   base_n     cap_cmim w=4u l=4u    $ 25 fF, loads each tank node by about 14 fF
Xinput_bias_p base_p vbase  vss rppd w=0.5u l=20u     $ 10 kohm, high-pass corner near 0.4 GHz
Xinput_bias_n base_n vbase  vss rppd w=0.5u l=20u     $ 10 kohm, high-pass corner near 0.4 GHz

* base bias
Xbase_top     vdd25  vbase  vss rppd w=1u l=34.6u     $ 9 kohm, vbase at 0.64 vdd25
Xbase_bottom  vbase  vss    vss rppd w=1u l=61.5u     $ 16 kohm, 100 uA
Xbase_decap   vbase  vss        cap_cmim w=15u l=15u  $ 340 fF, 80 MHz corner

* ------------------------------------------------------------------------------
* Switching pair
* ------------------------------------------------------------------------------

Xpair_p out_n base_p tail vss npn13G2 Nx=5    $ 8 mA peak, under ikf
Xpair_n out_p base_n tail vss npn13G2 Nx=5    $ 8 mA peak, under ikf
Xload_p vdd25 out_p  vss      rppd w=9u l=2u  $ 66 ohm, 0.5 V a side, 20 GHz pole with 100 fF
Xload_n vdd25 out_n  vss      rppd w=9u l=2u  $ 66 ohm, 0.5 V a side, 20 GHz pole with 100 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xwire_base_p base_p vss cparasitic c=2f  $ coupling cap to the pair
Xwire_base_n base_n vss cparasitic c=2f  $ coupling cap to the pair
Xwire_tail   tail   vss cparasitic c=3f  $ common emitter to the mirror

.ends out_buffer
