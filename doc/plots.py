# Datasheet plots

import argparse
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import step_stimulus  # noqa: E402
import step_post  # noqa: E402
import startup_post  # noqa: E402
from integ_loop import margins  # noqa: E402
from measure import MeasureError, column, read_table  # noqa: E402

CONFIG = "signoff/hoopring.toml"
OUT = os.path.join(ROOT, "build", "plots")
DOC = os.path.join(ROOT, "doc")
CORNERS = {"tt": 27, "ss_cold": -40, "ff_hot": 85}
LOOP_CORNER, LOOP_TEMP = "ss_cold", 85
STARTUP_CORNER, STARTUP_TEMP = "ss_cold", -40
SPECTRUM_CORNER = "tt"
LOOPS = [f"{phase}_{mode}" for phase in ("phase3", "phase1", "gap")
         for mode in ("differential", "common")]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LIMIT_BYTES = 200_000
PLOTS = ("step", "loop", "startup", "layout", "spectrum")

# Two simulations at once: the machine is shared with other runs
SIMULATIONS = threading.BoundedSemaphore(2)


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


def signoff_sim(bench, corner, temps, name, options=()):
    """One bench at one corner and its temperatures, in its own folder under build/plots."""
    folder = os.path.join(OUT, name)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder]
    if temps:
        command += ["--at", "temp=" + ",".join(str(temp) for temp in temps)]
    command += list(options)
    with SIMULATIONS:
        say(" ".join(command))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(folder + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    say(f"{name}: signoff sim exited {result.returncode}, log in {os.path.relpath(folder)}.log")
    return folder


def run_folder(folder, bench, corner, temp):
    """The run folder of one corner and temperature; signoff names it CORNER_temp_T."""
    for path in glob.glob(os.path.join(folder, "spec", bench, f"{corner}_temp_*")):
        try:
            if float(path.rsplit("_temp_", 1)[1]) == temp:
                return path
        except ValueError:
            continue
    raise PlotError(f"no run of {bench} at {corner}, {temp} C under {os.path.relpath(folder)}")


def footnote(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom", wrap=True)


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = os.path.getsize(path)
    if size >= LIMIT_BYTES:
        raise PlotError(f"{name} is {size} bytes, not under {LIMIT_BYTES}")
    say(f"wrote doc/{name} ({size // 1000} kB)")


# Step response

def step_deck(header, cells):
    """The integ1_step deck as step_stimulus writes it, with the header and netlist that signoff
    wrote and a wrdata of x1 after the transient."""
    lines = step_stimulus.integ1_deck(step_stimulus.MAX_STEP).splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(tran) != 1:
        raise PlotError("the step deck does not hold exactly one tran line")
    after = tran[0] + 1
    lines[after:after] = ["set wr_singlescale", "set wr_vecnames", "wrdata step.dat v(x1p) v(x1n)"]
    return [lines[0] + ", with its waveform written for the datasheet",
            f".include {header}", f".include {cells}"] + lines[1:]


def run_step(corner, simulate):
    temp = CORNERS[corner]
    folder = os.path.join(OUT, f"step_{corner}")
    log = os.path.join(folder, "step.log")
    if simulate:
        # The integ1_loop command bench leaves the header and netlist of the same corner and
        # view, with integ1 extracted and integ2 as its schematic.
        source = signoff_sim("integ1_loop", corner, [temp], f"netlist_{corner}")
        netlist_run = run_folder(source, "integ1_loop", corner, temp)
        header, cells = (os.path.join(netlist_run, name) for name in ("header.spice", "cells.spice"))
        settings = os.path.join(source, "spice", ".spiceinit")
        for path in (header, cells, settings):
            if not os.path.isfile(path):
                raise PlotError(f"signoff wrote no {os.path.relpath(path)}")
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)

        # Run in signoff's compatibility settings, which ngspice reads from the working folder.
        # Without them the ff_hot, 85 C step read 12.02 mV against the bench's 11.99 mV.
        shutil.copy(settings, folder)
        deck = os.path.join(folder, "step.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(step_deck(header, cells)) + "\n")
        say(f"step at {corner}, {temp} C: ngspice -b {os.path.relpath(deck)}")
        with SIMULATIONS:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                    text=True)
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
            raise PlotError(f"ngspice failed on the step deck at {corner}, see {os.path.relpath(log)}")
        say(f"step at {corner}: done")
    try:
        with open(log) as handle:
            cycles = step_post.read_steps(handle.read())
        error_mv = step_post.figures(cycles)["err_mv"]
    except OSError as error:
        raise PlotError(f"cannot read {os.path.relpath(log)}: {error.strerror}") from error
    except step_post.StepError as error:
        raise PlotError(f"step at {corner}: {error}") from error
    table = read_table(os.path.join(folder, "step.dat"))
    return temp, cycles, error_mv, table


def plot_step(simulate):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        jobs = {corner: pool.submit(run_step, corner, simulate) for corner in ("ff_hot", "ss_cold", "tt")}
        runs = {corner: jobs[corner].result() for corner in CORNERS}

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    phase3_rise = 260.3e-9 - step_stimulus.FIRST_PHASE1
    sample = step_stimulus.PHASE3_END - phase3_rise
    for corner, (temp, cycles, error_mv, table) in runs.items():
        time = column(table, "time")
        x1 = column(table, "v(x1p)") - column(table, "v(x1n)")
        label = f"{corner}, {temp} C: {error_mv:.2f} mV"

        # Locked cycles about zero
        window = (time > 250e-9) & (time < 600e-9)
        upper.plot(time[window] * 1e9, x1[window] * 1e3, color=COLOURS[corner], lw=0.8, label=label)

        # Residue of the worst locked step through its phase 3
        worst = max((index for index, cycle in enumerate(cycles) if cycle[0] == "err"),
                    key=lambda index: abs(cycles[index][3] - cycles[index][2] - cycles[index][1]))
        ideal, start = cycles[worst][1:3]
        rise = step_stimulus.FIRST_PHASE1 + worst * step_stimulus.PERIOD + phase3_rise
        inside = (time >= rise) & (time <= rise + 39e-9)
        residue = np.abs(x1[inside] - start - ideal) * 1e3
        lower.semilogy((time[inside] - rise) * 1e9, np.maximum(residue, 1e-3), color=COLOURS[corner],
                       lw=0.8, label=f"{corner}, step {ideal * 1e3:+.0f} mV (cycle {worst})")

    upper.set_xlabel("time (ns)")
    upper.set_ylabel("x1, differential (mV)")
    upper.legend(fontsize=7, title="|error| at the end of phase 3", title_fontsize=7)
    upper.grid(alpha=0.3)
    lower.axhline(1.0, color="k", lw=0.8, ls="--", label="limit, 1 mV")
    lower.axvline(sample * 1e9, color="0.5", lw=0.8, ls=":", label="end of phase 3 (sampled)")
    lower.set_xlabel("time from the rise of phase 3 (ns)")
    lower.set_ylabel("|x1 - ideal| (mV)")
    lower.set_ylim(1e-3, 1e3)
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3, which="both")
    figure.suptitle("integ1_step: 200 mV steps, extracted integ1 (capacitance only)", fontsize=10)
    footnote(figure, "doc/plots.py: the deck of benches/step_stimulus.py (integ1_step) with a wrdata, "
             "on the header and netlist of signoff sim signoff/hoopring.toml integ1_loop at each "
             "corner; integ2 and the SAR load as schematic and kit devices")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "integ1_step.png")


# Loop gain

def plot_loop(simulate):
    name = f"integ1_loop_{LOOP_CORNER}"
    folder = os.path.join(OUT, name)
    if simulate:
        signoff_sim("integ1_loop", LOOP_CORNER, [LOOP_TEMP], name)
    run = run_folder(folder, "integ1_loop", LOOP_CORNER, LOOP_TEMP)

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for label in LOOPS:
        table = read_table(os.path.join(run, label, "loop.dat"))
        frequency = column(table, "frequency")
        loop = column(table, "loop_re") + 1j * column(table, "loop_im")
        try:
            crossings, _ = margins(frequency, loop)
        except Exception as error:
            raise PlotError(f"{label}: {error}") from error
        at, margin = min(crossings, key=lambda crossing: crossing[1])
        style = "--" if label.endswith("common") else "-"
        phase_name, mode = label.split("_")
        phase_name = phase_name.replace("phase", "phase ") if phase_name != "gap" else "non-overlap gap"
        text = f"{phase_name}, {mode}: {margin:.1f} deg at {at / 1e6:.0f} MHz"
        line, = gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), style, lw=0.9, label=text)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), style, lw=0.9,
                       color=line.get_color())
        phase.plot(at, margin - 180, "o", ms=3, color=line.get_color())

    gain.axhline(0, color="k", lw=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 100)
    gain.legend(fontsize=6.5, title="phase margin at the lowest crossing", title_fontsize=7)
    gain.grid(alpha=0.3, which="both")
    phase.axhline(-180, color="k", lw=0.6)
    phase.axhline(-135, color="k", lw=0.6, ls="--")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    figure.suptitle(f"integ1_loop: ring amplifier loop in integ1, {LOOP_CORNER}, {LOOP_TEMP} C, "
                    "extracted integ1", fontsize=10)
    footnote(figure, f"doc/plots.py: signoff sim signoff/hoopring.toml integ1_loop --corner {LOOP_CORNER} "
             f"--at temp={LOOP_TEMP}; loop.dat of each run of benches/integ_loop.py; the dashed line "
             "at -135 deg is the 45 deg limit")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "integ1_loop.png")


# Start-up

def plot_startup(simulate):
    name = f"startup_{STARTUP_CORNER}"
    folder = os.path.join(OUT, name)
    if simulate:
        signoff_sim("startup", STARTUP_CORNER, [STARTUP_TEMP], name)
    run = run_folder(folder, "startup", STARTUP_CORNER, STARTUP_TEMP)
    table = read_table(os.path.join(run, "startup.dat"))
    results = startup_post.figures(table)
    time = column(table, "time") * 1e6

    figure, (current, output) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for amplifier, (block, supply) in startup_post.AMPLIFIERS.items():
        line, = current.plot(time, -column(table, f"i({supply}r)") * 1e6, lw=0.9,
                             label=f"{amplifier}, ramped supply")
        current.plot(time, -column(table, f"i({supply}s)") * 1e6, ":", lw=0.9, color=line.get_color(),
                     label=f"{amplifier}, settled copy")
        for side, style in (("ap", "-"), ("an", "--")):
            output.plot(time, startup_post.inner_column(table, f"{block}r", side), style, lw=0.9,
                        color=line.get_color(), label=f"{amplifier} {side}")
        settle = results[f"{amplifier}_settle_us"]
        for axis in (current, output):
            axis.axvline(settle, color=line.get_color(), lw=0.6, ls="-.")
    current.axvline(10, color="0.5", lw=0.6, ls=":")
    current.set_ylabel("supply current (uA)")
    current.legend(fontsize=7)
    current.grid(alpha=0.3)
    output.set_ylabel("auto-zeroed output (V)")
    output.set_xlabel("time from the start of the supply ramp (us)")
    output.legend(fontsize=7, ncol=2)
    output.grid(alpha=0.3)
    figure.suptitle(f"startup: {STARTUP_CORNER}, {STARTUP_TEMP} C, extracted integ1, "
                    f"settled at {results['settle_us']:.2f} us", fontsize=10)
    footnote(figure, f"doc/plots.py: signoff sim signoff/hoopring.toml startup --corner {STARTUP_CORNER} "
             f"--at temp={STARTUP_TEMP}; settle times (dash-dot) from benches/startup_post.py; "
             "the ramp ends at 10 us")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "startup.png")


# Layout

def check_layout(simulate):
    path = os.path.join(DOC, "integ1_layout.png")
    if not os.path.isfile(path):
        raise PlotError("doc/integ1_layout.png is missing: make png draws it")
    size = os.path.getsize(path)
    if size >= LIMIT_BYTES:
        raise PlotError(f"doc/integ1_layout.png is {size} bytes, not under {LIMIT_BYTES}")
    say(f"doc/integ1_layout.png is there ({size // 1000} kB), from make png")


# Model spectrum

def parameter_file(run):
    """The block parameters that the model bench wrote, found by their format."""
    import model
    for path in sorted(glob.glob(os.path.join(run, "**", "*"), recursive=True)):
        if not os.path.isfile(path) or os.path.getsize(path) > 100_000:
            continue
        try:
            model.read_parameters(path)
        except (model.ModelError, UnicodeDecodeError):
            continue
        return path
    raise PlotError(f"the model run left no parameter file under {os.path.relpath(run)}")


def density(codes):
    """Windowed power of each bin in dBFS, a sine of 1 FS peak reading 0 dBFS."""
    import model
    signal = model.levels_fs(codes)
    window = model.blackman_harris(len(signal))
    power = 2 * np.abs(np.fft.rfft(signal * window)) ** 2 / (len(signal) * np.sum(window ** 2))
    return 10 * np.log10(np.maximum(power, 1e-30) / 0.5)


def plot_spectrum(simulate):
    missing = [path for path in ("model/hoopring_model.sv", "benches/model.py")
               if not os.path.isfile(os.path.join(ROOT, path))]
    if missing:
        raise PlotError(f"the model is not built yet ({', '.join(missing)} missing), "
                        "so its spectrum cannot be plotted")
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        benches = [bench.get("name") for bench in tomllib.load(handle).get("bench", [])]
    if "model" not in benches:
        raise PlotError(f"{CONFIG} has no model bench yet, so no corner's block parameters "
                        "can be made for the spectrum")
    import model

    name = f"model_{SPECTRUM_CORNER}"
    folder = os.path.join(OUT, name)
    if simulate:
        signoff_sim("model", SPECTRUM_CORNER, None, name, ["--samples", "2"])
    runs = sorted(glob.glob(os.path.join(folder, "spec", "model", f"{SPECTRUM_CORNER}_sample_1")))
    if not runs:
        raise PlotError(f"no run of the model bench at {SPECTRUM_CORNER} under {os.path.relpath(folder)}")
    parameters = parameter_file(runs[0])
    say(f"spectrum: block parameters from {os.path.relpath(parameters)}")

    # Run the model with DWA on and off, noise off as in model_dwa
    work = os.path.join(OUT, "spectrum")
    os.makedirs(work, exist_ok=True)
    try:
        image = model.compile_model(work)
        results = {}
        for dwa in (True, False):
            codes = model.run_model(image, parameters, os.path.join(work, f"codes_dwa{int(dwa)}.txt"),
                                    model.SAMPLES, ("sine", model.SINE_DBFS, model.SINE_BIN),
                                    dwa=dwa, noise=False, seed=model.SEED)
            results[dwa] = (density(codes), model.spectrum(model.levels_fs(codes), model.SINE_BIN))
            say(f"spectrum: DWA {'on' if dwa else 'off'}, SNDR {results[dwa][1]['sndr_db']:.1f} dB")
    except model.ModelError as error:
        raise PlotError(f"spectrum: {error}") from error

    frequency = np.arange(len(results[True][0])) * model.SAMPLE_HZ / model.SAMPLES
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for dwa, colour in ((False, "tab:red"), (True, "tab:blue")):
        power, figures = results[dwa]
        axis.semilogx(frequency[1:], power[1:], color=colour, lw=0.6,
                      label=f"DWA {'on' if dwa else 'off'}: SNDR {figures['sndr_db']:.1f} dB, "
                            f"SFDR {figures['sfdr_db']:.1f} dB")
    axis.axvspan(frequency[1], model.BAND_HZ, color="0.9", zorder=0, label="signal band, 78.125 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_ylim(-180, 10)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3, which="both")
    figure.suptitle(f"Model output, {model.SINE_DBFS:g} dBFS sine, {SPECTRUM_CORNER} block parameters "
                    "(sample 1), noise off", fontsize=10)
    footnote(figure, f"doc/plots.py: model/hoopring_model.sv with the parameters of signoff sim "
             f"signoff/hoopring.toml model --corner {SPECTRUM_CORNER} --samples 2, sample 1 (block runs on the "
             f"extracted integ1); {model.SAMPLES} samples, Blackman-Harris window")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "model_spectrum.png")


MAKERS = {"step": plot_step, "loop": plot_loop, "startup": plot_startup, "layout": check_layout,
          "spectrum": plot_spectrum}


def main():
    parser = argparse.ArgumentParser(description="make the datasheet plots")
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help=f"some of {', '.join(PLOTS)}")
    parser.add_argument("--replot", action="store_true",
                        help="draw from the runs already under build/plots and simulate nothing")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in MAKERS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    os.makedirs(OUT, exist_ok=True)

    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(arguments.plots)) as pool:
        jobs = {name: pool.submit(MAKERS[name], not arguments.replot) for name in arguments.plots}
        for name, job in jobs.items():
            try:
                job.result()
            except (PlotError, MeasureError, OSError) as error:
                say(f"{name}: {error}")
                failed.append(name)
    if failed:
        say(f"failed: {', '.join(failed)}")
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
