#!/usr/bin/env python3
"""Types out trip_steer.sch and .sym from xschem/steer_table.py (python3 xschem/steer_sheet.py [FOLDER])."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from steer_table import devs, groups, PORTS  # noqa: E402

FOLDER = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE

INPUTS = ["pd_in"] + [f"a{i}" for i in range(5, -1, -1)] + [f"b{i}" for i in range(5, -1, -1)] + ["cmp", "vgl"]
INOUT = ["vdd", "vss", "ihold", "ioff"]
OUTPUTS = [p for p in PORTS if p not in INPUTS + INOUT]
NOTES = {
    "pd receiver": ["pd_in can sit 0.24 V under vdd. The diode MPRXD drops the source of MPRX below pd_in,",
                    "so MPRX is off in power-down. The keeper MPRXK restores the full level once pd is low,",
                    "and the wide MNRX overrides it on the way into power-down."],
    "pd, pdb drivers": ["pd and pdb drive the clamps of every block"],
    "a5 receiver": ["Each code bit goes through two NOR gates with pd. In the first one a diode drops the source",
                    "of the input PMOS, so an input 0.24 V under vdd leaves it off, and a long PMOS on the input",
                    "restores the full level. In power-down both switch gates are low and every",
                    "pull-up path crosses a PMOS at VSG = 0. Long narrow pull-ups, the loads are static."],
    "tie-offs": ["two separate tie nets, one per XOR"],
    "cmp receiver": ["two inverters square up the slow edge of A2's output"],
    "hold-off latch": ["Transparent while take is high. While busy is high, held_n keeps the inverse of cmp_g,",
                       "so cmp can move neither the XOR gates nor out. The consensus term (cmp_p with cmp_g)",
                       "keeps the state while take and busy change over in either order."],
    "decision gate": ["While hold is high, cmp_g is low, so ladder A is selected and out is held low.",
                      "It gates the latched cmp ahead of the two XOR gates, so both paths keep the same delay."],
    "XOR as buffer": ["identical XOR gates, cmp_g sees equal loads"],
    "ladder enables": ["Each feed switch pair makes before it breaks: en_a falls only once en_an is high, and the",
                       "other pairs likewise, so a feed node never floats while its sink or source pulls on it.",
                       "pd pulls every enable low, so both feeds stop and no switch gate sits at vdd in power-down.",
                       "hold stands in for the partner during the wake hold, so no enable races its partner at wake."],
    "hold-off timers": ["Every edge of the decision starts a hold-off. ioff from trip_bias charges the MIM of the",
                        "new state from 0 V while the other MIM is held at 0 V. In power-down off_lo is tied to vdd",
                        "and off_hi to vss, so the hold-off is cleared and no detector input sits between the rails."],
    "hold-off detector": ["busy is high while the running timer is below its detector's threshold.",
                          "The wide PMOS sets each threshold near 0.56 vdd, so it is highest at the fast corners,",
                          "where ioff / C is largest, and t_h stays within 0.49 to 0.54 us over the corners."],
    "wake hold timer": ["MIM 22.5 um square (0.76 pF) charged by ihold from 0 V, so hold lasts C*Vth/I.",
                        "A wide PMOS over a weak NMOS stack sets a high threshold that rises with vdd,",
                        "which partly cancels the MIM corner (small C at ff and 1.32 V).",
                        "No keeper: ihold goes on to vdd on its own current, which turns MPDET1 off.",
                        "A keeper that snapped ihold up made ngspice's step control collapse at the trip."],
    "supply ramp detector": ["While vdd rises, CRAMP's current (0.38 pF at 0.12 V/us is 46 nA) is mirrored 100 times",
                             "onto ihold, so the wake hold starts only once vdd has stopped rising. During a ramp",
                             "the bias overdrives ihold and the hold would end before the bias settles.",
                             "MNARM arms the mirror only while hold is high, so a supply step in normal operation",
                             "cannot restart the hold. Shortest L: at 0.5u the mirror leaked about 100 nA at ff_hot.",
                             "At ff_cold the bias drives ihold with several uA during a ramp, so 20 times was too weak.",
                             "After a ramp only the narrow diode drains CRAMP, over tens of us, so MNRAMPCLR empties",
                             "the node in power-down. Otherwise the armed mirror stretches the first hold after power-up."],
}

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Typed out by xschem/steer_sheet.py from xschem/steer_table.py. Edit the table, not this file.} -600 -200 0 0 0.2 0.2 {}"]
y = 0
for i, p in enumerate(PORTS):
    sym = "iopin.sym" if p in INOUT else ("ipin.sym" if p in INPUTS else "opin.sym")
    lines.append(f"C {{{sym}}} -600 {i*20} 0 0 {{name=p{i+1} lab={p}}}")
lines.append("T {Logic NMOS 0.3/0.13 and PMOS 0.5/0.3 unless marked. At ff_hot the 0.13u NMOS leaks least (1.9 nA/um),} -600 -120 0 0 0.2 0.2 {}")
lines.append("T {and a 0.3u PMOS leaks 0.5 nA/um against 4.2 nA/um at 0.13u. Speed is far inside its budget.} -600 -100 0 0 0.2 0.2 {}")

bydev = {d[0]: d for d in devs}
lab = 0
x0, y0 = 0, 0
row_h = 360
col = 0
for title, _, names in groups:
    n = len(names)
    width = 200 * n + 100
    if col + width > 6000:
        col = 0
        y0 += row_h + 40 * len(NOTES.get(title, []))
    gx, gy = col, y0
    lines.append("")
    lines.append(f"T {{{title}}} {gx-20} {gy-110} 0 0 0.3 0.3 {{}}")
    for k, note in enumerate(NOTES.get(title, [])):
        lines.append(f"T {{{note}}} {gx-20} {gy+130+20*k} 0 0 0.2 0.2 {{}}")
    for k, name in enumerate(names):
        _, kind, pins, par = bydev[name]
        x, yy = gx + 200 * k, gy
        if kind == "c":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {yy} 0 0 {{name={name} model=cap_cmim w={par['w']:.4g} l={par['l']:.4g} m=1 spiceprefix=X}}")
            for pin, (dx, dy) in (("c0", (0, -30)), ("c1", (0, 30))):
                lab += 1
                lines.append(f"C {{lab_pin.sym}} {x+dx} {yy+dy} 0 1 {{name=l{lab} lab={pins[pin]}}}")
            continue
        sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        mname = "M" + name
        lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {yy} 0 0 {{name={mname} l={par['l']:g}u w={par['w']:g}u ng={par['ng']} m=1 model={sym} spiceprefix=X}}")
        top, bot = ("D", "S") if kind == "n" else ("S", "D")
        for pin, (dx, dy), flip in ((top, (20, -30), 1), ("G", (-20, 0), 0), (bot, (20, 30), 1), ("B", (20, 0), 1)):
            lab += 1
            lines.append(f"C {{lab_pin.sym}} {x+dx} {yy+dy} 0 {flip} {{name=l{lab} lab={pins[pin]}}}")
        if (kind == "n" and (par["w"], par["l"]) != (0.3, 0.13)) or (kind == "p" and (par["w"], par["l"]) != (0.5, 0.3)):
            lines.append(f"T {{{par['w']:g}/{par['l']:g}}} {x+30} {yy+40} 0 0 0.15 0.15 {{}}")
    col += width
open(FOLDER / "trip_steer.sch", "w").write("\n".join(lines) + "\n")

# symbol: inputs left, outputs right, supplies top and bottom
left = INPUTS + ["ihold", "ioff"]
right = OUTPUTS
h = 20 * max(len(left), len(right)) + 40
top = -h // 2
s = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
     'template="name=x1"', "}", "V {}", "S {}", "E {}",
     f"L 4 -100 {top} 100 {top} {{}}", f"L 4 100 {top} 100 {-top} {{}}", f"L 4 100 {-top} -100 {-top} {{}}", f"L 4 -100 {-top} -100 {top} {{}}"]
for p in PORTS:
    d = "inout" if p in INOUT else ("in" if p in INPUTS else "out")
    if p == "vdd":
        s += [f"B 5 -2.5 {top-22.5} 2.5 {top-17.5} {{name=vdd dir=inout}}", f"L 7 0 {top-20} 0 {top} {{}}", f"T {{vdd}} 4 {top+2} 0 0 0.2 0.2 {{}}"]
    elif p == "vss":
        s += [f"B 5 -2.5 {-top+17.5} 2.5 {-top+22.5} {{name=vss dir=inout}}", f"L 7 0 {-top} 0 {-top+20} {{}}", f"T {{vss}} 4 {-top-16} 0 0 0.2 0.2 {{}}"]
    elif p in left:
        yy = top + 30 + 20 * left.index(p)
        s += [f"B 5 -122.5 {yy-2.5} -117.5 {yy+2.5} {{name={p} dir={d}}}", f"L 7 -120 {yy} -100 {yy} {{}}", f"T {{{p}}} -95 {yy-6} 0 0 0.2 0.2 {{}}"]
    else:
        yy = top + 30 + 20 * right.index(p)
        s += [f"B 5 117.5 {yy-2.5} 122.5 {yy+2.5} {{name={p} dir={d}}}", f"L 7 100 {yy} 120 {yy} {{}}", f"T {{{p}}} 95 {yy-6} 0 1 0.2 0.2 {{}}"]
s += ["T {@symname} -30 -10 0 0 0.2 0.2 {}", "T {@name} -30 10 0 0 0.2 0.2 {}"]
open(FOLDER / "trip_steer.sym", "w").write("\n".join(s) + "\n")
