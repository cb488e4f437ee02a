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

* Each slice steps its capacitance where vctrl is about one threshold below
* its gate bias, with the body effect of vctrl itself. Slices 1 to 3 take
* their gate from a diode replica of the slice device standing on a ladder
* tap, so the step stays at the tap when the threshold moves with process
* and temperature. Slice 4 is biased at vdd25, because a replica there would
* leave its feed no headroom at slow. Taps and widths were fitted in
* simulation for Kvco within 5% over 0.9 to 1.5 V at every corner.
Xladder3       vdd25   off3    vss       rppd w=1u l=65.33u                         $ off3 at 1.236 V at typ, replica currents included
Xladder2       off3    off2    vss       rppd w=1u l=12.43u                         $ off2 at 0.952 V at typ, replica currents included
Xladder1       off2    off1    vss       rppd w=1u l=10.47u                         $ off1 at 0.696 V at typ, replica currents included
Xladder0       off1    vss     vss       rppd w=1u l=27.16u                         $ 30 kohm in all, 83 uA from vdd25
Xoff_decap1    off1    vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the ladder's noise
Xoff_decap2    off2    vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the ladder's noise
Xoff_decap3    off3    vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the ladder's noise

* threshold replicas
Xfeed1         vdd25   vk1     vss       rppd w=0.5u l=326.92u                      $ 170 kohm, 6 uA at typ
Xfeed2         vdd25   vk2     vss       rppd w=0.5u l=240.38u                      $ 125 kohm, 6 uA at typ
Xfeed3         vdd25   vk3     vss       rppd w=0.5u l=53.85u                       $ 28 kohm, 12 uA at typ, 0.33 V of headroom
Xreplica1      vk1     vk1     off1 vss  sg13_hv_nmos w=4.4u l=0.45u ng=4           $ slice fingers, Vgs 0.81 V near the step offset
Xreplica2      vk2     vk2     off2 vss  sg13_hv_nmos w=4.4u l=0.45u ng=4           $ slice fingers, Vgs 0.85 V near the step offset
Xreplica3      vk3     vk3     off3 vss  sg13_hv_nmos w=4.4u l=0.45u ng=4           $ slice fingers, Vgs 0.93 V near the step offset
Xvk_decap1     vk1     vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the replica's noise
Xvk_decap2     vk2     vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the replica's noise
Xvk_decap3     vk3     vss               cap_cmim w=18u l=18u                       $ 490 fF, filters the replica's noise

* slice 1, step near vctrl 0.7 V
Xslice_cap_p1  tank_p  gate_p1           cap_cmim w=5.692u l=5.692u                 $ 49 fF, about twice the slice's largest C
Xslice_cap_n1  tank_n  gate_n1           cap_cmim w=5.692u l=5.692u                 $ 49 fF, about twice the slice's largest C
Xslice_p1      vctrl   gate_p1 vctrl vss sg13_hv_nmos w=8.91u l=0.45u ng=8 rfmode=1 $ fitted weight 8.1 units of 1.1 um
Xslice_n1      vctrl   gate_n1 vctrl vss sg13_hv_nmos w=8.91u l=0.45u ng=8 rfmode=1 $ fitted weight 8.1 units of 1.1 um
Xslice_bias_p1 gate_p1 vk1     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xslice_bias_n1 gate_n1 vk1     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* slice 2, step near vctrl 0.95 V
Xslice_cap_p2  tank_p  gate_p2           cap_cmim w=4.405u l=4.405u                 $ 29 fF, about twice the slice's largest C
Xslice_cap_n2  tank_n  gate_n2           cap_cmim w=4.405u l=4.405u                 $ 29 fF, about twice the slice's largest C
Xslice_p2      vctrl   gate_p2 vctrl vss sg13_hv_nmos w=5.335u l=0.45u ng=5 rfmode=1 $ fitted weight 4.85 units of 1.1 um
Xslice_n2      vctrl   gate_n2 vctrl vss sg13_hv_nmos w=5.335u l=0.45u ng=5 rfmode=1 $ fitted weight 4.85 units of 1.1 um
Xslice_bias_p2 gate_p2 vk2     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xslice_bias_n2 gate_n2 vk2     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* slice 3, step near vctrl 1.24 V
Xslice_cap_p3  tank_p  gate_p3           cap_cmim w=3.2u l=3.2u                     $ 15 fF, about twice the slice's largest C
Xslice_cap_n3  tank_n  gate_n3           cap_cmim w=3.2u l=3.2u                     $ 15 fF, about twice the slice's largest C
Xslice_p3      vctrl   gate_p3 vctrl vss sg13_hv_nmos w=2.816u l=0.45u ng=3 rfmode=1 $ fitted weight 2.56 units of 1.1 um
Xslice_n3      vctrl   gate_n3 vctrl vss sg13_hv_nmos w=2.816u l=0.45u ng=3 rfmode=1 $ fitted weight 2.56 units of 1.1 um
Xslice_bias_p3 gate_p3 vk3     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank
Xslice_bias_n3 gate_n3 vk3     vss       rppd w=0.5u l=40u                          $ 21 kohm, a light load on the tank

* slice 4, step near vctrl 1.6 V, gate at vdd25
Xslice_cap_p4  tank_p  gate_p4           cap_cmim w=5.872u l=5.872u                 $ 52 fF, about twice the slice's largest C
Xslice_cap_n4  tank_n  gate_n4           cap_cmim w=5.872u l=5.872u                 $ 52 fF, about twice the slice's largest C
Xslice_p4      vctrl   gate_p4 vctrl vss sg13_hv_nmos w=9.482u l=0.45u ng=9 rfmode=1 $ fitted weight 8.62 units of 1.1 um
Xslice_n4      vctrl   gate_n4 vctrl vss sg13_hv_nmos w=9.482u l=0.45u ng=9 rfmode=1 $ fitted weight 8.62 units of 1.1 um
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
