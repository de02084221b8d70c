# Step deck writer

import argparse
import os
import sys

PERIOD = 100e-9
# phase 1 of cycle k rises at FIRST_PHASE1 + k PERIOD; the integrators leave reset before cycle 0
FIRST_PHASE1 = 200.5e-9
INPUT_LEAD = 60.2e-9
SELECT_LAG = 39.8e-9
EDGE = 0.3e-9
# sample instants from the rise of phase 1: end of phase 1 (before ph1e falls), end of
# phase 2 (before ph2 falls), end of phase 3 (before ph3 falls)
PHASE1_END = 17.9e-9
PHASE2_END = 58.7e-9
PHASE3_END = 98.4e-9
VCM = 0.9
VREF_SPAN = 0.8
UNITS = 15
LOCKED_MV = 200
# x2 steps are the x1 that integ2 samples, which stays within +-150 mV in the loop
INTEG2_LOCKED_MV = 100
# Halving it to 0.1 ns moved integ1_step.err_mv by 0.002 mV at ss_cold, -40 C.
MAX_STEP = "0.2n"
DECKS = {"integ1": "integ1_step.sp", "integ2": "integ2_step.sp", "integ1_drawn": "integ1_step_drawn.sp"}


def dac_level(code):
    """Differential DAC level of a code, as the integrator subtracts it."""
    return VREF_SPAN * (2 * code - UNITS) / UNITS


def schedule(locked_mv=LOCKED_MV):
    """(label, step in V) for every cycle: the steps alternate about zero, each from a settled
    opposite one. The last cycle only sets the input that moves in the phase 2 before it, and
    the run ends where it begins."""
    step = locked_mv / 1000
    cycles = [("-", -step / 2)]
    for sign in (1, -1, 1):
        cycles.append(("err", sign * step))
    cycles.append(("-", -step / 2))
    return cycles


def drive(cycles):
    """Input and DAC select levels for each cycle, so that u - v equals the step."""
    levels = []
    for label, step in cycles:
        # code 7 for a rising step and 8 for a falling one keeps |u| below |step|
        code = 7 if step >= 0 else 8
        levels.append((step + dac_level(code), code))
    return levels


def pwl(points, per_line=4):
    """PWL continuation lines from (time, value) pairs."""
    words = [f"{time * 1e9:.1f}n {value}" for time, value in points]
    lines = []
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    lines[-1] += ")"
    return lines


def stepped(initial, changes):
    """Points of a wave that holds initial and moves at each (time, value) with EDGE."""
    points = [(0, initial)]
    value = initial
    for time, new in changes:
        if new != value:
            points += [(time, value), (time + EDGE, new)]
            value = new
    return points


def fmt(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def stimulus(cycles):
    levels = drive(cycles)
    inputs_p, inputs_n, selects = [], [], []
    for index, (u, code) in enumerate(levels):
        start = FIRST_PHASE1 + index * PERIOD
        inputs_p.append((start - INPUT_LEAD - EDGE, fmt(VCM + u / 2)))
        inputs_n.append((start - INPUT_LEAD - EDGE, fmt(VCM - u / 2)))
        selects.append((start + SELECT_LAG - EDGE, "{vdd}" if code == 8 else "0"))
    lines = ["vinp0 ninp 0 pwl("] + pwl(stepped(fmt(VCM), inputs_p))
    lines += ["vinn0 ninn 0 pwl("] + pwl(stepped(fmt(VCM), inputs_n))
    lines += ["rinp ninp vinp 100", "rinn ninn vinn 100", ""]
    lines += ["* code 7 or 8, only sel7 moves", "vsel_hi nselhi 0 {vdd}", "vsel7 nsel7 0 pwl("]
    lines += pwl(stepped("0", selects))
    lines += ["rselhi nselhi selhi 100", "rsel7 nsel7 sel7 100", "rsello 0 sello 100"]
    return lines


def stop_time(cycles):
    """End of the run: the start of the last cycle."""
    return FIRST_PHASE1 + (len(cycles) - 1) * PERIOD


PHASES = """\
* supplies and bench references
vsup vsup 0 {vdd}
rsup vsup vdda 1
vsupl vsupl 0 {vdd}
rsupl vsupl vddl 1
vrp nrp 0 1.3
rrp nrp vrefp 50
vrn nrn 0 0.5
rrn nrn vrefn 50
vcm0 ncm 0 0.9
rcm ncm vcm 50

* phases, 100 ns period, held in reset (phase 2) until 199.3 ns
.param tr=0.3n
vph1 nph1 0 pulse(0 {vdd} 200.5n {tr} {tr} 18.5n 100n)
vph1b nph1b 0 pulse({vdd} 0 200.5n {tr} {tr} 18.5n 100n)
vph1e nph1e 0 pulse(0 {vdd} 200.5n {tr} {tr} 17.7n 100n)
vph1eb nph1eb 0 pulse({vdd} 0 200.5n {tr} {tr} 17.7n 100n)
vph2 nph2 nhold pulse(0 {vdd} 220.3n {tr} {tr} 38.7n 100n)
vhold nhold 0 pwl(0 {vdd} 199n {vdd} 199.3n 0)
vph2b nph2b nholdb pulse({vdd} 0 220.3n {tr} {tr} 38.7n 100n)
vholdb nholdb 0 pwl(0 {-vdd} 199n {-vdd} 199.3n 0)
vph3 nph3 0 pulse(0 {vdd} 260.3n {tr} {tr} 38.7n 100n)
vph3b nph3b 0 pulse({vdd} 0 260.3n {tr} {tr} 38.7n 100n)
virst nirst 0 pwl(0 {vdd} 150n {vdd} 150.3n 0)
virstb nirstb 0 pwl(0 0 150n 0 150.3n {vdd})
rph1 nph1 ph1 100
rph1b nph1b ph1_b 100
rph1e nph1e ph1e 100
rph1eb nph1eb ph1e_b 100
rph2 nph2 ph2 100
rph2b nph2b ph2_b 100
rph3 nph3 ph3 100
rph3b nph3b ph3_b 100
rirst nirst irst 100
rirstb nirstb irst_b 100

"""


def sar_load(node, plate, bottom, units, width, supply):
    """Switched MIM units that a SAR input part puts on node in phase 1."""
    lines = [f"xs{plate}n {node} ph1 {bottom} 0 {switch('nfet', width[0], 0.15)}",
             f"xs{plate}p {node} ph1_b {bottom} {supply} {switch('pfet', width[1], 0.35)}",
             f"xr{plate}n vcm ph2 {bottom} 0 {switch('nfet', 2, 0.15)}",
             f"xr{plate}p vcm ph2_b {bottom} {supply} {switch('pfet', 6, 0.35)}"]
    for unit in range(units):
        lines.append(f"xc{plate}{unit} {bottom} vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2")
    return lines


def measures(cycles, node, ideal):
    """Control lines that print one 'step' line for every cycle but the last, for the post
    script: index, label, ideal step, output at the end of phase 2 and at the end of phase 3."""
    lines = [f"let dx = v({node}p) - v({node}n)"]
    for index, (label, step) in enumerate(cycles[:-1]):
        start = FIRST_PHASE1 + index * PERIOD
        lines.append(f"meas tran a{index} find dx at={(start + PHASE2_END) * 1e9:.1f}n")
        lines.append(f"meas tran b{index} find dx at={(start + PHASE3_END) * 1e9:.1f}n")
        lines.append(f'echo "step {index} {label} {ideal(index, step)} $&a{index} $&b{index}"')
    return lines


def integ2_branch():
    """integ2's input branch in kit devices: Cs2 and its six switches a side and the shared
    top-plate node jt, as in cells/integ2.spice, with the summing node held at vcm."""
    lines = ["* integ2's input branch, Cs2 and its switches as in cells/integ2.spice",
             "* The held source s2 stands for integ2's summing nodes at vcm. x1 meets Cs2 only in phase 1,",
             "* with the top plates on jt, so it draws integ2's charge less integ2's own residue at s2.",
             f"vs2 s2 0 {fmt(VCM)}"]
    for side in "pn":
        top, bottom = f"t2{side}", f"b2{side}"
        lines.append(f"xcs2{side} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66")
        # bottom plate to x1 in phase 1 and to vcm in phase 3, top plate to jt in phase 1e and
        # to the summing node in phase 3; nfet and pfet widths as in integ2
        for name, drain, gate, source, widths in (
                ("b", bottom, "ph1", f"x1{side}", (3.5, 12)), ("c", bottom, "ph3", "vcm", (3.5, 12)),
                ("t", top, "ph1e", "jt", (4, 13)), ("s", top, "ph3", "s2", (4, 13))):
            lines.append(f"xn{name}2{side} {drain} {gate} {source} 0 {switch('nfet', widths[0], 0.15)}")
            lines.append(f"xp{name}2{side} {drain} {gate}_b {source} vddl {switch('pfet', widths[1], 0.35)}")

    # add the shared top-plate node with its hold capacitor, DC path and reset
    lines += ["xct2 jt vcm sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7",
              "xpl2 jt ph1_b vcm vddl sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 "
              "pd=1.42 ps=1.42",
              f"xnj2 jt irst vcm 0 {switch('nfet', 1, 0.15)}",
              f"xpj2 jt irst_b vcm vddl {switch('pfet', 2, 0.35)}"]
    return lines


def switch(kind, width, length):
    """An LVT switch's model, size and junctions."""
    return (f"sky130_fd_pr__{kind}_01v8_lvt w={width:g} l={length:g} ad={0.29 * width:g} "
            f"as={0.29 * width:g} pd={2 * width + 0.58:g} ps={2 * width + 0.58:g}")


def integ1_drawn_deck(max_step):
    """The integ1 deck with integ2's input branch in kit devices in place of integ2, so that
    every cell of the deck has a layout and the drawn integ1's configuration judges it."""
    return integ1_deck(max_step, drawn_load=True)


def integ1_deck(max_step, drawn_load=False):
    cycles = schedule()
    title = "* First integrator step response"
    if drawn_load:
        title += ", loaded by integ2's input branch in kit devices"
    lines = [title,
             "* Written by benches/step_stimulus.py, which holds the step schedule.", ""]
    lines += PHASES.splitlines()
    lines += ["", "* input, x1 steps by u - v in each phase 3"]
    lines += stimulus(cycles)
    lines += ["",
              "xdut vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b",
              "+ selhi selhi selhi selhi selhi selhi selhi sel7 sello sello sello sello sello sello sello vdda 0 integ1",
              "",
              "* next stages, integ2 and the x1 part of the SAR array",
              "* The loads run from their own supply, so vsup carries integ1 alone."]
    if drawn_load:
        lines += integ2_branch()
    else:
        lines += ["xint2 x1p x1n x2p x2n vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vddl 0 integ2"]
    lines += ["* 30 SAR units of 20.5 fF a side, bottom plates on x1 in phase 1 and at vcm in phase 2"]
    lines += sar_load("x1p", "p", "sbp", 30, (8, 8), "vddl")
    lines += sar_load("x1n", "n", "sbn", 30, (8, 8), "vddl")
    lines += ["", "* wire load estimate, x1 routing to integ2 and the SAR", "cwxp x1p 0 30f", "cwxn x1n 0 30f",
              "", ".control", "set num_threads=1", "save v(x1p) v(x1n) v(vsup) i(vsup)",
              f"* maximum step {max_step}, at which the figures have converged",
              f"tran 0.1n {stop_time(cycles) * 1e9:.0f}n 0 {max_step}", ""]
    lines += ["* x1 at the end of phase 2 and of phase 3 in every cycle"]
    lines += measures(cycles, "x1", lambda index, step: fmt(step))
    lines += ["", "* integ1 power over two whole periods",
              "* It is the ring amplifier with its CMFB, plus about 10 uW of DAC unit drivers.",
              "let psup = -v(vsup) * i(vsup)",
              "meas tran ra_power avg psup from=300n to=500n",
              "let ra_power_uw = 1e6 * ra_power",
              'echo "ra_power_uw = $&ra_power_uw"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integ2_deck(max_step):
    # x1 in cycle k is what the source integrator left in phase 3 of cycle k - 1
    cycles = [("-", 0.0)] + schedule(INTEG2_LOCKED_MV)
    levels = [step for label, step in cycles]
    source = [("-", after - before) for before, after in zip(levels, levels[1:] + [0.0])]
    lines = ["* Second integrator step response",
             "* Written by benches/step_stimulus.py, which holds the step schedule.", ""]
    lines += PHASES.splitlines()
    lines += ["", "* input of the source integrator, whose x1 sets each x2 step"]
    lines += stimulus(source)
    lines += ["",
              "* source, a first integrator with the x1 part of the SAR array",
              "xsrc vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b",
              "+ selhi selhi selhi selhi selhi selhi selhi sel7 sello sello sello sello sello sello sello vddl 0 integ1"]
    lines += sar_load("x1p", "p", "sbp", 30, (8, 8), "vddl")
    lines += sar_load("x1n", "n", "sbn", 30, (8, 8), "vddl")
    lines += ["cwxp x1p 0 30f", "cwxn x1n 0 30f", "",
              "xdut x1p x1n x2p x2n vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vdda 0 integ2",
              "",
              "* 15 SAR units of 20.5 fF a side, bottom plates on x2 in phase 1 and at vcm in phase 2"]
    lines += sar_load("x2p", "q", "sbq", 15, (7.5, 7.5), "vddl")
    lines += sar_load("x2n", "m", "sbm", 15, (7.5, 7.5), "vddl")
    lines += ["", "* wire load estimate, x2 routing to the SAR", "cwx2p x2p 0 20f", "cwx2n x2n 0 20f",
              "", ".control", "set num_threads=1", "save v(x1p) v(x1n) v(x2p) v(x2n) v(vsup) i(vsup)",
              f"* maximum step {max_step}, at which the figures have converged",
              f"tran 0.1n {stop_time(cycles) * 1e9:.0f}n 0 {max_step}", "",
              "* x1 as sampled at the end of phase 1 is the ideal x2 step",
              "let dx1 = v(x1p) - v(x1n)"]
    for index in range(len(cycles) - 1):
        start = FIRST_PHASE1 + index * PERIOD
        lines.append(f"meas tran c{index} find dx1 at={(start + PHASE1_END) * 1e9:.1f}n")
    lines += ["", "* x2 at the end of phase 2 and of phase 3 in every cycle"]
    lines += measures(cycles, "x2", lambda index, step: f"$&c{index}")
    lines += ["", "* integ2 power over two whole periods",
              "let psup = -v(vsup) * i(vsup)",
              "meas tran ra_power avg psup from=300n to=500n",
              "let ra_power_uw = 1e6 * ra_power",
              'echo "ra_power_uw = $&ra_power_uw"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the integrator step decks")
    parser.add_argument("--max-step", default=MAX_STEP, help="maximum time step of the transient")
    parser.add_argument("--folder", default=os.path.dirname(os.path.abspath(__file__)))
    arguments = parser.parse_args()
    for block, writer in (("integ1", integ1_deck), ("integ2", integ2_deck), ("integ1_drawn", integ1_drawn_deck)):
        path = os.path.join(arguments.folder, DECKS[block])
        with open(path, "w") as handle:
            handle.write(writer(arguments.max_step))
        print(f"step_stimulus: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
