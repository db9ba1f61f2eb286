import json
import os
import shutil
import subprocess
import sys

WORK = os.path.join("build", "counter_flow")
CONFIG = os.path.join("flow", "config.mk")
REPORTS = ("logs", "ihp-sg13g2", "lfc_counter", "base")
TIMEOUT_S = 1800

# figure printed: (report, key in the flow's own metrics)
FIGURES = {
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
}


def read_figure(path, key):
    """One number from a flow metrics file; a missing file, key or number fails."""
    with open(path) as handle:
        metrics = json.load(handle)
    if key not in metrics:
        raise ValueError(f"{os.path.basename(path)} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} in {os.path.basename(path)} is {value!r}, not a number")
    return value


def figures(reports):
    return {name: read_figure(os.path.join(reports, report), key) for name, (report, key) in FIGURES.items()}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    work = os.path.abspath(WORK)
    try:
        if not flow_home or not os.path.isdir(flow_home):
            raise ValueError("FLOW_HOME is not set to the OpenROAD flow")
        # A fresh folder, so that no report of an earlier run is read.
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        with open(os.path.join(work, "flow.log"), "w") as log:
            status = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.abspath(CONFIG)}",
                                     f"WORK_HOME={work}", "finish"],
                                    stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        if status.returncode:
            raise ValueError(f"the flow stopped, see {os.path.join(work, 'flow.log')}")
        found = figures(os.path.join(work, *REPORTS))
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
