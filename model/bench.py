#!/usr/bin/env python3
"""Model bench: block runs, the model's parameters, the model against the whole circuit, every code pair."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import model, post, trip  # noqa: E402

OSDI = ROOT / "build" / "model" / "trip.osdi"
KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix", re.I | re.M)

# A2 ramps of N2 - N1: the slopes of the architecture's A2 budget, SWING either side of N1
SLOPES = [12e3, 20e3]  # V/s
SWING = 0.01
SETTLE = 1e-6
HOLD = 0.5e-6

# code of the idle ladder while the other is read
IDLE_CODE = 31

# stimulus of the sine runs, as in the sine20k bench
PEAK_UA = 1.5
ALPHA = 0.5
FREQUENCIES = [5e3, 10e3, 20e3, 50e3, 100e3]
SINE_START = 75e-6
PERIODS = 3

# pairs sweeps in uA
FAR = 1.3
COARSE = 10
STEP = 0.001
HALF_WINDOW = 0.08


RUNNING = []


def fail(message):
    # a run left behind would hold signoff until it ends
    for process in RUNNING:
        process.kill()
    sys.exit(f"model: {message}")


class Runner:
    def __init__(self, folder, keys):
        self.folder = folder
        self.keys = keys

    def deck(self, template, name, **keys):
        text = (ROOT / "model" / template).read_text()
        for key, value in {**self.keys, **keys}.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            fail(f"{template}: no value for {', '.join(sorted(set(left)))}")
        (self.folder / f"{name}.sp").write_text(text)
        return name

    def start(self, name):
        # stderr apart, so that its notes cannot split a line that the bench reads
        with open(self.folder / f"{name}.log", "w") as log, open(self.folder / f"{name}.err", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log, stderr=err)
        RUNNING.append(process)
        return name, process

    def finish(self, started):
        name, process = started
        code = process.wait()
        RUNNING.remove(process)
        log = (self.folder / f"{name}.log").read_text()
        problem = FAILURE.search(log) or FAILURE.search((self.folder / f"{name}.err").read_text())
        if code != 0 or problem:
            fail(f"ngspice run {name} failed (exit {code}{', ' + problem.group(0).strip() if problem else ''}); "
                 f"see {self.folder / (name + '.log')}")
        return log

    def run(self, name):
        return self.finish(self.start(name))

    def table(self, name):
        return post.load(self.folder, name)


def ramp_knots():
    knots = [(0.0, SWING), (SETTLE, SWING)]
    now = SETTLE
    for slope in SLOPES:
        for target in (-SWING, SWING):
            now += 2 * SWING / slope
            knots.append((now, target))
            now += HOLD
            knots.append((now, target))
    return knots


def block_parameters(runner):
    """Every parameter of the model from the block runs, in SI units."""
    blocks = runner.start(runner.deck("blocks.sp", "blocks", IDLE=IDLE_CODE))
    knots = ramp_knots()
    pwl = " ".join(f"{when * 1e6:.4f}u {value:g}" for when, value in knots)
    runner.run(runner.deck("a2.sp", "a2", RAMP=pwl, STOP=f"{knots[-1][0] * 1e6:.3f}u"))
    runner.finish(blocks)

    point = runner.table("blocks_op")
    vbuf = float(trip.column(point, "vbuf")[0])
    iref = float(trip.column(point, "iref")[0])
    if not 0.5e-6 < iref < 1.5e-6:
        raise trip.MeasureError(f"the bench's I_REF is {iref * 1e6:.3f} uA")
    parameters = {"vbuf": vbuf, "a1_offset": float(trip.column(point, "n1")[0]) - vbuf}

    for name, key, sign in (("ladder_a", "la", 1), ("ladder_b", "lb", -1)):
        table = runner.table(name)
        currents = sign * trip.column(table, "ladder") / iref
        if currents[-1] <= currents[0]:
            raise trip.MeasureError(f"{name}: the current does not rise with the code")
        zero, weights, sum_dump, residual = model.ladder_fit(currents * trip.I_REF_UA)
        parameters[f"{key}_zero"] = zero / trip.I_REF_UA
        for bit, weight in enumerate(weights):
            parameters[f"{key}_bit{bit}"] = weight / trip.I_REF_UA
        parameters[f"{key}_sum_dump"] = sum_dump / trip.I_REF_UA
        parameters[f"{key}_fit_lsb"] = residual
        beside = sign * trip.column(runner.table(name.replace("ladder", "beside")), "ladder") / iref
        _, weights, sum_dump, residual = model.ladder_fit(beside * trip.I_REF_UA)
        for bit, weight in enumerate(weights):
            parameters[f"{key}_beside_bit{bit}"] = weight / trip.I_REF_UA
        parameters[f"{key}_beside"] = sum_dump / trip.I_REF_UA
        parameters[f"{key}_beside_lsb"] = residual
    parameters["idle_code"] = IDLE_CODE

    m1 = runner.table("m1")
    parameters["g1"] = model.conductance(trip.column(m1, "v-sweep"), trip.column(m1, "m1"))

    ac = runner.table("a1_ac")
    frequency = trip.column(ac, "frequency")
    parameters["a1_gbw"], parameters["a1_gain"] = model.unity_gain(frequency, trip.column(ac, "gain"))
    band = (frequency >= 1e3) & (frequency <= 1e6)
    parameters["c_f"] = float(np.median(np.abs(trip.column(ac, "cf")[band])))

    table = runner.table("a2")
    t = trip.column(table, "time")
    vdd = float(np.median(trip.column(table, "vdd")))
    offset, delays = model.decisions(t, trip.column(table, "ramp"), trip.column(table, "cmp"), vdd, SETTLE, SLOPES)
    slope = model.sine_slope(PEAK_UA, ALPHA, 20e3) * 1e-6 / parameters["g1"]
    parameters.update(a2_offset=offset, a2_delays=delays, a2_slope=slope,
                      a2_tau=model.delay_at(slope, SLOPES, delays))
    return parameters


LADDER_TERMS = ["zero"] + [f"bit{bit}" for bit in range(6)] + ["sum_dump", "beside"] + \
    [f"beside_bit{bit}" for bit in range(6)]
MODEL_KEYS = ["vbuf", "a1_offset", "a1_gain", "a1_gbw", "g1", "c_f", "a2_offset", "a2_tau", "idle_code"] + \
    [f"{ladder}_{term}" for ladder in ("la", "lb") for term in LADDER_TERMS]


def model_card(parameters, path):
    lines = ["* parameters of the model, fitted by model/bench.py from this corner's block runs",
             ".model trip trip_model"]
    lines += [f"+ {key}={parameters[key]:.9g}" for key in MODEL_KEYS]
    path.write_text("\n".join(lines) + "\n")


def moves(runner, name):
    return post.sine_moves(post.Run(post.load(runner.folder, name)))[:2]


def main():
    # --map: the block runs, the fit and the 4096 pairs alone, a short bench for the planted fault
    map_only = sys.argv[1:] == ["--map"]
    if sys.argv[1:] and not map_only:
        fail(f"unknown arguments {' '.join(sys.argv[1:])}")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        fail(f"run it from signoff: {error} is missing or unreadable")
    if not OSDI.is_file():
        fail(f"{OSDI} is missing; make model builds it")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {kit / name}.osdi" for name in KIT_OSDI] + [f"osdi {OSDI}"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    runner = Runner(folder, {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT,
                             "PARAMETERS": folder / "model_parameters.spice", "VDD": vdd})

    try:
        # the whole circuit runs beside the block runs and the model
        top = None if map_only else runner.start(runner.deck("sine_top.sp", "sine_top"))
        parameters = block_parameters(runner)
        model_card(parameters, folder / "model_parameters.spice")

        pairs = runner.start(runner.deck("pairs.sp", "pairs", COARSE=COARSE, FAR=FAR, STEP=STEP,
                                         HALF_WINDOW=HALF_WINDOW, POINTS=COARSE + round(2 * HALF_WINDOW / STEP) + 1))
        model_moves = {}
        for frequency in [] if map_only else FREQUENCIES:
            name = f"sine_model_{frequency / 1e3:g}k"
            stop = SINE_START + PERIODS / frequency
            runner.run(runner.deck("sine_model.sp", name, NAME=name, FREQUENCY=f"{frequency:g}",
                                   STOP=f"{max(stop, 225e-6) * 1e6:.1f}u"))
            model_moves[frequency] = moves(runner, name)
        trips = model.pair_trips(runner.finish(pairs), COARSE, STEP, HALF_WINDOW)
        count, error = model.pair_figures(trips)

        if not map_only:
            runner.finish(top)
            top_moves = moves(runner, "sine_top")
            agree = model.agreement(model_moves[20e3], top_moves)
    except trip.MeasureError as error:
        fail(str(error))

    if map_only:
        print(f"pairs = {count:.6g}")
        print(f"trip_error_pct = {error:.6g}")
        return

    # maps for the datasheet
    with open(folder / "model_pairs.csv", "w") as handle:
        handle.write("a,b,upper_ua,lower_ua\n")
        for a in range(model.CODES):
            for b in range(model.CODES):
                handle.write(f"{a},{b},{trips[a, b, 0]:.6f},{trips[a, b, 1]:.6f}\n")
    with open(folder / "model_moves.csv", "w") as handle:
        handle.write("frequency_khz,upper_pct,lower_pct\n")
        for frequency, (upper, lower) in model_moves.items():
            handle.write(f"{frequency / 1e3:g},{upper:.4f},{lower:.4f}\n")

    figures = {
        "agree_pp": agree,
        "pairs": count,
        "trip_error_pct": error,
        "open50k_pct": max(model_moves[50e3]),
        "upper_move_pct": model_moves[20e3][0],
        "lower_move_pct": model_moves[20e3][1],
        "top_upper_move_pct": top_moves[0],
        "top_lower_move_pct": top_moves[1],
        "vbuf_mv": 1e3 * parameters["vbuf"],
        "a1_offset_mv": 1e3 * parameters["a1_offset"],
        "a1_gain_db": 20 * np.log10(parameters["a1_gain"]),
        "a1_gbw_mhz": 1e-6 * parameters["a1_gbw"],
        "g1_us": 1e6 * parameters["g1"],
        "cf_pf": 1e12 * parameters["c_f"],
        "loop_tau_ns": 1e9 * parameters["c_f"] / parameters["g1"],
        "a2_offset_mv": 1e3 * parameters["a2_offset"],
        "a2_delay_slow_ns": 1e9 * parameters["a2_delays"][0],
        "a2_delay_fast_ns": 1e9 * parameters["a2_delays"][1],
        "a2_slope_mv_us": 1e-3 * parameters["a2_slope"],
        "a2_tau_ns": 1e9 * parameters["a2_tau"],
        "ladder_a_fit_lsb": parameters["la_fit_lsb"],
        "ladder_b_fit_lsb": parameters["lb_fit_lsb"],
        "ladder_a_sum_dump_na": 1e3 * parameters["la_sum_dump"],
        "ladder_b_sum_dump_na": 1e3 * parameters["lb_sum_dump"],
        "ladder_a_beside_na": 1e3 * parameters["la_beside"],
        "ladder_b_beside_na": 1e3 * parameters["lb_beside"],
        "ladder_a_beside_lsb": parameters["la_beside_lsb"],
        "ladder_b_beside_lsb": parameters["lb_beside_lsb"],
    }
    for frequency, (upper, lower) in model_moves.items():
        figures[f"move_{frequency / 1e3:g}k_pct"] = max(upper, lower)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
