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
14 fF of it, so input_load holds the block to 26 fF. Most of the block's
share sits behind its 40 fF coupling capacitors, so the row is set off by
wiring on in_p and in_n: with 20 fF added to each input pin in a scratch
copy of the schematic, the bench read 31.0 fF at typ and the row missed
(`signoff sim -j 1 signoff/div2_first.toml input_load --corner typ
--schematic`).

In signoff/pll.toml, div2_first carries its layout key, so every bench that
holds it (div2_range, the loop, the model and the rest) simulates the
extraction that signoff writes from the GDS (capacitance only, with
coupling).

The figures of the drawn block are listed below, from
`signoff run signoff/div2_first.toml --only drc,lvs,pex` on commit
72b9137.

===========================  ============================
Figure                       Value
===========================  ============================
Size                         206.02 x 115.03 um
Area                         23,698 um2
DRC errors (both kit decks)  0
LVS                          match, 69 devices, 7 ports
Wiring capacitance           614 fF in all
===========================  ============================

The wiring of the nets that set the speed was read from the extracted
netlists of commits d0bbb66 (the first drawn state) and 72b9137 and is
listed below, in fF.

=========================  ===========  ===========
Net                        d0bbb66      72b9137
=========================  ===========  ===========
clock_p, clock_n           39.4, 39.7   24.2, 18.1
clock_p to clock_n         5.0          none
buffer_p, buffer_n         22.6, 28.1   14.0, 15.5
buffer_p to buffer_n       12.9         0.75
master_tail, slave_tail    18.8, 13.8   10.8, 12.2
=========================  ===========  ===========

The clock transistor of each latch whose base is clock_p sits in the p
row and its mirror in the n row, so neither clock net crosses the axis.
The clock pairs stand next to the clock followers, and the lanes of a
differential pair are kept 3 um apart.

3. Extracted block against its schematic
========================================

The extracted block was compared with its schematic, which holds no wire
loads, at typ with the divide and input_load benches
(`signoff sim -j 1 signoff/div2_first.toml divide --corner typ --at fin=F`,
with and without --schematic). The highest input frequency is the highest
of the frequencies run, in steps of 4 GHz above 20 GHz, that still divides
by two at both -40 and 125 C. The schematic's figures are from the
schematic as it stands since commit 0361fff, and the extracted ones from
the first drawn state (d0bbb66) and from 72b9137.

==============================  ===========  ===========  ===========
Figure at typ                   Schematic    d0bbb66      72b9137
==============================  ===========  ===========  ===========
Highest input that divides      64 GHz       24 GHz       36 GHz
First input that fails          72 GHz       28 GHz       40 GHz
Supply current, -40 C           9.37 mA      9.44 mA      9.45 mA
Supply current, 125 C           9.66 mA      9.69 mA      9.69 mA
Load on a tank node (16 GHz)    10.9 fF      14.2 fF      14.9 fF
==============================  ===========  ===========  ===========

Every failure starts at 125 C, where the HBTs are slowest. The wiring
takes the block's top frequency from 64 GHz on the schematic to 36 GHz
drawn, 1.8 times the 20 GHz that the specification asks. The first drawn
state divided only to 24 GHz (Design failures, section 31). The nets that
now limit it are the slave followers' outputs, which carry about 27 to
29 fF each, of which about 5 fF couples to the opposite clock net.

The current moves by less than 1%, as the bias is set by the mirrors and
not by the wiring. The currents of 72b9137 were read at 32 GHz.

4. Back in the loop
===================

In the clean-clone CI run of 209d2cf, every bench of signoff/pll.toml
that holds div2_first simulated its extraction, and the rows held as they
did on schematics alone (the clean-clone CI runs of 2960505 and, for the
model rows, 40efebc):

==================  ===================  ===================
Row                 Schematics           Extracted div2_first
==================  ===================  ===================
lock_typ            3.962 ps             0.888 ps
lock_corners        10.007 ps, slow      11.884 ps, slow
model_agreement     16.90 %, slow        13.35 %, typ
power               117.49 mW            117.66 mW
bandwidth           9.284 MHz, typ       8.916 MHz, typ
phase_margin        52.07 deg, slow      51.99 deg, slow
div2_range          2 at every point     2 at every point
ref_spur            -42.38 dBc, slow     -44.60 dBc, slow
==================  ===================  ===================

phase_margin misses at slow on both netlists and stands in
signoff/pending. At fast the decks that hold the oscillator with its four
dividers found no operating point with the extraction; they fall back to
ngspice's ramped transient or to another start of vdd33 (Design failures,
section 32).
