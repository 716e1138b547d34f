#!/usr/bin/env python3
"""Types out the flow report excerpts of tests/cases (python3 tests/cases/make_flow_cases.py).

The excerpts are cut from a run of flow/run.sh on trip_ctrl, with the numbers of the bad cases changed.
"""
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent

ITERATION = """[INFO DRT-0195] Start {nth} guides tiles iteration.
    Completing 50% with {half} violations.
    elapsed time = 00:00:01, memory = 590.08 (MB).
    Completing 100% with {count} violations.
    elapsed time = 00:00:01, memory = 257.15 (MB).
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0267] cpu time = 00:00:02, elapsed time = 00:00:01, memory = 656.80 (MB), peak = 686.07 (MB)
Total wire length = 7401 um.
"""
DONE = """
[INFO DRT-0198] Complete detail routing.
Total wire length = 7401 um.
"""

STA = """           99.841   data required time
           -0.754   data arrival time
-----------------------------------------------------------
           {setup}   slack (MET)


Warning: There are 2 unconstrained endpoints.
  strobe_meta$_DFF_PN0_/D
  trip_meta$_DFF_PN0_/D
timed endpoints {endpoints}
worst setup slack {setup}
worst hold slack {hold}
"""

DRC = """violation type: Short
	srcs: net12 net40
	bbox = ( 41.28, 60.48 ) - ( 41.52, 60.9 ) on Layer Metal2
violation type: Cut Spacing
	srcs: net7 net9
	bbox = ( 50.1, 12.3 ) - ( 50.4, 12.6 ) on Layer Via1
"""

REPORT = {
    "finish__design__instance__count__class:fill_cell": 1697,
    "finish__design__instance__area__class:fill_cell": 5956.68,
    "finish__design__instance__area__stdcell": 5423.19,
    "finish__design__die__area": 20517.7,
    "finish__design__core__area": 11296.2,
}

FLOW = """Elapsed time: 0:02.10[h:]min:sec. CPU time: user 1.50 sys 0.20 (80%). Peak memory: 90000KB.
[INFO GPL-0002] DBU: 1000
Elapsed time: 0:15.45[h:]min:sec. CPU time: user 37.04 sys 1.24 (247%). Peak memory: 907112KB.
"""


def main():
    cases = {
        "flow_route_clean.log": ITERATION.format(nth="1st", half=13, count=2) + ITERATION.format(nth="2nd", half=1, count=0) + DONE,
        "flow_route_left.log": ITERATION.format(nth="1st", half=20, count=17) + ITERATION.format(nth="2nd", half=4, count=3) + DONE,
        "flow_route_cut.log": ITERATION.format(nth="1st", half=20, count=0),
        "flow_sta_slow.log": STA.format(endpoints=113, setup="58.6270", hold="0.5020"),
        "flow_sta_fast.log": STA.format(endpoints=113, setup="59.3130", hold="0.0930"),
        "flow_sta_negative.log": STA.format(endpoints=113, setup="-1.2500", hold="-0.0400"),
        "flow_sta_untimed.log": STA.format(endpoints=0, setup="1000000000000000019884624838656.0000",
                                           hold="1000000000000000019884624838656.0000"),
        "flow_sta_garbled.log": STA.format(endpoints=113, setup="58.6270", hold="0.5020").replace("worst hold slack", "worst hold"),
        "flow_drc_listed.rpt": DRC,
        "flow_drc_garbled.rpt": "bbox = ( 41.28, 60.48 ) - ( 41.52, 60.9 ) on Layer Metal2\n",
        "flow_report.json": json.dumps(REPORT, indent=2) + "\n",
        "flow_steps.log": FLOW,
    }
    for name, text in cases.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
