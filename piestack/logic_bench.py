# ============================================================================
# logic_bench.py    Verilator search bench and Icarus reset test
# ============================================================================

import argparse
import shutil
import sys
from pathlib import Path

from . import logic_cases
from .runs import ROOT, RunError, count_figure, report_failure, run, work_folder

RTL         = ROOT / "rtl" / "piestack_cal.sv"
SEARCH_TB   = ROOT / "benches" / "logic" / "piestack_cal_tb.sv"
RESET_TB    = ROOT / "benches" / "logic" / "piestack_cal_reset_tb.sv"
BUILD_S     = 600
RUN_S       = 120


# ---------------------------------------------------------------------------
# Search bench
# ---------------------------------------------------------------------------

def search_failures(work, rtl, cases):
    if cases.read_text() != logic_cases.case_text():
        raise RunError(f"{cases} is not what the model gives now: "
                       "python3 -m piestack.logic_cases writes it again")

    build = work / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir()
    run(["verilator", "--binary", "-j", "2", "--no-sched-zero-delay", "--top-module", "piestack_cal_tb",
         "-Mdir", str(build / "obj"), str(rtl), str(SEARCH_TB)],
        build, build / "build.log", BUILD_S)
    text = run([str(build / "obj" / "Vpiestack_cal_tb"), f"+cases={cases}"],
               build, build / "run.log", RUN_S)
    for line in text.splitlines():
        if line.startswith(("case ", "logic bench:")):
            print(line)
    return count_figure(text, "failures", build / "run.log")


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def reset_unknowns(work, rtl):
    build = work / "icarus"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir()
    run(["iverilog", "-g2012", "-o", str(build / "reset.vvp"), str(rtl), str(RESET_TB)],
        build, build / "build.log", BUILD_S)
    text = run(["vvp", "-n", str(build / "reset.vvp")], build, build / "run.log", RUN_S)
    for line in text.splitlines():
        if line.startswith(("unknown output", "reset test:")):
            print(line)
    return count_figure(text, "reset_unknowns", build / "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search bench and reset test of piestack_cal")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--cases", type=Path, default=logic_cases.CASES)
    args = parser.parse_args(argv)

    try:
        work = work_folder("logic")
        rtl = args.rtl.resolve()
        failures = search_failures(work, rtl, args.cases.resolve())
        unknowns = reset_unknowns(work, rtl)
    except (RunError, OSError) as error:
        return report_failure(error)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
