# Integrator step figures

import math
import os
import re
import sys

STEP_LINE = re.compile(r"^step\b.*$", re.MULTILINE)
FIELDS = re.compile(r"^step (\d+) (err|-) (\S+) (\S+) (\S+)$")


class StepError(Exception):
    pass


def read_steps(text):
    """(label, ideal, start, end) of every cycle, in order, from the deck's step lines."""
    cycles = {}
    for line in STEP_LINE.findall(text):
        match = FIELDS.match(line.strip())
        if not match:
            raise StepError(f"cannot read the line: {line.strip()[:80]}")
        index = int(match.group(1))
        try:
            values = [float(match.group(number)) for number in (3, 4, 5)]
        except ValueError as error:
            raise StepError(f"not a number in cycle {index}: {line.strip()[:80]}") from error
        if not all(math.isfinite(value) for value in values):
            raise StepError(f"a value of cycle {index} is not finite")
        if index in cycles:
            raise StepError(f"cycle {index} is printed twice")
        cycles[index] = (match.group(2), *values)
    if not cycles:
        raise StepError("the log holds no step line")
    if sorted(cycles) != list(range(len(cycles))):
        raise StepError("the step lines skip a cycle")
    return [cycles[index] for index in range(len(cycles))]


def figures(cycles):
    """Locked step error: the residue at the end of phase 3, from the settled state before it,
    the worse step."""
    locked = [abs(end - start - ideal) for label, ideal, start, end in cycles if label == "err"]
    if not locked:
        raise StepError("no step is marked for the locked figure")
    return {"err_mv": 1e3 * max(locked)}


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                                "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        print(f"step_post: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        cycles = read_steps(text)
        print(f"step_post: {len(cycles)} cycles read from {path}", file=sys.stderr)
        results = figures(cycles)
    except StepError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
