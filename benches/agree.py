# Transistor loop against the model

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, code_to_fs, env_float, loop_codes, read_table, window_mean_error
from netlist import NetlistError, command_environment
import integ_loop
import ktc
import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CYCLES = 96
WINDOW = 64


class AgreeError(Exception):
    pass


def inline(path):
    """Text of a project file with the co-simulation image's path made absolute."""
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read().replace("$ROOT", ROOT)


def transistor_deck(header, netlist, vin_fs):
    """The loop bench's deck at vin_fs, on the blocks that sign-off gave this bench."""
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        lines = handle.read().splitlines()

    deck = []
    for line in lines:
        if line.startswith(".include cells/hoopring_core.spice"):
            deck += [f".include {header}", f".include {netlist}", inline("cells/hoopring_core.spice")]
        elif line.startswith(".include rtl/hoopring_ctrl_cosim.spice"):
            deck.append(inline("rtl/hoopring_ctrl_cosim.spice"))
        elif line.startswith(".param vin_fs="):
            deck.append(f".param vin_fs={vin_fs}")
        else:
            deck.append(line)
    if not any(line.startswith(".param vin_fs=") for line in deck):
        raise AgreeError("the loop deck sets no vin_fs")
    return deck


def run_transistors(folder, header, netlist, vin_fs, vdd):
    """Codes of the transistor loop from reset."""
    path = os.path.join(folder, "loop.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(transistor_deck(header, netlist, vin_fs)) + "\n")

    print(f"agree: transistor loop at {vin_fs} FS", file=sys.stderr)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loop.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
        raise AgreeError("ngspice failed on the transistor loop, see loop.log")
    print(f"agree: transistor loop took {time.time() - started:.0f} s", file=sys.stderr)

    table = read_table(os.path.join(folder, "loop.dat"))
    return loop_codes(table, vdd)


def triangular_mean(codes):
    """Mean level of the last WINDOW codes under a triangular window."""
    levels = [code_to_fs(code) for code in codes[CYCLES - WINDOW:CYCLES]]
    weights = [min(index + 1, WINDOW - index) for index in range(WINDOW)]
    return sum(weight * level for weight, level in zip(weights, levels)) / sum(weights)


def main():
    try:
        header, netlist, folder, vdd = command_environment()
        vddd = env_float(os.environ, "SIGNOFF_VDDD")
        temp = env_float(os.environ, "SIGNOFF_TEMP")
        vin_fs = env_float(os.environ, "SIGNOFF_VIN_FS")
        if abs(vin_fs) > 0.9:
            raise AgreeError(f"vin_fs = {vin_fs} lies outside the loop's stable input range")

        # Run the model from the reset state on this corner's block runs
        # The model goes first because it takes minutes and the transistor loop most of an hour.
        blocks = os.path.join(folder, "blocks")
        os.makedirs(blocks, exist_ok=True)
        parameters, _ = model.block_runs(blocks, header, netlist, vdd, temp)
        modelled = [int(code) for code in model.model_codes(parameters, vin_fs, CYCLES)]
        if len(modelled) < CYCLES:
            raise AgreeError(f"the model gave {len(modelled)} codes, {CYCLES} needed")

        # Run the transistor loop from reset
        transistor = run_transistors(folder, header, netlist, vin_fs, vddd)
        if len(transistor) < CYCLES:
            raise AgreeError(f"the transistor loop gave {len(transistor)} codes, {CYCLES} needed")

        # Compare the windows
        transistor_mean, _ = window_mean_error(transistor, vin_fs, CYCLES, WINDOW)
        model_mean, _ = window_mean_error(modelled, vin_fs, CYCLES, WINDOW)
        triangular = triangular_mean(transistor) - triangular_mean(modelled)
    except (AgreeError, MeasureError, NetlistError, OSError, model.ModelError, ktc.KtcError,
            integ_loop.LoopError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    print("transistor codes: " + " ".join(str(code) for code in transistor[:CYCLES]), file=sys.stderr)
    print("model codes:      " + " ".join(str(code) for code in modelled[:CYCLES]), file=sys.stderr)
    print(f"transistor_mean_fs = {transistor_mean:.6f}")
    print(f"model_mean_fs = {model_mean:.6f}")
    print(f"err_fs = {abs(transistor_mean - model_mean):.6f}")
    print(f"triangular_err_fs = {abs(triangular):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
