* ------------------------------------------------------------------------------
* div2_hbt.spice    static CML divide-by-2 on npn13G2
* ------------------------------------------------------------------------------
.subckt div2_hbt in_p in_n out_p out_n ib vdd33 vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xreference        ib        ib        vss    vss    npn13G2 Nx=1                    $ diode reference, 100 or 143 uA in
Xcopy             copy      ib        vss    vss    npn13G2 Nx=1                    $ 1:1 copy of the reference
Xcopy_ballast     mirror    copy      vss           rppd w=0.5u l=15.29u            $ 8 kohm keeps the copy below BVceo and out of saturation at 143 uA
Xmirror_in        mirror    mirror    vdd33  vdd33  sg13_hv_pmos w=10u l=0.5u          $ small gate, so the mirror settles in 2 ns
Xmirror_out       helper    mirror    vdd33  vdd33  sg13_hv_pmos w=10u l=0.5u m=2      $ twice the reference into the unit
Xunit_ballast     helper    unit      vss           rppd w=1u l=11.4u               $ 3 kohm, takes 0.6 V off the unit Vce
Xunit             unit      bus       vss    vss    npn13G2 Nx=1                    $ 200 uA a unit of Nx in every sink at 100 uA in
Xhelper           vdd33     helper    bus    vss    sg13_hv_nmos w=10u l=0.5u       $ NMOS follower, no breakdown at 2.7 V
Xbleed            bus       vss       vss           rppd w=0.5u l=7.51u             $ 4 kohm sinks avalanche base current

* ------------------------------------------------------------------------------
* Master latch
* ------------------------------------------------------------------------------
Xmaster_load_p    vdd33     master_p  vss           rppd w=2u l=2.06u               $ 300 ohm, 0.24 V swing at 100 uA in
Xmaster_load_n    vdd33     master_n  vss           rppd w=2u l=2.06u               $ 300 ohm, 0.24 V swing at 100 uA in
Xmaster_sense_p   master_n  slave_follow_n master_track vss npn13G2 Nx=1            $ 0.8 mA switched
Xmaster_sense_n   master_p  slave_follow_p master_track vss npn13G2 Nx=1            $ 0.8 mA switched
Xmaster_hold_p    master_n  master_follow_p master_hold vss npn13G2 Nx=1            $ 0.8 mA switched
Xmaster_hold_n    master_p  master_follow_n master_hold vss npn13G2 Nx=1            $ 0.8 mA switched
Xmaster_clock_p   master_track in_p master_tail vss npn13G2 Nx=1                    $ 0.8 mA switched
Xmaster_clock_n   master_hold  in_n master_tail vss npn13G2 Nx=1                    $ 0.8 mA switched
Xmaster_tail      master_tail bus     vss    vss    npn13G2 Nx=4                    $ 0.8 mA

* master followers
Xmaster_follower_p vdd33    master_p  master_follow_p vss npn13G2 Nx=1              $ 0.4 mA, drives one latch
Xmaster_follower_n vdd33    master_n  master_follow_n vss npn13G2 Nx=1              $ 0.4 mA, drives one latch
Xmaster_ballast_p master_follow_p master_sink_p vss rppd w=1u l=7.9u                $ 2.1 kohm, takes 0.84 V off the sink Vce
Xmaster_ballast_n master_follow_n master_sink_n vss rppd w=1u l=7.9u                $ 2.1 kohm, takes 0.84 V off the sink Vce
Xmaster_sink_p    master_sink_p bus   vss    vss    npn13G2 Nx=2                    $ 0.4 mA
Xmaster_sink_n    master_sink_n bus   vss    vss    npn13G2 Nx=2                    $ 0.4 mA

* ------------------------------------------------------------------------------
* Slave latch
* ------------------------------------------------------------------------------
Xslave_load_p     vdd33     slave_p   vss           rppd w=2u l=2.06u               $ 300 ohm, 0.24 V swing at 100 uA in
Xslave_load_n     vdd33     slave_n   vss           rppd w=2u l=2.06u               $ 300 ohm, 0.24 V swing at 100 uA in
Xslave_sense_p    slave_n   master_follow_p slave_track vss npn13G2 Nx=1            $ 0.8 mA switched
Xslave_sense_n    slave_p   master_follow_n slave_track vss npn13G2 Nx=1            $ 0.8 mA switched
Xslave_hold_p     slave_n   slave_follow_p  slave_hold  vss npn13G2 Nx=1            $ 0.8 mA switched
Xslave_hold_n     slave_p   slave_follow_n  slave_hold  vss npn13G2 Nx=1            $ 0.8 mA switched
Xslave_clock_p    slave_track in_n slave_tail vss npn13G2 Nx=1                      $ 0.8 mA switched
Xslave_clock_n    slave_hold  in_p slave_tail vss npn13G2 Nx=1                      $ 0.8 mA switched
Xslave_tail       slave_tail bus      vss    vss    npn13G2 Nx=4                    $ 0.8 mA

* slave followers and output at the clock level of the next stage
Xslave_follower_p vdd33     slave_p   slave_follow_p vss npn13G2 Nx=1               $ 0.4 mA, drives the master and the next stage
Xslave_follower_n vdd33     slave_n   slave_follow_n vss npn13G2 Nx=1               $ 0.4 mA, drives the master and the next stage
Xslave_shift_p    slave_follow_p out_p vss          rppd w=1u l=3.62u               $ 1 kohm, 0.4 V shift at 100 uA in
Xslave_shift_n    slave_follow_n out_n vss          rppd w=1u l=3.62u               $ 1 kohm, 0.4 V shift at 100 uA in
Xslave_speed_p    slave_follow_p out_p cap_cmim w=5.8u l=5.8u                       $ 50 fF bypass of the shift
Xslave_speed_n    slave_follow_n out_n cap_cmim w=5.8u l=5.8u                       $ 50 fF bypass of the shift
Xslave_ballast_p  out_p     slave_sink_p vss        rppd w=1u l=4.4u                $ 1.2 kohm, takes 0.48 V off the sink Vce
Xslave_ballast_n  out_n     slave_sink_n vss        rppd w=1u l=4.4u                $ 1.2 kohm, takes 0.48 V off the sink Vce
Xslave_sink_p     slave_sink_p bus    vss    vss    npn13G2 Nx=2                    $ 0.4 mA
Xslave_sink_n     slave_sink_n bus    vss    vss    npn13G2 Nx=2                    $ 0.4 mA

* Every current, swing and shift scales with ib. At 143 uA (stage 2) the
* swing is 0.34 V and the shift 0.57 V, and the ballasts still leave each
* sink at least 0.45 V at hbt wcs and -40 C.

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Xwire_in_p        in_p      vss       cparasitic c=5f
Xwire_in_n        in_n      vss       cparasitic c=5f
Xwire_master_p    master_p  vss       cparasitic c=3f
Xwire_master_n    master_n  vss       cparasitic c=3f
Xwire_mfollow_p   master_follow_p vss cparasitic c=4f
Xwire_mfollow_n   master_follow_n vss cparasitic c=4f
Xwire_slave_p     slave_p   vss       cparasitic c=3f
Xwire_slave_n     slave_n   vss       cparasitic c=3f
Xwire_sfollow_p   slave_follow_p vss  cparasitic c=4f
Xwire_sfollow_n   slave_follow_n vss  cparasitic c=4f
Xwire_out_p       out_p     vss       cparasitic c=5f
Xwire_out_n       out_n     vss       cparasitic c=5f

.ends div2_hbt
