* ------------------------------------------------------------------------------
* vco.spice    npn13G2 cross-coupled LC oscillator core
* ------------------------------------------------------------------------------
.subckt vco tank_p tank_n vctrl band0 band1 band2 band3 ib vdd25 vss

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

* The ratio is set about 5% above 50, so that the tail is 5 mA at typical beta.
* Base current takes 15% of the reference at the slow corner, where beta is 270.
* Self-heating is off in the mirror. It warms these junctions by about 1 K,
* and at ss -40 C its thermal node stopped the transient in its first steps.
Xreference       ib          ib  e_reference vss npn13G2 Nx=1 selft=0   $ diode reference, 100 uA in
Xreference_degen e_reference vss vss             rppd w=1u l=7.7u       $ 2 kohm, 0.2 V at 100 uA
Xtail1           tail        ib  e_tail1     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail2           tail        ib  e_tail2     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail3           tail        ib  e_tail3     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail4           tail        ib  e_tail4     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail5           tail        ib  e_tail5     vss npn13G2 Nx=10 selft=0  $ 1 mA, the reference's density
Xtail_degen1     e_tail1     vss vss             rppd w=5u l=3.42u      $ 192 ohm with its contacts
Xtail_degen2     e_tail2     vss vss             rppd w=5u l=3.42u      $ 192 ohm with its contacts
Xtail_degen3     e_tail3     vss vss             rppd w=5u l=3.42u      $ 192 ohm with its contacts
Xtail_degen4     e_tail4     vss vss             rppd w=5u l=3.42u      $ 192 ohm with its contacts
Xtail_degen5     e_tail5     vss vss             rppd w=5u l=3.42u      $ 192 ohm with its contacts

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

* The bases are AC-coupled and sit near 1.6 V, so the collectors can swing
* 0.6 V below them without saturating.
Xcore_p      tank_p base_p tail vss npn13G2 Nx=4          $ 5 mA peak, under ikf
Xcore_n      tank_n base_n tail vss npn13G2 Nx=4          $ 5 mA peak, under ikf
Xcouple_p    tank_n base_p          cap_cmim w=8u l=8u    $ 97 fF, about 3x the base capacitance
Xcouple_n    tank_p base_n          cap_cmim w=8u l=8u    $ 97 fF, about 3x the base capacitance
Xbase_p      base_p vbase  vss      rppd w=0.5u l=20u     $ 10 kohm, a light load on the tank
Xbase_n      base_n vbase  vss      rppd w=0.5u l=20u     $ 10 kohm, a light load on the tank

* base bias
Xbase_top    vdd25  vbase  vss      rppd w=1u l=34.6u     $ 9 kohm, vbase at 0.64 vdd25
Xbase_bottom vbase  vss    vss      rppd w=1u l=61.5u     $ 16 kohm, 100 uA
Xbase_decap  vbase  vss             cap_cmim w=20u l=20u  $ 600 fF, 46 MHz corner

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------

Xfixed_p tank_p vss cap_cmim w=11.07u l=11.07u  $ 186 fF, band 15 reaches 17.5 GHz
Xfixed_n tank_n vss cap_cmim w=11.07u l=11.07u  $ 186 fF, band 15 reaches 17.5 GHz

* ------------------------------------------------------------------------------
* Varactor slices
* ------------------------------------------------------------------------------

* Each slice steps its capacitance where vctrl is about 0.85 V below its gate
* bias, a little less at low vctrl because of the body effect. The offsets and
* sizes below hold Kvco within 5% from 0.9 to 1.5 V at the typical corner.
Xladder3       vdd25   vk3     vss       rppd w=1u l=10.885u                        $ vk3 at 0.906 vdd25
Xladder2       vk3     vk2     vss       rppd w=1u l=24.462u                        $ vk2 at 0.694 vdd25
Xladder1       vk2     vk1     vss       rppd w=1u l=9.5u                           $ vk1 at 0.611 vdd25
Xladder0       vk1     vss     vss       rppd w=1u l=70.538u                        $ 30 kohm in all, 83 uA
Xladder_decap1 vk1     vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the ladder's noise
Xladder_decap2 vk2     vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the ladder's noise
Xladder_decap3 vk3     vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the ladder's noise

* slice 1, step near vctrl 0.73 V
Xslice_cap_p1  tank_p  gate_p1           cap_cmim w=3.983u l=3.983u                 $ 24 fF, about twice the slice's largest C
Xslice_cap_n1  tank_n  gate_n1           cap_cmim w=3.983u l=3.983u                 $ 24 fF, about twice the slice's largest C
Xslice_p1      vctrl   gate_p1 vctrl vss sg13_hv_nmos w=4.4u l=0.45u ng=4 rfmode=1  $ weight 0.57 of the Kvco sum
Xslice_n1      vctrl   gate_n1 vctrl vss sg13_hv_nmos w=4.4u l=0.45u ng=4 rfmode=1  $ weight 0.57 of the Kvco sum
Xslice_bias_p1 gate_p1 vk1     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xslice_bias_n1 gate_n1 vk1     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* slice 2, step near vctrl 0.9 V
Xslice_cap_p2  tank_p  gate_p2           cap_cmim w=5.633u l=5.633u                 $ 48 fF, about twice the slice's largest C
Xslice_cap_n2  tank_n  gate_n2           cap_cmim w=5.633u l=5.633u                 $ 48 fF, about twice the slice's largest C
Xslice_p2      vctrl   gate_p2 vctrl vss sg13_hv_nmos w=8.8u l=0.45u ng=8 rfmode=1  $ weight 1.14 of the Kvco sum
Xslice_n2      vctrl   gate_n2 vctrl vss sg13_hv_nmos w=8.8u l=0.45u ng=8 rfmode=1  $ weight 1.14 of the Kvco sum
Xslice_bias_p2 gate_p2 vk2     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xslice_bias_n2 gate_n2 vk2     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* slice 3, step near vctrl 1.35 V
Xslice_cap_p3  tank_p  gate_p3           cap_cmim w=4.878u l=4.878u                 $ 36 fF, about twice the slice's largest C
Xslice_cap_n3  tank_n  gate_n3           cap_cmim w=4.878u l=4.878u                 $ 36 fF, about twice the slice's largest C
Xslice_p3      vctrl   gate_p3 vctrl vss sg13_hv_nmos w=6.6u l=0.45u ng=6 rfmode=1  $ weight 0.86 of the Kvco sum
Xslice_n3      vctrl   gate_n3 vctrl vss sg13_hv_nmos w=6.6u l=0.45u ng=6 rfmode=1  $ weight 0.86 of the Kvco sum
Xslice_bias_p3 gate_p3 vk3     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xslice_bias_n3 gate_n3 vk3     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* slice 4, step near vctrl 1.6 V, gate at vdd25
Xslice_cap_p4  tank_p  gate_p4           cap_cmim w=5.269u l=5.269u                 $ 42 fF, about twice the slice's largest C
Xslice_cap_n4  tank_n  gate_n4           cap_cmim w=5.269u l=5.269u                 $ 42 fF, about twice the slice's largest C
Xslice_p4      vctrl   gate_p4 vctrl vss sg13_hv_nmos w=7.7u l=0.45u ng=7 rfmode=1  $ weight 1.00 of the Kvco sum
Xslice_n4      vctrl   gate_n4 vctrl vss sg13_hv_nmos w=7.7u l=0.45u ng=7 rfmode=1  $ weight 1.00 of the Kvco sum
Xslice_bias_p4 gate_p4 vdd25   vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xslice_bias_n4 gate_n4 vdd25   vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* ------------------------------------------------------------------------------
* Switched capacitor bank
* ------------------------------------------------------------------------------

* Switch k is closed while band k is low, so each bit is inverted for its gate.
* The switch channel is biased from the bit itself, at 0 V when closed and at
* vdd25 when open, which shrinks the junction capacitance left on the tank.
* Unit areas were trimmed in simulation so that every bit steps its own
* weight, since the bias resistors load the small bits more.

* bit 0, 1 unit
Xinvert_n0    switch_gate0 band0        vss     vss   sg13_hv_nmos w=1u l=0.45u                  $ static inverter, small gate load
Xinvert_p0    switch_gate0 band0        vdd25   vdd25 sg13_hv_pmos w=2u l=0.45u                  $ static inverter, small gate load
Xbank_p0      tank_p       bank_p0                    cap_cmim w=2.808u l=2.808u                 $ 12.3 fF, trimmed to 1 unit
Xbank_n0      tank_n       bank_n0                    cap_cmim w=2.808u l=2.808u                 $ 12.3 fF, trimmed to 1 unit
Xswitch0      bank_p0      switch_gate0 bank_n0 vss   sg13_hv_nmos w=10u l=0.45u ng=10 rfmode=1  $ 10 um a unit, branch Q near 12
Xbank_bias_p0 bank_p0      band0        vss           rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xbank_bias_n0 bank_n0      band0        vss           rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* bit 1, 2 units
Xinvert_n1    switch_gate1 band1        vss     vss   sg13_hv_nmos w=1u l=0.45u                  $ static inverter, small gate load
Xinvert_p1    switch_gate1 band1        vdd25   vdd25 sg13_hv_pmos w=2u l=0.45u                  $ static inverter, small gate load
Xbank_p1      tank_p       bank_p1                    cap_cmim w=2.735u l=5.459u                 $ 23.1 fF, trimmed to 2 units
Xbank_n1      tank_n       bank_n1                    cap_cmim w=2.735u l=5.459u                 $ 23.1 fF, trimmed to 2 units
Xswitch1      bank_p1      switch_gate1 bank_n1 vss   sg13_hv_nmos w=20u l=0.45u ng=20 rfmode=1  $ 10 um a unit, branch Q near 12
Xbank_bias_p1 bank_p1      band1        vss           rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xbank_bias_n1 bank_n1      band1        vss           rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* bit 2, 4 units
Xinvert_n2    switch_gate2 band2        vss     vss   sg13_hv_nmos w=1u l=0.45u                  $ static inverter, small gate load
Xinvert_p2    switch_gate2 band2        vdd25   vdd25 sg13_hv_pmos w=2u l=0.45u                  $ static inverter, small gate load
Xbank_p2      tank_p       bank_p2                    cap_cmim w=5.47u l=5.338u                  $ 44.7 fF, trimmed to 4 units
Xbank_n2      tank_n       bank_n2                    cap_cmim w=5.47u l=5.338u                  $ 44.7 fF, trimmed to 4 units
Xswitch2      bank_p2      switch_gate2 bank_n2 vss   sg13_hv_nmos w=40u l=0.45u ng=40 rfmode=1  $ 10 um a unit, branch Q near 12
Xbank_bias_p2 bank_p2      band2        vss           rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xbank_bias_n2 bank_n2      band2        vss           rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* bit 3, 8 units
Xinvert_n3    switch_gate3 band3        vss     vss   sg13_hv_nmos w=1u l=0.45u                  $ static inverter, small gate load
Xinvert_p3    switch_gate3 band3        vdd25   vdd25 sg13_hv_pmos w=2u l=0.45u                  $ static inverter, small gate load
Xbank_p3      tank_p       bank_p3                    cap_cmim w=5.47u l=10.58u                  $ 88.1 fF, trimmed to 8 units
Xbank_n3      tank_n       bank_n3                    cap_cmim w=5.47u l=10.58u                  $ 88.1 fF, trimmed to 8 units
Xswitch3      bank_p3      switch_gate3 bank_n3 vss   sg13_hv_nmos w=80u l=0.45u ng=80 rfmode=1  $ 10 um a unit, branch Q near 12
Xbank_bias_p3 bank_p3      band3        vss           rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xbank_bias_n3 bank_n3      band3        vss           rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xwire_tank_p tank_p vss cparasitic c=5f  $ tank bus across bank and slices
Xwire_tank_n tank_n vss cparasitic c=5f  $ tank bus across bank and slices
Xwire_base_p base_p vss cparasitic c=2f  $ cross-over to the far collector
Xwire_base_n base_n vss cparasitic c=2f  $ cross-over to the far collector
Xwire_tail   tail   vss cparasitic c=3f  $ common emitter to the mirror
Xwire_vctrl  vctrl  vss cparasitic c=4f  $ control line along the slices

.ends vco
