* ------------------------------------------------------------------------------
* div2_first.spice    input buffer and first CML divide-by-2
* ------------------------------------------------------------------------------
.subckt div2_first in_p in_n out_p out_n ib vdd33 vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xreference        ib        ib        vss    vss    npn13G2 Nx=1                    $ diode reference, 100 uA in
Xcopy             copy      ib        vss    vss    npn13G2 Nx=1                    $ 1:1 copy of the reference
Xcopy_ballast     mirror    copy      vss           rppd w=0.5u l=23.07u            $ 12 kohm keeps the copy below BVceo
Xmirror_in        mirror    mirror    vdd33  vdd33  sg13_hv_pmos w=10u l=0.5u          $ small gate, so the mirror settles in 2 ns
Xmirror_out       helper    mirror    vdd33  vdd33  sg13_hv_pmos w=10u l=0.5u m=2      $ 200 uA into the unit reference
Xunit_ballast     helper    unit      vss           rppd w=1u l=11.4u               $ 3 kohm, takes 0.6 V off the unit Vce
Xunit             unit      bus       vss    vss    npn13G2 Nx=1                    $ 200 uA a unit of Nx in every sink
Xhelper           vdd33     helper    bus    vss    sg13_hv_nmos w=10u l=0.5u       $ 40 uA of sink base current at hbt wcs
Xbleed            bus       vss       vss           rppd w=0.5u l=7.51u             $ 4 kohm sinks avalanche base current

* An HBT beta helper sits at 2.7 V Vce with a high-impedance base and breaks
* down at fast 125 C, so the helper is an NMOS follower.

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------
Xinput_cap_p      in_p      base_p    cap_cmim w=5.2u l=5.2u                         $ 40 fF, loads each tank node by 16 fF
Xinput_cap_n      in_n      base_n    cap_cmim w=5.2u l=5.2u                         $ 40 fF, loads each tank node by 16 fF
Xinput_bias_p     base_p    input_ref vss           rppd w=0.5u l=38.6u             $ 20 kohm, high-pass corner near 0.2 GHz
Xinput_bias_n     base_n    input_ref vss           rppd w=0.5u l=38.6u             $ 20 kohm, high-pass corner near 0.2 GHz
Xinput_ref        vdd33     vdd33     input_ref vss npn13G2 Nx=1                    $ inputs sit one Vbe below vdd33
Xinput_ref_load   input_ref vss       vss           rppd w=0.5u l=23.07u            $ 12 kohm, 200 uA

* first gain stage
Xinput_p          input_n   base_p    input_tail vss npn13G2 Nx=1                   $ 1.2 mA switched, low input capacitance
Xinput_n          input_p   base_n    input_tail vss npn13G2 Nx=1                   $ 1.2 mA switched, low input capacitance
Xinput_ballast    input_tail input_sink vss         rppd w=2u l=3.29u               $ 458 ohm, takes 0.55 V off the sink Vce
Xinput_sink       input_sink bus      vss    vss    npn13G2 Nx=6                    $ 1.2 mA
Xinput_common     vdd33     input_top vss           rppd w=4u l=9.45u               $ 625 ohm, 0.75 V down to bias the second stage
Xinput_load_p     input_top input_p   vss           rppd w=4u l=4.91u               $ 333 ohm, 0.4 V swing
Xinput_load_n     input_top input_n   vss           rppd w=4u l=4.91u               $ 333 ohm, 0.4 V swing

* second gain stage
Xbuffer_p         buffer_n  input_p   buffer_tail vss npn13G2 Nx=1                  $ 2 mA switched, near peak fT
Xbuffer_n         buffer_p  input_n   buffer_tail vss npn13G2 Nx=1                  $ 2 mA switched, near peak fT
Xbuffer_ballast   buffer_tail buffer_sink vss       rppd w=4u l=3.23u               $ 225 ohm, takes 0.45 V off the sink Vce
Xbuffer_sink      buffer_sink bus     vss    vss    npn13G2 Nx=10                   $ 2 mA
Xbuffer_common    vdd33     buffer_top vss          rppd w=4u l=3.23u               $ 225 ohm, 0.45 V down to the clock level
Xbuffer_load_p    buffer_top buffer_p vss           rppd w=4u l=2.84u               $ 200 ohm, 0.4 V swing
Xbuffer_load_n    buffer_top buffer_n vss           rppd w=4u l=2.84u               $ 200 ohm, 0.4 V swing

* Two gain stages square up a 300 mVpp sine. With one stage, a 2 GHz input
* crossed zero so slowly that both latches were open together and the loop raced.

* clock followers
Xclock_follower_p vdd33     buffer_p  clock_p vss   npn13G2 Nx=1                    $ 0.6 mA into both clock pairs
Xclock_follower_n vdd33     buffer_n  clock_n vss   npn13G2 Nx=1                    $ 0.6 mA into both clock pairs
Xclock_ballast_p  clock_p   clock_sink_p vss        rppd w=1u l=4.59u               $ 1.25 kohm, takes 0.75 V off the sink Vce
Xclock_ballast_n  clock_n   clock_sink_n vss        rppd w=1u l=4.59u               $ 1.25 kohm, takes 0.75 V off the sink Vce
Xclock_sink_p     clock_sink_p bus    vss    vss    npn13G2 Nx=3                    $ 0.6 mA
Xclock_sink_n     clock_sink_n bus    vss    vss    npn13G2 Nx=3                    $ 0.6 mA

* ------------------------------------------------------------------------------
* Master latch
* ------------------------------------------------------------------------------
Xmaster_load_p    vdd33     master_p  vss           rppd w=4u l=3.62u               $ 250 ohm, 0.3 V swing
Xmaster_load_n    vdd33     master_n  vss           rppd w=4u l=3.62u               $ 250 ohm, 0.3 V swing
Xmaster_sense_p   master_n  slave_follow_n master_track vss npn13G2 Nx=1            $ 1.2 mA switched
Xmaster_sense_n   master_p  slave_follow_p master_track vss npn13G2 Nx=1            $ 1.2 mA switched
Xmaster_hold_p    master_n  master_follow_p master_hold vss npn13G2 Nx=1            $ 1.2 mA switched
Xmaster_hold_n    master_p  master_follow_n master_hold vss npn13G2 Nx=1            $ 1.2 mA switched
Xmaster_clock_p   master_track clock_p master_tail vss npn13G2 Nx=1                 $ 1.2 mA switched
Xmaster_clock_n   master_hold  clock_n master_tail vss npn13G2 Nx=1                 $ 1.2 mA switched
Xmaster_tail      master_tail bus     vss    vss    npn13G2 Nx=6                    $ 1.2 mA

* master followers
Xmaster_follower_p vdd33    master_p  master_follow_p vss npn13G2 Nx=1              $ 0.4 mA, drives one latch
Xmaster_follower_n vdd33    master_n  master_follow_n vss npn13G2 Nx=1              $ 0.4 mA, drives one latch
Xmaster_ballast_p master_follow_p master_sink_p vss rppd w=1u l=11.4u               $ 3 kohm, takes 1.2 V off the sink Vce
Xmaster_ballast_n master_follow_n master_sink_n vss rppd w=1u l=11.4u               $ 3 kohm, takes 1.2 V off the sink Vce
Xmaster_sink_p    master_sink_p bus   vss    vss    npn13G2 Nx=2                    $ 0.4 mA
Xmaster_sink_n    master_sink_n bus   vss    vss    npn13G2 Nx=2                    $ 0.4 mA

* ------------------------------------------------------------------------------
* Slave latch
* ------------------------------------------------------------------------------
Xslave_load_p     vdd33     slave_p   vss           rppd w=4u l=3.62u               $ 250 ohm, 0.3 V swing
Xslave_load_n     vdd33     slave_n   vss           rppd w=4u l=3.62u               $ 250 ohm, 0.3 V swing
Xslave_sense_p    slave_n   master_follow_p slave_track vss npn13G2 Nx=1            $ 1.2 mA switched
Xslave_sense_n    slave_p   master_follow_n slave_track vss npn13G2 Nx=1            $ 1.2 mA switched
Xslave_hold_p     slave_n   slave_follow_p  slave_hold  vss npn13G2 Nx=1            $ 1.2 mA switched
Xslave_hold_n     slave_p   slave_follow_n  slave_hold  vss npn13G2 Nx=1            $ 1.2 mA switched
Xslave_clock_p    slave_track clock_n slave_tail vss npn13G2 Nx=1                   $ 1.2 mA switched
Xslave_clock_n    slave_hold  clock_p slave_tail vss npn13G2 Nx=1                   $ 1.2 mA switched
Xslave_tail       slave_tail bus      vss    vss    npn13G2 Nx=6                    $ 1.2 mA

* slave followers and output at the clock level of the next stage
Xslave_follower_p vdd33     slave_p   slave_follow_p vss npn13G2 Nx=1               $ 0.6 mA, drives the master and the next stage
Xslave_follower_n vdd33     slave_n   slave_follow_n vss npn13G2 Nx=1               $ 0.6 mA, drives the master and the next stage
Xslave_shift_p    slave_follow_p out_p vss          rppd w=1u l=2.97u               $ 833 ohm, 0.5 V shift
Xslave_shift_n    slave_follow_n out_n vss          rppd w=1u l=2.97u               $ 833 ohm, 0.5 V shift
Xslave_speed_p    slave_follow_p out_p cap_cmim w=5.8u l=5.8u                       $ 50 fF bypass of the shift
Xslave_speed_n    slave_follow_n out_n cap_cmim w=5.8u l=5.8u                       $ 50 fF bypass of the shift
Xslave_ballast_p  out_p     slave_sink_p vss        rppd w=1u l=4.59u               $ 1.25 kohm, takes 0.75 V off the sink Vce
Xslave_ballast_n  out_n     slave_sink_n vss        rppd w=1u l=4.59u               $ 1.25 kohm, takes 0.75 V off the sink Vce
Xslave_sink_p     slave_sink_p bus    vss    vss    npn13G2 Nx=3                    $ 0.6 mA
Xslave_sink_n     slave_sink_n bus    vss    vss    npn13G2 Nx=3                    $ 0.6 mA

.ends div2_first
