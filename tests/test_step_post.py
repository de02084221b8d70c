# Step post script tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from step_post import StepError, figures, read_steps  # noqa: E402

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


def schedule():
    """The locked steps as the deck prints them: the last cycle has no line."""
    return [("-", -0.1), ("err", 0.2), ("err", -0.2), ("err", 0.2)]


def test_known_error():
    results = figures(read_steps(integrator(schedule(), 0.004, 60e-6, -20e-6)))

    # 200 mV: 0.8 mV of gain error plus 60 uV against the sign and 20 uV low, twice at phase 3
    assert results["err_mv"] == pytest.approx(2 * (0.8 + 0.06 + 0.02), abs=1e-6)
    assert list(results) == ["err_mv"]


def test_locked_figure_is_the_worse_sign():
    lines = integrator(schedule(), 0.0, 0.0, 0.0).splitlines()
    lines[1] = "step 1 err 0.2 -0.1 0.0993"
    lines[2] = "step 2 err -0.2 0.0993 -0.1002"
    lines[3] = "step 3 err 0.2 -0.1002 0.0998"
    assert figures(read_steps("\n".join(lines)))["err_mv"] == pytest.approx(0.7, abs=1e-6)
    lines[1], lines[2] = "step 1 err 0.2 -0.1 0.0998", "step 2 err -0.2 0.0998 -0.1016"
    assert figures(read_steps("\n".join(lines)))["err_mv"] == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("step 2 ", "step 2x "),
    lambda text: text.replace("step 0 - ", "step 0 - nan "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("step 1 ")),
    lambda text: text + "step 3 err 0.2 0 0.2\n",
    lambda text: text.replace(" err ", " - "),
    lambda text: text.replace(" err ", " p010 "),
    lambda text: text.replace("step 2 err -0.2 ", "step 2 err -0.2x "),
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
    assert result.stdout == "err_mv = 0.0800\n"


# The step decks and the schedule they are written from

import step_stimulus  # noqa: E402


def test_each_step_starts_from_a_settled_opposite_one():
    cycles = step_stimulus.schedule()
    steps = [step for label, step in cycles]
    assert [label for label, step in cycles] == ["-", "err", "err", "err", "-"]
    assert steps[1:4] == pytest.approx([0.2, -0.2, 0.2])
    assert sum(steps[:4]) == pytest.approx(0.1)


def test_run_ends_after_the_last_measured_cycle():
    cycles = step_stimulus.schedule()
    last = step_stimulus.FIRST_PHASE1 + (len(cycles) - 2) * step_stimulus.PERIOD
    assert last + step_stimulus.PHASE3_END < step_stimulus.stop_time(cycles)
    for block in ("integ1", "integ2"):
        deck = getattr(step_stimulus, f"{block}_deck")(step_stimulus.MAX_STEP)
        stop = float(next(line.split()[2] for line in deck.splitlines()
                          if line.startswith("tran ")).rstrip("n")) * 1e-9
        times = [float(line.split("at=")[1].rstrip("n")) * 1e-9 for line in deck.splitlines()
                 if line.startswith("meas tran") and "at=" in line]
        print(f"{block}: {len(times)} measures, the last at {max(times) * 1e9:.1f} ns, stop {stop * 1e9:.0f} ns")
        assert max(times) < stop
        window = next(line for line in deck.splitlines() if line.startswith("meas tran ra_power"))
        assert float(window.split("to=")[1].rstrip("n")) * 1e-9 <= stop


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
    """Cs2 and its six switches a side and the shared top-plate node's capacitor and switches,
    as cells/integ2.spice has them, with the summing node on the held source, the bulks on the
    loads' supply and integ2's node names renamed."""
    prefixes = ("XCS", "XNB", "XPB", "XNC", "XPC", "XNT", "XPT", "XNS", "XPS", "XCT", "XPL", "XNJ",
                "XPJ")
    with open(os.path.join(ROOT, "cells", "integ2.spice")) as handle:
        schematic = [line.split() for line in handle if line[:3].upper() in prefixes]
    assert len(schematic) == 22
    expected = set()
    for words in schematic:
        rename = {"tp": "t2p", "bp": "b2p", "tn": "t2n", "bn": "b2n", "sp": "s2", "sn": "s2",
                  "vssa": "0", "vdda": "vddl"}
        name = words[0][:3].lower() + "2" + words[0][3:].lower()
        expected.add(" ".join([name, *(rename.get(word, word) for word in words[1:])]))
    drawn = [line for line in step_stimulus.integ2_branch() if line.startswith("x")]
    assert set(drawn) == expected and len(drawn) == len(expected)
    assert f"vs2 s2 0 {step_stimulus.fmt(step_stimulus.VCM)}" in step_stimulus.integ2_branch()
