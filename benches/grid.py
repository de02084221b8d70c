#!/usr/bin/env python3
"""Grid of process, supply and temperature ends"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

CONFIG = "signoff/hoopring.toml"
PROCESSES = [("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot")]
SUPPLIES = [1.62, 1.98]
TEMPERATURES = [-40, 85]
BENCHES = {"grid": ["integ1_step", "integ2_step", "ringamp_op", "ringamp2_op", "integ1_loop",
                    "integ2_loop"],
           "crossed": ["model", "startup", "integ1_step", "integ2_step", "clkgen",
                       "integ1_loop", "integ2_loop"]}

# Crossings that no locked corner runs: name, process, supply, temperature, R and C
CROSSINGS = [
    ("ss_high_supply", "ss", 1.98, -40, "high"),
    ("ff_low_supply", "ff", 1.62, 85, "low"),
    ("ss_fast_rc", "ss", 1.62, -40, "low"),
    ("ff_slow_rc", "ff", 1.98, 85, "high"),
    ("ff_cold_low_supply", "ff", 1.62, -40, "high"),
    ("sf", "sf", 1.62, -40, "high"),
    ("fs", "fs", 1.62, -40, "high"),
]

# Longest runs first, so the pool ends together
ORDER = {"model": 0, "startup": 1, "integ1_step": 2, "integ2_step": 3, "clkgen": 4,
         "ringamp_op": 5, "ringamp2_op": 6, "integ1_loop": 7, "integ2_loop": 8}

# Columns of the table: heading, bench, figure, format
COLUMNS = [
    ("integ1_step (mV)", "integ1_step", "err_mv", "{:.2f}"),
    ("integ1 phase 3 (deg)", "integ1_loop", "phase3", "{:.1f}"),
    ("integ1 phase 1 (deg)", "integ1_loop", "phase1", "{:.1f}"),
    ("integ1 gap (deg)", "integ1_loop", "gap", "{:.1f}"),
    ("integ2 phase 3 (deg)", "integ2_loop", "phase3", "{:.1f}"),
    ("integ2 phase 1 (deg)", "integ2_loop", "phase1", "{:.1f}"),
    ("integ2 gap (deg)", "integ2_loop", "gap", "{:.1f}"),
    ("integ2_step (mV)", "integ2_step", "err_mv", "{:.2f}"),
]
PRODUCTS = [("integ1 A1 k A2 gm3 (uS)", "ringamp_op", "product", "{:.0f}"),
            ("integ2 A1 k A2 gm3 (uS)", "ringamp2_op", "product", "{:.0f}")]
CROSSED_COLUMNS = [
    ("integ1_step (mV)", "integ1_step", "row.integ1_step", "{:.2f}"),
    ("integ1_loss (uV)", "model", "row.integ1_loss", "{:.1f}"),
    ("model SNDR (dB)", "model", "row.model_sndr_nominal", "{:.1f}"),
    ("integ1_pm (deg)", "integ1_loop", "row.integ1_pm", "{:.1f}"),
    ("integ1 gap (deg)", "integ1_loop", "row.integ1_gap_pm", "{:.1f}"),
    ("integ2_pm (deg)", "integ2_loop", "row.integ2_pm", "{:.1f}"),
    ("integ2 gap (deg)", "integ2_loop", "row.integ2_gap_pm", "{:.1f}"),
    ("integ2_settling (mV)", "integ2_step", "row.integ2_settling", "{:.2f}"),
    ("startup (us)", "startup", "row.startup", "{:.2f}"),
    ("clkgen least gap (ns)", "clkgen", "least_gap", "{:.2f}"),
    ("clkgen_lead (ns)", "clkgen", "row.clkgen_lead", "{:.2f}"),
]

FIGURES = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (\S+=.*)$")
ROW = re.compile(r"^row (\S+), (?:met|missed)[^:]*: (\S+) ")
MORE = re.compile(r" and \d+ more$")


class GridError(Exception):
    pass


def grid_points():
    points = []
    for process, corner in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                points.append({"name": f"{process}_{vdd:.2f}V_{temp}C", "process": process,
                               "corner": corner, "vdd": vdd, "temp": temp, "rc": None})
    return points


def crossed_points():
    return [{"name": name, "process": process, "corner": name, "vdd": vdd, "temp": temp,
             "rc": rc} for name, process, vdd, temp, rc in CROSSINGS]


def select(points, selected):
    if not selected:
        return points
    known = {point["name"]: point for point in points}
    unknown = [name for name in selected if name not in known]
    if unknown:
        raise GridError(f"no point {', '.join(unknown)}; the points are {', '.join(known)}")
    return [known[name] for name in selected]


def crossed_config(out, config):
    """A configuration that adds the crossings to the modulator's corners."""
    lines = ["# Written by benches/grid.py: the modulator's configuration with the crossings",
             "# of process, supply, temperature and passives that no locked corner runs",
             f'include = "{config}"', ""]
    for point in crossed_points():
        lines += ["[[corner]]", f'name = "{point["name"]}"', f'process = "{point["process"]}"',
                  f"vdd = {point['vdd']}", f"temp = {point['temp']}", f'res = "{point["rc"]}"',
                  f'cap = "{point["rc"]}"', f"params = {{vddd = {point['vdd']}}}", ""]
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "crossed.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def parse_figures(bench, text):
    """Figures of the one run in signoff sim's output: name = value."""
    found = None
    for line in text.splitlines():
        match = FIGURES.match(line.strip())
        if match and match.group(1) == bench:
            if found is not None:
                raise GridError(f"{bench} printed two runs' figures")
            found = {}
            # signoff prints the first figures of a long list; the rows' lines hold the rest
            for item in MORE.sub("", match.group(4)).split(", "):
                name, _, value = item.partition("=")
                # A measure taken more than once prints its range, which no column reads
                if re.fullmatch(r"\S+\.\.\S+", value):
                    continue
                try:
                    found[name.strip()] = float(value)
                except ValueError:
                    raise GridError(f"{bench}: unreadable figure '{item}'") from None
    if found is None:
        raise GridError(f"{bench} printed no figures")
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            try:
                found["row." + match.group(1)] = float(match.group(2))
            except ValueError:
                raise GridError(f"{bench}: unreadable row figure in '{line.strip()}'") from None
    return found


def figures_in_log(bench, point, text, path):
    try:
        return parse_figures(bench, text)
    except GridError as error:
        raise GridError(f"{error} at {point['name']} (log {path})") from None


def logged(bench, point, out_root, config):
    """The figures of an earlier run, from the log that run wrote."""
    path = os.path.join(out_root, bench, point["name"], "grid.log")
    if not os.path.exists(path):
        raise GridError(f"no log of {bench} at {point['name']} ({path})")
    return figures_in_log(bench, point, open(path).read(), path), 0.0


def run(bench, point, out_root, config):
    out = os.path.join(out_root, bench, point["name"])
    # One run a point: the mismatch samples stay with the locked corners
    command = ["signoff", "sim", "--out", out, config, bench, "--corner", point["corner"],
               "--at", f"vdd={point['vdd']}", "--at", f"temp={point['temp']}", "--samples", "0"]
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    minutes = (time.monotonic() - started) / 60
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "grid.log")
    with open(path, "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    # A missed row exits 1 with its figures printed; anything else is a failed run
    missed = re.search(r"^row \S+, missed", result.stdout, re.MULTILINE)
    if result.returncode not in (0, 1) or (result.returncode == 1 and not missed):
        raise GridError(f"{bench} at {point['name']} exited with {result.returncode} "
                        f"(log {path})")
    return figures_in_log(bench, point, result.stdout, path), minutes


def lowest_margin(figures, loop):
    margins = [value for name, value in figures.items()
               if name.startswith(loop + "_") and name.endswith("_pm_deg")]
    if not margins:
        raise GridError(f"no {loop} margin among {', '.join(sorted(figures))}")
    return min(margins)


def cell(results, point, bench, figure, style):
    key = (bench, point["name"])
    if key not in results:
        return "not run"
    figures = results[key]
    if isinstance(figures, str):
        return "failed"
    if figure in ("phase3", "phase1", "gap"):
        return style.format(lowest_margin(figures, figure))
    if figure == "least_gap":
        gaps = [value for name, value in figures.items()
                if name.startswith("row.clkgen_gap_")]
        if not gaps:
            raise GridError(f"clkgen printed no gap among {', '.join(sorted(figures))}")
        return style.format(min(gaps))
    if figure not in figures:
        return "no figure"
    return style.format(figures[figure])


def table(points, results, columns, crossed):
    heading = ["Process", "Supply", "Temp"] + (["R and C"] if crossed else [])
    heading += [column[0] for column in columns]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for point in points:
        cells = [point["process"], f"{point['vdd']:.2f} V", f"{point['temp']} C"]
        if crossed:
            cells.append(point["rc"])
        cells += [cell(results, point, bench, figure, style)
                  for _, bench, figure, style in columns]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/grid")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("-j", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--set", choices=sorted(BENCHES), default="grid",
                        help="the grid of process, supply ends and temperature ends, or the "
                             "crossings of passives as well")
    parser.add_argument("--points", default="", help="points, with commas between them")
    parser.add_argument("--benches", default="", help="benches, with spaces between them")
    parser.add_argument("--tabulate", action="store_true",
                        help="write the table from the logs of an earlier run, running nothing")
    args = parser.parse_args()

    crossed = args.set == "crossed"
    try:
        points = select(crossed_points() if crossed else grid_points(),
                        [name for name in args.points.split(",") if name])
    except GridError as error:
        print(f"grid: {error}", file=sys.stderr)
        return 2
    benches = args.benches.split() or BENCHES[args.set]
    unknown = [bench for bench in benches if bench not in ORDER]
    if unknown or not benches:
        print(f"grid: no column for bench {', '.join(unknown) or '(none given)'}",
              file=sys.stderr)
        return 2
    if args.j < 1:
        print("grid: -j must be at least 1", file=sys.stderr)
        return 2
    known = CROSSED_COLUMNS if crossed else COLUMNS + PRODUCTS
    columns = [column for column in known if column[1] in benches]
    if not columns:
        print(f"grid: no column of the {args.set} table reads {', '.join(benches)}",
              file=sys.stderr)
        return 2
    config = crossed_config(args.out, args.config) if crossed else args.config

    # Run every bench at every point, one simulation a core
    jobs = sorted(((bench, point) for bench in benches for point in points),
                  key=lambda job: ORDER[job[0]])
    print(f"grid: {len(jobs)} runs of {', '.join(benches)} at {len(points)} points, "
          f"{args.j} at a time", flush=True)
    results, failures, rows = {}, [], []
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        job = logged if args.tabulate else run
        futures = {pool.submit(job, bench, point, args.out, config): (bench, point)
                   for bench, point in jobs}
        for future in as_completed(futures):
            bench, point = futures[future]
            try:
                figures, minutes = future.result()
            except GridError as error:
                results[(bench, point["name"])] = "failed"
                failures.append(str(error))
                print(f"grid: {error}", flush=True)
                continue
            results[(bench, point["name"])] = figures
            for name, value in figures.items():
                rows.append([point["name"], bench, name, value])
            done = "read" if args.tabulate else f"done in {minutes:.1f} minutes"
            print(f"grid: {bench} at {point['name']} {done} ({len(results)} of {len(jobs)})",
                  flush=True)

    # Write the table and every figure
    try:
        text = table(points, results, columns, crossed)
    except GridError as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "grid.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(args.out, "grid.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "bench", "figure", "value"])
        writer.writerows(sorted(rows))
    print(text, end="")
    print(f"grid: table in {args.out}/grid.md, every figure in {args.out}/grid.csv")
    if failures:
        print(f"grid: {len(failures)} of {len(jobs)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
