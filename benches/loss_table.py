# Integrator loss tables

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model  # noqa: E402
from netlist import NetlistError, command_environment  # noqa: E402

INTEG1_SIZES_MV = (10, 25, 50, 100, 150, 215)
# x1 stays within +-150 mV in the loop
INTEG2_SIZES_MV = (10, 25, 50, 100, 150)
# The old step decks' zero-step pair and the model bench's
ZERO_PAIRS_MV = ((10, 25), (25, 100))
# The step decks' maximum step. At 0.5 ns the small steps' losses read up to 0.03 mV off.
MAX_STEP = "0.2n"
# The entries do not depend on the unit weights, so equal units serve for the steps.
EQUAL_FF = 140.0
UV = model.FULL_SCALE_V * 1e6


def progress(message):
    print(f"loss_table: {message}", file=sys.stderr, flush=True)


def zero_step(losses, sign, sizes_mv):
    """A sign's loss taken to a zero step through two of its entries, in FS."""
    (small, small_loss), (large, large_loss) = (losses[f"{sign}{size:03d}"] for size in sizes_mv)
    slope = (large_loss - small_loss) / (large - small)
    return small_loss - slope * small


def integ1_table(folder, header, netlist):
    cycles = model.integ1_schedule(INTEG1_SIZES_MV)
    progress(f"integ1, {len(cycles)} cycles at a {MAX_STEP} maximum step")
    deck = model.integ1_deck(header, netlist, cycles, MAX_STEP)
    output, seconds = model.simulate(folder, "integ1_table", deck)
    equal = [[EQUAL_FF] * model.UNITS for side in range(2)]
    losses, halves, terms = model.integ1_losses(cycles, model.read_cycles(output, len(cycles)),
                                                      equal)
    figures = {}
    for pair in ZERO_PAIRS_MV:
        if not set(pair) <= set(INTEG1_SIZES_MV):
            continue
        ends = [zero_step(losses, sign, pair) for sign in ("p", "m")]
        label = f"{pair[0]}_{pair[1]}"
        figures[f"integ1_zero_p_{label}_uv"] = ends[0] * UV
        figures[f"integ1_zero_m_{label}_uv"] = ends[1] * UV
        figures[f"integ1_fixed_{label}_uv"] = max(abs(end) for end in ends) * UV
    gain = model.fit_integrator({name: losses[name] for name in ("p025", "p100", "m025", "m100")},
                                split_offset=True)[0]
    reads = model.unit_weight_reads(halves, equal, gain)
    figures["units_0_6_steps_ff"] = reads["units_0_6_steps_ff"]
    figures["units_0_6_steps_spread_ff"] = reads["units_0_6_steps_spread_ff"]
    figures["integ1_level_share_pct"] = 100 * terms["level_share"]
    figures["integ1_misfit_uv"] = terms["misfit"] * UV
    figures["integ1_table_s"] = seconds
    return losses, figures


def integ2_table(folder, header, netlist):
    cycles = model.integ2_schedule(INTEG2_SIZES_MV)
    progress(f"integ2, {len(cycles)} cycles at a {MAX_STEP} maximum step")
    deck = model.integ2_deck(header, netlist, cycles, MAX_STEP)
    output, seconds = model.simulate(folder, "integ2_table", deck)
    losses = model.integ2_losses(cycles, model.read_cycles(output, len(cycles)))
    return losses, {"integ2_table_s": seconds}


def table_text(first, second):
    lines = ["| Step (mV) | integ1 loss (uV) | integ2 loss (uV) |", "|---|---|---|"]
    for sign in ("p", "m"):
        for size in sorted(set(INTEG1_SIZES_MV) | set(INTEG2_SIZES_MV)):
            entry = f"{sign}{size:03d}"
            cells = [f"{first[entry][1] * UV:.1f}" if entry in first else "",
                     f"{second[entry][1] * UV:.1f}" if entry in second else ""]
            lines.append(f"| {'+' if sign == 'p' else '-'}{size} | {cells[0]} | {cells[1]} |")
    return "\n".join(lines) + "\n"


def main():
    try:
        header, netlist, folder, vdd = command_environment()
    except NetlistError as error:
        print(f"loss_table: {error}", file=sys.stderr)
        return 1
    try:
        first, figures = integ1_table(folder, header, netlist)
        second, more = integ2_table(folder, header, netlist)
    except (model.ModelError, OSError) as error:
        print(f"loss_table: {error}", file=sys.stderr)
        return 1
    figures.update(more)

    # Write the table and print its entries
    path = os.path.join(folder, "loss_table.md")
    with open(path, "w") as handle:
        handle.write(table_text(first, second))
    progress(f"wrote {path}")
    for block, losses in ((1, first), (2, second)):
        for entry, (step, loss) in losses.items():
            print(f"integ{block}_{entry}_uv = {loss * UV:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
