# Integrator step figures

import math
import os
import re
import sys

STEP_LINE = re.compile(r"^step\b.*$", re.MULTILINE)
FIELDS = re.compile(r"^step (\d+) (err|-|[pm]\d{3}) (\S+) (\S+) (\S+)$")
# A table label is p or m and the step in mV; the table needs two sizes of each sign.
TABLE = re.compile(r"^([pm])(\d{3})$")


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
    """Locked step error, per-cycle loss table and its step-independent part."""
    results = {}

    # Residue at the end of phase 3, from the state just before it
    locked = [abs(end - start - ideal) for label, ideal, start, end in cycles if label == "err"]
    if not locked:
        raise StepError("no step is marked for the locked figure")
    results["err_mv"] = 1e3 * max(locked)

    # Loss of one cycle: from the state before the step's phase 3 to the state before the next
    losses = {}
    for index, (label, ideal, start, end) in enumerate(cycles):
        match = TABLE.match(label)
        if not match:
            continue
        if index + 1 == len(cycles):
            raise StepError(f"{label} is the last cycle, so its loss has no end")
        sign = 1 if match.group(1) == "p" else -1
        size = int(match.group(2)) / 1e3
        # A measured ideal (x1 as integ2 samples it) may miss the label by the source's error
        if not math.isclose(ideal, sign * size, rel_tol=0.1):
            raise StepError(f"{label} is a step of {ideal * 1e3:.3f} mV")
        if (sign, size) in losses:
            raise StepError(f"{label} is marked twice")
        losses[(sign, size)] = (abs(ideal), cycles[index + 1][2] - start - ideal)
        results[f"end_{label}_mv"] = 1e3 * (end - start - ideal)
    for (sign, size), (actual, loss) in sorted(losses.items(),
                                               key=lambda item: (-item[0][0], item[0][1])):
        results[f"res_{'p' if sign > 0 else 'm'}{round(size * 1e3):03d}_mv"] = 1e3 * loss

    # Extrapolate each sign's residue to a zero step through its two smallest steps. What
    # scales with the step is a gain error, harmless in band, and drops out; what is left
    # holds both the constant part and the part that follows the step's sign.
    ends = {}
    for sign, name in ((1, "p"), (-1, "m")):
        sizes = sorted(size for step_sign, size in losses if step_sign == sign)
        if len(sizes) < 2:
            raise StepError(f"fewer than two table steps of sign {name}")
        (small, small_loss), (large, large_loss) = (losses[(sign, size)] for size in sizes[:2])
        slope = (large_loss - small_loss) / (large - small)
        ends[sign] = small_loss - slope * small
        results[f"res_zero_{name}_uv"] = 1e6 * ends[sign]
    results["loss_fixed_uv"] = 1e6 * max(abs(ends[1]), abs(ends[-1]))
    return results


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
