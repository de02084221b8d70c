# Real-number model bench

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import die  # noqa: E402
import integ_loop  # noqa: E402
import ktc  # noqa: E402
import step_stimulus as steps  # noqa: E402
from netlist import (NetlistError, channel_neighbours, command_environment, devices,  # noqa: E402
                     flatten, is_mos, mims, parameter_map, read_subcircuits, spice_number,
                     summing_nodes, top_plates)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = (os.path.join(ROOT, "model", "hoopring_model.sv"),
                 os.path.join(ROOT, "rtl", "hoopring_ctrl.sv"))

FULL_SCALE_V = 0.8
OSR = 64
SAMPLE_HZ = 10e6
BAND_HZ = SAMPLE_HZ / (2 * OSR)
UNITS = 15
LOSS_POINTS = 4
SAMPLES = 65536
# An odd bin is coprime with 2^16, so every code of the record is a different phase of the sine
SINE_BIN = 33
SINE_DBFS = -6.0
SEED = 1
# Four-term Blackman-Harris: its main lobe spans 4 bins either side
WINDOW_HALF_WIDTH = 4


class ModelError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Parameter file

def parameter_names():
    """(name, unit) of every parameter, in the order they are written."""
    names = [("g1", "V/V"), ("o1", "FS"), ("g2", "V/V")]
    for block in (1, 2):
        names += [(f"loss{block}_step{k}", "FS") for k in range(LOSS_POINTS)]
        names += [(f"loss{block}_{k}", "FS") for k in range(LOSS_POINTS)]
    names += [(f"unit_p{k}", "fF") for k in range(UNITS)]
    names += [(f"unit_n{k}", "fF") for k in range(UNITS)]
    names += [(f"threshold{k}", "FS") for k in range(1, UNITS + 1)]
    names += [("oq", "FS"), ("e1_rms", "FS")]
    return names


def write_parameters(path, values, notes=()):
    lines = [f"# {note}" for note in notes]
    for name, unit in parameter_names():
        if name not in values:
            raise ModelError(f"parameter {name} has no value")
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g} {unit}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Values of a parameter file, checked as the model checks them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    units = dict(parameter_names())
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"{path}:{number}: expected 'name value unit', read '{line}'")
        name, value, unit = fields
        if name not in units:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if unit != units[name]:
            raise ModelError(f"{path}:{number}: {name} is in {unit}, not {units[name]}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {value} is not a number") from error
    missing = [name for name in units if name not in values]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing[:4])}")
    return values


def ideal_thresholds():
    """Thresholds of y = (u + 2 x1 + x2)/4 in FS: j/30 for j = -7..7."""
    return [(k - 8) / 30 for k in range(1, UNITS + 1)]


def nominal_parameters(noise_rms=0.0):
    """An ideal loop: unity gains, no loss, offset or mismatch."""
    values = {"g1": 1.0, "o1": 0.0, "g2": 1.0, "oq": 0.0, "e1_rms": noise_rms}
    for block in (1, 2):
        for k, step in enumerate((-0.125, -0.03125, 0.03125, 0.125)):
            values[f"loss{block}_step{k}"] = step
            values[f"loss{block}_{k}"] = 0.0
    for k in range(UNITS):
        values[f"unit_p{k}"] = 140.0
        values[f"unit_n{k}"] = 140.0
    for k, level in enumerate(ideal_thresholds(), start=1):
        values[f"threshold{k}"] = level
    return values


# Model runs

def compile_model(folder):
    image = os.path.join(folder, "hoopring_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, *MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise ModelError("iverilog failed: " + (result.stderr.strip() or result.stdout.strip()))
    return image


def run_model(image, parameter_file, codes_file, samples, stimulus, dwa=True, noise=True,
              seed=SEED):
    """Run the compiled model and return its codes. stimulus is ("dc", vin_fs) or
    ("sine", dbfs, bin)."""
    arguments = ["vvp", "-n", image, f"+params={parameter_file}", f"+codes={codes_file}",
                 f"+samples={samples}", f"+seed={seed}", f"+dwa={int(dwa)}",
                 f"+noise={int(noise)}"]
    if stimulus[0] == "dc":
        arguments.append(f"+vin_fs={stimulus[1]:.9g}")
    elif stimulus[0] == "sine":
        arguments += [f"+dbfs={stimulus[1]:.6g}", f"+bin={stimulus[2]}"]
    else:
        raise ModelError(f"unknown stimulus {stimulus[0]}")
    if os.path.exists(codes_file):
        os.remove(codes_file)
    simulate_model(arguments)
    return read_codes(codes_file, samples)


def simulate_model(arguments):
    """Run vvp on the model; an error line or a non-zero exit fails."""
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "error:" in result.stdout:
        message = [line for line in result.stdout.splitlines() if "error" in line]
        raise ModelError("the model stopped: " + (message[0] if message else
                                                  result.stderr.strip() or "no message"))


def read_codes(path, samples):
    try:
        with open(path) as handle:
            lines = handle.read().split()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) != samples:
        raise ModelError(f"{path} holds {len(lines)} codes, {samples} expected")
    try:
        codes = np.array([int(line) for line in lines])
    except ValueError as error:
        raise ModelError(f"{path} holds a line that is not a code") from error
    if codes.min() < 0 or codes.max() > UNITS:
        raise ModelError(f"{path} holds a code outside 0..15")
    return codes


def model_codes(parameter_file, vin_fs, samples, noise=False, seed=SEED, folder=None):
    """Codes of the model from the reset state for a DC input vin_fs, DWA on."""
    folder = folder or os.path.dirname(os.path.abspath(parameter_file))
    image = compile_model(folder)
    codes_file = os.path.join(folder, f"codes_dc_{vin_fs:+.4f}.txt")
    return run_model(image, parameter_file, codes_file, samples, ("dc", vin_fs), dwa=True,
                     noise=noise, seed=seed)


def model_run_states(image, parameter_file, folder, samples, vin_fs, dwa=True, replay=None,
                     label="states"):
    """Codes and per-cycle states of a noiseless run at a DC input. With replay, a list of
    codes, the quantizer is bypassed and those codes are used instead."""
    codes_file = os.path.join(folder, f"{label}_codes.txt")
    states_file = os.path.join(folder, f"{label}_states.txt")
    arguments = ["vvp", "-n", image, f"+params={parameter_file}", f"+codes={codes_file}",
                 f"+samples={samples}", f"+seed={SEED}", f"+vin_fs={vin_fs:.9g}",
                 f"+dwa={int(dwa)}", "+noise=0", f"+states={states_file}"]
    if replay is not None:
        replay_file = os.path.join(folder, f"{label}_replay.txt")
        with open(replay_file, "w") as handle:
            handle.write("".join(f"{int(code)}\n" for code in replay))
        arguments.append(f"+replay={replay_file}")
    for path in (codes_file, states_file):
        if os.path.exists(path):
            os.remove(path)
    simulate_model(arguments)
    return read_codes(codes_file, samples), read_states(states_file, samples)


STATE_FIELDS = ("n", "code", "u", "v", "x1", "x2")


def replay_states(parameter_file, vin_fs, codes, folder, name="replay"):
    """The model's states, one dict a cycle, when its quantizer gives `codes` from reset at
    a DC input vin_fs, DWA on and noise off."""
    image = compile_model(folder)
    replayed, states = model_run_states(image, parameter_file, folder, len(codes), vin_fs,
                                        replay=codes, label=name)
    if [int(code) for code in replayed] != [int(code) for code in codes] \
            or [state["code"] for state in states] != [int(code) for code in codes]:
        raise ModelError(f"the {name} run does not hold the replayed codes")
    return states


def read_states(path, count):
    """One dict of STATE_FIELDS a cycle from a +states file, cycles 0 .. count - 1."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) != count:
        raise ModelError(f"{path} holds {len(lines)} cycles, {count} expected")
    states = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != len(STATE_FIELDS):
            raise ModelError(f"{path}:{number}: expected '{' '.join(STATE_FIELDS)}', read "
                             f"'{line[:60]}'")
        try:
            state = {"n": int(fields[0]), "code": int(fields[1])}
            state.update({key: float(value) for key, value in zip(STATE_FIELDS[2:], fields[2:])})
        except ValueError as error:
            raise ModelError(f"{path}:{number}: not a number in '{line[:60]}'") from error
        if state["n"] != number - 1:
            raise ModelError(f"{path}:{number}: cycle {state['n']} where {number - 1} was due")
        if not all(math.isfinite(state[key]) for key in STATE_FIELDS[2:]):
            raise ModelError(f"{path}:{number}: a value is not finite")
        states.append(state)
    return states


def loss_at(values, block, step):
    """The model's per-cycle loss of one integrator at a step, in FS: a line through each
    sign's two table entries, the mean of both at zero."""
    points = [(values[f"loss{block}_step{k}"], values[f"loss{block}_{k}"])
              for k in range(LOSS_POINTS)]
    slope_m = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    slope_p = (points[3][1] - points[2][1]) / (points[3][0] - points[2][0])
    zero_m = points[1][1] - slope_m * points[1][0]
    zero_p = points[2][1] - slope_p * points[2][0]
    if step > 0:
        return zero_p + slope_p * step
    if step < 0:
        return zero_m + slope_m * step
    return (zero_m + zero_p) / 2


def integrator_step(values, block, step):
    """The model's noiseless change of x1 (block 1, step u - v) or x2 (block 2, step x1 as
    sampled) in one cycle, in FS."""
    if block == 1:
        return values["g1"] * (step + values["o1"]) - loss_at(values, 1, step)
    return values["g2"] * step - loss_at(values, 2, step)


# Spectrum

def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def levels_fs(codes):
    return (2 * np.asarray(codes, dtype=float) - UNITS) / UNITS


def spectrum(signal_fs, sine_bin, sample_hz=SAMPLE_HZ, band_hz=BAND_HZ):
    """Figures of a windowed spectrum over the band: signal in dBFS, SNDR, SFDR and the
    level of each in-band harmonic in dBc."""
    signal_fs = np.asarray(signal_fs, dtype=float)
    count = len(signal_fs)
    window = blackman_harris(count)
    transform = np.fft.rfft(signal_fs * window)
    # Power in FS^2 of a tone summed over its main lobe; 0 dBFS is a sine of 1 FS peak (0.5 FS^2)
    power = 2 * np.abs(transform) ** 2 / (count * np.sum(window ** 2))
    last = int(math.floor(band_hz * count / sample_hz))
    # Below this bin the main lobes of the tone and its second harmonic overlap
    if not 2 * WINDOW_HALF_WIDTH < sine_bin < last - WINDOW_HALF_WIDTH:
        raise ModelError(f"bin {sine_bin} is not inside the band")

    lobe = np.arange(sine_bin - WINDOW_HALF_WIDTH, sine_bin + WINDOW_HALF_WIDTH + 1)
    band = np.arange(WINDOW_HALF_WIDTH + 1, last + 1)
    signal = float(np.sum(power[lobe]))
    rest = np.setdiff1d(band, lobe)
    error = float(np.sum(power[rest]))
    if signal <= 0 or error <= 0:
        raise ModelError("the spectrum holds no signal or no error")

    harmonics = {}
    for order in range(2, last // sine_bin + 1):
        centre = order * sine_bin
        if centre + WINDOW_HALF_WIDTH > last:
            break
        tone = float(np.sum(power[centre - WINDOW_HALF_WIDTH:centre + WINDOW_HALF_WIDTH + 1]))
        harmonics[order] = 10 * math.log10(max(tone, 1e-30) / signal)

    # Spurs are read as tones: the power of a main lobe about every in-band bin
    sliding = np.convolve(power, np.ones(2 * WINDOW_HALF_WIDTH + 1), mode="same")
    spur_bins = np.array([b for b in rest if abs(b - sine_bin) > 2 * WINDOW_HALF_WIDTH
                          and b > 2 * WINDOW_HALF_WIDTH])
    spur = float(np.max(sliding[spur_bins]))
    return {"signal_dbfs": 10 * math.log10(signal / 0.5),
            "sndr_db": 10 * math.log10(signal / error),
            "sfdr_db": 10 * math.log10(signal / spur),
            "harmonics_dbc": harmonics}


# Block runs

def simulate(folder, name, text):
    """Run one deck in the bench folder; any ngspice error fails the bench."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    started = os.times()
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    finished = os.times()
    seconds = (finished.children_user - started.children_user
               + finished.children_system - started.children_system)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"^\s*Error|failed", text, re.M | re.I):
        raise ModelError(f"ngspice failed on {name}, see {name}.log")
    progress(f"{name}: {seconds:.1f} s of one core")
    return result.stdout, seconds


def printed(output, name):
    """Value of an 'name = number' line that a deck printed."""
    match = re.search(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)
    if not match:
        raise ModelError(f"the run printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise ModelError(f"{name} is not a number: {match.group(1)}") from error
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


# Integrator steps

STEP_SIZES_MV = (100, 25)
# Against a 0.2 ns maximum step, 1 ns moved no cycle's step of x1 or x2 by more than 0.07 mV
# at tt. The integ1 deck takes four to six seconds of one core a cycle.
STEP_MAX = "1n"
# Units 0 to 6 and their complement give equal and opposite DAC levels whatever the unit
# weights, so the mean of an entry's readings with the two sets holds no unit weight.
LOW_UNITS = frozenset(range(7))
HIGH_UNITS = frozenset(range(7, UNITS))


def integ1_schedule(sizes_mv=STEP_SIZES_MV):
    """(step in V, entry) of every cycle: for each size, x1 moves to -2 sizes and takes four
    equal steps up and four down, the second and fourth of each four readings of the entry
    named by its sign and size, '-' none. Each reading of a rising entry mirrors one of the
    falling entry about zero, so that a loss which follows the level of x1 reads as gain, as
    it acts in the loop."""
    cycles = []
    level = 0.0
    for size_mv in sizes_mv:
        size = size_mv / 1000
        cycles.append((-2 * size - level, "-"))
        for sign, name in ((1, "p"), (-1, "m")):
            cycles += [(sign * size, "-"), (sign * size, f"{name}{size_mv:03d}")] * 2
        level = -2 * size
    cycles.append((0.0, "-"))
    return cycles


def integ2_schedule(sizes_mv=STEP_SIZES_MV):
    """(x1 level in V, entry) of every cycle: x1 holds each sign and size for three cycles,
    after a cycle that brings x2 to -1.5 times the size, so that it spans +-1.5 sizes."""
    cycles = []
    x2 = 0.0
    for size_mv in sizes_mv:
        size = size_mv / 1000
        cycles.append((-1.5 * size - x2, "-"))
        for sign, name in ((1, "p"), (-1, "m")):
            cycles += [(sign * size, "-")] * 2
            cycles.append((sign * size, f"{name}{size_mv:03d}"))
        x2 = -1.5 * size
    cycles.append((0.0, "-"))
    return cycles


def stop_time(cycles):
    return steps.FIRST_PHASE1 + len(cycles) * steps.PERIOD


def measure_lines(count):
    """Print, for every cycle, x1 at the end of phase 1 and phase 2 and x2 at the end of
    phase 2."""
    lines = ["let dx1 = v(x1p) - v(x1n)", "let dx2 = v(x2p) - v(x2n)"]
    for index in range(count):
        start = steps.FIRST_PHASE1 + index * steps.PERIOD
        for name, vector, offset in (("c", "dx1", steps.PHASE1_END),
                                     ("a", "dx1", steps.PHASE2_END),
                                     ("b", "dx2", steps.PHASE2_END)):
            lines.append(f"meas tran {name}{index} find {vector} "
                         f"at={(start + offset) * 1e9:.1f}n")
        lines.append(f'echo "cycle {index} $&c{index} $&a{index} $&b{index}"')
    return lines


def unit_sets(cycles):
    """Units selected in each cycle: the second reading of an entry and the equal step before
    it take units 7 to 14, every other cycle units 0 to 6. Each reading then follows a step
    with its own units, because the units of one cycle move the next cycle's reading too."""
    sets = [LOW_UNITS] * len(cycles)
    seen = set()
    for index, (step, entry) in enumerate(cycles):
        if entry in seen:
            sets[index - 1] = sets[index] = HIGH_UNITS
        elif entry != "-":
            seen.add(entry)
    return sets


def nominal_volts(units):
    return FULL_SCALE_V * (2 * len(units) - UNITS) / UNITS


def integ1_drive(cycles):
    """(u in V as the deck writes it, units selected) of every cycle, so that u - v equals
    the step with equal units."""
    levels = []
    for (step, _), units in zip(cycles, unit_sets(cycles)):
        u = step + nominal_volts(units)
        written = (float(steps.fmt(steps.VCM + u / 2)) - float(steps.fmt(steps.VCM - u / 2)))
        levels.append((written, units))
    return levels


def integ1_stimulus(cycles):
    """Input and select sources: one select line for units 0 to 6 and one for the others."""
    inputs_p, inputs_n, low, high = [], [], [], []
    for index, (u, units) in enumerate(integ1_drive(cycles)):
        start = steps.FIRST_PHASE1 + index * steps.PERIOD
        moved = start - steps.INPUT_LEAD - steps.EDGE
        inputs_p.append((moved, steps.fmt(steps.VCM + u / 2)))
        inputs_n.append((moved, steps.fmt(steps.VCM - u / 2)))
        selected = start + steps.SELECT_LAG - steps.EDGE
        low.append((selected, "{vdd}" if units == LOW_UNITS else "0"))
        high.append((selected, "{vdd}" if units == HIGH_UNITS else "0"))
    lines = ["vinp0 ninp 0 pwl("] + steps.pwl(steps.stepped(steps.fmt(steps.VCM), inputs_p))
    lines += ["vinn0 ninn 0 pwl("] + steps.pwl(steps.stepped(steps.fmt(steps.VCM), inputs_n))
    lines += ["rinp ninp vinp 100", "rinn ninn vinn 100", ""]
    lines += ["vsel_low nsellow 0 pwl("] + steps.pwl(steps.stepped("{vdd}", low))
    lines += ["vsel_high nselhigh 0 pwl("] + steps.pwl(steps.stepped("0", high))
    lines += ["rsellow nsellow sellow 100", "rselhigh nselhigh selhigh 100"]
    return lines


def integ1_deck(header, netlist, cycles, max_step):
    """integ1 loaded by integ2 and the x1 part of the SAR array; x1 steps by u - v."""
    labelled = [("-", step) for step, _ in cycles]
    lines = ["* First integrator steps for the model", f".include {header}",
             f".include {netlist}", ""]
    lines += steps.PHASES.splitlines()
    lines += ["", "* input, x1 steps by u - v in each phase 3"]
    lines += integ1_stimulus(cycles)
    lines += ["",
              "xdut vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b "
              "irst irst_b",
              "+ " + " ".join(["sellow"] * len(LOW_UNITS) + ["selhigh"] * len(HIGH_UNITS))
              + " vdda 0 integ1",
              "", "* next stages on their own supply",
              "xint2 x1p x1n x2p x2n vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b "
              "vddl 0 integ2"]
    lines += steps.sar_load("x1p", "p", "sbp", 30, (8, 8), "vddl")
    lines += steps.sar_load("x1n", "n", "sbn", 30, (8, 8), "vddl")
    lines += ["", "* wire load estimate", "cwxp x1p 0 30f", "cwxn x1n 0 30f", "",
              ".control", "set num_threads=1", "save v(x1p) v(x1n) v(x2p) v(x2n)",
              f"tran 0.1n {stop_time(labelled) * 1e9:.0f}n 0 {max_step}"]
    lines += measure_lines(len(cycles)) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def integ2_deck(header, netlist, cycles, max_step):
    """integ2 loaded by the x2 part of the SAR array; x1 comes from a source through 100 ohm,
    which stands in for the first ring amplifier's output, as in the SAR benches."""
    lines = ["* Second integrator steps for the model", f".include {header}",
             f".include {netlist}", ""]
    lines += steps.PHASES.splitlines()
    points_p, points_n = [], []
    for index, (level, _) in enumerate(cycles):
        # x1 moves in the middle of phase 3, as the first integrator's output does
        at = steps.FIRST_PHASE1 - steps.INPUT_LEAD + index * steps.PERIOD
        points_p.append((at, steps.fmt(steps.VCM + level / 2)))
        points_n.append((at, steps.fmt(steps.VCM - level / 2)))
    lines += ["", "* x1, held for each cycle"]
    lines += ["vx1p0 nx1p 0 pwl("] + steps.pwl(steps.stepped(steps.fmt(steps.VCM), points_p))
    lines += ["vx1n0 nx1n 0 pwl("] + steps.pwl(steps.stepped(steps.fmt(steps.VCM), points_n))
    lines += ["rx1p nx1p x1p 100", "rx1n nx1n x1n 100", "",
              "xdut x1p x1n x2p x2n vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b "
              "vdda 0 integ2", "", "* x2 part of the SAR array on its own supply"]
    lines += steps.sar_load("x2p", "q", "sbq", 15, (7.5, 7.5), "vddl")
    lines += steps.sar_load("x2n", "m", "sbm", 15, (7.5, 7.5), "vddl")
    lines += ["", "* wire load estimate", "cwx2p x2p 0 20f", "cwx2n x2n 0 20f", "",
              ".control", "set num_threads=1", "save v(x1p) v(x1n) v(x2p) v(x2n)",
              f"tran 0.1n {stop_time(cycles) * 1e9:.0f}n 0 {max_step}"]
    lines += measure_lines(len(cycles)) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Unit capacitances

SELECTS = tuple(f"sel{unit}" for unit in range(UNITS))
PROBE_HZ = 1e6


def mim_size(parameters, name):
    values = parameter_map(parameters)
    if "w" not in values or "l" not in values:
        raise ModelError(f"{name} has no w and l")
    if any(key in values for key in ("m", "mult")):
        raise ModelError(f"{name} has a multiplier, so its units share one mismatch draw")
    return spice_number(values["w"]), spice_number(values["l"])


def select_of(block, plate, reference):
    """Index of the sel line that switches plate to reference, found through the gate
    logic of the unit's reference switch."""
    gates = set()
    for name, nodes, model, parameters in devices(block):
        if is_mos(nodes, model) and {nodes[0], nodes[2]} == {plate, reference}:
            gates.add(nodes[1])
    seen = set()
    for depth in range(4):
        found = {gate for gate in gates if gate in SELECTS}
        if len(found) == 1:
            return SELECTS.index(found.pop())
        if found:
            raise ModelError(f"{plate} follows {', '.join(sorted(found))}")
        seen |= gates
        driven = set()
        for name, nodes, model, parameters in devices(block):
            if is_mos(nodes, model) and (nodes[0] in gates or nodes[2] in gates):
                driven.add(nodes[1])
        gates = driven - seen
    raise ModelError(f"no sel line reaches the reference switch of {plate}")


def dac_units(block):
    """For each side, p first, the (device, bottom plate) of every Cs1 unit by its sel
    line, with the side's top plate."""
    summing = summing_nodes(block, ("x1p", "x1n"))
    sides = []
    for top in top_plates(block, summing):
        units = {}
        for name, first, second, model, parameters in mims(block):
            if top not in (first, second):
                continue
            bottom = second if first == top else first
            index = select_of(block, bottom, "vrefp")
            if index in units:
                raise ModelError(f"two units on {top} follow sel{index}")
            mim_size(parameters, name)
            units[index] = (name.lower(), bottom)
        if sorted(units) != list(range(UNITS)):
            raise ModelError(f"{top} holds units of {len(units)} sel lines, not {UNITS}")
        sides.append([units[index] for index in range(UNITS)])
    return sides, summing


def sar_array(block):
    """For each side, p first: every unit as (part, device), where part is u, x1, x2 or
    the group that a bit switches (g8, g4, g2)."""
    plates = {}
    for name, first, second, model, parameters in mims(block):
        mim_size(parameters, name)
        plates.setdefault(first, []).append((second, name.lower()))
    sides = {}
    for top, units in plates.items():
        bottoms = {bottom for bottom, _ in units}
        part = {}
        for bottom in bottoms:
            neighbours = set(channel_neighbours(block, bottom))
            inputs = neighbours & {"vinp", "vinn", "x1p", "x1n", "x2p", "x2n"}
            if len(inputs) != 1:
                break
            source = inputs.pop()
            count = sum(1 for unit in units if unit[0] == bottom)
            if "vrefp" in neighbours:
                part[bottom] = (source[-1], f"g{count}")
            else:
                part[bottom] = (source[-1], source[:-1].replace("vin", "u"))
        else:
            side = {value[0] for value in part.values()}
            if len(side) == 1:
                sides[side.pop()] = [(part[bottom][1], name) for bottom, name in units]
    if sorted(sides) != ["n", "p"]:
        raise ModelError("cannot find the SAR array's two top plates")
    for side in ("p", "n"):
        names = sorted({unit[0] for unit in sides[side]})
        if names != sorted(["u", "x1", "x2", "g8", "g4", "g2"]):
            raise ModelError(f"the SAR array's {side} side holds the parts {', '.join(names)}")
    return [sides["p"], sides["n"]]


# The drawn block in phase 3, both references at VCM so that every plate sits at 0.9 V
# whichever switch holds it
CHARGE_STATE = {"ph1": False, "ph1e": False, "ph2": False, "ph3": True, "irst": False}
CHARGE_VCM = 0.9


def charge_deck(header, block, units, summing, vdd):
    """integ1 in phase 3 with each summing node, first-stage gate and output held by a
    source, and a current meter from every unit's bottom plate to the references.

    Driving one summing node gives, in each meter, the capacitance between that plate and
    the summing node with its top plate, wiring included: by reciprocity the charge that
    the plate delivers there when its switch moves. The gates are held so that the ring
    amplifier does not amplify the drive, and the outputs because in phase 3 the ring
    amplifier supplies a plate's coupling to x1, which must not count."""
    _, gates = integ_loop.loop_nets(block, ("x1p", "x1n"))
    lines = list(block["lines"])
    for side, (node, gate) in enumerate(zip(summing, gates)):
        lines += [f"vsum{side} {node} 0 dc {CHARGE_VCM:g} ac 0",
                  f"vgate{side} {gate} 0 dc {vdd / 2:g}"]
    for side, plates in enumerate(units):
        lines += [f"vplate{side}_{k} {bottom} vrefp 0" for k, (_, bottom) in enumerate(plates)]
    deck = ["* Unit charges of the drawn first integrator", f".include {header}",
            integ_loop.subcircuit(block, "integ1_charge", lines), "",
            f"vvdda vdda 0 {vdd:g}", f"vvrefp vrefp 0 {CHARGE_VCM:g}",
            f"vvrefn vrefn 0 {CHARGE_VCM:g}", f"vvcm vcm 0 {CHARGE_VCM:g}",
            f"vvinp vinp 0 {CHARGE_VCM:g}", f"vvinn vinn 0 {CHARGE_VCM:g}",
            f"vx1p x1p 0 {CHARGE_VCM:g}", f"vx1n x1n 0 {CHARGE_VCM:g}", f"vsel sel 0 {vdd:g}"]
    deck += integ_loop.phase_sources(CHARGE_STATE, vdd)
    ports = {port: port for port in block["ports"]}
    ports.update({f"sel{k}": "sel" for k in range(UNITS)})
    ports["vssa"] = "0"
    deck += ["xdut " + " ".join(ports[port] for port in block["ports"]) + " integ1_charge",
             "", ".control", "set num_threads=1"]
    for side in (0, 1):
        deck += ["", f"* drive the {'pn'[side]} summing node",
                 f"alter @v.xdut.vsum{side}[acmag] = 1",
                 f"alter @v.xdut.vsum{1 - side}[acmag] = 0",
                 f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
        for plate_side, plates in enumerate(units):
            for k in range(len(plates)):
                meter = f"v.xdut.vplate{plate_side}_{k}#branch"
                deck += [f"let c = imag({meter})/(2*pi*{PROBE_HZ:g})",
                         f'echo "charge {side} {plate_side} {k} $&c"']
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


CHARGE = re.compile(r"^charge (\d) (\d) (\d+) (\S+)$", re.MULTILINE)


def read_charges(output):
    """{(driven side, plate side, unit): farad} from the charge deck."""
    found = {}
    for match in CHARGE.finditer(output):
        try:
            value = float(match.group(4))
        except ValueError as error:
            raise ModelError(f"the charge deck printed {match.group(4)}") from error
        found[tuple(int(match.group(k)) for k in (1, 2, 3))] = value
    if len(found) != 4 * UNITS:
        raise ModelError(f"the charge deck printed {len(found)} of {4 * UNITS} couplings")
    return found


def unit_weights(found):
    """Each unit's weight in fF on each side: the charge into that side's summing node from
    its own plate less that from its complement's plate, which moves the other way."""
    return [[1e15 * (found[(side, side, k)] - found[(side, 1 - side, k)])
             for k in range(UNITS)] for side in (0, 1)]


def thresholds_from_array(sides):
    """Thresholds of y in FS from the SAR array's units: after bits b3 .. b the threshold
    is the sum of +-C_group/C_side over the groups already decided, averaged over sides."""
    ratios = {}
    for group in ("g8", "g4", "g2"):
        ratios[group] = np.mean([sum(c for part, c in side if part == group)
                                 / sum(c for part, c in side) for side in sides])
    levels = {0: 0.0}
    for first in (1, -1):
        levels[4 * first] = first * ratios["g8"]
        for second in (1, -1):
            levels[4 * first + 2 * second] = first * ratios["g8"] + second * ratios["g4"]
            for third in (1, -1):
                levels[4 * first + 2 * second + third] = (first * ratios["g8"]
                                                          + second * ratios["g4"]
                                                          + third * ratios["g2"])
    return [levels[j] for j in range(-7, 8)]


def input_weight(sides):
    """Share of u in the sampled sum, averaged over sides: 1/4 nominally."""
    return float(np.mean([sum(c for part, c in side if part == "u") / sum(c for part, c in side)
                          for side in sides]))


def capacitances(folder, header, integ1, sar, vdd):
    """Unit weights of integ1's DAC in fF (p side, then n side) from the drawn block, and
    the SAR array's units as (part, farad) from the sample's die."""
    units, summing = dac_units(integ1)
    array = sar_array(sar)
    deck = die.on_die(folder, charge_deck(header, integ1, units, summing, vdd),
                      {"integ1": "xdut."}, flat=True)
    output, seconds = simulate(folder, "capacitance", deck)
    dac_ff = unit_weights(read_charges(output))
    if min(min(side) for side in dac_ff) <= 0:
        raise ModelError("a unit weight is not positive")
    drawn = die.capacitances(folder, "sar")
    sar_sides = []
    for side in array:
        missing = [device for _, device in side if device not in drawn]
        if missing:
            raise ModelError(f"the die holds no capacitance of {missing[0]}")
        sar_sides.append([(part, drawn[device]) for part, device in side])
    return dac_ff, sar_sides, seconds


def unit_figures(folder, integ1, dac_ff):
    """Spread of the unit weights, and each unit's weight beyond its bare capacitor, which
    is the wiring's share."""
    units, _ = dac_units(integ1)
    drawn = die.capacitances(folder, "integ1")
    weights = np.array(dac_ff)
    bare = 1e15 * np.array([[drawn[device] for device, _ in side] for side in units])
    wiring = weights - bare
    figures = {"unit_bare_spread_pct": 100 * float(np.std(bare) / np.mean(bare)),
               "unit_wiring_mean_ff": float(np.mean(wiring)),
               "unit_wiring_spread_ff": float(np.max(wiring) - np.min(wiring))}
    for side, label in enumerate("pn"):
        for k in range(UNITS):
            figures[f"unit_{label}{k}_wiring_ff"] = float(wiring[side][k])
    progress("unit weights in fF, bare capacitor and wiring:")
    for side, label in enumerate("pn"):
        progress(f"  {label}: " + " ".join(f"{w:.2f}" for w in weights[side]))
        progress(f"  {label} wiring: " + " ".join(f"{w:+.3f}" for w in wiring[side]))
    return figures


DIE_DECKS = ("capacitance", "bisection", "ktc", "noise", "integ1_steps", "integ2_steps")


def die_check(folder, decks=DIE_DECKS):
    """The probe devices of every block deck beside the die: the value each deck ran with
    and the one it drew itself."""
    table = die.check(folder, decks)
    draws = die.read_draws(folder)
    for name, device, parameter in sorted({row[1:4] for row in table}):
        value = [row[3] for row in draws[name] if die.flat_name(row[0]) == die.flat_name(device)
                 and row[2] == parameter]
        runs = [f"{deck} {used:.6g} (own draw {own:.6g})"
                for deck, block, probed, kind, own, used in table
                if (block, probed, kind) == (name, device, parameter)]
        progress(f"die: {name} {device} {parameter}: die {value[0]:.6g}, " + ", ".join(runs))
    return {"die_decks": len({row[0] for row in table}), "die_probes": len(table)}


# Quantizer offset

# The bisection brackets the MSB threshold in u alone, +-128 mV differential (the comparator's
# 3 sigma is about 55 mV of u); seven halvings leave 2 mV of u, 0.5 mV of y.
BISECTION_SPAN_V = 0.128
BISECTION_STEPS = 7
# Phase 1 is cut to 10 ns and the MSB is read 12 ns after phase 2 rises, where the slowest
# whole search of four bits takes 16.8 ns (ss_cold), so that each step simulates 25 ns.
PHASE1_FALL_NS = 10.4
DECISION_NS = PHASE1_FALL_NS + 1.3 + 12


def bisection_deck(header, netlist, vdd):
    fall = PHASE1_FALL_NS
    lines = ["* SAR quantizer, MSB threshold by bisection", f".include {header}",
             f".include {netlist}", "",
             f"vsup sup 0 {vdd}", "rsup sup vdda 1", "vss vssa 0 0",
             "vrp refp 0 1.3", "rrp refp vrefp 50", "vcmsrc cmsrc 0 0.9", "rcm cmsrc vcm 50",
             "vrn refn 0 0.5", "rrn refn vrefn 50", "",
             "* phases, 0.3 ns edges, 1 ns apart",
             f"vp1 p1s 0 pwl(0 {vdd} {fall}n {vdd} {fall + 0.3:.1f}n 0)",
             f"vp1b p1bs 0 pwl(0 0 {fall}n 0 {fall + 0.3:.1f}n {vdd})",
             f"vp1e p1es 0 pwl(0 {vdd} {fall - 0.5:.1f}n {vdd} {fall - 0.2:.1f}n 0)",
             f"vp1eb p1ebs 0 pwl(0 0 {fall - 0.5:.1f}n 0 {fall - 0.2:.1f}n {vdd})",
             f"vp2 p2s 0 pwl(0 0 {fall + 1.3:.1f}n 0 {fall + 1.6:.1f}n {vdd})",
             f"vp2b p2bs 0 pwl(0 {vdd} {fall + 1.3:.1f}n {vdd} {fall + 1.6:.1f}n 0)",
             "vp3 p3s 0 0", f"vp3b p3bs 0 {vdd}"]
    for source, net in (("p1", "ph1"), ("p1b", "ph1_b"), ("p1e", "ph1e"), ("p1eb", "ph1e_b"),
                        ("p2", "ph2"), ("p2b", "ph2_b"), ("p3", "ph3"), ("p3b", "ph3_b")):
        lines.append(f"r{source} {source}s {net} 100")
    lines += ["", "* u differential, x1 and x2 at vcm, 100 ohm sources",
              "vup usp 0 0.9", "vun usn 0 0.9", "rup usp vinp 100", "run usn vinn 100",
              "vx xsrc 0 0.9", "rx1p xsrc x1p 100", "rx1n xsrc x1n 100",
              "rx2p xsrc x2p 100", "rx2n xsrc x2n 100", "",
              "xsar vinp vinn x1p x1n x2p x2n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b "
              "ph3 ph3_b d3 d2 d1 d0 rdy vdda vssa sar",
              "cd3 d3 0 10f", "cd2 d2 0 10f", "cd1 d1 0 10f", "cd0 d0 0 10f", "crdy rdy 0 10f",
              "",
              "* The comparator's decisive signal is below what the default trtol keeps.",
              ".option trtol=1", "",
              ".control", "set num_threads=1", "save v(d3)",
              f"let low = {-BISECTION_SPAN_V}", f"let high = {BISECTION_SPAN_V}",
              "let k = 0", f"while k lt {BISECTION_STEPS}",
              "  let middle = (low + high)/2",
              "  let vp = 0.9 + middle/2", "  let vn = 0.9 - middle/2",
              "  alter vup dc = vp", "  alter vun dc = vn",
              f"  tran 0.1n {DECISION_NS + 1:.1f}n",
              f"  meas tran decision find v(d3) at={DECISION_NS:.1f}n",
              f"  if decision gt {vdd / 2}", "    let high = middle", "  else",
              "    let low = middle", "  end",
              '  echo "bisection $&k $&middle $&decision"',
              "  destroy all", "  let k = k + 1", "end",
              "let msb_threshold_v = (low + high)/2",
              'echo "msb_threshold_v = $&msb_threshold_v"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Noise estimate

# Auto-zero at 10 MS/s removes the amplifier's noise well below the sample rate, so the
# integral starts at 1 MHz.
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 10e9
PHASE3 = integ_loop.PHASES["phase3"]


# Each hold is an ideal inductor, a source and a switch resistor in series across a capacitor.
# The resistors are open while the phase-2 operating point is found and then closed, so one
# deck (and one expansion of the drawn block) serves both analyses.
OPEN_OHM = 1e15
CLOSED_OHM = 1e-3


def held_block(block, name):
    """The flat integ1 with a switchable hold across every ring-amplifier capacitor and from
    each summing node to its output, and the capacitors as (hold index, cap, first, second)."""
    summing, gates = integ_loop.loop_nets(block, ("x1p", "x1n"))
    lines = list(block["lines"])
    groups = integ_loop.Groups()
    for side, (node, output) in enumerate(zip(summing, ("x1p", "x1n"))):
        lines += [f"lintegrator{side} {node} integrator{side} {integ_loop.HOLD_HENRY:g}",
                  f"rintegrator{side} integrator{side} {output} {OPEN_OHM:g}"]
        groups.join(node, output)
    held = []
    found = integ_loop.capacitors(block, gates, summing)
    for index, (cap, first, second) in integ_loop.hold_order(found, summing, gates):
        if groups.same(first, second) or groups.would_join(first, second, ("x1p", "x1n")):
            continue
        groups.join(first, second)
        lines += [f"lhold{index} {first} hold{index} {integ_loop.HOLD_HENRY:g}",
                  f"vhold{index} hold{index} switch{index} 0",
                  f"rhold{index} switch{index} {second} {OPEN_OHM:g}"]
        held.append((index, cap, first, second))
    if not held:
        raise ModelError("no ring-amplifier capacitor to hold")
    return integ_loop.subcircuit(block, name, lines), summing, held


def amplifier_noise(folder, header, netlist, block, vdd):
    """RA1's noise at the summing nodes in phase 3, in V^2 over the whole band: the charge
    that Cs1 leaves on Ci1 at the end of phase 3 carries exactly this voltage."""
    held_text, summing, held = held_block(block, "integ1_held")
    # The next stages are left out: in phase 3 they meet x1 only through open switches.
    around = [line for line in integ_loop.bench("integ1", integ_loop.SETTLE, "common", vdd,
                                                "_held")
              if not line.startswith(("xnext", "xsar"))]
    lines = ["* RA1 noise in phase 3", ".options sparse", f".include {header}",
             f".include {netlist}", held_text] + around
    lines += [".control", "set num_threads=1", "", "* charge that phase 2 leaves", "op"]
    for index, cap, first, second in held:
        lines.append(f"let q{index} = {integ_loop.plate_probe(first, block)} - "
                     f"{integ_loop.plate_probe(second, block)}")
    lines += ["", "* hold it and move to phase 3"]
    for index, cap, first, second in held:
        lines += [f"alter v.xdut.vhold{index} dc = $&q{index}",
                  f"alter r.xdut.rhold{index} = {CLOSED_OHM:g}"]
    for side in (0, 1):
        lines.append(f"alter r.xdut.rintegrator{side} = {CLOSED_OHM:g}")
    for signal, value in PHASE3.items():
        lines += [f"alter v{signal} dc = {integ_loop.level(value, vdd)}",
                  f"alter v{signal}_b dc = {integ_loop.level(not value, vdd)}"]
    probe = f"v(xdut.{summing[0]},xdut.{summing[1]})"
    lines += ["", "* KLU returns wrong noise in ngspice, so the deck asks for the sparse solver",
              "op", f"noise {probe} vinject0 dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
              "let summing_v2 = onoise_total^2",
              'echo "summing_v2 = $&summing_v2"', ".endc", ".end"]
    output, seconds = simulate(folder, "noise", die.on_die(folder, "\n".join(lines) + "\n",
                                                           {"integ1": "xdut."}, flat=True))
    return printed(output, "summing_v2"), seconds


# Integrator figures

CYCLE = re.compile(r"^cycle (\d+) (\S+) (\S+) (\S+)$", re.MULTILINE)


def read_cycles(output, count):
    """x1 at the end of phase 1 and of phase 2, and x2 at the end of phase 2, of every cycle."""
    found = {}
    for match in CYCLE.finditer(output):
        try:
            values = tuple(float(match.group(k)) for k in (2, 3, 4))
        except ValueError as error:
            raise ModelError(f"cycle {match.group(1)} holds a value that is not a number") from error
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"cycle {match.group(1)} holds a value that is not finite")
        found[int(match.group(1))] = values
    if sorted(found) != list(range(count)):
        raise ModelError(f"the step run printed {len(found)} of {count} cycles")
    return [found[index] for index in range(count)]


def dac_volts(units, dac_ff):
    """Differential DAC level with the given units selected, from the sample's unit
    capacitances."""
    level = 0.0
    for side in dac_ff:
        picked = sum(c for unit, c in enumerate(side) if unit in units)
        level += (2 * picked - sum(side)) / sum(side) / 2
    return FULL_SCALE_V * level


def integ1_losses(cycles, measured, dac_ff):
    """Entries, half differences, the level share and the fit's rms misfit of integ1's
    steps, in FS.

    A reading is x1(n+1) - x1(n) - (u - v), x1 settled before phase 3 and v from the
    sample's DAC. The loss that follows the mean level of x1 over the step is fitted with
    the rest, and each reading is taken back to the level that the schedule meant, because
    the losses themselves move x1 off it. An entry is then the mean of its readings with
    units 0 to 6 and with their complement, and its half difference is the gain times the
    DAC level of units 0 to 6 beyond dac_ff. Note that the half difference also holds any
    loss that follows u, which is 2/15 FS apart in the two readings."""
    drives = integ1_drive(cycles)
    readings = []
    level = 0.0
    for index, ((step, entry), (u, units)) in enumerate(zip(cycles, drives)):
        if entry == "-":
            level += step
            continue
        if index + 1 == len(cycles) or index == 0:
            raise ModelError(f"entry {entry} has no cycle before or after it")
        if drives[index - 1][1] != units or cycles[index - 1][0] != step:
            raise ModelError(f"a reading of {entry} does not follow an equal step with its units")
        actual = u - dac_volts(units, dac_ff)
        residue = measured[index + 1][1] - measured[index][1] - actual
        readings.append({"entry": entry, "units": units, "step": actual / FULL_SCALE_V,
                         "residue": residue / FULL_SCALE_V,
                         "level": (measured[index][1] + actual / 2) / FULL_SCALE_V,
                         "meant": (level + step / 2) / FULL_SCALE_V})
        level += step

    # Fit each sign's line, the level share and the unit sets' term
    rows = []
    for reading in readings:
        rising = reading["step"] > 0
        rows.append([float(rising), rising * reading["step"], float(not rising),
                     (not rising) * reading["step"], reading["level"],
                     1.0 if reading["units"] == HIGH_UNITS else -1.0])
    if len(rows) < 8:
        raise ModelError(f"{len(rows)} readings cannot separate six terms with a check")
    residues = np.array([reading["residue"] for reading in readings])
    solution = np.linalg.lstsq(np.array(rows), residues, rcond=None)[0]
    level_share = float(solution[4])
    misfit = float(np.sqrt(np.mean((np.array(rows) @ solution - residues) ** 2)))

    found = {}
    for reading in readings:
        corrected = reading["residue"] - level_share * (reading["level"] - reading["meant"])
        found.setdefault(reading["entry"], {})[reading["units"]] = (reading["step"], corrected,
                                                                    reading["meant"])
    losses, halves = {}, {}
    for entry, reads in found.items():
        if set(reads) != {LOW_UNITS, HIGH_UNITS}:
            raise ModelError(f"entry {entry} is not read once with each unit set")
        low, high = reads[LOW_UNITS], reads[HIGH_UNITS]
        losses[entry] = ((low[0] + high[0]) / 2, (low[1] + high[1]) / 2)
        halves[entry] = (high[1] - low[1] - level_share * (high[2] - low[2])) / 2
    return losses, halves, {"level_share": level_share, "misfit": misfit}


def unit_weight_reads(halves, dac_ff, gain):
    """Mean unit capacitance of units 0 to 6 and of units 7 to 14 in fF, as dac_ff gives it
    and as the steps read it, and the spread of the steps' reads over the entries."""
    shares = [0.5 * (p / sum(dac_ff[0]) + n / sum(dac_ff[1]))
              for p, n in zip(dac_ff[0], dac_ff[1])]
    total = (sum(dac_ff[0]) + sum(dac_ff[1])) / 2
    low = sum(shares[unit] for unit in LOW_UNITS)
    # A level error of e FS is a share error of e/2
    reads = [low + half / gain / 2 for half in halves.values()]
    read = float(np.mean(reads))
    return {"units_0_6_dac_ff": low * total / len(LOW_UNITS),
            "units_0_6_steps_ff": read * total / len(LOW_UNITS),
            "units_7_14_dac_ff": (1 - low) * total / len(HIGH_UNITS),
            "units_7_14_steps_ff": (1 - read) * total / len(HIGH_UNITS),
            "units_0_6_steps_spread_ff": (max(reads) - min(reads)) * total / len(LOW_UNITS)}


def fixed_loss(lines):
    """Each sign's line taken to a zero step, in FS, and the worse of the two."""
    zero_m, zero_p = lines[0][1], lines[1][1]
    return zero_m, zero_p, max(abs(zero_m), abs(zero_p))


def sampled_ratio(measured):
    """x1 as the next stages sample it at the end of phase 1, over x1 settled before phase 3:
    what the sampling kick leaves unrecovered."""
    settled = np.array([cycle[1] for cycle in measured])
    sampled = np.array([cycle[0] for cycle in measured])
    return float(np.dot(settled, sampled) / np.dot(settled, settled))


def integ2_losses(cycles, measured):
    """(step, x2(n+1) - x2(n) - step) in FS of each entry; the step is x1 as sampled."""
    losses = {}
    for index, (level, entry) in enumerate(cycles):
        if entry == "-":
            continue
        if index + 1 == len(cycles):
            raise ModelError("an entry is the last cycle, so its loss has no end")
        sampled = measured[index][0]
        losses[entry] = (sampled / FULL_SCALE_V,
                         (measured[index + 1][2] - measured[index][2] - sampled) / FULL_SCALE_V)
    return losses


def fit_integrator(entries, split_offset):
    """Gain, offset and loss table of one block from its four entries. Each sign's two
    entries give a line; the mean slope is the gain error, and with split_offset the mean
    intercept is the offset. The table keeps what is left, so that the model's step at each
    entry equals the measured one."""
    points = sorted(entries.values())
    if len(points) != LOSS_POINTS or not (points[1][0] < 0 < points[2][0]):
        raise ModelError("the loss table needs two steps of each sign")
    lines = []
    for first, second in ((points[0], points[1]), (points[2], points[3])):
        slope = (second[1] - first[1]) / (second[0] - first[0])
        lines.append((slope, first[1] - slope * first[0]))
    gain = 1 + (lines[0][0] + lines[1][0]) / 2
    constant = (lines[0][1] + lines[1][1]) / 2 if split_offset else 0.0
    table = [(step, -(loss - (gain - 1) * step - constant)) for step, loss in points]
    return gain, constant / gain, table, lines


def integrator_figures(folder, header, netlist, dac_ff):
    cycles = integ1_schedule()
    output, first_seconds = simulate(folder, "integ1_steps", die.on_die(
        folder, integ1_deck(header, netlist, cycles, STEP_MAX)))
    measured = read_cycles(output, len(cycles))
    first, halves, terms = integ1_losses(cycles, measured, dac_ff)
    ratio = sampled_ratio(measured)
    cycles = integ2_schedule()
    output, second_seconds = simulate(folder, "integ2_steps", die.on_die(
        folder, integ2_deck(header, netlist, cycles, STEP_MAX)))
    second = integ2_losses(cycles, read_cycles(output, len(cycles)))
    return first, halves, terms, second, ratio, first_seconds + second_seconds


# Bench

def block_runs(folder, header, netlist, vdd, temp_c):
    """Simulate the blocks at the corner, write folder/parameters.txt and return its path
    with the block figures, which include each run's seconds of one core."""
    blocks = read_subcircuits(netlist, ("integ1", "integ2", "sar"))
    integ1 = flatten(blocks, "integ1")
    sar = flatten(blocks, "sar")
    figures = {}

    progress("one mismatch draw for every block deck")
    figures["die_s"] = die.draw(folder, header, netlist)

    progress("unit weights of the drawn DAC and the SAR array's units")
    dac_ff, sar_sides, figures["capacitance_s"] = capacitances(folder, header, integ1, sar, vdd)
    figures.update(unit_figures(folder, integ1, dac_ff))
    thresholds = thresholds_from_array(sar_sides)
    weight = input_weight(sar_sides)

    progress("quantizer offset by bisection")
    output, figures["bisection_s"] = simulate(folder, "bisection",
                                              die.on_die(folder, bisection_deck(header, netlist,
                                                                                vdd)))
    msb_threshold_v = printed(output, "msb_threshold_v")
    if abs(msb_threshold_v) >= BISECTION_SPAN_V * (1 - 0.5 ** BISECTION_STEPS):
        raise ModelError(f"the MSB threshold lies at the end of the bisection's span "
                         f"({msb_threshold_v * 1e3:.1f} mV of u)")
    offset_q = weight * msb_threshold_v / FULL_SCALE_V

    progress("kT/C and RA1 noise estimate")
    started = os.times()
    cs1, cc, gate = ktc.run(header, netlist, folder, vdd, same_die=True)
    finished = os.times()
    figures["ktc_s"] = finished.children_user - started.children_user
    ktc_v2 = ktc.noise_v2(cs1, cc, gate, kelvin=273.15 + temp_c)
    summing_v2, figures["noise_s"] = amplifier_noise(folder, header, netlist, integ1, vdd)
    amplifier_v2 = summing_v2 / OSR
    noise_v2 = ktc_v2 + amplifier_v2
    e1_rms = math.sqrt(noise_v2 * OSR) / FULL_SCALE_V

    progress("integrator steps")
    losses = {}
    losses[1], halves, terms, losses[2], ratio, figures["steps_s"] = \
        integrator_figures(folder, header, netlist, dac_ff)
    g1, o1, table1, lines1 = fit_integrator(losses[1], split_offset=True)
    g2, _, table2, _ = fit_integrator(losses[2], split_offset=False)
    # integ2 was stepped from a source; in the loop it samples x1 as the kick leaves it
    g2 *= ratio
    figures["x1_sampled_ratio"] = ratio

    values = {"g1": g1, "o1": o1, "g2": g2, "oq": offset_q, "e1_rms": e1_rms}
    for block, table in ((1, table1), (2, table2)):
        for k, (step, loss) in enumerate(table):
            values[f"loss{block}_step{k}"] = step
            values[f"loss{block}_{k}"] = loss
    for k in range(UNITS):
        values[f"unit_p{k}"] = dac_ff[0][k]
        values[f"unit_n{k}"] = dac_ff[1][k]
    for k, level in enumerate(thresholds, start=1):
        values[f"threshold{k}"] = level
    path = os.path.join(folder, "parameters.txt")
    write_parameters(path, values, notes=(
        f"hoopring model parameters from block runs at {temp_c:g} C, {vdd:g} V",
        "FS is the normalised full scale, 0.8 V differential; y = (u + 2 x1 + x2)/4",
        f"e1_rms is the noise estimate: kT/C {ktc_v2:.3e} V^2 and RA1 .noise "
        f"{amplifier_v2:.3e} V^2 in band"))

    figures.update({
        "g1_vv": g1, "o1_uv": o1 * FULL_SCALE_V * 1e6, "g2_vv": g2,
        "oq_uv": offset_q * FULL_SCALE_V * 1e6,
        "ktc_estimate_v2": ktc_v2, "ra1_estimate_v2": amplifier_v2,
        "noise_estimate_v2": noise_v2,
        "unit_spread_pct": 100 * float(np.std(dac_ff[0] + dac_ff[1])
                                      / np.mean(dac_ff[0] + dac_ff[1])),
    })
    for block in (1, 2):
        for entry, (step, loss) in sorted(losses[block].items()):
            figures[f"integ{block}_loss_{entry}_uv"] = loss * FULL_SCALE_V * 1e6
    for k, (step, loss) in enumerate(table1):
        figures[f"l1_{'p' if step > 0 else 'm'}{abs(step) * FULL_SCALE_V * 1e3:03.0f}_uv"] = \
            loss * FULL_SCALE_V * 1e6
    zero_m, zero_p, worse = fixed_loss(lines1)
    figures.update({"integ1_loss_zero_m_uv": zero_m * FULL_SCALE_V * 1e6,
                    "integ1_loss_zero_p_uv": zero_p * FULL_SCALE_V * 1e6,
                    "integ1_loss_fixed_uv": worse * FULL_SCALE_V * 1e6})
    figures.update(unit_weight_reads(halves, dac_ff, g1))
    figures["integ1_level_share_pct"] = 100 * terms["level_share"]
    figures["integ1_misfit_uv"] = terms["misfit"] * FULL_SCALE_V * 1e6
    for k, level in enumerate(thresholds, start=1):
        figures[f"threshold{k}_mv"] = level * FULL_SCALE_V * 1e3
    figures.update(die_check(folder))
    return path, figures


def model_figures(folder, parameter_file):
    """sndr_db and sfdr_db with DWA on and the noise estimate in, and dwa_drop_db without
    noise, from three runs of the model."""
    image = compile_model(folder)
    stimulus = ("sine", SINE_DBFS, SINE_BIN)
    results = {}
    for label, dwa, noise in (("dwa_noise", True, True), ("dwa", True, False),
                              ("thermometer", False, False)):
        progress(f"model, {SAMPLES} samples, DWA {'on' if dwa else 'off'}, noise "
                 f"{'on' if noise else 'off'}")
        codes = run_model(image, parameter_file, os.path.join(folder, f"codes_{label}.txt"),
                          SAMPLES, stimulus, dwa=dwa, noise=noise)
        results[label] = spectrum(levels_fs(codes), SINE_BIN)
    harmonic = {label: max(results[label]["harmonics_dbc"].values())
                for label in ("dwa", "thermometer")}
    figures = {"sndr_db": results["dwa_noise"]["sndr_db"],
               "sfdr_db": results["dwa_noise"]["sfdr_db"],
               "dwa_drop_db": harmonic["thermometer"] - harmonic["dwa"],
               "signal_dbfs": results["dwa_noise"]["signal_dbfs"],
               "sndr_noiseless_db": results["dwa"]["sndr_db"],
               "harmonic_dwa_dbc": harmonic["dwa"],
               "harmonic_thermometer_dbc": harmonic["thermometer"]}

    # Each in-band order with DWA on and off
    orders = sorted(results["dwa"]["harmonics_dbc"])
    if orders != sorted(results["thermometer"]["harmonics_dbc"]) or not orders:
        raise ModelError("the runs with DWA on and off hold different harmonic orders")
    progress("harmonic  DWA on  DWA off (dBc)")
    for order in orders:
        on = results["dwa"]["harmonics_dbc"][order]
        off = results["thermometer"]["harmonics_dbc"][order]
        figures[f"h{order}_dwa_dbc"] = on
        figures[f"h{order}_thermometer_dbc"] = off
        progress(f"{order:8d}  {on:6.1f}  {off:7.1f}")
    return figures


def main():
    try:
        header, netlist, folder, vdd = command_environment()
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (NetlistError, KeyError, ValueError) as error:
        print(f"model: environment incomplete: {error}", file=sys.stderr)
        return 1
    started = os.times()
    try:
        parameter_file, figures = block_runs(folder, header, netlist, vdd, temp_c)
        results = model_figures(folder, parameter_file)
    except (ModelError, NetlistError, ktc.KtcError, integ_loop.LoopError, die.DieError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finished = os.times()
    seconds = (finished.user + finished.system + finished.children_user
               + finished.children_system - started.user - started.system
               - started.children_user - started.children_system)

    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run_s = {seconds:.1f}")
    progress(f"{seconds:.0f} s of one core in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
