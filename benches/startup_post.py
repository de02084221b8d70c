# Start-up bench figures

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, column, final_value, read_table, settle_time

AMPLIFIERS = {"ra1": ("xint1", "vdd1"), "ra2": ("xint2", "vdd2")}
CURRENT_SHARE = 0.10
OUTPUT_VOLTS = 0.010
SPAN = 1e-6


def inner_column(table, block, net):
    """An amplifier net by its schematic path, or as an extracted block names it (xra_ap)."""
    names = [f"v({block}.xra.{net})", f"v({block}.xra_{net})"]
    for name in names:
        if name in table:
            return column(table, name)
    raise MeasureError(f"column {names[0]} is missing, and so is {names[1]}")


def figures(table):
    """Settling of each amplifier's supply current and auto-zeroed outputs to the settled copy."""
    time = column(table, "time")
    results = {}
    worst = 0.0
    for amplifier, (block, supply) in AMPLIFIERS.items():
        ramped = -column(table, f"i({supply}r)")
        settled = final_value(time, -column(table, f"i({supply}s)"), SPAN)
        if settled <= 0:
            raise MeasureError(f"{amplifier} draws no current in the settled copy")
        moments = [settle_time(time, ramped, settled, CURRENT_SHARE * settled)]
        results[f"{amplifier}_current_ua"] = final_value(time, ramped, SPAN) * 1e6
        results[f"{amplifier}_settled_current_ua"] = settled * 1e6
        for side in ("ap", "an"):
            target = final_value(time, inner_column(table, f"{block}s", side), SPAN)
            wave = inner_column(table, f"{block}r", side)
            moments.append(settle_time(time, wave, target, OUTPUT_VOLTS))
            results[f"{amplifier}_{side}_offset_mv"] = (final_value(time, wave, SPAN) - target) * 1e3
        results[f"{amplifier}_settle_us"] = max(moments) * 1e6
        worst = max(worst, max(moments))
    results["settle_us"] = worst * 1e6
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "startup.dat"))
        results = figures(table)
    except MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
