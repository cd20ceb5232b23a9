#!/usr/bin/env python3
# Stock OpenROAD flow on tda_seq, with its slack at the slow and fast corners

import json
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK = ROOT / "flow" / "slack.tcl"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
# The corners of config.mk, each judged with its own library alone
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def run(command, folder, log, environment=None):
    progress(f"running {' '.join(str(part) for part in command[:4])} ... (log {log})")
    with open(folder / log, "w") as handle:
        result = subprocess.run([str(part) for part in command], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, text=True)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}; the end of {folder / log}:\n{text[-1500:]}")
    return text


def route_violations(logs):
    """Violations that detailed routing left, from the flow's metrics of that step."""
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"{path}: no such file, so detailed routing did not finish")
    metrics = json.loads(path.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    return int(metrics[key])


def slack(text, name, where):
    return waveform.printed_figure(text, name, FlowError, where)


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (pathlib.Path(flow_home) / "Makefile").is_file():
        print(f"flow: error: {flow_home} holds no stock flow (set FLOW_HOME)", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TDA_ROOT=str(ROOT), WORK_HOME=str(folder), NUM_CORES="1")
    figures = {}
    try:
        # Run the stock flow from synthesis to the routed and filled block
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"], folder, "flow.log",
            environment)
        results = folder / "results" / "sky130hd" / "tda_seq" / "base"
        logs = folder / "logs" / "sky130hd" / "tda_seq" / "base"
        figures["route_violations"] = route_violations(logs)

        # Time the routed block at each corner alone
        for corner, library in CORNERS.items():
            lib = LIBRARY / library
            odb = results / "6_final.odb"
            for path in (lib, odb):
                if not path.is_file():
                    raise FlowError(f"{path}: no such file")
            corner_environment = dict(environment, FLOW_ODB=str(odb), FLOW_LIB=str(lib), FLOW_SDC=str(SDC),
                                      FLOW_SPEF=str(results / "6_final.spef"))
            text = run(["openroad", "-exit", "-no_init", SLACK], folder, f"slack_{corner}.log", corner_environment)
            figures[f"setup_slack_{corner}_ns"] = slack(text, "setup_slack_ns", f"slack_{corner}.log")
            figures[f"hold_slack_{corner}_ns"] = slack(text, "hold_slack_ns", f"slack_{corner}.log")
            parasitics = re.findall(r"^parasitics = (\S+)", text, flags=re.MULTILINE)
            progress(f"{corner} ({library}), parasitics from {', '.join(parasitics) or 'nothing'}")
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")

    # Record the CPU time of the flow and of both timing runs, for make bench-cost
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "cpu.txt").write_text(f"cpu_seconds = {used.ru_utime + used.ru_stime:.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
