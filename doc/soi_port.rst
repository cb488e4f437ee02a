Porting the static divider from SOI CMOS to npn13G2
====================================================

1. Design
---------

The divider chain keeps the structure of the static CML divide-by-2 described
in "A Power-Efficient 33 GHz 2:1 Static Frequency Divider in 0.12-um SOI CMOS"
(IEEE Radio Frequency Integrated Circuits Symposium 2003, section II). A master
and a slave CML latch sit in series, the slave's output is crossed back to the
master's input, each latch has resistor loads, and its tail current comes from a
current mirror. In the PLL the same scheme is built on npn13G2 HBTs from the
3.3 V supply, as div2_first (input buffer and first stage) and div2_hbt
(stages 2 to 4).

The SOI divider reached 33 GHz at a 2.4 V supply with a 700 mVpp latch swing
(sections II and IV). These figures are quoted as context only. The PLL needs
division from 2 to 20 GHz at 300 mVpp differential input at every corner, so the
port is driven by headroom, bias accuracy and low-frequency behaviour rather
than by top speed.

2. What carries over
--------------------

The elements below are taken over from the SOI design unchanged in function.

==============  ======================================  ======================================
Element         SOI CMOS divider                        npn13G2 divider
==============  ======================================  ======================================
Latch           classic CML latch, NFET clock (30 um)   clock, sense and hold pairs of npn13G2,
                and data (10 um) pairs                  Nx=1 each
Feedback        slave output crossed to the master      slave followers crossed to the master
Loads           400 ohm polysilicon                     rppd, 250 ohm in div2_first and
                                                        300 ohm in div2_hbt
Tail currents   current sources set by a mirror         npn13G2 sinks on one bias bus
Latch swing     700 mVpp                                0.3 V a side in div2_first, 0.24 to
                                                        0.34 V a side in div2_hbt
==============  ======================================  ======================================

3. What changes
---------------

3.1 Level shifting
~~~~~~~~~~~~~~~~~~

The SOI design connects its latches in series with no level-shifting stage
(section II). That suits NFETs, whose clock pair only needs its drain above its
gate less a threshold, and in SOI the stacked devices suffer no body effect
(section IV). An HBT clock pair saturates when its collector falls more than a
few hundred millivolts below its base. Each latch output therefore goes through
an emitter follower, which places the data inputs one Vbe below the latch
output. The slave followers go on through a 0.5 V rppd shift, bypassed by a
50 fF cap_cmim for speed, to the clock inputs of the next stage. The clock pair
then keeps 0.4 to 0.5 V of Vce while it conducts.

3.2 Supply and stack
~~~~~~~~~~~~~~~~~~~~

The SOI stack of three transistors ran from 1 to 2.4 V (section IV). The HBT
stack holds a follower, a data pair, a clock pair and a tail, each costing about
one Vbe or a saturation margin, so the divider runs from vdd33. The extremes of
the stack over the typ, slow and fast corners at -40 and 125 C are listed below
(schematic, div2 testbench at fin = 10 GHz, first three stages).

========================================  ======  ======================
Quantity                                  Value   Where
========================================  ======  ======================
least latch tail Vce                      0.53 V  stage 3, slow, -40 C
least clock pair Vce while conducting     0.39 V  stage 1, fast, -40 C
least sink Vce                            0.45 V  stage 2, slow, -40 C
largest Vce of a clock follower           1.95 V  stage 1, slow, -40 C
largest Vce of a data pair or a sink      1.90 V  slow -40 C, fast 125 C
========================================  ======  ======================

3.3 Breakdown
~~~~~~~~~~~~~

The SOI divider could run from up to 2.6 V without stressing its devices,
because three transistors share the supply (section IV). npn13G2 breaks down
near 1.7 V of Vce with its base open, well below vdd33. Every current sink
therefore carries an rppd ballast in its collector, which keeps its Vce between
0.45 and 1.9 V over the corners. The sink bases share a bus driven by an NMOS
follower and held down by a 4 kohm bleed, so reversed base current from
avalanche cannot drive the bus up. The data pairs and the clock followers still
reach 1.9 to 1.95 V, which is acceptable only because their bases are driven
from followers or load resistors of low impedance.

3.4 Bias
~~~~~~~~

The beta of npn13G2 varies from about 210 at the slow corner and 125 C to over
1000 at the fast corner and -40 C. A plain mirror from the 100 uA reference would
lose up to 40% of the tail currents to base current. The reference is therefore
copied once through a PMOS mirror into a unit reference of 200 uA for each Nx,
whose bus is buffered by the NMOS follower. Every sink runs at that density, and
each tail is an integer Nx.

3.5 Input
~~~~~~~~~

The SOI divider took its clock from RF pads (section III). div2_first is
AC-coupled to the oscillator tank through 40 fF of cap_cmim on each side and
biases its own inputs one Vbe below vdd33. Two resistively loaded gain stages
(1.2 mA and 2 mA, 0.4 V swing each) square up the input. A 2 GHz sine of
300 mVpp crosses zero so slowly that a single stage left both latches
transparent at once, and the loop then raced.

4. Results
----------

The figures below come from the schematic in the div2 testbench, where `ratio`
counts crossings with 100 mV of hysteresis at the second stage's clock input.
Two sets were run. In the first, the bias block was replaced by an ideal
100 uA reference into a PMOS mirror from vdd25. The second holds the project's
bias block. With it the testbench finds no DC solution at -40 C at the typ and
slow corners (the bias block alone has none at slow, -40 C), so those ten runs
gave no figure. Neither set is from an extracted layout.

==============================  ================================================
Quantity                        Value
==============================  ================================================
divide ratio, ideal reference   2 at 2, 5, 10, 16 and 20 GHz, at typ, slow and
                                fast, each at -40 and 125 C
divide ratio, bias block        2 at the same frequencies at typ 125 C, slow
                                125 C, fast -40 C and fast 125 C
second-stage input swing        406 to 682 mVpp differential
ratio at 150 mVpp input         2 at 2 and 20 GHz, ideal reference, typ, slow
                                and fast at -40 and 125 C
ratio at 25 GHz, 300 mVpp       2, ideal reference, same corners
tank load of div2_first         16.2 fF in parallel with 4.3 kohm at 16 GHz (typ)
div2_first supply current       9.6 mA at typ, 27 C (31.5 mW)
div2_hbt supply current         3.8 mA at 100 uA and 5.2 mA at 143 uA in (typ)
==============================  ================================================
