#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pll_model.py    loop model, cold start and model agreement
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from daystar import loop_decks, measure, spice  # noqa: E402
from model import behavioural, blocks, linear, noise  # noqa: E402

TARGETS = (15.6e9, 16.0e9, 16.4e9)
COLD_REFERENCES = (487.5e6, 512.5e6)
STEP = 30e-12
CYCLES = 40
YIELD = 10          # nice of the model and cold-start benches


class AgreementError(ValueError):
    """Phase-step records that cannot be compared."""


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

def relative_errors(errors, step_index, cycles=CYCLES):
    """Errors of the cycles after the step, each less the error of the cycle before it."""
    try:
        values = np.asarray(errors, dtype=float).ravel()
    except (TypeError, ValueError):
        raise AgreementError("the phase errors are not numbers") from None
    if isinstance(step_index, bool) or not isinstance(step_index, (int, np.integer)) or step_index < 1:
        raise AgreementError(f"step index {step_index!r} leaves no cycle before the step")
    if values.size < step_index + cycles:
        raise AgreementError(f"{values.size} phase errors, {step_index + cycles} needed for {cycles} cycles "
                             f"after index {step_index}")
    if not np.all(np.isfinite(values[step_index - 1:step_index + cycles])):
        raise AgreementError("a phase error is not finite")
    return values[step_index:step_index + cycles] - values[step_index - 1]


def model_error_pct(transistor, transistor_index, model, model_index, step=STEP, cycles=CYCLES):
    """Largest difference of the two step responses over the cycles, as a percentage of the step."""
    if not step > 0:
        raise AgreementError(f"step {step!r} is not positive")
    difference = relative_errors(transistor, transistor_index, cycles) - relative_errors(model, model_index, cycles)
    return 100 * float(np.max(np.abs(difference))) / step


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def describe(params):
    chain = params["chain"]
    parts = params["c2_parts"]
    print(f"lock point {params['target'] / 1e9:.1f} GHz (fref {params['fref'] / 1e6:.1f} MHz): band {params['band']} "
          f"at {params['vlock']:.4f} V, kvco {params['kvco'] / 1e6:.1f} MHz/V, trim {params['trim']}, "
          f"icp {params['icp'] * 1e6:.1f} uA after a step ({params['icp_settled'] * 1e6:.1f} settled, "
          f"at rest {params['idle_current'] * 1e6:+.2f} uA out), "
          f"offset {params['offset'] * 1e12:+.2f} ps")
    print("  icp by trim code: " + " ".join(f"{value * 1e6:.2f}" for value in params["icp_per_code"]) + " uA")
    switching = params["switching"]
    print(f"  filter: r1 {params['r1'] / 1e3:.3f} kohm, c1 {params['c1'] * 1e12:.3f} pF, c2 {params['c2'] * 1e15:.0f} fF "
          "with the pump switching")
    print(f"  c2 by part: filter {parts['filter'] * 1e15:.0f}, wires {parts['wire'] * 1e15:.0f}, oscillator "
          f"{parts['oscillator'] * 1e15:.0f}, pump {parts['pump'] * 1e15:.0f} fF in lock (at "
          f"{switching['frequency'] / 1e6:.2f} MHz with fb at {switching['phase'] * 1e12:+.1f} ps, node in phase "
          f"{switching['g'] * 1e6:.2f} uS)")
    print(f"  delay {params['delay'] * 1e12:.0f} ps (HBT dividers {chain['hbt'] * 1e12:.0f}, converter "
          f"{chain['converter'] * 1e12:.0f}, CMOS divider {chain['cmos'] * 1e12:.0f}, PFD to switch "
          f"{params['pfd_delay'] * 1e12:.0f} ps) plus sampling {linear.sampling_delay(params['fref']) * 1e12:.0f} ps, "
          f"reset pulse {params['reset'] * 1e12:.0f} ps")


def print_cpu(clock, name):
    for part, seconds in clock.parts.items():
        print(f"  cpu {part}: {seconds:.1f} s")
    print(f"cpu_{name}_bench_s = {sum(clock.parts.values()):.1f}")


def place(folder, name):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    return path


# ------------------------------------------------------------------------------
# Settling run of the two-run method
# ------------------------------------------------------------------------------

def settling_run(env, folder, band, vtuned, kvco, fref):
    """The settling run, its oscillator fitted to the tuning deck at its lock point."""
    target = fref * loop_decks.DIVIDE
    started = spice.cpu_seconds()
    chain_folder = folder / "chain"
    chain_folder.mkdir(exist_ok=True)
    try:
        # the settling run takes the HBT chain only, so the converter's run is left out
        chain = blocks.divider_delay(env, chain_folder, band, vtuned, converter=False)
    except blocks.SimulationError as error:
        sys.exit(f"loop: {error}")
    chain_wave = measure.read_wrdata(chain_folder / "chain.txt", ["v(div4_p)", "v(div4_n)"])
    window = chain_wave["time"] > blocks.CHAIN_FROM
    common = float(np.mean((chain_wave["v(div4_p)"] + chain_wave["v(div4_n)"])[window] / 2))
    source = {"f0": target, "kvco": kvco, "v0": vtuned, "swing": chain["div4_swing"], "common": common,
              "edge": chain["div4_edge"], "delay": chain["hbt"]}
    try:
        osdi = behavioural.compile_model(folder, "vco_behav")
        vstart = vtuned + loop_decks.PRESET
        stop = loop_decks.SETTLE + (loop_decks.CYCLES + 3) / fref
        text = behavioural.settling_deck(env, band, vstart, loop_decks.stepped_reference(env, fref), stop, "settling.txt",
                                         loop_decks.SETTLING_STEP, loop_decks.settling_top(folder), source, osdi)
    except behavioural.ModelError as error:
        sys.exit(f"loop: {error}")
    loop_decks.ngspice(folder, "settling", text, loop_decks.end_time(stop, loop_decks.SETTLING_STEP))
    step_time = loop_decks.step_start(folder / "settling.txt") + loop_decks.STEP
    response = loop_decks.step_response(folder / "settling.txt", step_time, env)
    errors = response["errors"]
    step = errors[loop_decks.BEFORE - 1] - errors[loop_decks.BEFORE]
    if abs(step - loop_decks.STEP) > loop_decks.STEP_TOLERANCE:
        sys.exit(f"loop: the settling run's step came out {step * 1e12:.2f} ps, not {loop_decks.STEP * 1e12:g} ps")
    return {"chain": chain, "source": source, "vstart": vstart, "response": response, "step": step,
            "step_time": step_time, "locked": float(errors[-1]), "seconds": spice.cpu_seconds() - started}


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench_model(env, folder):
    clock = blocks.Clock()

    # The noise runs need only the lock point, so they go beside the pump and
    # filter runs. A failed one is reported with the estimates, after the
    # loop figures, as before.
    def noise_runs(point):
        try:
            return noise.simulate(env, place(folder, f"noise_{point['target'] / 1e9:.1f}"), point)
        except noise.NoiseError as error:
            return error

    points = blocks.measure_targets(env, folder, TARGETS, clock=clock, alongside=noise_runs)
    clock.move("lock points and divider delay", "noise at the lock points",
               sum(params["alongside_cpu"] for params in points))
    for params in points:
        describe(params)
        bandwidth, margin = linear.figures(params)
        print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")

    try:
        results = []
        for params in points:
            if isinstance(params["alongside"], noise.NoiseError):
                raise params["alongside"]
            results.append(noise.estimate(env, folder / f"noise_{params['target'] / 1e9:.1f}", params,
                                          params["alongside"]))
        worst = noise.worst_by_source(results)
    except noise.NoiseError as error:
        sys.exit(f"model: a jitter estimate failed ({error})")
    clock.mark("noise at the lock points")
    for params, result in zip(points, results):
        print(f"lock point {params['target'] / 1e9:.1f} GHz, jitter by source:")
        for line in noise.report(result):
            print(f"  {line}" if " = " not in line else line)
    print("largest share of each source over the lock points (estimate): "
          + ", ".join(f"{name} {value:.4f} ps at {carrier / 1e9:.1f} GHz" for name, (value, carrier) in worst.items()))
    print_cpu(clock, "model")


def bench_cold_start(env, folder):
    clock = blocks.Clock()
    points = blocks.measure_targets(env, place(folder, "blocks"), [fref * blocks.DIVIDE for fref in COLD_REFERENCES],
                                    clock=clock)
    for params, fref in zip(points, COLD_REFERENCES):
        describe(params)
        details = {}
        try:
            seconds = behavioural.cold_start(env, place(folder, f"cold_{fref / 1e6:.1f}"), params, fref, details=details)
        except behavioural.NoLock as error:
            sys.exit(f"cold_start: the behavioural loop does not lock at {fref / 1e6:.1f} MHz ({error})")
        except behavioural.ModelError as error:
            sys.exit(f"cold_start: {error}")
        clock.mark(f"cold start {fref / 1e6:.1f} MHz")
        print(f"cold start at {fref / 1e6:.1f} MHz (behavioural loop with the logic, from reset release): "
              f"locked in band {details.get('band')}")
        print(f"lock_time_us = {seconds * 1e6:.3f}")
    print_cpu(clock, "cold_start")


def bench_loop(env, folder):
    two_run = env["CORNER"] in loop_decks.TWO_RUN_CORNERS

    # The model's block runs need only the lock point, so they run beside
    # the main run, or beside the ten-cycle run at that loop's own lock
    # voltage, with which the model is compared.
    def lock_point(band, vlock, fref, trim):
        clock = blocks.Clock()
        params = blocks.measure_lock(env, place(folder, "blocks"), band, vlock, fref * blocks.DIVIDE, trim,
                                     clock=clock)
        return params, clock

    if two_run:
        transistor = loop_decks.two_run(env, folder, settling_run, alongside=lock_point)
        loop_decks.report_two_run(transistor)
    else:
        transistor = loop_decks.run(env, folder, alongside=lock_point)
        loop_decks.report(transistor)
    params, clock = transistor["alongside"]
    describe(params)
    # The oscillator is still settling when the lock-voltage run reads the
    # lock voltage, so each preset is taken from the lock voltage that the
    # compared run shows over its own cycles before the step. The preset is
    # vctrl's mean over those cycles, not its start, since the transistor
    # loop's vctrl moves while its reference is copied, and the model's step
    # run meets it with vctrl over its own copied cycles (Design failures,
    # section 34, items 7 and 10).
    if two_run:
        placed = transistor["cycles"]
        preset, step, cycles = placed["vctrl_before"] - transistor["vlock_step"], placed["displacement"], loop_decks.COUNTED
    else:
        preset, step, cycles = transistor["vctrl_before"] - transistor["vlock_step"], STEP, CYCLES
    print(f"model preset {preset * 1e3:+.2f} mV from the lock voltage at the step, the compared run's vctrl "
          "over its cycles before the step")
    started = spice.cpu_seconds()
    try:
        model = behavioural.phase_step(env, place(folder, "behavioural"), params, preset, step, cycles)
    except behavioural.ModelError as error:
        sys.exit(f"loop: {error}")
    clock.add("behavioural step", spice.cpu_seconds() - started)
    before = behavioural.BEFORE_STEP
    for index, error in enumerate(model):
        print(f"model cycle {index - before + (index >= before):3d}  phase error {error * 1e12:8.2f} ps")

    # The ten-cycle run's reference is placed on the locked offset of the
    # settling run, another loop, so the step that its own pump sees is
    # the placed edge's distance from the last copied edge. The model takes
    # that step from its own copied edge, as in the whole loop.
    if two_run:
        print("model_error_pct compares the behavioural loop with the ten-cycle run (whole transistor loop), "
              f"each from its last copied cycle and stepped {step * 1e12:.2f} ps late from it")
        agreement = model_error_pct([placed["copied_error"], *placed["errors"]], 1, model, before, step, cycles)
    else:
        agreement = model_error_pct(transistor["errors"], transistor["step_index"], model, before)
    print(f"model_error_pct = {agreement:.2f}")
    print_cpu(clock, "loop")
    if two_run and not transistor["passed"]:
        sys.exit("loop: the ten-cycle run failed its count or sign check")


BENCHES = {"model": bench_model, "cold_start": bench_cold_start, "loop": bench_loop}


def main():
    parser = argparse.ArgumentParser(description="Loop model benches at the corner that signoff sets.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()

    # The loop bench is the longest chain of runs in CI, so the other two
    # benches give way to it on a shared machine and take the idle cores.
    if args.bench != "loop":
        os.nice(YIELD)
    env = loop_decks.environment()
    folder = Path(env["DIR"]).resolve()
    try:
        BENCHES[args.bench](env, folder)
    except (blocks.SimulationError, measure.WaveformError, linear.LoopError, AgreementError) as error:
        sys.exit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
