#!/usr/bin/env python3
"""One trip_mocd through its 64 codes at a few unit sizes and corners: python3 measure/ladder_sweep.py [OUT].

The ladder is fed with 1 uA through a unit feed switch and its sum and dump lines are held at V_BIAS
by ideal sources, so this is a block run for sizing, not a row of the specification.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import trip  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = [("tt", "mos_tt", 27, 1.2, 0.3), ("ss_hot", "mos_ss", 85, 1.08, 0.2),
           ("ff_hot", "mos_ff", 85, 1.32, 0.36)]
SIZES = [("1u", "8u"), ("0.5u", "4u"), ("0.3u", "2.4u"), ("0.2u", "1.6u"), ("0.15u", "1.2u")]


def deck(netlist, corner, temp, vdd, vbias, width, length):
    bits = "".join(f"vs{b} s{b} 0 0\nvd{b} d{b} 0 {vdd}\n" for b in range(6))
    loop = "".join(f"  let bit = floor(k / {2 ** b}) - 2 * floor(k / {2 ** (b + 1)})\n"
                   f"  alter vs{b} dc = $&bit * {vdd}\n  alter vd{b} dc = (1 - $&bit) * {vdd}\n"
                   for b in range(6))
    return f"""* ladder sweep
.lib {MODELS}/models/cornerMOSlv.lib {corner}
.temp {temp}
.include {netlist}
vdd vdd 0 {vdd}
vsum sum 0 {vbias}
vdump dump 0 {vbias}
xf feed vdd top 0 sg13_lv_nmos w={width} l={length} ng=1 m=1
ifeed feed 0 1u
{bits}x1 vdd 0 top sum dump s5 s4 s3 s2 s1 s0 d5 d4 d3 d2 d1 d0 trip_mocd
.control
set num_threads=1
let k = 0
while k < 64
{loop}  op
  let isum = -i(vsum)
  echo "code $&k $&isum"
  let k = k + 1
end
.endc
.end
"""


def main(argv):
    netlist_source = (ROOT / "build/xschem/trip_mocd.spice").read_text()
    lines = ["| Unit | Corner | I_SUM at code 63 (uA) | worst abs DNL (LSB) | at code |", "|---|---|---|---|---|"]
    with tempfile.TemporaryDirectory() as work:
        init = (MODELS / ".spiceinit").read_text()
        Path(work, ".spiceinit").write_text(init)
        for width, length in SIZES:
            netlist = Path(work, f"mocd_{width}_{length}.spice")
            netlist.write_text(netlist_source.replace("w=0.2u l=1.6u", f"w={width} l={length}"))
            for name, corner, temp, vdd, vbias in CORNERS:
                path = Path(work, "sweep.sp")
                path.write_text(deck(netlist, corner, temp, vdd, vbias, width, length))
                result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True,
                                        env=dict(os.environ, PDK="ihp-sg13g2"))
                levels = [float(m.group(1)) for m in re.finditer(r"^code \d+ (\S+)", result.stdout, re.M)]
                if len(levels) != 64:
                    sys.exit(f"ladder sweep {width}/{length} at {name}: {len(levels)} of 64 codes ran\n{result.stderr}")
                steps = np.diff(levels) / ((levels[-1] - levels[0]) / 63) - 1
                lines.append(f"| {width}/{length} | {name} | {levels[-1] * 1e6:.4f} | {trip.dnl(levels):.3f} "
                             f"| {int(np.argmax(np.abs(steps))) + 1} |")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if len(argv) > 1:
        Path(argv[1]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
