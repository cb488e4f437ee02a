* ------------------------------------------------------------------------------
* loop_filter.spice    passive second-order loop filter
* ------------------------------------------------------------------------------
.subckt loop_filter vctrl vss

* ------------------------------------------------------------------------------
* Zero branch
* ------------------------------------------------------------------------------

* C1 is three times the size that a 10 MHz loop with 0.4 pF at vctrl needs
* for 55 degrees without delay, to buy back the 9 degrees that 2.5 ns of loop
* delay and sampling cost at slow. R1 shorter than 46 um left the whole loop
* with no initial solution at fast, so R1 is set by its width. The pump moves
* 1.07 to 1.23 times its settled gain in the cycles after a phase step,
* because its AC-coupled gates follow the pulse widths over a few cycles, and
* the loop is set by that step gain, so R1 is about 1/1.08 of the 11.9 kohm
* that the settled gain was sized with.
Xr1    vctrl  zero   vss    rppd w=1.08u l=46u                     $ R1 11.0 kohm at typ
Xc1a   zero   vss    cap_cmim w=58.3u l=58.3u                      $ C1 15.3 pF, three 5.1 pF units
Xc1b   zero   vss    cap_cmim w=58.3u l=58.3u
Xc1c   zero   vss    cap_cmim w=58.3u l=58.3u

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
