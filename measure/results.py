#!/usr/bin/env python3
"""Results table by corner from a signoff run: python3 measure/results.py [values.csv]."""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]

# row, short name, limit, which value is the worst
ROWS = [
    ("function", "Wrong edges, whole circuit", "0", max),
    ("hysteresis_width", "Hysteresis width error (% of I_REF)", "±3", lambda values: max(values, key=abs)),
    ("centre_shift_sigma", "Centre shift, sigma of 30 samples (% of I_REF)", "4", max),
    ("dnl_alpha", "Ladder A worst DNL (LSB)", "0.5", max),
    ("dnl_beta", "Ladder B worst DNL (LSB)", "0.5", max),
    ("upper_trip_move_20k", "Upper trip move at 20 kHz (% of αI_REF)", "10", max),
    ("lower_trip_move_20k", "Lower trip move at 20 kHz (% of βI_REF)", "10", max),
    ("wake", "Wake to a correct decision (us)", "5", max),
    ("wake_near_trip", "Wake at 0.9 of a trip (us)", "5 (own row)", max),
    ("wake_after_power_up", "Wake 5 and 20 us after a 1 us supply ramp under pd (us)", "5 (own row)", max),
    ("active_current", "Active supply current (uA)", "80 at tt", max),
    ("powerdown_current", "Power-down current (nA)", "100 at ff_hot", max),
    ("a1_phase_margin", "A1 loop phase margin, worst code (deg)", "≥ 50", min),
    ("buffer_phase_margin", "Buffer phase margin, worst code (deg)", "≥ 50", min),
    ("feed_sink_headroom", "Ladder A feed sink V_DS (mV)", "≥ 100 (own row)", min),
    ("bias_reference_phase_margin", "trip_bias reference loop phase margin (deg)", "≥ 50 (own row)", min),
    ("bias_copy_phase_margin", "trip_bias copy loop phase margin (deg)", "≥ 50 (own row)", min),
    ("trip_error", "Worst trip error, dnl crossings (% of I_REF)", "1.56 (own row)", max),
    ("holdoff_shortest", "Shortest decision hold-off (us)", "≥ 0.25 (own row)", min),
    ("holdoff_longest", "Longest decision hold-off (us)", "0.6 (own row)", max),
    ("noisy_extra_edges", "Extra edges, noisy slow crossings at codes 31 and 63", "0 (own row)", max),
    ("startup_quiet", "Edges before the input, after a supply ramp", "0 (own row)", max),
    ("startup_trips", "First trips after a supply ramp, error (LSB)", "1 (own row)", max),
    ("cosim_trips", "First trips after a code write by trip_ctrl, error (LSB)", "1 (own row)", max),
    ("cosim_edges", "Wrong edges with trip_ctrl in the loop", "0 (own row)", max),
    ("cosim_codes", "Code changes while awake, trip_ctrl in the loop", "0 (own row)", max),
    ("model_agreement", "Model against transistors, 20 kHz trip move (points)", "2", max),
    ("model_pairs", "Code pairs swept by the model", "4096", min),
    ("model_trip_error", "Worst trip error of the model over 4096 pairs (% of I_REF)", "1.56 (own row)", max),
    ("model_open_50k", "Trip move at 50 kHz, model (% of αI_REF)", "10 (stretch)", max),
]

# rows whose figure is not a simulation of the circuit, with what it comes from
SOURCES = {
    "model_agreement": "model and transistors (trip_core extracted)",
    "model_pairs": "model",
    "model_trip_error": "model",
    "model_open_50k": "model",
}

# the control logic's rows run once, with no corner
LOGIC_ROWS = [
    ("logic_bench", "Failures of the logic testbench", "0"),
    ("logic_reset", "Outputs unknown after reset (Icarus)", "0"),
    ("logic_route", "Routing violations after the stock flow", "0"),
    ("logic_setup_slack", "Worst setup slack, slow and fast corners, 5 % derate (ns)", "≥ 0"),
    ("logic_hold_slack", "Worst hold slack, slow and fast corners, 5 % derate (ns)", "≥ 0"),
]


def number(value):
    return f"{value:.0f}" if value == int(value) and abs(value) < 1e6 else f"{value:.3g}"


def netlist_words(label):
    """signoff calls a mixed run schematic; say which cells come from a layout."""
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "trip.toml").read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if label == "schematic" and drawn:
        return f"{', '.join(drawn)} extracted, other blocks schematic"
    return label


# the model's parameters, as the model bench prints them at each corner
MODEL_FIGURES = [
    ("vbuf_mv", "V'_BIAS (mV)"),
    ("a1_offset_mv", "A1 offset (mV)"),
    ("a1_gain_db", "A1 DC gain (dB)"),
    ("a1_gbw_mhz", "A1 gain-bandwidth (MHz)"),
    ("g1_us", "g1 (uS)"),
    ("cf_pf", "C_f (pF)"),
    ("loop_tau_ns", "C_f/g1 (ns)"),
    ("a2_offset_mv", "A2 offset (mV)"),
    ("a2_tau_ns", "A2 pole at the sine's N2 slope (ns)"),
    ("ladder_a_fit_lsb", "Ladder A fit, worst residual (LSB)"),
    ("ladder_b_fit_lsb", "Ladder B fit, worst residual (LSB)"),
    ("upper_move_pct", "Upper move at 20 kHz, model (% of αI_REF)"),
    ("top_upper_move_pct", "Upper move at 20 kHz, transistors (% of αI_REF)"),
    ("lower_move_pct", "Lower move at 20 kHz, model (% of βI_REF)"),
    ("top_lower_move_pct", "Lower move at 20 kHz, transistors (% of βI_REF)"),
    ("agree_pp", "Agreement (points)"),
    ("trip_error_pct", "Worst trip error over 4096 pairs (% of I_REF)"),
    ("open50k_pct", "Move at 50 kHz (% of αI_REF)"),
]


def model_table(spec):
    """Parameters and figures of the model bench at each corner, from its run logs."""
    logs = {corner: spec / "model" / corner / "command.log" for corner in CORNERS}
    if not any(log.exists() for log in logs.values()):
        return
    printed = {}
    for corner, log in logs.items():
        printed[corner] = {}
        if log.exists():
            for line in log.read_text().splitlines():
                parts = line.split(" = ")
                if len(parts) == 2:
                    try:
                        printed[corner][parts[0].strip()] = float(parts[1])
                    except ValueError:
                        pass
    print()
    print("| Model | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, words in MODEL_FIGURES:
        cells = [f"{printed[corner][name]:.3g}" if name in printed[corner] else "" for corner in CORNERS]
        print(f"| {words} | " + " | ".join(cells) + " |")


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/signoff/trip/spec/values.csv"
    found = defaultdict(list)
    netlists = defaultdict(set)
    try:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0].rstrip(",")
                found[(record["row"], corner)].append(float(record["value"]))
                netlists[record["row"]].add(record["netlist"])
    except FileNotFoundError:
        sys.exit(f"{path}: no such file; run signoff first")
    print("| Figure | " + " | ".join(CORNERS) + " | Limit | Netlist |")
    print("|---|" + "---|" * (len(CORNERS) + 2))
    for row, name, limit, worst in ROWS:
        cells = []
        for corner in CORNERS:
            values = found.get((row, corner))
            cells.append(number(worst(values)) if values else "")
        source = SOURCES.get(row) or ", ".join(netlist_words(label) for label in sorted(netlists[row]))
        print(f"| {name} | " + " | ".join(cells) + f" | {limit} | {source} |")
    print()
    print("| Control logic | Value | Limit |")
    print("|---|---|---|")
    for row, name, limit in LOGIC_ROWS:
        values = [value for (found_row, _), listed in found.items() if found_row == row for value in listed]
        print(f"| {name} | {values[0]:.4g} | {limit} |" if values else f"| {name} | | {limit} |")
    model_table(Path(path).parent)


if __name__ == "__main__":
    main(sys.argv)
