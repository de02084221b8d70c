# Transistor loop beside the model

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, code_to_fs, column, env_float, falling_edges,  # noqa: E402
                     loop_codes, output_common_mode, quantizer_errors, read_table, rising_edges,
                     unfinished_conversions, window_mean_error)
from netlist import NetlistError, command_environment  # noqa: E402
import integ_loop  # noqa: E402
import ktc  # noqa: E402
import model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CYCLES = 96
WINDOW = 64
FULL_SCALE_V = 0.8
SAMPLE_LINE = re.compile(r"hoopring_ctrl: sample \d+ at \d+ ns")
# The next stages let go of x1 and x2 as the phase-1 request falls; the same instant as the
# common-mode figures
SETTLE = 1e-9
# Models that the replay rows must tell from the nominal one: g1 or g2 x 1.02, both loss
# tables x 2
VARIANTS = ("g1", "g2", "loss")


class LoopError(Exception):
    pass


def progress(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


# Transistor deck

def inline(path):
    """Text of a project file with the co-simulation image's path made absolute."""
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read().replace("$ROOT", ROOT)


def transistor_deck(header, netlist, vin_fs):
    """benches/loop.sp at vin_fs, on the blocks that sign-off gave this bench."""
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        lines = handle.read().splitlines()

    deck = []
    for line in lines:
        if line.startswith(".include cells/hoopring_core.spice"):
            deck += [f".include {header}", f".include {netlist}", inline("cells/hoopring_core.spice")]
        elif line.startswith(".include rtl/hoopring_ctrl_cosim.spice"):
            deck.append(inline("rtl/hoopring_ctrl_cosim.spice"))
        elif line.startswith(".param vin_fs="):
            deck.append(f".param vin_fs={vin_fs}")
        else:
            deck.append(line)
    if not any(line.startswith(".param vin_fs=") for line in deck):
        raise LoopError("the loop deck sets no vin_fs")
    return deck


def run_transistors(folder, header, netlist, vin_fs):
    """Run the loop deck, passing the controller's sample reports on as they come, and
    return what ngspice printed."""
    path = os.path.join(folder, "loop.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(transistor_deck(header, netlist, vin_fs)) + "\n")

    progress(f"transistor loop at {vin_fs:+g} FS")
    started = os.times()
    output = []
    with open(os.path.join(folder, "loop.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            output.append(line)
            match = SAMPLE_LINE.search(line)
            if match:
                print(match.group(0), file=sys.stderr, flush=True)
        status = process.wait()
    finished = os.times()
    seconds = finished.children_user - started.children_user + finished.children_system \
        - started.children_system
    text = "".join(output)
    if status != 0 or re.search(r"^\s*Error", text, re.M):
        raise LoopError(f"ngspice failed on the transistor loop (exit {status}), see loop.log")
    progress(f"transistor loop took {seconds:.0f} s of one core")
    return text, seconds


def printed(output, name):
    """Value of a 'name = number' line that the deck echoed."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise LoopError(f"the loop deck printed {len(found)} values of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError as error:
        raise LoopError(f"{name} is not a number: {found[0]}") from error
    if not math.isfinite(value):
        raise LoopError(f"{name} is not finite")
    return value


# Transistor figures

def transistor_figures(table, vddd, vin_fs):
    """Figures of the loop's own rows from its waveforms."""
    codes = loop_codes(table, vddd)
    mean, error = window_mean_error(codes, vin_fs, CYCLES, WINDOW)
    common = output_common_mode(table, vddd, cycles=CYCLES, window=WINDOW, settle=SETTLE)
    figures = {"mean_fs": mean, "err_fs": error,
               "unfinished": unfinished_conversions(table, vddd),
               "quantizer_errors": quantizer_errors(table, vddd, codes),
               "x1_cm_mv": common["x1"] * 1e3, "x2_cm_mv": common["x2"] * 1e3}
    return codes, figures


def triangular_mean(codes):
    """Mean level of the last WINDOW of CYCLES codes under a triangular window."""
    levels = [code_to_fs(code) for code in codes[CYCLES - WINDOW:CYCLES]]
    weights = [min(index + 1, WINDOW - index) for index in range(WINDOW)]
    return sum(weight * level for weight, level in zip(weights, levels)) / sum(weights)


def agreement_figures(transistor, modelled, vin_fs):
    if len(modelled) < CYCLES:
        raise LoopError(f"the model gave {len(modelled)} codes, {CYCLES} needed")
    transistor_mean, _ = window_mean_error(transistor, vin_fs, CYCLES, WINDOW)
    model_mean, _ = window_mean_error(modelled, vin_fs, CYCLES, WINDOW)
    return {"transistor_mean_fs": transistor_mean, "model_mean_fs": model_mean,
            "model_err_fs": abs(transistor_mean - model_mean),
            "triangular_err_fs": abs(triangular_mean(transistor) - triangular_mean(modelled))}


# Replay of the transistor codes

def sampled_states(table, vddd, count=CYCLES):
    """Differential x1 and x2 in FS that each of the first `count` conversions samples, read
    SETTLE after the fall of its phase-1 request. Each conversion is paired with the last such
    fall before its code is strobed, and no two conversions may share one."""
    time_axis = column(table, "time")
    falls = falling_edges(time_axis, column(table, "v(p1)"), vddd / 2)
    strobes = rising_edges(time_axis, column(table, "v(dv)"), vddd / 2)
    if len(strobes) < count:
        raise MeasureError(f"{len(strobes)} codes strobed, {count} needed")
    instants = []
    for strobe in strobes[:count]:
        before = falls[falls < strobe]
        if len(before) == 0:
            raise MeasureError(f"no phase-1 sample before the code at {strobe * 1e9:.1f} ns")
        if instants and before[-1] + SETTLE <= instants[-1]:
            raise MeasureError(f"two codes follow the phase-1 sample at {before[-1] * 1e9:.1f} ns")
        instants.append(before[-1] + SETTLE)
    instants = np.array(instants)
    if instants[-1] > time_axis[-1]:
        raise MeasureError("the run ends before the last sampling instant")
    states = {}
    for name in ("x1", "x2"):
        differential = column(table, f"v(xcore.{name}p)") - column(table, f"v(xcore.{name}n)")
        states[name] = np.interp(instants, time_axis, differential) / FULL_SCALE_V
    return states["x1"], states["x2"], instants


def check_equations(values, states, tolerance=1e-6):
    """Integrate the model's equations from reset with the replay's u and v, and fail unless
    they give the model's own x1 and x2, so that the step-by-step replay below uses exactly
    the model's equations."""
    x1, x2 = 0.0, 0.0
    for state in states:
        x1, x2 = (x1 + model.integrator_step(values, 1, state["u"] - state["v"]),
                  x2 + model.integrator_step(values, 2, x1))
        if abs(x1 - state["x1"]) > tolerance or abs(x2 - state["x2"]) > tolerance:
            raise model.ModelError(f"cycle {state['n']} of the replay does not follow the "
                                   f"model's equations: x1 {state['x1']:.6f} against "
                                   f"{x1:.6f}, x2 {state['x2']:.6f} against {x2:.6f} FS")


def replay_differences(values, states, x1, x2):
    """|model - transistors| of x1 and x2 in FS at the sampling instants of cycles
    CYCLES - WINDOW + 1 .. CYCLES. Each cycle starts from the transistors' own sampled x1 and
    x2 and takes the u and v of the model's replay (step by step). The same from reset, on the
    model's own states alone, is returned too (open loop)."""
    if len(states) < CYCLES - 1 or len(x1) < CYCLES or len(x2) < CYCLES:
        raise model.ModelError(f"the replay holds {min(len(states) + 1, len(x1), len(x2))} "
                               f"sampled cycles, {CYCLES} needed")
    check_equations(values, states)
    step = {"x1": [], "x2": []}
    open_loop = {"x1": [], "x2": []}
    for n in range(CYCLES - WINDOW - 1, CYCLES - 1):
        u, v = states[n]["u"], states[n]["v"]
        step["x1"].append(x1[n] + model.integrator_step(values, 1, u - v) - x1[n + 1])
        step["x2"].append(x2[n] + model.integrator_step(values, 2, x1[n]) - x2[n + 1])
        open_loop["x1"].append(states[n]["x1"] - x1[n + 1])
        open_loop["x2"].append(states[n]["x2"] - x2[n + 1])
    return ({name: np.array(found) for name, found in step.items()},
            {name: np.array(found) for name, found in open_loop.items()})


def largest_mv(differences):
    return float(np.max(np.abs(differences))) * FULL_SCALE_V * 1e3


def variant_parameters(values, variant):
    changed = dict(values)
    if variant in ("g1", "g2"):
        changed[variant] = values[variant] * 1.02
    elif variant == "loss":
        for block in (1, 2):
            for k in range(model.LOSS_POINTS):
                changed[f"loss{block}_{k}"] = 2 * values[f"loss{block}_{k}"]
    else:
        raise LoopError(f"unknown model variant {variant}")
    return changed


def replay_figures(folder, parameter_file, vin_fs, codes, x1, x2):
    """Replay figures in mV: the nominal model a cycle at a time and from reset, and each
    variant a cycle at a time on the integrator that it changes."""
    nominal = model.read_parameters(parameter_file)
    runs = [("nominal", nominal, ("x1", "x2"))]
    runs += [(name, variant_parameters(nominal, name),
              {"g1": ("x1",), "g2": ("x2",), "loss": ("x1", "x2")}[name]) for name in VARIANTS]
    figures = {}
    for name, values, blocks in runs:
        path = os.path.join(folder, f"replay_{name}.txt")
        model.write_parameters(path, values, notes=(f"{name} model, replayed against the "
                                                    "transistor loop",))
        states = model.replay_states(path, vin_fs, codes[:CYCLES], folder, f"replay_{name}")
        step, open_loop = replay_differences(values, states, x1, x2)
        prefix = "replay" if name == "nominal" else f"replay_{name}"
        for block in blocks:
            figures[f"{prefix}_{block}_mv"] = largest_mv(step[block])
            if name == "nominal":
                figures[f"replay_open_{block}_mv"] = largest_mv(open_loop[block])
    return figures


# Bench

def main():
    try:
        header, netlist, folder, vdd = command_environment()
        vddd = env_float(os.environ, "SIGNOFF_VDDD")
        temp = env_float(os.environ, "SIGNOFF_TEMP")
        vin_fs = env_float(os.environ, "SIGNOFF_VIN_FS")
        if abs(vin_fs) > 0.9:
            raise LoopError(f"vin_fs = {vin_fs} lies outside the loop's stable input range")

        # Run the model's block runs and the model from reset
        # They go first, so that a failing block run costs minutes and not the loop's hour.
        started = os.times()
        blocks = os.path.join(folder, "blocks")
        os.makedirs(blocks, exist_ok=True)
        progress("model block runs")
        parameter_file, _ = model.block_runs(blocks, header, netlist, vdd, temp)
        modelled = [int(code) for code in model.model_codes(parameter_file, vin_fs, CYCLES)]
        finished = os.times()
        model_seconds = finished.children_user - started.children_user \
            + finished.children_system - started.children_system

        # Run the transistor loop from reset
        output, loop_seconds = run_transistors(folder, header, netlist, vin_fs)
        power = {name: printed(output, name) for name in ("power_mw", "vddd_power_mw")}

        # Read its figures
        table = read_table(os.path.join(folder, "loop.dat"))
        progress(f"{len(table['time'])} time points read")
        codes, figures = transistor_figures(table, vddd, vin_fs)
        figures.update(power)
        figures.update(agreement_figures(codes, modelled, vin_fs))

        # Replay the transistor codes through the model
        x1, x2, _ = sampled_states(table, vddd)
        figures.update(replay_figures(blocks, parameter_file, vin_fs, codes, x1, x2))
    except (LoopError, MeasureError, NetlistError, OSError, model.ModelError, ktc.KtcError,
            integ_loop.LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print("transistor codes: " + " ".join(str(code) for code in codes[:CYCLES]), file=sys.stderr)
    print("model codes:      " + " ".join(str(code) for code in modelled[:CYCLES]), file=sys.stderr)
    for name in ("mean_fs", "err_fs", "transistor_mean_fs", "model_mean_fs", "model_err_fs",
                 "triangular_err_fs"):
        print(f"{name} = {figures.pop(name):.6f}")
    for name in ("unfinished", "quantizer_errors"):
        print(f"{name} = {figures.pop(name)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"model_s = {model_seconds:.0f}")
    print(f"loop_s = {loop_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
