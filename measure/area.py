#!/usr/bin/env python3
"""Area estimate of the blocks that are not drawn, from their netlists: python3 measure/area.py NETLIST..."""
import re
import sys
from pathlib import Path

# Footprint of one device, in um, beyond its drawn size: contacted source and drain, gate ends,
# the MIM's and the resistor's enclosures and spacing. Transistors and resistors are doubled for
# wells, ties and wiring; a MIM is counted once.
MOS_EXTRA_W = 0.6
MOS_EXTRA_L = 0.9
MIM_EXTRA = 1.2
RES_EXTRA = 1.0
WIRING = 2.0

DEVICE = re.compile(r"^X\S+\s.*?\s(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd|rhigh)\s(.*)$")


class AreaError(Exception):
    pass


def parameters(text):
    values = {}
    for name, value in re.findall(r"(\w+)=(\S+)", text):
        try:
            values[name] = float(value.lower().replace("u", "e-6"))
        except ValueError as error:
            raise AreaError(f"unreadable value {name}={value}") from error
    return values


def device_area(kind, values):
    """Footprint of one netlist device in um², its multiplier included."""
    try:
        width, length = 1e6 * values["w"], 1e6 * values["l"]
    except KeyError as error:
        raise AreaError(f"{kind} without {error.args[0]}") from error
    count = values.get("m", 1.0)
    if kind.startswith("sg13_lv"):
        fingers = values.get("ng", 1.0)
        area = (width + fingers * MOS_EXTRA_W) * (length + MOS_EXTRA_L)
    elif kind == "cap_cmim":
        area = (width + MIM_EXTRA) * (length + MIM_EXTRA)
    else:
        segments = values.get("b", 0.0) + 1
        area = segments * (width + RES_EXTRA) * (length / segments + RES_EXTRA)
    return count * area


def block_area(lines):
    """Estimated area in um² of one block's netlist lines, and its device count."""
    total, devices = 0.0, 0
    for line in lines:
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line.strip())
        if not match:
            continue
        area = device_area(match.group(1), parameters(match.group(2)))
        total += area if match.group(1) == "cap_cmim" else WIRING * area
        devices += 1
    if devices == 0:
        raise AreaError("no devices of the kit in the netlist")
    return total, devices


def main(paths):
    if not paths:
        sys.exit("usage: area.py NETLIST...")
    grand = 0.0
    for path in paths:
        try:
            area, devices = block_area(Path(path).read_text().splitlines())
        except (OSError, AreaError) as error:
            sys.exit(f"area: {path}: {error}")
        grand += area
        print(f"{Path(path).stem} = {area:.0f} um2 ({devices} devices)")
    print(f"total = {grand:.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
