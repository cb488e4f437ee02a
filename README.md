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

The PFD and charge pump have since been redesigned (identical 1.2 V drivers,
steered pairs with AC-coupled gates; doc/pump.rst). The clean-clone CI run
of commit e35d31f on them ended in SIGNOFF FAIL for the PLL: bandwidth read
13.453 MHz at slow (limit 12), the loop bench at fast stopped, so
lock_corners and model_agreement have no fast figure, model_agreement read
50.72% at typ and 70.94% at slow, and the planted pump_mirror_half fault
could catch nothing while bandwidth failed. phase_margin (57.20 deg worst),
ref_spur (-53.34 dBc), hold_pull (7.09 mV), lock_typ (4.631 ps), power
(115.34 mW), cold_start (14.402 us) and the jitter estimate (0.1915 ps)
were met in that run, and static_phase (-24.77 ps at slow sample 2) stays
pending. The causes and the next steps are in doc/failures.rst, section 34.
The table below is from the run on the first pump.

Every figure below is from the clean-clone CI run of commit 209d2cf
(`.ci/run` with an empty HOME, which runs `signoff run` on
signoff/div2_first.toml and signoff/pll.toml, each whole, in 53 minutes on
8 cores). The drawn block's configuration ended in SIGNOFF PASS (0 DRC
errors, LVS match, divide_alone and input_load met, its layout fault
caught). The PLL's ended in SIGNOFF OPEN: 21 of 23 spec items met, and
phase_margin and static_phase missed, both in `signoff/pending` with their
reasons; its four planted faults were caught.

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
with the extracted divider. The model rows come from the loop model fitted
to block simulations at the same corner (doc/model.rst), the logic rows
from Icarus, and the flow rows from the stock OpenROAD flow (doc/flow.rst).

| Row | Worst figure | Limit | Where | Netlist | Status |
|-----|--------------|-------|-------|---------|--------|
| lock_typ | 0.888 ps | at most 25 ps | typ | div2_first extracted | met |
| lock_corners | 11.884 ps (0.888 to 11.884) | at most 25 ps | slow | div2_first extracted | met |
| model_agreement | 13.35 % (4.75 to 13.35) | at most 20 % | typ | div2_first extracted | met |
| power | 117.66 mW | at most 150 mW | typ | div2_first extracted | met |
| bandwidth | 8.916 MHz (8.916 to 10.886) | 8 to 12 MHz | typ | div2_first extracted | met |
| phase_margin | 51.99 deg (51.99 to 59.39) | at least 55 deg | slow | div2_first extracted | pending |
| jitter (estimate) | 0.1962 ps (0.1518 to 0.1962) | at most 1.5 ps | slow | div2_first extracted | met |
| jitter_stretch (estimate) | 0.1962 ps (0.1518 to 0.1962) | at most 1.2 ps | slow | div2_first extracted | met (stretch) |
| cold_start | 14.402 us (11.59 to 14.402) | at most 20 us | typ | div2_first extracted | met |
| logic_bench | 0 | at most 0 | no corner | RTL | met |
| logic_cases | 28 | at least 6 | no corner | RTL | met |
| reset_unknowns | 0 | at most 0 | no corner | RTL | met |
| setup_slack | 1.579 ns | at least 0 ns | flow's slow corner | routed logic | met |
| hold_slack | 0.110 ns | at least 0 ns | flow's fast corner | routed logic | met |
| route_violations | 0 | at most 0 | flow | routed logic | met |
| bands_low | 15.322 GHz (13.934 to 15.322) | at most 15.6 GHz | fast | div2_first extracted | met |
| bands_high | 16.755 GHz (16.755 to 18.076) | at least 16.4 GHz | slow | div2_first extracted | met |
| bands_overlap | 55.391 % (55.391 to 60.512) | at least 30 % | slow | div2_first extracted | met |
| output_swing | 710.73 mV (710.73 to 1236.4) | at least 400 mV | slow | div2_first extracted | met |
| div2_range | 2 at every point | 1.99 to 2.01 | every point | div2_first extracted | met |
| ref_spur | -44.60 dBc (-50.57 to -44.60) | at most -42 dBc | slow | div2_first extracted | met |
| static_phase | -37.665 ps (-37.665 to 20.947) | -20 to 20 ps | fast sample 4 | schematics | pending |
| hold_pull (project) | 9.5191 mV (7.6451 to 9.5191) | at most 10 mV | fast | schematics | met |
| monitor_threshold (project) | 165.04 ps (165.04 to 233.4) | 140 to 260 ps | fast | schematics | met |
| divide_alone (drawn block) | 2 at every point | 1.99 to 2.01 | every point | div2_first extracted | met |
| input_load (drawn block, project) | 16.008 fF (14.285 to 16.008) | at most 26 fF | slow | div2_first extracted | met |

Against the last runs on schematics alone (the clean-clone CI runs of
2960505 and, for the model rows, 40efebc), the drawn divider moved
lock_typ from 3.962 to 0.888 ps, lock_corners from 10.007 to 11.884 ps at
slow, model_agreement from 16.90 % at slow to 13.35 % at typ, power from
117.49 to 117.66 mW, bandwidth's low end from 9.284 to 8.916 MHz, phase
margin at slow from 52.07 to 51.99 degrees, and ref_spur at slow from
-42.38 to -44.60 dBc and the jitter estimate from 0.1964 to 0.1962 ps;
cold_start's worst stays 14.402 us, the band rows moved by less than
0.2%, and the logic, flow, static_phase, hold and monitor rows are
unchanged. At fast
the decks that hold the oscillator with its four dividers found no
operating point by Newton with the extracted block; they fall back to
ngspice's ramped transient or to another start of vdd33 (Design failures,
section 32).

The locked loop's offset comes mostly from the PFD and pump at the loop's
own edges. fb is driven by a three-stage driver in div2_cmos, since a slow fb
edge had added 9 to 18 ps (Design failures, section 14). static_phase is
the pfd_cp bench with mismatch, where sample 4 misses at 0.6 V at every
corner (PFD and charge pump, section 5).

The jitter figures are estimates from .noise and the oscillator's impulse
sensitivity, 10 kHz to 100 MHz with the reference left out; ngspice has no
periodic noise analysis (doc/noise.rst). The logic figures use the generated
trim table. The four planted faults of the PLL (uncrossed divider
feedback, wrong-way band search, fine compare on the wrong-side neighbour,
halved pump output mirror) and the drawn block's open latch tail are
checked by every `signoff run` of their configuration.
The CPU time of every bench at every corner is in doc/cpu_time.rst, and the
lock transient at typ in doc/plots/lock_typ.png (the loop bench at typ on
0b95f41, whose transistor circuits are those of b6823f7, before the 0.25 pF
replica reservoir; it was not drawn again).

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
codes, about 30 minutes), `make phase-noise-plot`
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
