#!/usr/bin/env python3
"""Figures of trip_ctrl's flow run: python3 measure/flow.py BUILD_FOLDER (build/flow from flow/run.sh)."""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ["slow", "fast"]
PLATFORM_PATH = Path("ihp-sg13g2") / "trip_ctrl" / "base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# OpenSTA gives 1e30 for a slack with no path, so anything this large means nothing was timed.
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def route_violations(text):
    """Violations left by the detailed router, from its last iteration in 5_2_route.log."""
    if "DRT-0198" not in text:
        raise FlowError("the detailed router never completed (no DRT-0198)")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed router's log has no violation count (DRT-0199)")
    return int(counts[-1])


def drc_report_entries(text):
    """Violations listed in 5_route_drc.rpt, which the router leaves empty when it is clean."""
    entries = len(re.findall(r"(?mi)^\s*violation type:", text))
    if text.strip() and not entries:
        raise FlowError("the router's DRC report is not empty, yet lists no violation type")
    return entries


def _figure(text, label):
    found = re.findall(rf"(?m)^{label} ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise FlowError(f"expected one line '{label} NUMBER', found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise FlowError(f"'{label}' is not a finite number")
    return value


def corner_slacks(text):
    """(setup, hold) worst slack in ns from one corner's flow/sta.tcl log."""
    if _figure(text, "timed endpoints") < 1:
        raise FlowError("no endpoint was timed")
    slacks = _figure(text, "worst setup slack"), _figure(text, "worst hold slack")
    if any(abs(slack) >= NO_PATH_NS for slack in slacks):
        raise FlowError("a worst slack has no path behind it")
    return slacks


def worst_slacks(by_corner):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in by_corner.values()), min(hold for _, hold in by_corner.values())


def areas(metrics):
    """(die, standard cell) area in um^2 from the final report's metrics (6_report.json)."""
    try:
        die = float(metrics["finish__design__die__area"])
        cells = float(metrics["finish__design__instance__area__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"the final report has no usable area: {error}") from None
    if not (die > 0 and 0 < cells <= die):
        raise FlowError(f"the final report's areas make no sense (die {die}, cells {cells})")
    return die, cells


def flow_cpu_seconds(text):
    """User and system CPU of every step in the flow's log."""
    steps = re.findall(rf"CPU time: user ({NUMBER}) sys ({NUMBER})", text)
    if not steps:
        raise FlowError("the flow's log has no CPU times")
    return sum(float(user) + float(system) for user, system in steps)


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM_PATH
    reports = work / "reports" / PLATFORM_PATH

    # The router's DRC report backs up its log, so the larger count stands.
    violations = max(route_violations(_read(logs / "5_2_route.log")),
                     drc_report_entries(_read(reports / "5_route_drc.rpt")))

    by_corner = {corner: corner_slacks(_read(work / f"sta_{corner}.log")) for corner in CORNERS}
    setup, hold = worst_slacks(by_corner)

    try:
        metrics = json.loads(_read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"6_report.json is not JSON: {error}") from None
    die, cells = areas(metrics)

    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "area_um2": die,
        "cell_area_um2": cells,
    }, by_corner, flow_cpu_seconds(_read(work / "flow.log"))


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        values, by_corner, cpu = figures(argv[1])
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for corner, (setup, hold) in by_corner.items():
        print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"flow steps: {cpu:.0f} s of CPU")
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"area_um2 = {values['area_um2']:.1f}")
    print(f"cell_area_um2 = {values['cell_area_um2']:.1f}")


if __name__ == "__main__":
    main(sys.argv)
