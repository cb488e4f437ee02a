* ------------------------------------------------------------------------------
* coil.spice    centre-tapped tank coil, pi model
* ------------------------------------------------------------------------------
.subckt coil p n ct vss

* ------------------------------------------------------------------------------
* Series branch
* ------------------------------------------------------------------------------

* Ideal elements are used here because the kit has no inductor model.
L_p p     mid_p 250p   $ half of 500 pH differential
L_n n     mid_n 250p   $ half of 500 pH differential
R_p mid_p ct    2.513  $ 5.03 ohm in all, Q = 10 at 16 GHz
R_n mid_n ct    2.513  $ 5.03 ohm in all, Q = 10 at 16 GHz

* ------------------------------------------------------------------------------
* Oxide and substrate
* ------------------------------------------------------------------------------

C_oxide_p     p           substrate_p 8f   $ oxide under each half of the winding
C_oxide_n     n           substrate_n 8f   $ oxide under each half of the winding
R_substrate_p substrate_p vss         500  $ substrate loss, branch Q of 2.5 at 16 GHz
R_substrate_n substrate_n vss         500  $ substrate loss, branch Q of 2.5 at 16 GHz

.ends coil
