# ----------------------------------------------------------------------------
# run_flow.py   stock OpenROAD flow of the access sequencer
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import flow_reports

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CONFIG = os.path.join(HERE, "config.mk")
REPORT_TCL = os.path.join(HERE, "report.tcl")
NICKNAME = os.path.join("ihp-sg13g2", "spuram_sequencer", "base")
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TYP_LIB_FILES"}
TIMING = [
    ("setup_slack_ns", lambda parts: flow_reports.worst_slacks(parts)[0]),
    ("hold_slack_ns",  lambda parts: flow_reports.worst_slacks(parts)[1]),
    ("derate_pct",     flow_reports.derate_pct),
    ("output_skew_ns", flow_reports.output_skew),
]


def fail(message):
    print(f"run_flow.py: {message}", file=sys.stderr)
    sys.exit(1)


# Two threads on every machine, so the placed and routed result does not
# follow the machine's size and the flow takes its share beside the benches.
def cores():
    return "2"


def make(work, targets, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not hold the OpenROAD flow")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"NUM_CORES={cores()}", *targets]
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                              env=os.environ | {"TMPDIR": "/tmp"})
    return done.returncode


def library(work, variable):
    log = os.path.join(work, "print.log")
    if make(work, [f"print-{variable}"], log) != 0:
        fail(f"the flow cannot tell {variable}; see {log}")
    with open(log) as handle:
        for line in handle:
            if line.startswith(f"{variable}:"):
                files = line.split(":", 1)[1].split()
                if len(files) == 1 and os.path.isfile(files[0]):
                    return files[0]
    fail(f"{variable} is not one Liberty file; see {log}")


def read(path):
    if not os.path.isfile(path):
        raise flow_reports.ReportError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    # Fresh run, unless only the reports of the last one are wanted
    if "--reports-only" not in sys.argv[1:]:
        for folder in ("results", "logs", "reports", "objects"):
            shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
        log = os.path.join(work, "flow.log")
        if make(work, [], log) != 0:
            fail(f"the flow stopped; see {log}")

    # One timing session per corner
    results = os.path.join(work, "results", NICKNAME)
    reports = {}
    for corner, variable in CORNERS.items():
        report = os.path.join(work, f"sta_{corner}.rpt")
        if os.path.exists(report):
            os.remove(report)
        environment = os.environ | {"RESULTS_DIR": results, "REPORT_FILE": report,
                                    "REPORT_CORNER": corner, "REPORT_LIB": library(work, variable)}
        with open(os.path.join(work, f"sta_{corner}.log"), "w") as handle:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", REPORT_TCL],
                                  cwd=work, stdout=handle, stderr=subprocess.STDOUT, env=environment)
        if done.returncode != 0:
            fail(f"the {corner} timing session stopped; see {work}/sta_{corner}.log")
        reports[corner] = report

    # Figures
    route_log = os.path.join(work, "logs", NICKNAME, "5_2_route.log")
    metrics = os.path.join(work, "logs", NICKNAME, "6_report.json")
    status = [emit("route_violations", lambda: flow_reports.route_violations(read(route_log)))]
    for corner in ("slow", "fast"):
        print(f"{corner} corner", flush=True)
        for name, measure in TIMING:
            status.append(emit(name, lambda: measure(flow_reports.sections(read(reports[corner])))))
    print("typical corner", flush=True)
    status.append(emit("power_uw", lambda: flow_reports.power_uw(flow_reports.sections(read(reports["typical"])))))
    status.append(emit("area_um2", lambda: flow_reports.cell_area(read(metrics))))
    sys.exit(0 if all(status) else 1)


def emit(name, compute):
    """Print one figure, or say on stderr why there is none."""
    try:
        value = compute()
    except flow_reports.ReportError as error:
        print(f"run_flow.py: {name}: {error}", file=sys.stderr)
        return False
    print(f"{name} = {value:.6g}", flush=True)
    return True


if __name__ == "__main__":
    main()
