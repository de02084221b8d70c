# Step post script tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from step_post import StepError, figures, read_steps  # noqa: E402

SIZES_MV = (10, 25, 50)


def integrator(steps, gain_error, sign_loss, offset_loss, end_share=2.0):
    """Step lines of an integrator whose state loses, each cycle, a share of the step, a
    fixed amount that follows the step's sign and a constant. At the end of phase 3 the
    output shows end_share times that loss; phases 1 and 2 give back the rest."""
    lines = []
    state = 0.0
    for index, (label, step) in enumerate(steps):
        sign = 1 if step >= 0 else -1
        loss = gain_error * step + sign_loss * sign + offset_loss
        end = state + step - end_share * loss
        lines.append(f"step {index} {label} {step:.6g} {state:.9g} {end:.9g}")
        state += step - loss
    return "\n".join(lines) + "\n"


def schedule(order=("p", "m")):
    """Locked steps, then three equal steps of each sign and size, in the given order."""
    steps = [("-", -0.1), ("err", 0.2), ("err", -0.2), ("err", 0.2), ("-", -0.1)]
    for size_mv in SIZES_MV:
        for name in order:
            sign = 1 if name == "p" else -1
            steps += [("-", sign * size_mv / 1e3)] * 2
            steps.append((f"{name}{size_mv:03d}", sign * size_mv / 1e3))
    steps.append(("-", 0.0))
    return steps


@pytest.mark.parametrize("order", [("p", "m"), ("m", "p")])
def test_known_losses(order):
    text = integrator(schedule(order), gain_error=0.004, sign_loss=60e-6, offset_loss=-20e-6)
    results = figures(read_steps(text))

    # 200 mV: 0.8 mV of gain error plus 60 uV against the sign and 20 uV low, twice at phase 3
    assert results["err_mv"] == pytest.approx(2 * (0.8 + 0.06 + 0.02), abs=1e-6)
    # residues are output less ideal, so a loss reads negative on a rising step
    assert results["res_p010_mv"] == pytest.approx(-(0.04 + 0.06 - 0.02), abs=1e-6)
    assert results["res_m010_mv"] == pytest.approx(-(-0.04 - 0.06 - 0.02), abs=1e-6)
    assert results["end_m050_mv"] == pytest.approx(-2 * (-0.2 - 0.06 - 0.02), abs=1e-6)
    assert results["res_zero_p_uv"] == pytest.approx(-40, abs=1e-3)
    assert results["res_zero_m_uv"] == pytest.approx(80, abs=1e-3)
    assert results["loss_fixed_uv"] == pytest.approx(80, abs=1e-3)


@pytest.mark.parametrize("sign_loss, offset_loss, worst", [(75e-6, 5e-6, 80), (-30e-6, 50e-6, 80)])
def test_fixed_loss_takes_the_worse_sign(sign_loss, offset_loss, worst):
    text = integrator(schedule(), gain_error=-0.01, sign_loss=sign_loss, offset_loss=offset_loss)
    assert figures(read_steps(text))["loss_fixed_uv"] == pytest.approx(worst, abs=1e-3)


def test_gain_error_alone_is_no_fixed_loss():
    results = figures(read_steps(integrator(schedule(), 0.02, 0.0, 0.0)))
    assert results["loss_fixed_uv"] == pytest.approx(0, abs=1e-3)
    assert results["res_p050_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_locked_figure_is_the_worse_sign():
    steps = [("-", -0.1), ("err", 0.2), ("err", -0.2)] + schedule()[5:]
    lines = integrator(steps, 0.0, 0.0, 0.0).splitlines()
    lines[1] = "step 1 err 0.2 -0.1 0.0993"
    lines[2] = "step 2 err -0.2 0.0993 -0.1002"
    assert figures(read_steps("\n".join(lines)))["err_mv"] == pytest.approx(0.7, abs=1e-6)
    lines[1], lines[2] = "step 1 err 0.2 -0.1 0.0998", "step 2 err -0.2 0.0998 -0.1016"
    assert figures(read_steps("\n".join(lines)))["err_mv"] == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("step 7 ", "step 7x "),
    lambda text: text.replace("step 4 - ", "step 4 - nan "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("step 6 ")),
    lambda text: text + "step 3 err 0.2 0 0.2\n",
    lambda text: text.replace(" err ", " - "),
    lambda text: text.replace("p010", "-").replace("p025", "-"),
    lambda text: text.replace("step 5 - 0.01 ", "step 5 - 0.01x "),
    lambda text: text.replace(" p050 0.05 ", " p050 0.06 "),
])
def test_bad_logs_fail(damage):
    with pytest.raises(StepError):
        figures(read_steps(damage(integrator(schedule(), 0.0, 0.0, 0.0))))


def test_script_fails_on_a_missing_log(tmp_path):
    script = os.path.join(ROOT, "benches", "step_post.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "run.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_script_prints_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice banner\n" + integrator(schedule(), 0.0, 40e-6, 0.0))
    script = os.path.join(ROOT, "benches", "step_post.py")
    result = subprocess.run([sys.executable, script, str(log)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "loss_fixed_uv = 40.0000" in result.stdout


# The step decks and the schedule they are written from

import step_stimulus  # noqa: E402


@pytest.mark.parametrize("sizes", [(10, 25, 50, 100, 150, 215), (10, 25, 50, 100, 150)])
def test_each_entry_is_the_third_equal_step(sizes):
    cycles = step_stimulus.schedule(200, sizes)
    labels = [label for label, step in cycles]
    for size_mv in sizes:
        for name, sign in (("p", 1), ("m", -1)):
            index = labels.index(f"{name}{size_mv:03d}")
            steps = [step for label, step in cycles[index - 2:index + 1]]
            assert steps == pytest.approx([sign * size_mv / 1e3] * 3)
    # x1 returns to zero at the end
    assert sum(step for label, step in cycles) == pytest.approx(0, abs=1e-12)


def test_drive_gives_the_step():
    cycles = step_stimulus.schedule()
    for (label, step), (u, code) in zip(cycles, step_stimulus.drive(cycles)):
        assert u - step_stimulus.dac_level(code) == pytest.approx(step, abs=1e-12)
        assert code in (7, 8)
    assert step_stimulus.dac_level(8) == pytest.approx(0.8 / 15)


@pytest.mark.parametrize("block", ["integ1", "integ2", "integ1_drawn"])
def test_decks_are_written_by_the_script(block):
    writer = getattr(step_stimulus, f"{block}_deck")
    with open(os.path.join(ROOT, "benches", step_stimulus.DECKS[block])) as handle:
        assert handle.read() == writer(step_stimulus.MAX_STEP)


def test_drawn_load_differs_only_in_the_load():
    """The drawn integ1's deck keeps the stimulus, the SAR part, the measures and the control
    block, and loads x1 with kit devices in place of the integ2 instance."""
    old = step_stimulus.integ1_deck(step_stimulus.MAX_STEP).splitlines()
    new = step_stimulus.integ1_drawn_deck(step_stimulus.MAX_STEP).splitlines()
    start = next(n for n, line in enumerate(old) if line.startswith("xint2 "))
    branch = step_stimulus.integ2_branch()
    assert old[1:start] == new[1:start]
    assert new[start:start + len(branch)] == branch
    assert old[start + 1:] == new[start + len(branch):]
    assert not any(line.split()[-1] == "integ2" for line in new if line.startswith("x"))


def test_drawn_load_is_integ2s_input_branch():
    """Cs2 and its six switches a side, as cells/integ2.spice has them, with the summing node
    on the held source, the bulks on the loads' supply and integ2's node names renamed."""
    with open(os.path.join(ROOT, "cells", "integ2.spice")) as handle:
        schematic = [line.split() for line in handle if line[:3].upper() in ("XCS", "XNB", "XPB", "XNC",
                                                                          "XPC", "XNT", "XPT", "XNS", "XPS")]
    assert len(schematic) == 18
    expected = set()
    for words in schematic:
        side = words[0][-1].lower()
        rename = {"tp": "t2p", "bp": "b2p", "tn": "t2n", "bn": "b2n", "sp": "s2", "sn": "s2",
                  "vssa": "0", "vdda": "vddl"}
        name = words[0][:3].lower() + "2" + side
        expected.add(" ".join([name, *(rename.get(word, word) for word in words[1:])]))
    drawn = [line for line in step_stimulus.integ2_branch() if line.startswith("x")]
    assert set(drawn) == expected and len(drawn) == len(expected)
    assert f"vs2 s2 0 {step_stimulus.fmt(step_stimulus.VCM)}" in step_stimulus.integ2_branch()
