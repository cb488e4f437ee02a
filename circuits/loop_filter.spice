* ------------------------------------------------------------------------------
* loop_filter.spice    passive second-order loop filter
* ------------------------------------------------------------------------------
.subckt loop_filter vctrl vss

* ------------------------------------------------------------------------------
* Zero branch
* ------------------------------------------------------------------------------

Xr1    vctrl  zero   vss    rppd w=1u l=49.9u                      $ R1 12.9 kohm at typ
Xc1    zero   vss    cap_cmim w=58.3u l=58.3u                      $ C1 5.1 pF

* ------------------------------------------------------------------------------
* Shunt capacitor
* ------------------------------------------------------------------------------

* The pump (0.26 pF) and the oscillator (0.10 to 0.12 pF) already exceed the
* 0.32 pF planned at vctrl, so C2 is kept at a token size.
Xc2    vctrl  vss    cap_cmim w=5u l=5u                            $ 40 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw1    vctrl  vss    cparasitic c=10f                              $ filter to pump and oscillator
Xw2    zero   vss    cparasitic c=5f                               $ R1 to C1

.ends loop_filter
