.. ------------------------------------------------------------------------------
.. layout.rst    drawn first divider datasheet
.. ------------------------------------------------------------------------------

=====================
Drawn first divider
=====================

1. Design
=========

The input buffer and the first static CML divide-by-2 (div2_first) are the
one drawn block of daystar-clock. layout/div2_first.py places the kit's
KLayout PCells (npn13G2 with its Nx, rppd, cmim, pmosHV, nmosHV, ntap1 and
ptap1) from the device list of circuits/div2_first.spice and draws the
wires between them. `make layout` runs it with $PYTHON_EXE and writes
build/gds/div2_first.gds, which is built and never committed, and the
picture doc/plots/layout_div2_first.png.

The floorplan follows the signal from left to right. The two input coupling
capacitors sit on the left edge, at the tank side, with in_p and in_n
labelled on their top plates. The two gain stages, the clock followers, and
the master and slave latches with their followers follow, and out_p and
out_n are labelled on the output speed capacitors at the right edge. The p
devices lie above the differential axis and the n devices are their mirror
images below it. Tails, sinks and the common resistors sit on the axis row,
and the bias devices share the bottom row. Each pin climbs to a Metal3
trunk in the channel above or below its row, and a net that uses more than
one channel gets a vertical Metal4 lane. vdd33 and vss run on 3 um trunks
and lanes, with three vias where a supply stub meets its trunk.

.. image:: plots/layout_div2_first.png
   :width: 600

2. Sign-off
===========

signoff/div2_first.toml signs the block off alone, with the locked row
divide_alone and the project's row input_load. The divide bench
(benches/divide.sp) drives the block from a 300 mVpp differential sine
around vdd through 50 ohm a side, with ideal 100 and 143 uA references,
loads it with a div2_hbt and prints the divide ratio. The input_load bench
drives both tank nodes in antiphase at 16 GHz and prints the larger
capacitance that the block adds to either node. Both receivers together may
add 40 fF to a tank node, and out_buffer's coupling capacitor takes about
14 fF of it, so input_load holds the block to 26 fF.

In signoff/pll.toml, div2_first carries its layout key, so every bench that
holds it (div2_range, the loop, the model and the rest) simulates the
extraction that signoff writes from the GDS (capacitance only, with
coupling).

The figures of the drawn block are listed below, from
`signoff run signoff/div2_first.toml --only drc,lvs,pex` on commit
d0bbb66.

===========================  ============================
Figure                       Value
===========================  ============================
Size                         206.02 x 118.03 um
Area                         24,317 um2
DRC errors (both kit decks)  0
LVS                          match, 69 devices, 7 ports
Wiring capacitance           705 fF in all
===========================  ============================

The wiring of the nets that set the speed was read from the extracted
netlist of the same commit and is listed below.

=====================  ===============
Net                    Wiring (fF)
=====================  ===============
in_p, in_n             1.9, 1.9
base_p, base_n         7.5, 7.0
buffer_p to buffer_n   13.0 (coupling)
clock_p, clock_n       39.4, 39.7
master_tail            18.8
slave_tail             13.8
out_p, out_n           7.1, 5.6
=====================  ===============

3. Extracted block against its schematic
========================================

The extracted block was compared with its schematic, which holds no wire
loads, at typ with the divide and input_load benches
(`signoff sim -j 1 signoff/div2_first.toml divide --corner typ --at fin=F`,
with and without --schematic, on commit d0bbb66). The highest input
frequency is the highest of the frequencies run that still divides by two
at both -40 and 125 C.

==============================  ===========  ===========
Figure at typ                   Schematic    Extracted
==============================  ===========  ===========
Highest input that divides      64 GHz       24 GHz
First input that fails          72 GHz       28 GHz
Supply current, -40 C           9.37 mA      9.44 mA
Supply current, 125 C           9.66 mA      9.69 mA
Load on a tank node (16 GHz)    10.9 fF      14.2 fF
==============================  ===========  ===========

The wiring cuts the block's top frequency from 64 to 24 GHz at typ, and
the failure starts at 125 C. The clock nets carry 39 fF each against the
8 fF that the schematic once estimated, and the 0.6 mA clock followers
slew them slowly. The buffer outputs run side by side, so their 13 fF of
coupling counts twice for a differential swing. divide_alone still holds
at 20 GHz at slow (ratio 2 at -40 and 125 C on the same commit), so the
specification is met, with 1.2 times margin in frequency at typ.

The current moves by less than 1%, as the bias is set by the mirrors and
not by the wiring.
