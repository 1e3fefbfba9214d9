import math
import os
import re
import subprocess
import sys

RESULTS = "build/flow/results/sky130hd/sar_logic/base"
REPORTS = "build/flow/reports/sky130hd/sar_logic/base"
LOGS = "build/flow/logs/sky130hd/sar_logic/base"
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
ROUTED = ("6_final.odb", "6_final.sdc", "6_final.spef")
SOURCES = ("rtl/sar_logic.sv", "flow/config.mk", "flow/constraint.sdc", "flow/post_cts.tcl")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read_timing(text, corner):
    """Setup and hold slack in ns from one corner's log of flow/timing.tcl."""
    block = re.search(r"(?ms)^check_setup begin\n(.*?)^check_setup end$", text)
    if not block:
        raise FlowError(f"{corner}: the log has no check_setup section")
    issues = [line for line in block.group(1).splitlines() if line.strip()]
    if issues:
        raise FlowError(f"{corner}: check_setup reports {'; '.join(issues[:5])}")
    if not re.search(rf"(?m)^corner = {corner}$", text):
        raise FlowError(f"{corner}: the log names another corner")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise FlowError(f"{corner}: expected one {name}, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"{corner}: {name} = {found[0]} is not a number")
        slacks[name] = float(found[0])
    return slacks


def worst(slacks_by_corner):
    """Least setup and least hold slack over the corners, with the corner of each."""
    if not slacks_by_corner:
        raise FlowError("no corner was timed")
    result = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(slacks_by_corner, key=lambda key: slacks_by_corner[key][name])
        result[name] = (slacks_by_corner[corner][name], corner)
    return result


def route_violations(report_text, log_text):
    """Violations in the detailed router's report, which must agree with its log's last count."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report_text))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's report lists {listed} violations and its log counts {counts[-1]}")
    stray = [line for line in report_text.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox =|comment:|\w+:)", line)]
    if stray:
        raise FlowError(f"the router's report holds a line it cannot read: {stray[0].strip()}")
    return listed


def power_total_w(text):
    """Total of report_power's Total row in W, checked against the sum of its columns."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(rows)}")
    fields = rows[0]
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise FlowError(f"the Total row is garbled: {' '.join(fields)}")
    try:
        internal, switching, leakage, total = (float(field) for field in fields[1:5])
    except ValueError as error:
        raise FlowError(f"the Total row is garbled: {' '.join(fields)}") from error
    if not all(math.isfinite(value) for value in (internal, switching, leakage, total)):
        raise FlowError(f"the Total row holds a value that is not finite: {' '.join(fields)}")
    if total <= 0.0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"the Total row does not add up: {' '.join(fields)}")
    return total


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def time_corner(corner, workdir):
    liberty = os.path.join(LIBERTY, CORNERS[corner])
    if not os.path.isfile(liberty):
        raise FlowError(f"{liberty} is missing")
    environment = dict(os.environ, FLOW_RESULTS=RESULTS, FLOW_LIBERTY=liberty, FLOW_CORNER=corner)
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "flow/timing.tcl"],
                          env=environment, capture_output=True, text=True, timeout=900)
    log = os.path.join(workdir, f"timing_{corner}.log")
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{corner}: openroad failed with status {done.returncode}, see {log}")
    if re.search(r"(?m)^\[ERROR ", done.stdout + done.stderr):
        raise FlowError(f"{corner}: openroad reported an error, see {log}")
    return read_timing(done.stdout, corner)


def report_power(paths):
    for path in paths:
        total = power_total_w(read_file(path))
        print(f"{path}: {total * 1e6:.1f} uW")


def main():
    if sys.argv[1:2] == ["--power"]:
        try:
            report_power(sys.argv[2:])
        except FlowError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        return 0
    workdir = os.environ.get("SIGNOFF_DIR", "build/flow")
    os.makedirs(workdir, exist_ok=True)
    try:
        for name in ROUTED:
            path = os.path.join(RESULTS, name)
            if not os.path.isfile(path) or os.path.getsize(path) == 0:
                raise FlowError(f"{path} is missing: run scripts/flow.sh")
        routed = os.path.getmtime(os.path.join(RESULTS, "6_final.odb"))
        stale = [path for path in SOURCES if os.path.getmtime(path) > routed]
        if stale:
            raise FlowError(f"{', '.join(stale)} changed after the routed database was written: run scripts/flow.sh")
        violations = route_violations(read_file(os.path.join(REPORTS, "5_route_drc.rpt")),
                                      read_file(os.path.join(LOGS, "5_2_route.log")))
        slacks = {corner: time_corner(corner, workdir) for corner in CORNERS}
        worst_slacks = worst(slacks)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, figures in slacks.items():
        print(f"{corner}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns")
    for name, (value, corner) in worst_slacks.items():
        print(f"{name} = {value:.4f}")
        print(f"{name} is set at the {corner} corner")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
