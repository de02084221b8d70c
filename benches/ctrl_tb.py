# Controller self-checking bench and reset test

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/hoopring_ctrl_tb.sv", "rtl/hoopring_ctrl.sv")
FIGURES = ("failures", "unknown_after_reset")
FINISHED = re.compile(r"\$finish called at")


class BenchError(Exception):
    pass


def read_figures(text, names=FIGURES):
    """Each named figure exactly once, as 'name = count' on a line of its own."""
    found = {}
    for line in text.splitlines():
        for name in names:
            if not line.startswith(name):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled figure line: {line!r}")
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return found


def run(command, log):
    """Run a tool, keep its output in the run folder, and stop on a non-zero exit."""
    print(f"ctrl_tb: {' '.join(command)}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run the bench through signoff")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "hoopring_ctrl_tb.vvp")

    # Compile and simulate
    run(["iverilog", "-g2012", "-Wall", "-o", image] + list(SOURCES),
        os.path.join(folder, "iverilog.log"))
    output = run(["vvp", "-n", image], os.path.join(folder, "vvp.log"))

    # Print the figures of a finished run
    if not FINISHED.search(output):
        raise BenchError("the testbench did not reach its end")
    figures = read_figures(output)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ctrl_tb: {error}", file=sys.stderr)
        sys.exit(1)
