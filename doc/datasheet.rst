.. ------------------------------------------------------------------------------
.. datasheet.rst    transmit PLL datasheet
.. ------------------------------------------------------------------------------

===========================
daystar-clock datasheet
===========================

1. Overview
===========

daystar-clock is a 16 GHz integer-N charge-pump PLL on IHP SG13G2. It clocks
the transmit side of a 32 Gb/s half-rate serializer. A 500 MHz reference
(487.5 to 512.5 MHz) is multiplied by N = 32, so the output spans 15.6 to
16.4 GHz.

A cross-coupled npn13G2 LC oscillator with a 4-bit capacitor bank and
offset-biased varactor slices drives a CML output buffer to the serializer and
the feedback divider. The divider is four static CML divide-by-2 stages on
npn13G2 HBTs (div2_first with its input buffer, then three div2_hbt), a
CML-to-CMOS converter and a CMOS divide-by-2, so N is /2 /2 /2 /2 in CML and
then /2 in CMOS. The static CML divider, with master and slave latches in
series and the slave's output crossed back to the master, is the signature
of the design. A tri-state PFD on 1.2 V drives a charge pump of steered
pairs with always-on sources, whose gates are AC-coupled from identical
1.2 V drivers, into a passive second-order filter. Two CMOS divide-by-4 stages give ref4 and fb4 to
the control logic (rtl/, Control logic datasheet), which brings the blocks up,
searches the 16 bands, sets the pump trim from the band code and detects lock
by slip and by the phase monitor's flag. The logic is placed and routed by
the stock OpenROAD flow on the kit's standard cells (Logic flow): 1460 cells
with 247 flip-flops, 25777 um2 of cells in a 75592 um2 die at 45.2%
utilisation, in 483 s on one core, with 1.579 ns of setup and 0.110 ns of
hold slack at its slow and fast corners (the clean-clone CI run of 43b0729).

Every block is a hand-written SPICE subcircuit on the kit's devices with
estimated wire loads, except div2_first, which is drawn (Drawn first
divider datasheet) and simulated from its extracted layout in every bench.
The other transistor figures come from schematic simulation in ngspice 45. The
bandwidth, phase margin, jitter and cold-start figures come from the loop
model, fitted to block simulations at each corner, and the jitter figure is
an estimate.

2. Ports
========

The ports of pll_top are listed below. The 1.2 V control inputs are static
levels, and each passes through its own level_shift to 2.5 V.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Port
     - Direction
     - Level
     - Description
   * - ref
     - in
     - 1.2 V CMOS
     - Reference clock, 487.5 to 512.5 MHz, to the PFD and to the ref4
       divider
   * - clk_p, clk_n
     - out
     - CML, vdd25
     - Output clock, 15.6 to 16.4 GHz, at least 400 mVpp differential into
       100 fF on each side (serializer clock input)
   * - fb
     - out
     - 1.2 V CMOS
     - Feedback clock, output frequency / 32, also the PFD's fb input
   * - fb4
     - out
     - 1.2 V CMOS
     - fb / 4, the clock that the band search counts
   * - ref4
     - out
     - 1.2 V CMOS
     - ref / 4, 125 MHz, the clock of the control logic
   * - vctrl
     - analog
     - 0.6 to 1.8 V
     - Oscillator control voltage at the loop filter, a port so that
       testbenches can preset and observe it
   * - band_in0 to band_in3
     - in
     - 1.2 V static
     - Oscillator band, band_in3 is the MSB and code 15 gives the highest
       frequency
   * - trim_in0 to trim_in3
     - in
     - 1.2 V static
     - Pump current trim, trim_in3 is the MSB,
       Icp = Inom x (1 + (trim - 8) / 32), Inom the gain at code 8
   * - hold_in
     - in
     - 1.2 V static
     - High ties vctrl to vmid (1.2 V) and steers both pump currents to the
       replica node
   * - en_in
     - in
     - 1.2 V static
     - Bias enable, high is on
   * - vdd25
     - supply
     - 2.5 V
     - Oscillator, output buffer, bias, charge pump, level shifters, and
       the coil's centre tap
   * - vdd33
     - supply
     - 3.3 V
     - HBT divider chain
   * - vdd12
     - supply
     - 1.2 V
     - Converter, CMOS dividers, PFD, level shifter inputs
   * - vss
     - supply
     - 0 V
     - Ground

3. Supplies and power budget
============================

Each supply is within 5% of its nominal value, over -40 to 125 C. The corners
that sign-off runs are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap, hbt
     - vdd25
     - vdd33
     - vdd12
     - Temperature
   * - typ
     - tt
     - typ
     - 2.5 V
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow
     - ss
     - wcs
     - 2.375 V
     - 3.135 V
     - 1.14 V
     - 125 C
   * - fast
     - ff
     - bcs
     - 2.625 V
     - 3.465 V
     - 1.26 V
     - -40 C

The power budget at the typical corner is listed below. It is a budget, not a
measurement, and it is held against the specification's limit of 150 mW at
typical.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Budget current
     - Budget power
   * - vco
     - 2.5 V
     - 5 mA
     - 12.5 mW
   * - out_buffer
     - 2.5 V
     - 8 mA
     - 20 mW
   * - bias, charge_pump, level_shift
     - 2.5 V
     - 2.5 mA
     - 6 mW
   * - div2_first
     - 3.3 V
     - 9 mA
     - 30 mW
   * - div2_hbt, stages 2 to 4
     - 3.3 V
     - 5, 3.5 and 3.5 mA
     - 40 mW
   * - 1.2 V blocks and logic
     - 1.2 V
     - 4 mA
     - 5 mW
   * - total
     -
     -
     - 113 mW

The divider chain draws 22.3 mA (73.6 mW) at typ with ideal 100 and 143 uA
references (hand run current.sp), 3.6 mW above its share, because each stage
carries its own bias overhead. The level shifters hold whichever state they
reach while vdd12 is absent, so en and hold are undefined until vdd12 is
present. This was not simulated.

4. Blocks
=========

The blocks are listed below with the design values read from circuits/. Each
receiving block scales its own reference current, which the bias block
delivers into its ib port. The currents of div2_first and div2_hbt were
measured by the hand run current.sp at typ with ideal 100 and 143 uA
references.

.. list-table::
   :header-rows: 1
   :widths: 12 20 16 16 36

   * - Block
     - Function
     - Devices
     - Design current
     - Key sizes
   * - bias
     - PTAT core, temperature-flat voltage across an rppd, two-stage
       amplifier and npn follower setting a 300 uA reference, cascoded PMOS
       mirror outputs, vmid buffer, enable switching the internal supply
     - npn13G2, sg13_hv, rppd, cap_cmim
     - Seven outputs of 100 uA and one of 143 uA (ib_div2), 3.87 mW at typ
     - Core ratio 24 (2 x Nx=1 against 6 x Nx=8) over 2.1 kohm, vf about
       1.04 V across 3.4 kohm, outputs of 7 and 10 units of a 21-unit
       reference, vmid gain 1.154 then 1.0 kohm, 400 um enable switch
   * - vco
     - Cross-coupled LC core with capacitor bank and varactor slices
     - npn13G2, sg13_hv (rfmode=1), rppd, cap_cmim
     - 5 mA tail
     - Core 2 x Nx=4, bases AC-coupled by 97 fF at 0.64 vdd25, tail
       5 x Nx=10 with 192 ohm, fixed 186 fF a side, bank 12.3, 23.1, 44.7
       and 88.1 fF a side with 10 um switches a unit, slices 4.4, 8.8, 6.6
       and 7.7 um biased at 0.611, 0.694, 0.906 and 1.0 vdd25
   * - coil
     - Centre-tapped tank coil, pi model
     - ideal L, R, C
     - none
     - 500 pH differential, 5.03 ohm (Q = 10 at 16 GHz), 8 fF oxide and
       500 ohm substrate at each end
   * - out_buffer
     - AC-coupled CML buffer to the serializer
     - npn13G2, rppd, cap_cmim
     - 8 mA tail
     - 25 fF input coupling, pair 2 x Nx=5, 66 ohm loads, tail 8 x Nx=10
       with 184 ohm
   * - div2_first
     - Two-stage input buffer and first static CML divide-by-2
     - npn13G2, sg13_hv, rppd, cap_cmim
     - 9.55 mA
     - 40 fF input coupling (16 fF on each tank node), buffer stages 1.2 and
       2 mA with 333 and 200 ohm loads, latches 1.2 mA with 250 ohm loads
       (0.3 V swing), 0.5 V output shift, ballasted sinks at 200 uA a unit
       of Nx, NMOS beta helper. Drawn, 206.02 x 115.03 um (23,698 um2),
       14.9 fF on each tank node at typ when extracted (input_load
       bench on 72b9137, Drawn first divider datasheet)
   * - div2_hbt
     - Static CML divide-by-2, stages 2 to 4
     - npn13G2, sg13_hv, rppd, cap_cmim
     - 3.76 mA at 100 uA, 5.22 mA at 143 uA (stage 2)
     - Latches 0.8 mA with 300 ohm loads (0.24 V swing at 100 uA, 0.34 V
       at 143 uA), followers 0.4 mA, 1 kohm output shift
   * - cml_to_cmos
     - AC-coupled self-biased CML to CMOS converter
     - sg13_lv, rppd, cap_cmim
     - 500 uA
     - 150 fF coupling, 21 kohm bias from a replica tapped 20 mV apart
       (200 ohm), first stage 12u/0.13u pair with 2.5 kohm loads and 200 uA,
       second stage with PMOS mirror load and 200 uA, 2.5:1 inverter, output
       inverter with 2x pull-up and 1x pull-down
   * - div2_cmos
     - Static CMOS divide-by-2 to fb
     - sg13_lv
     - Dynamic only
     - Transmission-gate master-slave flip-flop with clocked keepers, 1x
       clock inverters, fb driven by three inverters tapered 2x, 3x and 6x,
       no reset
   * - div4_cmos
     - Two static CMOS divide-by-2 stages, ref4 and fb4
     - sg13_lv
     - Dynamic only
     - Two div2_cmos flip-flops, 2x output on the second
   * - pfd
     - Tri-state PFD with RC reset delay and identical complementary
       drivers for UP and DN, all on 1.2 V
     - sg13_lv, rppd, cap_cmim
     - Dynamic only
     - Static flip-flops with data tied high at 2x unit widths, reset RC
       2.9 kohm and 14 fF, each output to an inverter and a matched
       transmission gate pulled into step by a weak cross-coupled pair,
       then equal inverters to up, up_b, dn and dn_b
   * - charge_pump
     - Always-on source and sink steered by switch pairs whose gates are
       AC-coupled from the PFD's drivers, 4-bit trim and hold switch
     - sg13_hv, rppd, cap_cmim
     - 350 uA pump, 350 uA replica amplifiers, 200 uA reference (code 8),
       plus the gate references and pulls
     - Itrim = 3.125 uA x (24 + code), source 280u/2u, sink 252u/3u,
       switches 48u/0.4u PMOS and 40u/0.45u NMOS, 0.8 pF coupling to each
       gate, on levels restored by clamps referred to switch replicas,
       complementary replica amplifiers, hold switch to vmid of about
       125 ohm (PFD and charge pump datasheet)
   * - loop_filter
     - Passive second-order filter
     - rppd, cap_cmim
     - none
     - R1 rppd 1.08u x 46u, C1 three cap_cmim 58.3 um square, C2 cap_cmim
       5 um square
   * - level_shift
     - Static 1.2 V to 2.5 V shifter, ten instances
     - sg13_lv, sg13_hv
     - Leakage only
     - hv pull-downs 3u/0.45u driven at vdd12, cross-coupled hv PMOS
       0.5u/0.6u, hv output inverter
   * - phase_monitor
     - Flags a reference cycle whose ref-to-fb offset exceeds about 200 ps,
       either sign, for the lock detector
     - sg13_lv, rppd, cap_cmim
     - 110 uA at typ
     - Two rppd 0.5u x 41u and cap_cmim 1.5 um square delays, two sampling
       flip-flops, NAND output. Threshold 196.3, 233.4 and 165.0 ps at typ,
       slow and fast (``signoff sim -j 1 signoff/pll.toml phase_monitor``).
       The transistor loop does not hold it, because no logic acts during
       its 40 cycles.

5. Loop parameters
==================

The loop parameters are listed below as planned and as measured by the loop
model at its 16.0 GHz lock point of each corner after trim (the model bench
in the clean-clone CI run of commit 4315ef2, Loop model, section 2). Icp is
the pump's gain, the charge per cycle over the phase error, measured from
the netlist. The loop takes the gain of a step onto ref, because the pump's
AC-coupled gates follow the pulse widths over a few cycles; the settled
gain is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Quantity
     - Plan
     - As built
   * - Kvco
     - 330 MHz/V
     - 397.9 MHz/V at typ (band 8, 1.296 V), 421.1 at slow (band 12,
       1.210 V), 326.1 at fast (band 4, 1.069 V)
   * - Icp
     - 500 uA at code 8
     - 498.3 uA after a step at typ (trim 5; 431.1 settled), 419.7 at slow
       (trim 0; 351.0 settled), 646.4 at fast (trim 14; 566.2 settled),
       from the generated trim table
   * - R1
     - 12.9 kohm
     - 11.02 kohm at typ (rppd 1.08u x 46u), 12.35 at slow, 9.83 at fast
   * - C1
     - 5.1 pF
     - 15.33 pF at typ (three cap_cmim 58.3 um square), 16.86 at slow,
       13.80 at fast
   * - C2
     - 0.32 pF total
     - 308, 305 and 317 fF at typ, slow and fast with the pump switching,
       of which the pump is 145, 142 and 141 fF
   * - N
     - 32
     - 32, as four CML divide-by-2 stages and one CMOS divide-by-2
   * - loop delay
     - 1 ns sampling delay
     - 833, 1121 and 685 ps of tank-to-switch delay at typ, slow and fast,
       plus half a reference period for the sampling
   * - offset
     - 0
     - -0.59, -9.84 and +5.96 ps at typ, slow and fast (fb after ref
       positive), from the block with fb on ref
   * - fc
     - 10 MHz
     - 10.45, 10.40 and 9.97 MHz at typ, slow and fast (9.43 to 10.56 MHz
       over the nine lock points)
   * - phase margin
     - 59 degrees
     - 65.64, 64.27 and 66.45 degrees at typ, slow and fast (63.35 to
       66.96 over the nine lock points)

The step gain makes fc read high by up to about 10% against the gain that
the loop has at its crossover (Loop model, section 2). Kvco is above the
plan because the slope falls at both ends of the window and each band must
still tune 400 MHz there. The Kvco row is from the varactor slices on fixed
fractions of vdd25, which gave a spread of 10.5% at typ (band 8), 4.7% at
slow (band 12) and 20.4% at fast (band 4) over 0.9 to 1.5 V (``make kvco
KVCO_BAND=B KVCO_CORNER=C`` on commit a77edcb). Gate biases that follow the
slice threshold gave 3.91%, 4.99% and 4.88%, but stopped the bias block's
start-up at typ and were not kept (Design failures, section 2, item 10).

6. Results
==========

The figures of the sign-off run are listed below, one row for each limit of
the specification and each row of the project's own.

.. results table: generated by doc/results_table.py, do not edit by hand

The table below was made by the clean-clone CI run of 10266d8. Where gives the
corner or sample of the worst figure, and rows not met stand in
signoff/pending.

=================  ====================  =================  =============================  ================================================  ==============================
Row                Worst                 Limit              Where                          Netlist                                           Status
=================  ====================  =================  =============================  ================================================  ==============================
lock_typ           4.951 ps              at most 25 ps      typ                            schematic (div2_first extracted)                  met on the schematic
lock_corners       17.352 ps             at most 25 ps      slow                           schematic (div2_first extracted)                  met on the schematic
model_agreement    15.4 %                at most 20 %       typ                            model against schematic (div2_first extracted)    met on the schematic
power              114.96 mW             at most 150 mW     typ                            schematic (div2_first extracted)                  met on the schematic
bandwidth          9.431 MHz             8 to 12 MHz        typ                            model on schematic (div2_first extracted) blocks  met on the schematic
phase_margin       63.35 deg             at least 55 deg    slow                           model on schematic (div2_first extracted) blocks  met on the schematic
jitter             0.1673 ps (estimate)  at most 1.5 ps     slow                           model on schematic (div2_first extracted) blocks  met on the schematic
jitter_stretch     0.1673 ps (estimate)  at most 1.2 ps     slow                           model on schematic (div2_first extracted) blocks  met on the schematic (stretch)
cold_start         14.402 us             at most 20 us      typ                            model on schematic (div2_first extracted) blocks  met on the schematic
logic_bench        0                     at most 0          typ                            configured                                        met
logic_cases        28                    at least 6         typ                            configured                                        met
reset_unknowns     0                     at most 0          typ                            configured                                        met
setup_slack        1.575 ns              at least 0 ns      typ                            configured                                        met
hold_slack         0.105 ns              at least 0 ns      typ                            configured                                        met
route_violations   0                     at most 0          typ                            configured                                        met
bands_low          15.322 GHz            at most 15.6 GHz   fast                           schematic (div2_first extracted)                  met on the schematic
bands_high         16.755 GHz            at least 16.4 GHz  slow                           schematic (div2_first extracted)                  met on the schematic
bands_overlap      55.391 %              at least 30 %      slow                           schematic (div2_first extracted)                  met on the schematic
output_swing       710.73 mV             at least 400 mV    slow                           schematic (div2_first extracted)                  met on the schematic
div2_range         2                     1.99 to 2.01       typ fin=2000000000.0 temp=-40  schematic (div2_first extracted)                  met on the schematic
ref_spur           -56.73 dBc            at most -42 dBc    slow                           schematic (div2_first extracted)                  met on the schematic
static_phase       -25.067 ps            -20 to 20 ps       slow sample 2                  schematic                                         missed on the schematic
hold_pull          7.1248 mV             at most 10 mV      typ                            schematic                                         met on the schematic
monitor_threshold  165.04 ps             140 to 260 ps      fast                           schematic                                         met on the schematic
divide_alone       2                     1.99 to 2.01       typ fin=2000000000.0 temp=-40  layout                                            met
input_load         16.008 fF             at most 26 fF      slow                           layout                                            met
=================  ====================  =================  =============================  ================================================  ==============================

7. Open items
=============

The rows and parts that are not yet met or not yet built are listed in
signoff/pending, which CI prints after every sign-off run.

Bandwidth is not held when the temperature moves after calibration. With
the band and trim of a cold start held, the model gives 13.05 to 14.42 MHz
at ff, bcs and +5% supplies calibrated at -40 C and read at 125 C, and
7.37 MHz at 16.4 GHz calibrated at 125 C and read at -40 C. These are the
bands that the bench's search kept. At 15.6 GHz and 125 C the search can
keep the next band up, and read at -40 C the loop then falls further below
8 MHz. Calibrated in place at 125 C it gives 13.71 and 14.42 MHz at 15.6
and 16.0 GHz, against 8 to 12 MHz. ss, wcs and -5% supplies hold from
125 C to -40 C. Calibrated at -40 C and read at 125 C they fall below 8 MHz
at 15.6 GHz, where the drift bench gives no figure (make drift on commit
e2d17e1; Loop model, section 5.1). These rows of sweeps/drift.toml, which CI does not
run, stand in signoff/pending.
