# daystar-clock

daystar-clock is a 16 GHz integer-N charge-pump PLL on IHP SG13G2 that clocks the
transmit side of a 32 Gb/s half-rate serializer. It multiplies a 487.5 to 512.5 MHz
reference by 32. A cross-coupled npn13G2 LC oscillator drives a CML output buffer
and a chain of four static CML divide-by-2 stages on npn13G2 HBTs, the design's
signature, followed by a CML-to-CMOS converter and a CMOS divide-by-2 that gives
the 500 MHz feedback clock. Every block is a hand-written SPICE subcircuit on the
kit's devices, simulated with ngspice.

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
connects them with the coil. The control logic is not built yet.

## 2. Results

The figures below come from `signoff sim signoff/pll.toml loop --corner typ`
on the schematics of circuits/ (netlist circuits/pll_top.spice with every block
as transistors), run outside CI. The whole `signoff run` figures are printed by
CI; the open rows are in `signoff/pending`.

| Row | Figure | Limit | Corner | Run |
|-----|--------|-------|--------|-----|
| lock_typ | 13.81 ps | at most 25 ps | typ | signoff sim loop, benches/loop.py (schematic) |
| power | 116.9 mW | at most 150 mW | typ | signoff sim loop, benches/loop.py (schematic) |
| loop CPU time | 1395 s (23.2 min) | under 30 min for one run | typ | signoff sim loop, /usr/bin/time |

The lock transient of that run is in doc/plots/lock_typ.png (benches/plot_loop.py).

## 3. Set-up

The project needs ngspice 45, OpenVAF, GNU make, Python 3.11 with pip, the IHP
SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run of
`signoff run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failed item stands in `signoff/pending`.

The main job runs the transistor loop at the typical corner and plots its lock
transient:

```
make loop
```

The tests run the measurement code's cases, then `signoff run signoff/pll.toml`
whole, then print `signoff/pending`:

```
python3 -m pip install -r requirements.txt && make test
```

## 4. Documents

| Document | Contents |
|----------|----------|
| `doc/datasheet.rst` | blocks, interfaces and measured figures |
| `doc/design_review.rst` | faults found in the plan, their fixes and cover |
| `doc/bring_up.rst` | the behavioural loop and the swap of each block to transistors |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/soi_port.rst` | the port of the static divider from SOI CMOS |
| `doc/logic.rst` | rules for the control logic, not built yet |
