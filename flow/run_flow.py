# hoopring controller through the stock OpenROAD flow

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
RESULTS = "results/sky130hd/hoopring_ctrl/base"
LOGS = "logs/sky130hd/hoopring_ctrl/base"
CORES = 2
# OpenSTA gives a slack of about 1e30 where no path was timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def worst_slacks(text):
    """Setup and hold slack in ns from the 'worst slack max' and 'worst slack min' lines."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (-?\d+\.\d+)", line.strip())
        if not match:
            raise FlowError(f"garbled slack line: {line!r}")
        if match.group(1) in values:
            raise FlowError(f"worst slack {match.group(1)} printed twice")
        values[match.group(1)] = float(match.group(2))
    missing = [side for side in ("max", "min") if side not in values]
    if missing:
        raise FlowError(f"the timing log has no worst slack {' or '.join(missing)}")
    if any(abs(value) >= UNTIMED_NS for value in values.values()):
        raise FlowError("no path was timed")
    return values["max"], values["min"]


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)", text)
    if not counts:
        raise FlowError("the router's log has no violation count")
    if not re.fullmatch(r"\d+\.?", counts[-1]):
        raise FlowError(f"garbled violation count: {counts[-1]!r}")
    if "Complete detail routing" not in text:
        raise FlowError("the router's log does not end its routing")
    return int(counts[-1].rstrip("."))


def run(command, log, environment, folder):
    print(f"ctrl_flow: {' '.join(command)} (log in {log})", file=sys.stderr, flush=True)
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}")
    with open(os.path.join(folder, log)) as handle:
        return handle.read()


def main():
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        raise FlowError("SIGNOFF_DIR is not set; run the flow through signoff")
    folder = os.path.join(os.path.abspath(run_folder), "orfs")
    home = os.path.join(folder, "home")
    os.makedirs(home, exist_ok=True)

    # Keep every tool's files in the run folder
    # abc hangs under a long TMPDIR, and CI gives no usable HOME.
    environment = dict(os.environ, TMPDIR="/tmp", HOME=home, HOOPRING_ROOT=ROOT,
                       FLOW_HOME=FLOW_HOME, WORK_HOME=folder, NUM_CORES=str(CORES))

    # Synthesise, place and route
    run(["make", "-f", os.path.join(FLOW_HOME, "Makefile"),
         f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}", f"WORK_HOME={folder}",
         f"FLOW_HOME={FLOW_HOME}", f"NUM_CORES={CORES}", "finish"],
         "make.log", environment, folder)
    with open(os.path.join(folder, LOGS, "5_2_route.log")) as handle:
        violations = route_violations(handle.read())

    # Time each corner on its own
    figures = {}
    for corner, library in CORNERS.items():
        environment.update(HOOPRING_LIB=os.path.join(LIBRARY, library),
                           HOOPRING_ODB=os.path.join(folder, RESULTS, "6_final.odb"),
                           HOOPRING_SPEF=os.path.join(folder, RESULTS, "6_final.spef"),
                           HOOPRING_SDC=os.path.join(ROOT, "flow", "hoopring_ctrl.sdc"),
                           HOOPRING_PATHS=os.path.join(folder, f"paths_{corner}.rpt"))
        text = run(["openroad", "-no_init", "-no_splash", "-exit",
                    os.path.join(ROOT, "flow", "sta.tcl")],
                   f"sta_{corner}.log", environment, folder)
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = \
            worst_slacks(text)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
