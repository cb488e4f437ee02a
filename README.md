# daystar-clock

daystar-clock is a 16 GHz integer-N charge-pump PLL on IHP SG13G2 that clocks the
transmit side of a 32 Gb/s half-rate serializer. It multiplies a 487.5 to 512.5 MHz
reference by 32. A cross-coupled npn13G2 LC oscillator drives a CML output buffer
and a chain of four static CML divide-by-2 stages on npn13G2 HBTs, the design's
signature, followed by a CML-to-CMOS converter and a CMOS divide-by-2 that gives
the 500 MHz feedback clock. Every block is a hand-written SPICE subcircuit on the
kit's devices, simulated with ngspice. The input buffer and first divide-by-2
(div2_first) is drawn by a KLayout script, and every bench simulates its
extracted layout.

## 1. Block diagram

```
 ref ─┬──────────────────────► pfd ──up,dn──► charge_pump ──► vctrl ──► vco ══► out_buffer ══► clk_p, clk_n
      │                         ▲ fb           ▲ trim, hold    │ loop_filter  ║    (serializer clock input)
      │                         │              │               │              ▼
      │                   div2_cmos ◄─ cml_to_cmos ◄═ div2_hbt ×3 ◄═ div2_first (input buffer and first stage)
      │                         │
      └─► div4_cmos ─ref4─► logic ◄─fb4── div4_cmos ◄─ fb        logic ─► level_shift ─► band, trim, hold
```

The blocks are in `circuits/`, one subcircuit a file, and `circuits/pll_top.spice`
connects them with the coil. `layout/div2_first.py` draws div2_first
(doc/plots/layout_div2_first.png). The control logic is synthesisable SystemVerilog in
`rtl/`, with its self-checking testbench in `tb/`.

## 2. Results

Every figure below is from the clean-clone CI run of commit 10266d8
(`.ci/run` with an empty HOME, which runs `signoff run` on
signoff/div2_first.toml and signoff/pll.toml, each whole, and the tests;
it exited 0 in 61 minutes on 8 cores). The drawn block's configuration
ended in SIGNOFF PASS (0 DRC errors, LVS match, divide_alone and
input_load met, its layout fault caught). The PLL's run ended in SIGNOFF
OPEN: 22 of 23 rows met, static_phase missed, which stands in
`signoff/pending` with its reason, and all four planted faults caught.
Every figure equals that of the clean-clone CI run of 4315ef2, on the same
circuits. CI takes 61 minutes, over the 45 that it is held to and the 30
that it aims at (Bench CPU time). The drift bench, which CI does not run,
misses bandwidth at ff, and at ss calibrated at -40 C, when the temperature
moves after calibration (Loop model, section 5.1), and its rows stand in
`signoff/pending`.

The PFD and charge pump are the redesigned ones (identical 1.2 V drivers,
steered pairs with AC-coupled gates; PFD and charge pump). Their sources carry
350 uA, R1 is 11.0 kohm, and the loop model takes the pump's gain after a
phase step, 1.0 to 1.2 times its settled gain, because the AC-coupled gates
follow the pulse widths over a few cycles (Loop model, section 2).

**Netlists.** div2_first is simulated from its extracted layout
(capacitance with coupling, written by signoff from the GDS) in every bench
that holds it: the loop, model, cold-start, spur, vco_bands and div2 benches
of the PLL and the drawn block's own benches. Every other block is a
schematic, so signoff reads those PLL rows as "on the schematic"; the
Netlist column names the rows that hold the extracted block. pfd_cp, hold
and phase_monitor hold no divider, and the logic and flow rows have no
transistor netlist.

**Methods.** At typ and slow the loop rows come from the whole transistor
loop. At fast the whole loop takes over 30 minutes, so the bench takes the
specification's two-run method: lock_error_ps comes from the settling run,
whose oscillator and HBT dividers are behavioural, and power and
model_error_pct from ten reference cycles of the whole transistor loop
with the extracted divider, placed 30 ps late on the last copied edge. The
model rows come from the loop model fitted to block simulations at the
same corner (Loop model), the logic rows from Icarus, and the flow rows
from the stock OpenROAD flow (Logic flow).

| Row | Worst figure | Limit | Where | Netlist | Status |
|-----|--------------|-------|-------|---------|--------|
| lock_typ | 4.951 ps | at most 25 ps | typ | schematic (div2_first extracted) | met on the schematic |
| lock_corners | 17.352 ps (3.821 to 17.352) | at most 25 ps | slow | schematic (div2_first extracted) | met on the schematic |
| model_agreement | 15.4 % (1.52 to 15.4) | at most 20 % | typ | model against schematic (div2_first extracted) | met on the schematic |
| power | 114.96 mW | at most 150 mW | typ | schematic (div2_first extracted) | met on the schematic |
| bandwidth | 9.431 MHz (9.431 to 10.563) | 8 to 12 MHz | typ | model on schematic (div2_first extracted) blocks | met on the schematic |
| phase_margin | 63.35 deg (63.35 to 66.96) | at least 55 deg | slow | model on schematic (div2_first extracted) blocks | met on the schematic |
| jitter | 0.1673 ps (0.139 to 0.1673, estimate) | at most 1.5 ps | slow | model on schematic (div2_first extracted) blocks | met on the schematic |
| jitter_stretch | 0.1673 ps (0.139 to 0.1673, estimate) | at most 1.2 ps | slow | model on schematic (div2_first extracted) blocks | met on the schematic (stretch) |
| cold_start | 14.402 us (13.698 to 14.402) | at most 20 us | typ | model on schematic (div2_first extracted) blocks | met on the schematic |
| logic_bench | 0 | at most 0 | typ | configured | met |
| logic_cases | 28 | at least 6 | typ | configured | met |
| reset_unknowns | 0 | at most 0 | typ | configured | met |
| setup_slack | 1.575 ns | at least 0 ns | typ | configured | met |
| hold_slack | 0.105 ns | at least 0 ns | typ | configured | met |
| route_violations | 0 | at most 0 | typ | configured | met |
| bands_low | 15.322 GHz (13.9342 to 15.3219) | at most 15.6 GHz | fast | schematic (div2_first extracted) | met on the schematic |
| bands_high | 16.755 GHz (16.755 to 18.0762) | at least 16.4 GHz | slow | schematic (div2_first extracted) | met on the schematic |
| bands_overlap | 55.391 % (55.3912 to 60.5121) | at least 30 % | slow | schematic (div2_first extracted) | met on the schematic |
| output_swing | 710.73 mV (710.731 to 1236.38) | at least 400 mV | slow | schematic (div2_first extracted) | met on the schematic |
| div2_range | 2 | 1.99 to 2.01 | typ fin=2000000000.0 temp=-40 | schematic (div2_first extracted) | met on the schematic |
| ref_spur | -56.73 dBc (-66.51 to -56.73) | at most -42 dBc | slow | schematic (div2_first extracted) | met on the schematic |
| static_phase | -25.067 ps (-25.0671 to 24.7261) | -20 to 20 ps | slow sample 2 | schematic | missed on the schematic |
| hold_pull | 7.1248 mV (6.504 to 7.1248) | at most 10 mV | typ | schematic | met on the schematic |
| monitor_threshold | 165.04 ps (165.039 to 233.398) | 140 to 260 ps | fast | schematic | met on the schematic |
| divide_alone (drawn block) | 2 | 1.99 to 2.01 | typ fin=2000000000.0 temp=-40 | layout | met |
| input_load (drawn block) | 16.008 fF (14.2846 to 16.0075) | at most 26 fF | slow | layout | met |

The locked loop's offset comes mostly from the PFD and pump at the loop's
own edges. static_phase is the pfd_cp bench with mismatch, where sample 2
misses at 0.6 V at slow and sample 5 at 1.8 V at fast (PFD and charge pump,
section 3). It is a candidate for the specification's out_of_reach records:
three recorded attempts of the redesign did not move it (Design failures,
section 33).

The jitter figures are estimates from .noise and the oscillator's impulse
sensitivity, 10 kHz to 100 MHz with the reference left out; ngspice has no
periodic noise analysis (doc/noise.rst). The logic figures use the generated
trim table. The four planted faults of the PLL (uncrossed divider
feedback, wrong-way band search, fine compare on the wrong-side neighbour,
halved pump output mirror) and the drawn block's open latch tail are
checked by every `signoff run` of their configuration.
The CPU time of every bench at every corner is in doc/cpu_time.rst, and the
lock transient at typ in doc/plots/lock_typ.png (the loop bench at typ in
the clean-clone CI run of 4315ef2, drawn by benches/plot_loop.py).

## 3. Set-up

The project needs ngspice 45, OpenVAF, Icarus Verilog 13, Yosys, OpenROAD
with the stock OpenROAD flow scripts in `$FLOW_HOME`, KLayout with a Python
that imports its module in `$PYTHON_EXE`, GNU make, Python 3.11 with pip,
the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run of
`signoff run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failed item stands in `signoff/pending`.

The main job runs the transistor loop at the typical corner, with the model
comparison, and plots its lock transient:

```
make loop
```

The tests draw div2_first, then run the measurement code's cases and
`signoff run signoff/div2_first.toml` (the drawn block alone: DRC, LVS,
extraction and its benches) beside `signoff run signoff/pll.toml` (the PLL),
each whole, then print the logs of the first two and `signoff/pending`:

```
python3 -m pip install -r requirements.txt && make test
```

Longer runs are make targets whose results are recorded in doc/: `make
crossings` (every block's shortest bench at the four crossings), `make
trim-table` (regenerates rtl/trim_table.sv and the testbench's expected
codes, about 30 minutes), `make drift` (bandwidth and phase margin with the
band and trim held from the other end of -40 to 125 C, at ff and ss, about
30 minutes on 8 cores), `make phase-noise-plot`
(doc/plots/phase_noise_typ.png, about 5 minutes), `make vco-table` (the
logic testbench's oscillator table) and `make flow` (the logic through the
stock OpenROAD flow, with doc/plots/logic_routed.png).

## 4. Documents

| Document | Contents |
|----------|----------|
| `doc/datasheet.rst` | blocks, interfaces and measured figures |
| `doc/design_review.rst` | faults found in the plan, their fixes and cover |
| `doc/bring_up.rst` | the behavioural loop and the swap of each block to transistors |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/soi_port.rst` | the port of the static divider from SOI CMOS |
| `doc/logic.rst` | the control logic, its testbench and its synthesis |
| `doc/flow.rst` | the control logic placed and routed by the stock OpenROAD flow |
| `doc/layout.rst` | the drawn first divider, its sign-off and its extraction against the schematic |
| `doc/pump.rst` | the PFD and charge pump as built, the offset budget and the repair attempts |
| `doc/model.rst` | the loop model, its measurements and the trim table |
| `doc/behavioural.rst` | the behavioural loop in ngspice: phase step and cold start |
| `doc/noise.rst` | the random-jitter estimate by source |
| `doc/loop_runs.rst` | the transistor loop bench and its runs at both ends of the reference range |
| `doc/crossings.rst` | block benches at the crossings of the specification's ranges |
| `doc/cpu_time.rst` | CPU time of every bench at every corner |
