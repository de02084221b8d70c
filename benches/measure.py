# Waveform measurements

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} is missing")
    return table[name]


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, by linear interpolation."""
    above = wave >= threshold
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in indices:
        v0, v1 = wave[index], wave[index + 1]
        t0, t1 = time[index], time[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def logic_level(time, wave, at, vdd, name):
    """Sample a logic line at a time; a line between 10% and 90% of vdd is an error."""
    value = float(np.interp(at, time, wave))
    if value <= 0.1 * vdd:
        return 0
    if value >= 0.9 * vdd:
        return 1
    raise MeasureError(f"{name} is at {value:.3f} V at {at * 1e9:.2f} ns, not at a rail")


def code_to_fs(code):
    """Offset-binary code 0..15 to its level in full scale."""
    if not 0 <= code <= 15:
        raise MeasureError(f"code {code} is out of range")
    return (2 * code - 15) / 15


def loop_codes(table, vdd, strobe_delay=5e-9):
    """Codes that the controller outputs, one at each rising edge of dv."""
    time = column(table, "time")
    strobe = column(table, "v(dv)")
    bits = [column(table, f"v(dout{bit})") for bit in (3, 2, 1, 0)]

    codes = []
    for edge in rising_edges(time, strobe, vdd / 2):
        at = edge + strobe_delay
        if at > time[-1]:
            break
        code = 0
        for bit, wave in zip((3, 2, 1, 0), bits):
            code |= logic_level(time, wave, at, vdd, f"dout{bit}") << bit
        codes.append(code)
    return codes


def unfinished_conversions(table, vdd):
    """Captures (rises of the phase-3 request) at which the SAR's rdy was low."""
    time = column(table, "time")
    request = column(table, "v(p3)")
    ready = column(table, "v(rdy)")
    edges = rising_edges(time, request, vdd / 2)
    if len(edges) == 0:
        raise MeasureError("the phase-3 request never rises")
    return sum(1 for edge in edges if float(np.interp(edge, time, ready)) < vdd / 2)


def window_mean_error(codes, vin_fs, cycles=96, window=64):
    """Mean of the last `window` of the first `cycles` codes, and its distance from the input."""
    if len(codes) < cycles:
        raise MeasureError(f"{len(codes)} codes, {cycles} needed")
    levels = [code_to_fs(code) for code in codes[cycles - window:cycles]]
    mean = sum(levels) / window
    return mean, abs(mean - vin_fs)


def env_float(environ, name):
    if name not in environ:
        raise MeasureError(f"{name} is not set")
    try:
        value = float(environ[name])
    except ValueError as error:
        raise MeasureError(f"{name} is not a number: {environ[name]}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def settle_time(time, wave, target, tolerance):
    """Time after which wave stays within tolerance of target; the end if it never does."""
    outside = np.abs(wave - target) > tolerance
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    if last == len(time) - 1:
        return float(time[-1])
    return float(time[last + 1])


def final_value(time, wave, span):
    """Mean of wave over the last span seconds."""
    if time[-1] - time[0] < span:
        raise MeasureError("the run is shorter than the averaging span")
    return float(np.mean(wave[time >= time[-1] - span]))


def falling_edges(time, wave, threshold):
    return rising_edges(time, -wave, -threshold)


def ideal_code(y_fs):
    """Code of a 16-level quantizer with thresholds at j x 2/15 FS, j = -7..7."""
    return min(15, max(0, math.floor((15 * y_fs + 16) / 2)))


def threshold_distance(y_fs):
    """Distance of y from the nearest quantizer threshold, in quantizer steps of 2/15 FS."""
    nearest = min(max(round(15 * y_fs / 2), -7), 7)
    return abs(15 * y_fs / 2 - nearest)


def quantizer_errors(table, vdd, codes, full_scale_volts=0.8, settle=1e-9, margin=0.25):
    """Codes that differ from the ideal code of u + 2 x1 + x2 at the sampling instant, where
    the sum lies more than margin steps from every threshold."""
    time = column(table, "time")
    differential = {name: column(table, f"v({path}p)") - column(table, f"v({path}n)")
                    for name, path in (("u", "vin"), ("x1", "xcore.x1"), ("x2", "xcore.x2"))}
    samples = falling_edges(time, column(table, "v(p1)"), vdd / 2)
    captures = rising_edges(time, column(table, "v(p3)"), vdd / 2)
    errors = 0
    for capture, code in zip(captures, codes):
        before = samples[samples < capture]
        if len(before) == 0:
            continue
        at = before[-1] + settle
        y = sum(weight * float(np.interp(at, time, differential[name]))
                for name, weight in (("u", 1), ("x1", 2), ("x2", 1))) / full_scale_volts
        if threshold_distance(y) > margin and code != ideal_code(y):
            errors += 1
    return errors


def output_common_mode(table, vdd, vcm=0.9, cycles=96, window=64, settle=1e-9):
    """Common mode of x1 and x2 less vcm, in volts, averaged over the last `window` of the
    first `cycles` samples. Each is read `settle` after the fall of the phase-1 request, where
    the quantizer and the second integrator take their samples."""
    time = column(table, "time")
    instants = falling_edges(time, column(table, "v(p1)"), vdd / 2) + settle
    if len(instants) < cycles:
        raise MeasureError(f"{len(instants)} phase-1 samples, {cycles} needed")
    chosen = instants[cycles - window:cycles]
    if chosen[-1] > time[-1]:
        raise MeasureError("the run ends before the last common-mode sample")
    offsets = {}
    for name in ("x1", "x2"):
        common = (column(table, f"v(xcore.{name}p)") + column(table, f"v(xcore.{name}n)")) / 2
        offsets[name] = float(np.mean(np.interp(chosen, time, common))) - vcm
    return offsets
