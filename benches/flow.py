"""ws_ctrl through the kit's stock OpenROAD flow, then timed at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK_FOLDERS = ("logs", "objects", "reports", "results")
STAGE = "sky130hd/ws_ctrl/base"
PERIOD_NS = 5.5556

# The slow corner is timed with the kit's largest wire RC and the fast one with its smallest.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

# check_setup lines that leave part of the design untimed
UNTIMED = re.compile(r"^Warning: There (is|are) \d+ (unconstrained endpoints?|"
                     r"input ports? missing set_input_delay|output ports? missing "
                     r"set_output_delay|unclocked register|register/latch pins? with no clock|"
                     r"generated clocks?|combinational loops?)", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run(command, folder, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


# ORFS RUN
def run_flow(folder, flow_home):
    for name in WORK_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    target = folder / "logs" / STAGE / "6_report.log"
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={folder}",
               "NUM_CORES=1", str(target)]
    run(command, folder, folder / "orfs.log", env=dict(os.environ, FLOW_HOME=str(flow_home)))
    odb = folder / "results" / STAGE / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow ended without {odb}")
    return odb


# ROUTING VIOLATIONS
def route_violations(log_text, report_text):
    """Detailed-route violations: the router's last count, checked against its report."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    reported = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    return max(int(counts[-1]), reported)


# STATIC TIMING
def read_timing(text, corner):
    """(setup slack, hold slack, unrouted nets) from one corner's sta.tcl log."""
    untimed = UNTIMED.search(text)
    if untimed:
        raise FlowError(f"{corner}: part of the design is not timed: {untimed.group(0)}")
    if f"corner {corner}" not in text:
        raise FlowError(f"{corner}: the timing script did not reach its figures")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "unrouted_nets"):
        match = re.search(rf"^{name} (\S+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"{corner}: no {name} in the timing log")
        try:
            figures[name] = float(match.group(1))
        except ValueError as error:
            raise FlowError(f"{corner}: cannot read {match.group(0)!r}") from error
    # OpenSTA gives a huge slack when no path is constrained, which must not read as a pass.
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(figures[name]) < PERIOD_NS:
            raise FlowError(f"{corner}: {name} {figures[name]} means no path was timed")
    return figures["setup_slack_ns"], figures["hold_slack_ns"], int(figures["unrouted_nets"])


def worst_of(corners):
    """Worst setup slack, worst hold slack and most unrouted nets over the corners' figures."""
    if not corners:
        raise FlowError("no corner was timed")
    setup, hold, unrouted = zip(*corners)
    return min(setup), min(hold), max(unrouted)


def time_corner(folder, odb, corner, pdk_root):
    liberty, rc = CORNERS[corner]
    env = dict(os.environ,
               CORNER=corner,
               LIBERTY=str(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
               RCX_RULES=str(pdk_root / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"),
               ODB=str(odb), SDC=str(ROOT / "flow" / "constraint.sdc"),
               SPEF=str(folder / f"ws_ctrl_{corner}.spef"))
    for name in ("LIBERTY", "RCX_RULES"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / "sta.tcl")],
               folder, folder / f"sta_{corner}.log", env=env)
    return read_timing(text, corner)


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    else:
        folder = environment("SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = environment("FLOW_HOME").resolve()
    pdk_root = environment("PDK_ROOT")
    if folder == flow_home or flow_home in folder.parents:
        raise FlowError(f"the run folder {folder} lies inside {flow_home}")

    start = time.monotonic()
    odb = run_flow(folder, flow_home)
    flow_seconds = time.monotonic() - start

    log = folder / "logs" / STAGE / "5_2_route.log"
    report = folder / "reports" / STAGE / "5_route_drc.rpt"
    for path in (log, report):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    violations = route_violations(log.read_text(), report.read_text())

    corners = []
    for corner in CORNERS:
        corners.append(time_corner(folder, odb, corner, pdk_root))
        print(f"{corner}: setup slack {corners[-1][0]:.3f} ns, hold slack {corners[-1][1]:.3f} ns")
    setup, hold, unrouted = worst_of(corners)
    total_seconds = time.monotonic() - start

    print(f"detailed-route violations {violations}, unrouted nets {unrouted}")
    print(f"run time: flow {flow_seconds / 60:.1f} min, with timing {total_seconds / 60:.1f} min")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations + unrouted}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
