"""Figures of the ctrl flow."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def figures(text, names):
    """Read 'name = number' lines, the last of each name."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.MULTILINE)
        if not values:
            raise ReportError(f"no '{name} = ' line")
        found[name] = float(values[-1])
    return found


def router_violations(log_text):
    """Violation count after the router's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the route log has no DRT-0199 violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError("the route log does not show the detailed routing completed")
    return int(counts[-1])


def drc_report_markers(report_text):
    """Number of markers in a detailed router DRC report."""
    return len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))


def antenna_violations(log_text):
    """Net violations of the last check_antennas in a log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not counts:
        raise ReportError("no ANT-0002 antenna count")
    return int(counts[-1])


def worst_slack(text, check):
    """Worst slack of an OpenSTA session with one corner, in ns."""
    if re.search(r"unconstrained endpoint", text, re.IGNORECASE):
        raise ReportError("the session found unconstrained endpoints")
    values = re.findall(rf"^worst slack {check} ({NUMBER})\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack {check}' line, found {len(values)}")
    if f"Path Type: {check}" not in text:
        raise ReportError(f"the session reported no {check} path")
    return float(values[0])


def openroad(script, log_path, environment):
    env = dict(os.environ, **{key: str(value) for key, value in environment.items()})
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
        env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise ReportError(f"openroad {script.name} exited with {result.returncode}, see {log_path}")
    if re.search(r"^\[ERROR ", result.stdout, re.MULTILINE):
        raise ReportError(f"openroad {script.name} printed an error, see {log_path}")
    return result.stdout


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser(description="Read the figures of the ctrl flow")
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--results", type=Path, required=True)
    parser.add_argument("--reports", type=Path, required=True)
    parser.add_argument("--logs", type=Path, required=True)
    parser.add_argument("--slow-lib", type=Path, required=True)
    parser.add_argument("--fast-lib", type=Path, required=True)
    args = parser.parse_args()

    odb = args.results / "6_final.odb"
    spef = args.results / "6_final.spef"
    for path in (odb, spef, args.results / "6_final.gds", args.slow_lib, args.fast_lib):
        if not path.is_file():
            raise ReportError(f"missing {path}")
    check = args.work / "check"
    check.mkdir(exist_ok=True)

    # read the router's own counts
    route_log = read(args.logs / "5_2_route.log")
    router = router_violations(route_log)
    report = drc_report_markers(read(args.reports / "5_route_drc.rpt"))
    flow_antennas = antenna_violations(route_log)
    progress(f"router: {router} violations in the log, {report} in 5_route_drc.rpt, "
             f"{flow_antennas} antenna nets")

    # check the final layout again
    progress("checking rules, antennas and routes on 6_final.odb")
    text = openroad(FLOW_DIR / "layout.tcl", check / "layout.log", {
        "FLOW_ODB": odb,
        "FLOW_DRC_REPORT": check / "drc.rpt",
        "FLOW_ANTENNA_REPORT": check / "antenna.rpt",
    })
    layout = figures(text, ["drc_markers", "antenna_nets", "unrouted_nets", "routed_nets",
                            "design_is_routed", "logic_cells", "instances"])
    if layout["routed_nets"] == 0:
        raise ReportError("the final layout has no routed net")
    if layout["design_is_routed"] != 1 and layout["unrouted_nets"] == 0:
        raise ReportError("designIsRouted disagrees with the unrouted net count")
    progress(f"final layout: {int(layout['drc_markers'])} DRC markers, "
             f"{int(layout['antenna_nets'])} antenna nets, {int(layout['unrouted_nets'])} unrouted of "
             f"{int(layout['routed_nets'] + layout['unrouted_nets'])} nets, "
             f"{int(layout['logic_cells'])} cells besides fill")

    # take the larger count where two checks see the same markers
    # The final check sees the fill cells, which are placed after the router ran.
    drc = max(router, report, int(layout["drc_markers"]))
    antennas = max(flow_antennas, int(layout["antenna_nets"]))
    violations = drc + antennas + int(layout["unrouted_nets"])

    # time each corner in a session of its own
    slack = {}
    for corner, library, path_check in (("slow", args.slow_lib, "max"), ("fast", args.fast_lib, "min")):
        progress(f"timing the {corner} corner ({path_check} paths) with {library.name}")
        text = openroad(FLOW_DIR / "timing.tcl", check / f"timing_{corner}.log", {
            "FLOW_ODB": odb,
            "FLOW_LIB": library,
            "FLOW_SDC": FLOW_DIR / "constraint.sdc",
            "FLOW_SPEF": spef,
            "FLOW_CHECK": path_check,
        })
        slack[corner] = worst_slack(text, path_check)
        progress(f"{corner} corner: worst {path_check} slack {slack[corner]:.4f} ns")

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        progress(f"error: {error}")
        sys.exit(1)
