# ============================================================================
# flow.py    Stock OpenROAD flow of piestack_cal and its figures
# ============================================================================

import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

from .runs import ROOT, RunError, count_figure, report_failure, run, work_folder

DESIGN      = ROOT / "flow" / "piestack_cal"
CONFIG      = DESIGN / "config.mk"
SDC         = DESIGN / "constraint.sdc"
SLACK_TCL   = DESIGN / "slack.tcl"
PLATFORM    = "ihp-sg13g2"
NUM_CORES   = 2
FLOW_S      = 900
STA_S       = 120
# A slack beyond this means that no path was timed
SLACK_BOUND_NS = 100.0
# rst_n reaches the reset pins of the two synchroniser flops alone
RESET_LOADS    = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

VIOLATION_METRICS = (
    ("5_1_grt.json",   "globalroute__design__violations"),
    ("5_1_grt.json",   "globalroute__antenna__violating__nets"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise RunError("FLOW_HOME does not name the OpenROAD flow")
    return Path(home)


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    home = flow_home()
    run(["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={NUM_CORES}", "FLOW_VARIANT=base"],
        work, work / "flow.log", FLOW_S, env={"TMPDIR": "/tmp"})
    results = work / "results" / PLATFORM / "piestack_cal" / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise RunError(f"the flow left no {name}")
    return results


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def violations(work):
    logs = work / "logs" / PLATFORM / "piestack_cal" / "base"
    counts = {}
    for file, key in VIOLATION_METRICS:
        path = logs / file
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise RunError(f"{path}: {error}") from None
        if not isinstance(metrics.get(key), int):
            raise RunError(f"{path}: no count {key}")
        counts[key] = metrics[key]

    # The router's own report lists every violation left after routing
    report = work / "reports" / PLATFORM / "piestack_cal" / "base" / "5_route_drc.rpt"
    if not report.is_file():
        raise RunError(f"{report}: no such report")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), flags=re.MULTILINE))
    key = "detailedroute__route__drc_errors"
    counts[key] = max(counts[key], listed)

    for key, count in counts.items():
        if count:
            print(f"flow: {key} {count}")
    return sum(counts.values())


def worst_slack(text, source):
    """Worst of the setup and hold slack that slack.tcl printed, in ns."""
    slacks = []
    for check in ("setup_ns", "hold_ns"):
        found = re.findall(rf"^{check} = ([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise RunError(f"{source}: '{check} = X' printed {len(found)} times")
        value = float(found[0])
        if not abs(value) < SLACK_BOUND_NS:
            raise RunError(f"{source}: {check} {value} ns, so no path was timed")
        slacks.append(value)
    return min(slacks), slacks


def reset_loads(text, source):
    """Checks that rst_n ends at the synchroniser alone, as slack.tcl counted."""
    loads = count_figure(text, "rst_n_loads", source)
    if loads != RESET_LOADS:
        raise RunError(f"{source}: rst_n reaches {loads} timing endpoints, not the "
                       f"{RESET_LOADS} reset pins of its synchroniser")


def corner_slack(work, results, corner):
    liberty = flow_home() / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    env = {"SLACK_LIBERTY": str(liberty), "SLACK_RESULTS": str(results), "SLACK_SDC": str(SDC)}
    log = work / f"slack_{corner}.log"
    text = run(["openroad", "-no_init", "-exit", str(SLACK_TCL)], work, log, STA_S, env=env)
    reset_loads(text, log)
    worst, (setup, hold) = worst_slack(text, log)
    print(f"flow: {corner} setup {setup:.4f} ns, hold {hold:.4f} ns")
    return worst


def main(argv=None):
    argparse.ArgumentParser(description="Stock OpenROAD flow of piestack_cal at 500 MHz").parse_args(argv)
    try:
        work = work_folder("flow")
        results = run_flow(work)
        count = violations(work)
        slow = corner_slack(work, results, "slow")
        fast = corner_slack(work, results, "fast")
    except (RunError, OSError) as error:
        return report_failure(error)
    print(f"violations = {count}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
