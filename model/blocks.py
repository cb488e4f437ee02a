# ------------------------------------------------------------------------------
# blocks.py    loop parameters measured from the blocks at a corner
# ------------------------------------------------------------------------------

import re
import sys
import threading
from concurrent.futures import Future
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from daystar import loop_decks, measure, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

DIVIDE = 32
VMID = 1.2
WINDOW = (0.6, 1.8)
BANDS = 16
CODES = 16
TRIM_UNITS = 24            # always-on units of the trim ladder, 32 at code 8
TRIM_MIDDLE = 8
NOMINAL_CURRENT = 500e-6
TOP = ROOT / "circuits" / "pll_top.spice"
TABLE = ROOT / "rtl" / "trim_table.sv"

# The first Kvco point of a band sits this far from vmid towards the target,
# and a secant narrower than twice the floor is widened to it.
SIDE = 0.25
NEAR = 0.3
SPAN_FLOOR = 0.05
CENTRE_TOLERANCE = 0.03
RETRY_STEP = 0.02

OFFSET = 30e-12            # fb early and late by the loop step, so the gain is that of the step's own span
EDGE = 30e-12
PUMP_START = 1e-9
SETTLE_CYCLES = 6         # the pump's gates settle in about 2 cycles a time constant
MEASURED_CYCLES = 3
STEP_CYCLES = 3           # cycles read after fb steps onto ref, as the loop's pump sees a step
COUNTED = range(SETTLE_CYCLES, SETTLE_CYCLES + MEASURED_CYCLES)
STEPPED = range(SETTLE_CYCLES + MEASURED_CYCLES, SETTLE_CYCLES + MEASURED_CYCLES + STEP_CYCLES)
SAMPLE_BEFORE = 100e-12
PUMP_STEP = 20e-12
CMOS_DELAY = 200e-12      # first guess of the CMOS divider's delay; the pump run reads the true fb edges
PLACE = 5e-12
AC_FREQUENCY = 10e6

CHAIN_STOP = 2.2e-9
CHAIN_FROM = 0.8e-9
CONVERTER_INPUT = 1e9
CONVERTER_STOP = 4.2e-9
CONVERTER_FROM = 0.5e-9
CONVERTER_STEP = 5e-12


class SimulationError(RuntimeError):
    """A simulation failed, or its output is missing or cannot be read."""


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def cpu_seconds():
    return spice.cpu_seconds()


def run_once(folder, name, text, runner=spice.run):
    log, code, _, failed = runner(folder, name, text, ("Timestep too small", "failed -"))
    if code or failed:
        raise SimulationError(f"ngspice failed on {name}: {(failed or ['exit ' + str(code)])[0]}; "
                              f"see {Path(folder) / (name + '.log')}")
    return log


def run(folder, name, text, runner=spice.run):
    """Run one deck in folder and return its log. Any error line or exit code
    raises, once the deck has failed on every other start too."""
    try:
        return run_once(folder, name, text, runner)
    except SimulationError as error:
        failure = error
    for start, deck in spice.restarts(text).items():
        print(f"{name}: failed, run again as {name}_{start}")
        try:
            return run_once(folder, f"{name}_{start}", deck, runner)
        except SimulationError:
            pass
    raise failure


def printed(log, name, count=1):
    """The values printed as 'name = number', exactly count of them."""
    values = []
    for line in log.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values.append(float(match[1]))
            except ValueError:
                raise SimulationError(f"{name} is printed as {match[1]!r}, not a number") from None
    if len(values) != count:
        raise SimulationError(f"{name} is printed {len(values)} times, {count} expected")
    if not all(np.isfinite(values)):
        raise SimulationError(f"{name} is not finite")
    return values if count > 1 else values[0]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    line: str


def subcircuit(text, name):
    """Ports and elements of one .subckt in a SPICE text."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0].lower().startswith(".ends"):
            return ports, elements
        elif inside and not words[0].startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            if words[0][0].upper() == "X":
                elements.append(Element(words[0], plain[:-1], plain[-1].lower(), line))
            elif words[0][0].upper() in "RC":
                elements.append(Element(words[0], plain[:2], words[0][0].lower(), line))
            else:
                elements.append(Element(words[0], plain[:-1], plain[-1].lower() if plain else "", line))
    raise SimulationError(f".subckt {name} not found, or it has no .ends")


def netlist_text(env):
    path = Path(env["NETLIST"])
    try:
        return path.read_text()
    except OSError as error:
        raise SimulationError(f"the netlist {path} cannot be read ({error.strerror})") from None


RESISTORS = {"rppd", "rsil", "rhigh", "r"}
CAPACITORS = {"cap_cmim", "cparasitic", "c"}
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos")


def filter_parts(env):
    """Devices of the loop filter by role, and the top level's wires on vctrl.

    The filter must be one series resistor from vctrl to an inner node with
    capacitors from there to vss (R1 and C1), and capacitors from vctrl to
    vss (C2 and its wire). Anything else stops the model.
    """
    ports, elements = subcircuit(netlist_text(env), "loop_filter")
    if len(ports) != 2:
        raise SimulationError(f"loop_filter has ports {ports}, expected vctrl and vss")
    vctrl, ground = ports
    resistors = [item for item in elements if item.model in RESISTORS]
    if len(resistors) != 1 or vctrl not in resistors[0].nodes[:2]:
        raise SimulationError("loop_filter does not hold exactly one resistor from vctrl, so R1 is not defined")
    zero = next(node for node in resistors[0].nodes[:2] if node != vctrl)

    parts = {"r1": resistors, "c1": [], "c2": [], "wire": []}
    for item in elements:
        if item in resistors:
            continue
        if item.model not in CAPACITORS or len(item.nodes) != 2 or ground not in item.nodes:
            raise SimulationError(f"loop_filter element {item.name} ({item.model}) is not a capacitor to {ground}")
        other = next(node for node in item.nodes if node != ground)
        if other == zero:
            parts["c1"].append(item)
        elif other == vctrl:
            parts["wire" if item.model == "cparasitic" else "c2"].append(item)
        else:
            raise SimulationError(f"loop_filter element {item.name} sits on {other}, neither vctrl nor {zero}")
    if not parts["c1"] or not parts["c2"]:
        raise SimulationError("loop_filter has no C1 or no C2")

    # wires of the top level on vctrl, outside every block
    _, top = subcircuit(TOP.read_text(), "pll_top")
    parts["top"] = [item for item in top if "vctrl" in item.nodes and item.model in CAPACITORS]
    parts["zero"] = zero
    parts["ports"] = ports
    return parts


def pump_switches(env):
    """Gate nets of the pump's steered pairs, ((UP out, UP dump), (DN out, DN dump)).

    An out switch is a MOS with one channel terminal on the output port and
    the other on a node inside the block, its pair's common source. The hold
    switch goes to a port (vmid), and a dummy has both terminals on the
    output, so neither counts. The dump switch of each pair joins the same
    common source to the replica node, which is the one inner node that both
    pairs reach, and the PFD drives its gate, directly or through a coupling
    capacitor, so a hold switch between the same nodes does not count.
    """
    ports, elements = subcircuit(netlist_text(env), "charge_pump")
    output = ports[4]
    devices = [(item, MOS.fullmatch(item.model)[2]) for item in elements
               if MOS.fullmatch(item.model) and len(item.nodes) == 4]
    outs = {"p": [], "n": []}
    for item, kind in devices:
        drain, gate, source, _ = item.nodes
        channel = {drain, source}
        if output in channel and len(channel) == 2:
            inner = (channel - {output}).pop()
            if inner not in ports:
                outs[kind].append((gate, inner, item.name))
    if len(outs["p"]) != 1 or len(outs["n"]) != 1:
        raise SimulationError(f"the pump's out switches have gates {sorted(g for g, _, _ in outs['p'])} (UP) and "
                              f"{sorted(g for g, _, _ in outs['n'])} (DN), one of each expected")

    # candidates for each pair's dump switch, by the node they reach
    reach = {}
    for kind in ("p", "n"):
        gate, inner, name = outs[kind][0]
        for item, other_kind in devices:
            drain, other_gate, source, _ = item.nodes
            channel = {drain, source}
            if other_kind != kind or item.name == name or inner not in channel or len(channel) != 2:
                continue
            far = (channel - {inner}).pop()
            if far not in ports and far != output:
                reach.setdefault(kind, {}).setdefault(far, []).append(other_gate)
    # a switch whose gate the PFD drives, through a coupling capacitor or directly
    inputs = set(ports[:4])
    driven = set(inputs)
    for item in elements:
        if item.model in CAPACITORS and len(item.nodes) == 2 and inputs & set(item.nodes):
            driven |= set(item.nodes) - inputs
    reach = {kind: {far: driven_gates for far, gates in found.items()
                    if (driven_gates := [gate for gate in gates if gate in driven])}
             for kind, found in reach.items()}

    common = set(reach.get("p", {})) & set(reach.get("n", {}))
    if len(common) != 1:
        raise SimulationError(f"the pump's pairs share {len(common)} replica nodes ({sorted(common)}), one expected")
    replica = common.pop()
    pairs = []
    for kind in ("p", "n"):
        dumps = reach[kind][replica]
        if len(dumps) != 1:
            raise SimulationError(f"the pump's {'UP' if kind == 'p' else 'DN'} pair has {len(dumps)} dump switches "
                                  f"to {replica}, one expected")
        pairs.append((outs[kind][0][0], dumps[0]))
    return tuple(pairs)


def switch_drives(wave, gates, prefix="xcp."):
    """Each pair's drive, positive while its out switch has the stronger gate.

    The UP out switch is a PMOS, so it leads its dump switch while its gate
    is the lower one, and the DN out switch is an NMOS, which leads while its
    gate is the higher one. Each drive crosses zero where its pair commutes.
    """
    (up_out, up_dump), (down_out, down_dump) = gates
    up = np.asarray(wave[f"v({prefix}{up_dump})"], dtype=float) - np.asarray(wave[f"v({prefix}{up_out})"], dtype=float)
    down = np.asarray(wave[f"v({prefix}{down_out})"], dtype=float) - np.asarray(wave[f"v({prefix}{down_dump})"],
                                                                              dtype=float)
    return up, down


def gate_vectors(gates, prefix="xcp."):
    return " ".join(f"v({prefix}{net})" for pair in gates for net in pair)


NUMBER = r"4'(?:d\d+|h[0-9a-fA-F]|b[01]{4})|\d+"


def trim_table(path=TABLE):
    """Trim code of every band from the case statement of the trim table.

    Every statement of the case must read "BAND: trim = CODE;" or
    "default: trim = CODE;", and the default fills the bands not listed.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"the trim table {path} cannot be read ({error.strerror})") from None
    text = re.sub(r"//.*", "", text)
    body = re.search(r"\bcase\s*\(\s*band\s*\)(.*?)\bendcase\b", text, re.S)
    if not body:
        raise SimulationError(f"the trim table {path} holds no case (band) statement")
    found, default = {}, None
    for statement in filter(None, (item.strip() for item in body[1].split(";"))):
        match = re.fullmatch(rf"({NUMBER}|default)\s*:\s*trim\s*=\s*({NUMBER})", statement)
        if not match:
            raise SimulationError(f"the trim table holds {statement!r}, not a band and its trim")
        trim = _verilog_number(match[2])
        if match[1] == "default":
            default = trim
            continue
        band = _verilog_number(match[1])
        if band in found:
            raise SimulationError(f"the trim table gives band {band} twice")
        found[band] = trim
    if default is not None:
        found = {band: found.get(band, default) for band in range(BANDS)}
    if sorted(found) != list(range(BANDS)):
        raise SimulationError(f"the trim table gives bands {sorted(found)}, not each of 0 to 15")
    if not all(0 <= code < CODES for code in found.values()):
        raise SimulationError("the trim table holds a code outside 0 to 15")
    return [found[band] for band in range(BANDS)]


def _verilog_number(word):
    if "'" not in word:
        return int(word)
    base, digits = word.split("'")[1][0].lower(), word.split("'")[1][1:]
    return int(digits, {"d": 10, "h": 16, "b": 2}[base])


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def bits(value):
    return [(value >> bit) & 1 for bit in range(4)]


def supplies(env):
    return f"vdd25 vdd25 0 {env['VDD']}\nvdd12 vdd12 0 {env['VDD12']}\nvss vss 0 0\n"


def control(env, levels):
    """Static logic levels behind 1 kohm of logic output, through the level shifters."""
    high = float(env["VDD12"])
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_drive 0 {high * level:g}")
        lines.append(f"xr_{name} {name}_drive {name}_in vss rppd w=1u l=3.85u")
        lines.append(f"xls_{name} {name}_in {name} vdd12 vdd25 vss level_shift")
    return "\n".join(lines) + "\n"


def shifter_states(env, levels, prefix=""):
    rail = float(env["VDD"])
    items = []
    for name, level in levels.items():
        items += [f"v({prefix}xls_{name}.hi)={rail * level:g}", f"v({prefix}xls_{name}.hi_b)={rail * (1 - level):g}"]
    return items


def pump_levels(trim):
    return {f"trim{k}": bit for k, bit in enumerate(bits(trim))} | {"hold": 0, "en": 1}


BIAS = """xbias en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss bias
"""


def bias_loads(used):
    """Diode receivers on the bias outputs that no block of the deck takes."""
    loads = {"ib_vco": "npn13G2 Nx=1 selft=0", "ib_buf": "npn13G2 Nx=1 selft=0", "ib_cp": "sg13_hv_nmos w=4u l=1u",
             "ib_div1": "npn13G2 Nx=1 selft=0", "ib_div2": "npn13G2 Nx=1 selft=0", "ib_div3": "npn13G2 Nx=1 selft=0",
             "ib_div4": "npn13G2 Nx=1 selft=0", "ib_cvt": "sg13_lv_nmos w=4u l=1u"}
    return "".join(f"xload_{name} {name} {name} vss vss {device}\n" for name, device in loads.items() if name not in used)


def standin_side(capacitance):
    """Side of a cap_cmim square that carries the oscillator's load on vctrl in the pump decks."""
    return (capacitance / 1.5e-15) ** 0.5


def top_wires(parts, node="vctrl"):
    return "".join(item.line.replace(item.name, f"xtop_{item.name}", 1).replace(" vctrl ", f" {node} ") + "\n"
                   for item in parts["top"])


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

class TuningRuns:
    """Tuning runs shared by searches side by side, each point run once."""

    def __init__(self):
        self.lock, self.runs = threading.Lock(), {}

    def frequency(self, env, folder, band, volts):
        key = (band, round(volts, 4))
        with self.lock:
            future, owner = self.runs.get(key), key not in self.runs
            if owner:
                future = self.runs[key] = Future()
        if owner:
            try:
                log = run(folder, f"tune_b{band}_v{volts:.3f}", loop_decks.tuning_deck(env, band, volts))
                future.set_result(printed(log, "frequency"))
            except Exception as error:
                future.set_exception(error)
        return future.result()

    def at_vmid(self):
        """Band frequencies at vmid of every run that gave one."""
        with self.lock:
            done = sorted((key, future) for key, future in self.runs.items() if key[1] == VMID)
        return {band: future.result() for (band, _), future in done if future.exception() is None}


class Tuner:
    """Tuning-deck frequencies of the bands at vmid and near their lock voltages.

    Each tuner's search sees only the points that it asked for, so searches
    side by side give what each would give alone, and runs asked for twice
    are made once.
    """

    def __init__(self, env, folder, runs=None):
        self.env, self.folder, self.points = env, Path(folder), {}
        self.runs = runs or TuningRuns()

    def frequency(self, band, volts):
        key = (band, round(volts, 4))
        if key not in self.points:
            self.points[key] = self.runs.frequency(self.env, self.folder, band, volts)
        return self.points[key]

    def point(self, band, volts):
        """A tuning point at volts, or RETRY_STEP further up when that run fails.

        The tuning deck's first time step failed in the bias block's xqs at
        slow, band 10, 0.95 V, and ran at 0.97 V with every other line the
        same, so a failed point is moved rather than given up. The point
        keeps the voltage that ran.
        """
        try:
            return volts, self.frequency(band, volts)
        except SimulationError:
            moved = volts + RETRY_STEP
            return moved, self.frequency(band, moved)

    def middle(self, band):
        return self.frequency(band, VMID)

    def slope(self, band, volts):
        """Kvco over SPAN_FLOOR either side of volts, with the lower point that it was run from."""
        (low, f_low), (high, f_high) = self.point(band, volts - SPAN_FLOOR), self.point(band, volts + SPAN_FLOOR)
        kvco = (f_high - f_low) / (high - low)
        if not kvco > 0:
            raise SimulationError(f"band {band} does not tune up with vctrl about {volts:.3f} V")
        return kvco, low, f_low

    def band(self, target):
        """The band whose frequency at vmid is nearest the target, as the search keeps it.

        The first band run is the middle code and the second is three codes
        towards the target, and later guesses follow the mean step between the
        bands run so far. A band within NEAR of a mean step from the target is
        kept without running its neighbour, which is safe while no step is
        under 1 - NEAR of the mean (both ends of a step of 0.6 of the mean
        would lie 0.3 away). Otherwise the neighbour on the target's side is
        run and the nearer of the two is kept.
        """
        for _ in range(BANDS):
            known = sorted((band, value) for (band, volts), value in self.points.items() if volts == VMID)
            if not known:
                self.middle(BANDS // 2)
                continue
            nearest, value = min(known, key=lambda item: abs(item[1] - target))
            side = 1 if target > value else -1
            if len(known) == 1:
                self.middle(min(max(nearest + 3 * side, 0), BANDS - 1))
                continue
            step = (known[-1][1] - known[0][1]) / (known[-1][0] - known[0][0])
            if not step > 0:
                raise SimulationError(f"the bands do not rise with the code ({known[0][0]}: {known[0][1] / 1e9:.4f} GHz, "
                                      f"{known[-1][0]}: {known[-1][1] / 1e9:.4f} GHz at vmid)")
            neighbour = nearest + side
            measured = dict(known)
            if abs(value - target) <= NEAR * step or not 0 <= neighbour < BANDS:
                return nearest
            if neighbour in measured:
                return min((nearest, neighbour), key=lambda band: abs(measured[band] - target))
            guess = nearest + round((target - value) / step)
            guess = neighbour if guess == nearest else min(max(guess, 0), BANDS - 1)
            self.middle(guess)
        raise SimulationError(f"the band search for {target / 1e9:.3f} GHz did not end in {BANDS} runs")

    def lock(self, band, target):
        """Lock voltage and Kvco of a band at the target.

        Kvco is the secant through two points placed either side of the lock
        voltage, which is the slope at their midpoint to second order. The
        first points are vmid and SIDE from it towards the target, and a new
        pair is run about the lock voltage when it lands off the middle of
        the secant.
        """
        middle = self.middle(band)
        sign = 1 if target > middle else -1
        points = [(VMID, middle), self.point(band, VMID + sign * SIDE)]

        for _ in range(3):
            (v0, f0), (v1, f1) = sorted(points)[:1] + sorted(points)[-1:]
            slope = (f1 - f0) / (v1 - v0)
            if not slope > 0:
                raise SimulationError(f"band {band} does not tune up with vctrl ({f0 / 1e9:.4f} GHz at {v0:.3f} V, "
                                      f"{f1 / 1e9:.4f} GHz at {v1:.3f} V)")
            vlock = v0 + (target - f0) / slope
            if abs(vlock - (v0 + v1) / 2) <= CENTRE_TOLERANCE:
                break
            half = max(abs(vlock - VMID), SPAN_FLOOR)
            points = [self.point(band, vlock - half), self.point(band, vlock + half)]
        else:
            raise SimulationError(f"the lock voltage of band {band} at {target / 1e9:.3f} GHz did not settle "
                                  f"inside its secant")
        if not WINDOW[0] <= vlock <= WINDOW[1]:
            raise SimulationError(f"band {band} needs vctrl {vlock:.3f} V for {target / 1e9:.3f} GHz, outside the "
                                  f"tuning window")
        return vlock, slope


def oscillator_load_deck(env, band, volts):
    """The loop bench's tuning deck, with vctrl driven for a small-signal run."""
    text = loop_decks.tuning_deck(env, band, volts)
    source = f"vtune tune_drive 0 {volts:g}\nxr_tune tune_drive vctrl vss rppd w=1u l=3.85u\n"
    if source not in text or ".control" not in text:
        raise SimulationError("the loop bench's tuning deck no longer drives vctrl through xr_tune")
    text = text.replace(source, f"vtune vctrl 0 dc {volts:g} ac 1\n").replace(".save v(tank_p) v(tank_n)", ".save i(vtune)")
    control_block = text[text.index(".control"):text.index(".endc")]
    return text.replace(control_block, f""".control
set num_threads=1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let load_f = imag(-i(vtune)) / (2 * pi * {AC_FREQUENCY:g})
print load_f
""")


def oscillator_load(env, folder, band, volts):
    log = run(folder, f"oscillator_load_b{band}", oscillator_load_deck(env, band, volts))
    value = printed(log, "load_f")
    if not 0 < value < 10e-12:
        raise SimulationError(f"the oscillator's capacitance at vctrl reads {value:.4g} F")
    return value


# ------------------------------------------------------------------------------
# Filter, wires and the pump at DC and in a small-signal run
# ------------------------------------------------------------------------------

def part_lines(parts, ports):
    """Each filter or wire element alone on its own driven node, as (label, role, deck lines)."""
    vctrl, ground = ports
    found = []
    for role in ("r1", "c1", "c2", "wire", "top"):
        for index, item in enumerate(parts[role]):
            label = f"{role}_{index}"
            words = item.line.split()
            signal = item.nodes[:2]
            driven = next(node for node in signal if node != ground and node != "vss")
            mapping = {driven: f"{label}_p"}
            renamed = []
            for word in words[1:]:
                if "=" in word or word.lower() == item.model:
                    renamed.append(word)
                elif word in mapping:
                    renamed.append(mapping[word])
                else:
                    renamed.append("0")
            found.append((label, role, f"v{label} {label}_p 0 dc 0 ac 1\nx{label}_{words[0]} " + " ".join(renamed) + "\n"))
    return found


def filter_values(env, folder, parts):
    """R1, C1, C2 and the wires, each simulated alone at the corner."""
    pieces = part_lines(parts, parts["ports"])
    control_lines = "".join(f"let y_{label} = -i(v{label})\n"
                            f"let real_{label} = real(y_{label})\n"
                            f"let imag_{label} = imag(y_{label}) / (2 * pi * {AC_FREQUENCY:g})\n"
                            f"print real_{label} imag_{label}\n" for label, _, _ in pieces)
    text = f"""* loop filter and wire parts, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
{''.join(lines for _, _, lines in pieces)}
.control
set num_threads=1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
{control_lines}.endc
.end
"""
    log = run(folder, "filter_parts", text)
    values = {"r1": 0.0, "c1": 0.0, "c2": 0.0, "wire": 0.0, "top": 0.0}
    for label, role, _ in pieces:
        conductance, capacitance = printed(log, f"real_{label}"), printed(log, f"imag_{label}")
        if role == "r1":
            if not conductance > 0:
                raise SimulationError(f"R1 reads a conductance of {conductance:.4g} S")
            values["r1"] += 1 / conductance
        else:
            if not capacitance > 0:
                raise SimulationError(f"filter part {label} reads {capacitance:.4g} F")
            values[role] += capacitance
    return values


def pump_static_deck(env, volts, side, trim):
    """Pump alone at rest with its output at volts, and the oscillator's stand-in, at DC and small signal.

    The PFD's drivers are held at their idle levels (up and dn low), which the
    AC-coupled gates do not pass at DC, so the gates sit at their restored
    levels and each pair splits its current. The run gives that current at
    rest and the stand-in's capacitance.
    """
    high12 = float(env["VDD12"])
    levels = {"hold": 0, "en": 1} | pump_levels(trim)
    drives = {"up": 0.0, "up_b": high12, "dn": 0.0, "dn_b": high12}
    drive_lines = "".join(f"vin_{name} {name}_drive 0 {level:g}\n"
                          f"xr_in_{name} {name}_drive {name} vss rppd w=2u l=1.4u\n" for name, level in drives.items())
    states = loop_decks.directives(".nodeset", shifter_states(env, levels))
    return f"""* pump at rest at DC, and the stand-in at small signal, vctrl {volts:.4f} V, trim {trim}, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
{supplies(env)}{control(env, levels)}{BIAS}{bias_loads({'ib_cp'})}
{drive_lines}
xcp up up_b dn dn_b out trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss charge_pump
vout out 0 dc {volts:.5f}
vstandin standin 0 dc 0 ac 1
xstandin standin 0 cap_cmim w={side:.3f}u l={side:.3f}u
{loop_decks.bias_hints('xbias')}{states}.options method=trap klu
.control
set num_threads=1
op
let idle_current = i(vout)
print idle_current
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let standin_f = imag(-i(vstandin)) / (2 * pi * {AC_FREQUENCY:g})
print standin_f
.endc
.end
"""


def pump_static(env, folder, volts, side, trim, name):
    log = run(folder, name, pump_static_deck(env, volts, side, trim))
    return {"idle_current": printed(log, "idle_current"), "c_standin": printed(log, "standin_f")}


def code_scale(code, trim):
    """Pump current at a trim code over that at another, from the trim ladder.

    The always-on sources never leave the pump at DC, so no DC sweep can read
    the current per code, and the ladder of unit mirrors sets it as
    Icp = Inom (24 + code) / 32.
    """
    return (TRIM_UNITS + code) / (TRIM_UNITS + trim)


# ------------------------------------------------------------------------------
# Pump gain and offset, with the PFD driving it
# ------------------------------------------------------------------------------

def clock_source(name, high, edges, period):
    """A PWL source at node name_drive, rising at each edge with EDGE ramps and half a period high."""
    points = ["0 0"]
    for edge in edges:
        fall = edge + period / 2
        points += [f"{edge - EDGE / 2:.6e} 0", f"{edge + EDGE / 2:.6e} {high:g}",
                   f"{fall - EDGE / 2:.6e} {high:g}", f"{fall + EDGE / 2:.6e} 0"]
    return f"v{name} {name}_drive 0 pwl(" + " ".join(points) + ")\n"


def clock_pwl(name, high, edges, period):
    return (clock_source(name, high, edges, period) +
            f"xr_{name} {name}_drive {name} vss rppd w=2u l=1.4u\nxw_{name} {name} vss cparasitic c=5f\n")


def pump_timing(fref):
    period = 1 / fref
    ref = [PUMP_START + k * period for k in range(SETTLE_CYCLES + MEASURED_CYCLES + STEP_CYCLES + 1)]
    samples = [edge - SAMPLE_BEFORE for edge in ref]
    return period, ref, samples


def preset(volts, charge, fref, r1, c1, c_vctrl):
    """Filter voltages that start a block of constant offset near its periodic steady state.

    Each cycle moves the charge q. It lands on vctrl and leaks into C1
    through R1, so vctrl starts off the zero node by the steady lag of that
    leak, and both start so that the counted cycles straddle the lock
    voltage.
    """
    series = c1 * c_vctrl / (c1 + c_vctrl)
    decay = np.exp(-1 / fref / (r1 * series))
    lag = charge / c_vctrl * decay / (1 - decay)
    vctrl = volts - charge / (c1 + c_vctrl) * (SETTLE_CYCLES + MEASURED_CYCLES / 2)
    return vctrl, vctrl - lag


def feedback_clock(high, ref, offset, fref, cmos_delay, onto_ref=None):
    """fb as the loop makes it: a CMOS divider by 2 from a clock at 2 fref.

    The divider's output rises on every other rising edge of its input, the
    first of them, so each of those edges comes cmos_delay before the wanted fb
    edge. fb and ref carry the loads that they have in the loop (the fb4 and
    ref4 dividers, the fb wire), so that their edges and the crossings that
    define the phase error are those of the loop. From the reference edge of
    index onto_ref on, fb steps from offset onto ref.
    """
    half = 1 / (2 * fref)
    shifts = [offset if onto_ref is None or index < onto_ref else 0.0 for index in range(len(ref) - 1)]
    edges = [edge + shift - cmos_delay + k * half for edge, shift in zip(ref[:-1], shifts) for k in (0, 1)]
    return (f"{clock_pwl('cmos1', high, edges, half)}xdivc cmos1 fb vdd12 vss div2_cmos\n"
            f"xw_fb fb vss cparasitic c=5f\nxfb4 fb fb4 vdd12 vss div4_cmos\n")


def reference_clock(high, ref, period):
    """ref through the loop bench's reference resistor, with the ref4 divider as its load."""
    return (clock_source("ref", high, ref[:-1], period) +
            "xr_ref ref_drive ref vss rppd w=4u l=0.51u\nxref4 ref ref4 vdd12 vss div4_cmos\n")


def divider_states(env):
    """.ic lines of the fb and ref dividers, in the states that the loop bench gives them."""
    rail = {0: 0.0, "core": float(env["VDD12"]), "io": float(env["VDD"])}
    items = [f"v({node.replace('xtop.', '')})={rail[level]:g}" for node, level in loop_decks.STORAGE
             if node.startswith(("xtop.xdivc.", "xtop.xfb4.", "xtop.xref4."))]
    return loop_decks.directives(".ic", items)


def pump_gain_deck(env, parts, start, trim, fref, side, gates, offset, cmos_delay=CMOS_DELAY, data="pump.txt"):
    period, ref, samples = pump_timing(fref)
    stop = samples[-1] + 50e-12
    levels = pump_levels(trim)
    high = float(env["VDD12"])
    rail = {0: 0.0, "core": high, "io": float(env["VDD"])}
    items = [f"v(vctrl)={start[0]:.5f}", f"v(xlf.{parts['zero']})={start[1]:.5f}"]
    items += [f"v(xpfd.{node})={rail[level]:g}" for node, level in loop_decks.PFD_IDLE]
    items += loop_decks.pump_idle(float(env["VDD"]))
    items += shifter_states(env, levels)
    vectors = f"v(ref) v(fb) v(vctrl) v(xlf.{parts['zero']}) {gate_vectors(gates)}"
    return f"""* pump charge at fb offset {offset * 1e12:+.1f} ps, vctrl {start[0]:.4f} V, trim {trim}, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
{supplies(env)}{control(env, levels)}{BIAS}{bias_loads({'ib_cp'})}
{reference_clock(high, ref, period)}{feedback_clock(high, ref, offset, fref, cmos_delay, SETTLE_CYCLES + MEASURED_CYCLES)}
xpfd ref fb up up_b dn dn_b vdd12 vss pfd
xcp up up_b dn dn_b vctrl trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss charge_pump
xlf vctrl vss loop_filter
xstandin vctrl vss cap_cmim w={side:.3f}u l={side:.3f}u
{top_wires(parts)}{loop_decks.bias_hints('xbias')}{loop_decks.directives('.ic', items)}{divider_states(env)}.options method=trap klu
.save {vectors}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {PUMP_STEP:.3e} {stop:.6e} 0 {PUMP_STEP:.3e}
wrdata {data} {vectors}
.endc
.end
"""


def pulses(time, drive):
    """(on, off) times of a pair's pulses, where its drive crosses zero."""
    on = measure.crossings(time, drive, 0.0, "rise")
    off = measure.crossings(time, drive, 0.0, "fall")
    pairs = []
    for start in on:
        later = off[off > start]
        if later.size:
            pairs.append((start, later[0]))
    return pairs


def block_figures(time, ref, fb, vctrl, zero, drive_up, drive_down, fref, c1, c_vctrl, high12):
    """Charge a cycle over the counted cycles of one block and over the
    cycles after fb steps onto ref, and the UP/DN overlap and delays of each
    counted cycle.

    The charge is that on C1 and on every capacitance at vctrl, read where
    the pump is idle, 100 ps before a reference edge.
    """
    _, _, samples = pump_timing(fref)
    if time[-1] < samples[-1]:
        raise measure.WaveformError(f"the pump run ends at {time[-1]:.4g} s, before its last sample")

    zero_at = [float(np.interp(at, time, zero)) for at in samples]
    vctrl_at = [float(np.interp(at, time, vctrl)) for at in samples]

    ref_edges = measure.crossings(time, ref, high12 / 2, "rise")
    fb_edges = measure.crossings(time, fb, high12 / 2, "rise")
    ups = pulses(time, drive_up)
    downs = pulses(time, drive_down)
    overlaps, delays, phases, step_phases = [], [], [], []
    for cycle in [*COUNTED, *STEPPED]:
        start, end = samples[cycle], samples[cycle + 1]
        up = [pulse for pulse in ups if start <= pulse[0] < end]
        down = [pulse for pulse in downs if start <= pulse[0] < end]
        ref_edge = ref_edges[(ref_edges >= start) & (ref_edges < end)]
        fb_edge = fb_edges[(fb_edges >= start) & (fb_edges < end)]
        if len(up) != 1 or len(down) != 1 or ref_edge.size != 1 or fb_edge.size != 1:
            raise measure.WaveformError(f"cycle {cycle} of the pump run has {len(up)} UP and {len(down)} DN pulses, "
                                        f"{ref_edge.size} ref and {fb_edge.size} fb edges, one of each expected")
        if cycle in STEPPED:
            step_phases.append(fb_edge[0] - ref_edge[0])
            continue
        overlaps.append(max(0.0, min(up[0][1], down[0][1]) - max(up[0][0], down[0][0])))
        delays += [up[0][0] - ref_edge[0], down[0][0] - fb_edge[0]]
        phases.append(fb_edge[0] - ref_edge[0])
    figures = {"overlaps": overlaps, "delays": delays, "phase": float(np.mean(phases)),
               "step_phase": float(np.mean(step_phases)), "zero_at": zero_at, "vctrl_at": vctrl_at}
    return figures | block_charges(figures, c1, c_vctrl)


def block_charges(figures, c1, c_vctrl):
    """Charge a cycle of a block over its counted cycles and over those after
    its step, from C1 and the capacitance c_vctrl at vctrl."""
    charge = [c1 * zero + c_vctrl * vctrl for zero, vctrl in zip(figures["zero_at"], figures["vctrl_at"])]
    per_cycle = [charge[cycle + 1] - charge[cycle] for cycle in COUNTED]
    step_cycle = [charge[cycle + 1] - charge[cycle] for cycle in STEPPED]
    return {"charge": float(np.mean(per_cycle)), "per_cycle": per_cycle,
            "step_charge": float(np.mean(step_cycle)), "step_per_cycle": step_cycle}


def gain_figures(early, late, centre):
    """Pump gain, static offset, reset overlap and PFD delay from the early, late and centre blocks.

    Each block's phase is fb less ref at half swing of the PFD's inputs, as the
    loop bench reads its phase error, so the offset is the loop's. The
    settled gain is the charge's change from the early block's counted
    cycles to the late one's. The gain is that of the steps onto ref: the
    change of charge over the change of phase from each block's counted
    cycles to the cycles after its step, the mean of the two blocks. The
    pump's AC-coupled gates follow the pulse widths over a few cycles, so a
    step moves more charge than the settled gain gives (Loop model, section
    2). The centre block holds fb on ref throughout, and its charge and
    phase over its counted and stepped cycles give the offset with the
    settled gain. The mean of the steps onto ref was tried for it first,
    but the UP and DN gates' lags differ, so that mean is no settled charge
    (Design failures, section 34, item 9).
    """
    span = late["phase"] - early["phase"]
    if not span > 0:
        raise measure.WaveformError(f"fb is {early['phase'] * 1e12:+.1f} ps from ref in the early block and "
                                    f"{late['phase'] * 1e12:+.1f} ps in the late one, so the blocks are not apart")
    if not late["charge"] > early["charge"]:
        raise measure.WaveformError(f"the net charge does not rise with the fb delay ({early['charge']:.4g} C early, "
                                    f"{late['charge']:.4g} C late), so the pump does not act")
    settled = (late["charge"] - early["charge"]) / span
    steps = []
    for name, block, sign in (("early", early, 1), ("late", late, -1)):
        moved = sign * (block["step_phase"] - block["phase"])
        if not moved > 0:
            raise measure.WaveformError(f"fb moves {moved * 1e12:+.1f} ps at the {name} block's step onto ref, "
                                        "not towards it")
        gained = sign * (block["step_charge"] - block["charge"])
        if not gained > 0:
            raise measure.WaveformError(f"the net charge moves {gained:.4g} C the wrong way at the {name} block's "
                                        "step onto ref, so the pump does not act")
        steps.append(gained / moved)
    centre_phase = (centre["phase"] + centre["step_phase"]) / 2
    centre_charge = (centre["charge"] + centre["step_charge"]) / 2
    return {"icp": float(np.mean(steps)), "icp_settled": settled, "icp_steps": steps,
            "offset": centre_phase - centre_charge / settled,
            "reset": float(np.mean(early["overlaps"] + late["overlaps"])),
            "pfd_delay": float(np.mean(early["delays"] + late["delays"])),
            "q_early": early["charge"], "q_late": late["charge"], "q_centre": centre_charge,
            "phase_early": early["phase"], "phase_late": late["phase"], "phase_centre": centre_phase}


def pump_gain(env, folder, parts, volts, trim, fref, side, filter_found, c_vctrl, current, name):
    """Gain and offset of PFD and pump at the lock voltage, fb about 30 ps
    early, 30 ps late and on ref.

    fb comes from the CMOS divider, whose delay is first guessed. Where the
    early block lands more than PLACE from its wanted phase, it runs again
    with the delay that it showed, and the late and centre blocks use that
    delay too.
    """
    folder = Path(folder)
    gates = pump_switches(env)

    def block(label, offset, delay, charge):
        start = preset(volts, charge, fref, filter_found["r1"], filter_found["c1"], c_vctrl)
        run(folder, label, pump_gain_deck(env, parts, start, trim, fref, side, gates, offset, delay, f"{label}.txt"))
        wave = measure.read_wrdata(folder / f"{label}.txt")
        return block_figures(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(vctrl)"],
                             wave[f"v(xlf.{parts['zero']})"], *switch_drives(wave, gates),
                             fref, filter_found["c1"], c_vctrl, float(env["VDD12"]))

    early = block(f"{name}_early", -OFFSET, CMOS_DELAY, -current * OFFSET)
    delay = CMOS_DELAY + early["phase"] + OFFSET
    if abs(early["phase"] + OFFSET) > PLACE:
        early = block(f"{name}_early", -OFFSET, delay, -current * OFFSET)

    # the late block starts from what the early one moved, plus the DC current over 2 OFFSET
    late = block(f"{name}_late", OFFSET, delay, early["charge"] + current * 2 * OFFSET)
    centre = block(f"{name}_centre", 0.0, delay, (early["charge"] + late["charge"]) / 2)
    return gain_figures(early, late, centre) | {"cmos_delay": delay, "blocks": (early, late, centre)}


def whole_node_gain(gain, c1, c_vctrl):
    """The gain figures read again with the whole capacitance at vctrl.

    The gain run counts the capacitance outside the pump at vctrl, which
    leaves out the pump's own, about 0.1 pF in lock. Settled, vctrl moves
    by a few mV a cycle, but over the cycles after a step it moves by the
    change of R1's drop, about 50 mV, so the steps are read again once the
    switching run has read the whole node.
    """
    early, late, centre = (block | block_charges(block, c1, c_vctrl) for block in gain["blocks"])
    return gain | gain_figures(early, late, centre) | {"blocks": (early, late, centre)}


# ------------------------------------------------------------------------------
# Pump capacitance while it switches in lock
# ------------------------------------------------------------------------------

# The filter's C1 is replaced by a sine source of fref / SWITCH_CYCLES (about
# 10 MHz, the loop's crossover) at R1's far end, so R1 drives vctrl and every
# sine period holds whole reference cycles. At fref C1 is a short, so the
# pump's ripple on vctrl is that of the loop. The R1 branch's conductance is
# then outside the measured node, which keeps the reading of C2 from resting
# on the phase of a current that is mostly in quadrature.
SWITCH_CYCLES = 50
SWITCH_SETTLE = 20        # the pump's inner nodes settle in about 8 cycles
SWITCH_PERIODS = 1
SWITCH_DRIVE = 60e-3       # source amplitude, about 50 mV at vctrl, far above the drift and step noise
SWITCH_STEP = 20e-12       # 0.4 mV of step noise on vctrl, under 1% of the drive
SWITCH_PHASE_TOLERANCE = 10e-12


def switching_timing(fref):
    period = 1 / fref
    count = SWITCH_SETTLE + SWITCH_CYCLES * SWITCH_PERIODS
    ref = [PUMP_START + k * period for k in range(count + 1)]
    samples = [edge - SAMPLE_BEFORE for edge in ref[SWITCH_SETTLE:]]
    return period, ref, samples


def filter_driven(parts):
    """Deck lines of the loop filter without C1, with R1's far end on node drive."""
    vctrl, ground = parts["ports"]
    mapping = {vctrl: "vctrl", ground: "vss", parts["zero"]: "drive"}
    lines = []
    for role in ("r1", "c2", "wire"):
        for item in parts[role]:
            words = item.line.split()
            count = len(item.nodes)
            if any(node not in mapping for node in item.nodes):
                raise SimulationError(f"loop_filter element {item.name} has a node outside {sorted(mapping)}")
            name = f"xlf_{words[0]}" if words[0][0].upper() == "X" else f"{words[0][0]}lf_{words[0]}"
            nodes = [mapping[word] for word in words[1:1 + count]]
            lines.append(" ".join([name, *nodes, *words[1 + count:]]))
    return "\n".join(lines) + "\n"


def pump_switching_deck(env, parts, volts, trim, fref, side, gates, offset, cmos_delay, data, step=SWITCH_STEP):
    """PFD, pump and filter at the lock point, with a sine in place of C1."""
    period, ref, samples = switching_timing(fref)
    stop = samples[-1] + 50e-12
    levels = pump_levels(trim)
    high = float(env["VDD12"])
    rail = {0: 0.0, "core": high, "io": float(env["VDD"])}
    items = [f"v(vctrl)={volts:.5f}"]
    items += [f"v(xpfd.{node})={rail[level]:g}" for node, level in loop_decks.PFD_IDLE]
    items += loop_decks.pump_idle(float(env["VDD"]))
    items += shifter_states(env, levels)
    vectors = f"v(ref) v(fb) v(vctrl) i(vdrive) {gate_vectors(gates)}"
    return f"""* pump switching with vctrl driven at {fref / SWITCH_CYCLES / 1e6:.3f} MHz, vctrl {volts:.4f} V, trim {trim}, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
{supplies(env)}{control(env, levels)}{BIAS}{bias_loads({'ib_cp'})}
{reference_clock(high, ref, period)}{feedback_clock(high, ref, offset, fref, cmos_delay)}
xpfd ref fb up up_b dn dn_b vdd12 vss pfd
xcp up up_b dn dn_b vctrl trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss charge_pump
{filter_driven(parts)}xstandin vctrl vss cap_cmim w={side:.3f}u l={side:.3f}u
{top_wires(parts)}vdrive drive 0 dc {volts:.5f} sin({volts:.5f} {SWITCH_DRIVE:g} {fref / SWITCH_CYCLES:.6e} 0 0 0)
{loop_decks.bias_hints('xbias')}{loop_decks.directives('.ic', items)}{divider_states(env)}.options method=trap klu
.save {vectors}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.3e} {stop:.6e} 0 {step:.3e}
wrdata {data} {vectors}
.endc
.end
"""


def switching_run(time, ref, fb, drive_up, drive_down, fref, high12):
    """Checks that the pump switched once each way in every counted cycle.

    Returns the mean phase of fb against ref over the counted cycles.
    """
    _, _, samples = switching_timing(fref)
    if time[-1] < samples[-1]:
        raise measure.WaveformError(f"the switching run ends at {time[-1]:.4g} s, before its last sample")
    ups = pulses(time, drive_up)
    downs = pulses(time, drive_down)
    ref_edges = measure.crossings(time, ref, high12 / 2, "rise")
    fb_edges = measure.crossings(time, fb, high12 / 2, "rise")
    phases = []
    for start, end in zip(samples, samples[1:]):
        up = [pulse for pulse in ups if start <= pulse[0] < end]
        down = [pulse for pulse in downs if start <= pulse[0] < end]
        ref_edge = ref_edges[(ref_edges >= start) & (ref_edges < end)]
        fb_edge = fb_edges[(fb_edges >= start) & (fb_edges < end)]
        if len(up) != 1 or len(down) != 1 or ref_edge.size != 1 or fb_edge.size != 1:
            raise measure.WaveformError(f"a cycle of the switching run from {start:.4g} s has {len(up)} UP and "
                                        f"{len(down)} DN pulses, {ref_edge.size} ref and {fb_edge.size} fb edges, "
                                        "one of each expected")
        phases.append(fb_edge[0] - ref_edge[0])
    return float(np.mean(phases))


def node_capacitance(wave, fref):
    """Capacitance and conductance at vctrl from the wrdata of the clocked run.

    The admittance at vctrl is read at the sine's frequency, and its
    imaginary part over omega is the whole node's capacitance in lock.
    """
    _, _, samples = switching_timing(fref)
    frequency = fref / SWITCH_CYCLES
    try:
        time, vctrl, current = wave["time"], wave["v(vctrl)"], -np.asarray(wave["i(vdrive)"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise measure.WaveformError("the switching run lacks time, v(vctrl) or i(vdrive)") from None
    if time[-1] < samples[-1]:
        raise measure.WaveformError(f"the switching run ends at {time[-1]:.4g} s, before its last sample")
    found = measure.admittance(time, vctrl, current, frequency, samples)
    omega = 2 * np.pi * frequency
    return {"c": found.imag / omega, "g": found.real, "frequency": frequency}


def pump_switching(env, folder, parts, volts, trim, fref, side, gain, name):
    """The capacitance at vctrl while the pump switches at the lock offset.

    At rest the AC-coupled gates settle where each pair splits its current,
    a state that the loop never meets, so no idle run is taken as a
    reference and the node is read whole in lock.
    """
    folder = Path(folder)
    gates = pump_switches(env)
    label = f"{name}_switching"

    def deck(step):
        return pump_switching_deck(env, parts, volts, trim, fref, side, gates, gain["offset"], gain["cmos_delay"],
                                   f"{label}.txt", step)

    # The bias block's start-up sense transistor, deep in saturation, can
    # stop a run with a time step too small (Design failures, section 34);
    # the run is taken again once at half the step.
    try:
        run(folder, label, deck(SWITCH_STEP))
    except SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        run(folder, f"{label}_fine", deck(SWITCH_STEP / 2))
    wave = measure.read_wrdata(folder / f"{label}.txt")
    phase = switching_run(wave["time"], wave["v(ref)"], wave["v(fb)"], *switch_drives(wave, gates),
                          fref, float(env["VDD12"]))
    if abs(phase - gain["offset"]) > SWITCH_PHASE_TOLERANCE:
        raise measure.WaveformError(f"fb sits {phase * 1e12:+.1f} ps from ref in the switching run, against "
                                    f"the lock offset of {gain['offset'] * 1e12:+.1f} ps")
    return node_capacitance(wave, fref) | {"phase": phase}


# ------------------------------------------------------------------------------
# Divider chain delay
# ------------------------------------------------------------------------------

# The divider chain behind div2 up to the converter, as in the loop. The CMOS
# divider is left out and its 3 fF clock input kept as a load on cmos1,
# because with it the tuning deck found no initial solution at fast, so the
# converter run times the rest.
CHAIN_STAGES = """xdiv3 div2_p div2_n div3_p div3_n ib_div3 vdd33 vss div2_hbt
xdiv4 div3_p div3_n div4_p div4_n ib_div4 vdd33 vss div2_hbt
xcvt  div4_p div4_n cmos1 ib_cvt vdd12 vss cml_to_cmos
xw_div3_p div3_p vss cparasitic c=3f
xw_div3_n div3_n vss cparasitic c=3f
xw_div4_p div4_p vss cparasitic c=5f
xw_div4_n div4_n vss cparasitic c=5f
xw_cmos1  cmos1  vss cparasitic c=6f
"""


def chain_deck(env, band, volts):
    """The tuning deck with the rest of the divider chain behind div2, as in the loop."""
    text = loop_decks.tuning_deck(env, band, volts)
    loads = ["xload_div3 ib_div3 ib_div3 vss vss npn13G2 Nx=1\n", "xload_div4 ib_div4 ib_div4 vss vss npn13G2 Nx=1\n",
             "xload_cvt  ib_cvt  ib_cvt  vss vss sg13_lv_nmos w=4u l=1u\n"]
    for line in loads:
        if line not in text:
            raise SimulationError(f"the loop bench's tuning deck no longer holds {line.strip()!r}")
        text = text.replace(line, "")
    text = text.replace(".options", CHAIN_STAGES + ".options", 1)
    vectors = "v(tank_p) v(tank_n) v(div1_p) v(div1_n) v(div2_p) v(div2_n) v(div3_p) v(div3_n) v(div4_p) v(div4_n)"
    text = text.replace(".save v(tank_p) v(tank_n)", f".save {vectors}")
    control_block = text[text.index(".control"):text.index(".endc")]
    step = 1 / (DIVIDE * 500e6) / loop_decks.STEPS_PER_CYCLE
    return text.replace(control_block, f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {CHAIN_STOP:g} 0 {step:.4e}
wrdata chain.txt {vectors}
""")


def stage_delays(time, inputs, outputs, start, least=2):
    """Mean time from each output crossing back to the latest input crossing of either direction.

    This is the stage's delay while that delay is under half the input
    period, which the divider's 20 GHz range implies for its latches.
    """
    found = []
    for edge in outputs[outputs > start]:
        earlier = inputs[inputs < edge]
        if earlier.size:
            found.append(edge - earlier[-1])
    if len(found) < least:
        raise measure.WaveformError(f"{len(found)} stage edges after {start:.3g} s, {least} or more expected")
    return float(np.mean(found))


def converter_states(env):
    """.ic lines for the flip-flops behind the converter and the PFD, as the loop bench starts them."""
    rail = {0: 0.0, "core": float(env["VDD12"]), "io": float(env["VDD"])}
    items = [f"v({node.replace('xtop.', '')})={rail[level]:g}" for node, level in loop_decks.STORAGE
             if node.startswith(("xtop.xdivc.", "xtop.xfb4.", "xtop.xpfd."))]
    return loop_decks.directives(".ic", items)


def converter_deck(env, swing, common, edge):
    high = float(env["VDD12"])
    period = 1 / CONVERTER_INPUT
    # The source starts at its crossing, so the coupling capacitors begin settled.
    plus = f"pwl(0 {common:g}"
    minus = f"pwl(0 {common:g}"
    time = edge / 2
    plus += f" {time:.4e} {common + swing / 4:g}"
    minus += f" {time:.4e} {common - swing / 4:g}"
    sign = 1
    t = period / 2
    while t < CONVERTER_STOP:
        plus += f" {t - edge / 2:.4e} {common + sign * swing / 4:g} {t + edge / 2:.4e} {common - sign * swing / 4:g}"
        minus += f" {t - edge / 2:.4e} {common - sign * swing / 4:g} {t + edge / 2:.4e} {common + sign * swing / 4:g}"
        sign, t = -sign, t + period / 2
    return f"""* converter and CMOS divider from a 1 GHz CML source, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
{supplies(env)}{control(env, {'en': 1})}{BIAS}{bias_loads({'ib_cvt'})}
vsrc_p src_p 0 {plus})
vsrc_n src_n 0 {minus})
xr_src_p src_p div4_p vss rppd w=1u l=2u
xr_src_n src_n div4_n vss rppd w=1u l=2u
xw_div4_p div4_p vss cparasitic c=5f
xw_div4_n div4_n vss cparasitic c=5f
xcvt div4_p div4_n cmos1 ib_cvt vdd12 vss cml_to_cmos
xw_cmos1 cmos1 vss cparasitic c=3f
xdivc cmos1 fb vdd12 vss div2_cmos
xw_fb fb vss cparasitic c=5f
xfb4 fb fb4 vdd12 vss div4_cmos
vref_low ref_low 0 0
xr_ref ref_low ref vss rppd w=2u l=1.4u
xpfd ref fb up up_b dn dn_b vdd12 vss pfd
{loop_decks.bias_hints('xbias')}{converter_states(env)}.options method=trap klu
.save v(div4_p) v(div4_n) v(cmos1) v(fb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {CONVERTER_STEP:.3e} {CONVERTER_STOP:g} 0 {CONVERTER_STEP:.3e}
wrdata converter.txt v(div4_p) v(div4_n) v(cmos1) v(fb)
.endc
.end
"""


def divider_delay(env, folder, band, volts, converter=True):
    """Delay from a tank crossing to the feedback clock's rising edge.

    Without the converter, only the HBT dividers' delay and div4's swing and
    edge are measured, and the converter's run is left out."""
    folder = Path(folder)
    run(folder, "chain", chain_deck(env, band, volts), spice.run_or_ramp)
    wave = measure.read_wrdata(folder / "chain.txt")
    time = wave["time"]
    differential = {name: wave[f"v({name}_p)"] - wave[f"v({name}_n)"] for name in ("tank", "div1", "div2", "div3", "div4")}
    edges = {name: measure.crossings(time, signal, 0.0, "both", 0.05) for name, signal in differential.items()}
    hbt = 0.0
    names = ["tank", "div1", "div2", "div3", "div4"]
    for before, after in zip(names, names[1:]):
        hbt += stage_delays(time, edges[before], edges[after], CHAIN_FROM)

    # div4's swing, common mode and edge for the converter's source
    window = time > CHAIN_FROM
    div4 = differential["div4"][window]
    swing = float(np.percentile(div4, 98) - np.percentile(div4, 2))
    common = float(np.mean((wave["v(div4_p)"] + wave["v(div4_n)"])[window] / 2))
    rising = edges["div4"][edges["div4"] > CHAIN_FROM]
    if rising.size < 2 or swing < 0.1:
        raise measure.WaveformError(f"div4 gives {rising.size} crossings and {swing:.3f} V of swing after "
                                    f"{CHAIN_FROM:.3g} s")
    low = measure.crossings(time, differential["div4"], -0.3 * swing, "both")
    highs = measure.crossings(time, differential["div4"], 0.3 * swing, "both")
    spans = [abs(float(highs[np.argmin(abs(highs - edge))] - low[np.argmin(abs(low - edge))])) for edge in rising]
    edge = float(np.median(spans)) / 0.6
    if not converter:
        return {"hbt": hbt, "div4_swing": swing, "div4_edge": edge}

    run(folder, "converter", converter_deck(env, swing, common, edge))
    wave = measure.read_wrdata(folder / "converter.txt")
    time = wave["time"]
    high = float(env["VDD12"])
    inputs = measure.crossings(time, wave["v(div4_p)"] - wave["v(div4_n)"], 0.0, "both", 0.05)
    cmos = measure.crossings(time, wave["v(cmos1)"], high / 2, "both", 0.1)
    fb = measure.crossings(time, wave["v(fb)"], high / 2, "rise", 0.1)
    converter = stage_delays(time, inputs, cmos, CONVERTER_FROM)
    cmos_divider = stage_delays(time, cmos, fb, CONVERTER_FROM, least=1)
    return {"hbt": hbt, "converter": converter, "cmos": cmos_divider, "div4_swing": swing, "div4_edge": edge}


# ------------------------------------------------------------------------------
# All parameters at a corner
# ------------------------------------------------------------------------------

class Clock:
    """CPU seconds of the simulations, by part of the measurement.

    A clock started inside a branch of side_by_side keeps counting that
    branch's runs when it is read outside it.
    """

    def __init__(self):
        self.ledger = spice.LEDGER.get()
        self.parts, self.last = {}, self.now()

    def now(self):
        return self.ledger.seconds if self.ledger is not None else cpu_seconds()

    def mark(self, part):
        now = self.now()
        self.add(part, now - self.last)
        self.last = now

    def add(self, part, seconds):
        self.parts[part] = self.parts.get(part, 0.0) + seconds

    def move(self, part, other, seconds):
        """Seconds counted under part that belong to other."""
        self.add(part, -seconds)
        self.add(other, seconds)


def filter_and_wires(env, folder):
    parts = filter_parts(env)
    return parts, filter_values(env, folder, parts)


def measure_point(env, folder, parts, found, band, vlock, kvco, target, trim):
    """Pump, oscillator load and the capacitance at vctrl at one lock point, as the contract's dict.

    c2 is the capacitance that the loop sees, with the pump switching at the
    lock offset. The switching run reads the whole node, and the pump's part
    is what remains after the filter, the wires and the oscillator's stand-in.
    """
    fref = target / DIVIDE
    c_osc = oscillator_load(env, folder, band, vlock)
    side = standin_side(c_osc)
    static = pump_static(env, folder, vlock, side, trim, f"pump_static_b{band}")
    wires = found["c2"] + found["wire"] + found["top"]
    current = NOMINAL_CURRENT * code_scale(trim, TRIM_MIDDLE)

    # The pump's own capacitance, about 0.1 pF in lock, is left out of the
    # gain run's charge, which is read between pulses where vctrl moves by
    # a few mV a cycle.
    gain = pump_gain(env, folder, parts, vlock, trim, fref, side, found, wires + static["c_standin"],
                     current, f"pump_gain_b{band}")
    switching = pump_switching(env, folder, parts, vlock, trim, fref, side, gain, f"pump_switch_b{band}")
    gain = whole_node_gain(gain, found["c1"], switching["c"])
    pump = switching["c"] - wires - static["c_standin"]
    c2 = wires + c_osc + pump
    if not c2 > 0:
        raise SimulationError(f"the capacitance at vctrl in lock reads {c2 * 1e15:.0f} fF at band {band}")

    # gain at every code, scaled by the trim ladder
    per_code = [gain["icp"] * code_scale(code, trim) for code in range(CODES)]
    return {"n": DIVIDE, "fref": fref, "target": target, "band": band, "vlock": vlock, "kvco": kvco, "trim": trim,
            "icp": gain["icp"], "icp_settled": gain["icp_settled"], "offset": gain["offset"],
            "r1": found["r1"], "c1": found["c1"],
            "c2": c2, "reset": gain["reset"], "pfd_delay": gain["pfd_delay"],
            "c2_parts": {"filter": found["c2"], "wire": found["wire"] + found["top"], "oscillator": c_osc,
                         "pump": pump},
            "switching": switching, "icp_per_code": per_code, "idle_current": static["idle_current"]}


def add_delay(results, chain):
    """The divider chain's delay added to each point's PFD delay."""
    for item in results:
        item["chain"] = chain
        item["delay"] = chain["hbt"] + chain["converter"] + chain["cmos"] + item["pfd_delay"]
    return results


def measure_targets(env, folder, targets, table=None, clock=None, alongside=None):
    """Loop parameters (the contract's dict, SI units) of each output frequency, with the trim of its band.

    alongside(point), where given, runs beside the lock points with each
    point's target, fref, band, vlock, kvco and trim. What it returns is
    kept under "alongside" of that point, and the CPU seconds of its runs
    under "alongside_cpu".
    """
    folder, clock = Path(folder), clock or Clock()
    table = trim_table() if table is None else table
    parts, found = filter_and_wires(env, folder)
    clock.mark("filter")

    # one band search and lock voltage a frequency, side by side
    runs = TuningRuns()

    def search(target):
        tuner = Tuner(env, folder, runs)
        band = tuner.band(target)
        return (target, band, *tuner.lock(band, target))

    points = spice.side_by_side([partial(search, target) for target in targets])
    clock.mark("tuning")

    # lock points and divider chain side by side, the chain at the point nearest 16 GHz
    points = sorted(points)
    bands = [band for _, band, _, _ in points]
    if len(set(bands)) != len(bands):
        raise SimulationError(f"two output frequencies fall in one band ({bands}), so their runs would share names")
    _, chain_band, chain_volts, _ = min(points, key=lambda point: abs(point[0] - DIVIDE * 500e6))
    calls = [partial(measure_point, env, folder, parts, found, band, vlock, kvco, target, table[band])
             for target, band, vlock, kvco in points]
    calls.append(partial(divider_delay, env, folder, chain_band, chain_volts))

    def beside(point):
        started = spice.cpu_seconds()
        return alongside(point), spice.cpu_seconds() - started

    if alongside is not None:
        calls += [partial(beside, {"target": target, "fref": target / DIVIDE, "band": band, "vlock": vlock,
                                   "kvco": kvco, "trim": table[band]})
                  for target, band, vlock, kvco in points]
    done = spice.side_by_side(calls)
    results, chain, extra = done[:len(points)], done[len(points)], done[len(points) + 1:]
    clock.mark("lock points and divider delay")
    tuning = runs.at_vmid()
    for item in results:
        item["tuning"] = dict(tuning)
    for item, (value, seconds) in zip(results, extra):
        item |= {"alongside": value, "alongside_cpu": seconds}
    return add_delay(results, chain)


def measure_lock(env, folder, band, vlock, target, trim, clock=None):
    """Loop parameters at a lock point found elsewhere (the transistor loop), Kvco from two points about it."""
    folder, clock = Path(folder), clock or Clock()
    parts, found = filter_and_wires(env, folder)
    clock.mark("filter")
    kvco, _, _ = Tuner(env, folder).slope(band, vlock)
    clock.mark("tuning")
    point = measure_point(env, folder, parts, found, band, vlock, kvco, target, trim)
    clock.mark("lock point")
    chain = divider_delay(env, folder, band, vlock)
    clock.mark("divider delay")
    return add_delay([point], chain)[0]