#!/usr/bin/env python3
"""Types out benches/dnl.sp (python3 benches/dnl_deck.py > benches/dnl.sp)."""

STEP = 3.0        # us per code
MARGIN = 0.5      # uA, the input sits this far from zero, beyond both trips of the idle code 0
SPAN = 1.1        # uA, calibration range, from MARGIN - 0.05 so that it covers every code
RAMP = 40.0       # us per calibration ramp (25 nA/us)
WAKE = 8.0        # us, after the wake hold
# Each bit's weight from a code of its own; 31 and 63 check that the weights add up.
CODES = [0, 1, 2, 4, 8, 16, 32, 31, 63]


def schedule():
    """Times (us) of each phase: calibrate A, sweep A, turn to B, calibrate B, sweep B."""
    t = {"cal_a": WAKE}
    t["sweep_a"] = t["cal_a"] + RAMP + 4
    t["turn"] = t["sweep_a"] + len(CODES) * STEP
    t["cal_b"] = t["turn"] + 12
    t["sweep_b"] = t["cal_b"] + RAMP + 4
    t["stop"] = t["sweep_b"] + len(CODES) * STEP
    return t


def word(name, sweep):
    """Each bit's PWL: code 0 until the sweep, then the codes of CODES, 2 ns edges."""
    lines = []
    for bit in range(5, -1, -1):
        points = ["0 0"]
        level = 0
        for step, code in enumerate(CODES):
            new = (code >> bit) & 1
            if new != level:
                when = sweep + step * STEP
                points.append(f"{when:g}u {{{level}*dvdd}} {when + 0.002:g}u {{{new}*dvdd}}")
                level = new
        lines.append(f"v{name}{bit} d{name}{bit} 0 pwl({' '.join(points)})\n"
                     f"r{name}{bit} d{name}{bit} {name}{bit} 2k")
    return "\n".join(lines)


def main():
    t = schedule()
    a_hold = t["turn"] + 1      # a returns to 0 under a power-down pulse, and the input then selects ladder B
    near = MARGIN - 0.05
    signal = (f"0 {-near:g} {t['cal_a']:g}u {-near:g} {t['cal_a'] + RAMP:g}u {-near - SPAN:g} "
              f"{t['cal_a'] + RAMP + 2:g}u {-MARGIN:g} {t['turn'] + 1:g}u {-MARGIN:g} {t['turn'] + 1.5:g}u {near:g} "
              f"{t['cal_b']:g}u {near:g} {t['cal_b'] + RAMP:g}u {near + SPAN:g} "
              f"{t['cal_b'] + RAMP + 2:g}u {MARGIN:g}")
    phase = (f"0 0 {t['sweep_a'] - 0.5:g}u 0 {t['sweep_a'] - 0.498:g}u 1 {t['turn']:g}u 1 {t['turn'] + 0.002:g}u 2 "
             f"{t['sweep_b'] - 0.5:g}u 2 {t['sweep_b'] - 0.498:g}u 3")
    a_word = word("a", t["sweep_a"]).replace("pwl(0 0", "pwl(0 0", 1)
    a_lines = []
    for line in a_word.splitlines():
        if line.startswith("va"):
            bit = int(line[2])
            last = (CODES[-1] >> bit) & 1
            line = line[:-1] + f" {a_hold:g}u {{{last}*dvdd}} {a_hold + 0.002:g}u 0)"
        a_lines.append(line)
    logic = ("v(sig) v(out) v(pd) v(vdd) v(dvdd) v(phase) v(in) v(xdut.n2) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) "
             "v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)")
    print(f"""* dnl: each ladder's 64 levels from its bit weights, read as steps of its sum current with N1 held by A1
* Typed out by benches/dnl_deck.py. Each ladder steps through codes {", ".join(str(c) for c in CODES)}:
* one code for each bit's weight, and 31 and 63 to check that the weights add up, as they must when
* the sum and dump lines sit near one potential. The idle ladder's code is 0 and the input sits {MARGIN:g} uA from
* zero, beyond both of its trips, so only the active ladder's state can hold. Codes step while the
* circuit runs, which the product never does: a step draws a switch gate's charge from vgl and can
* turn the decision for a moment, but the circuit returns to that state within the step. The current
* in M1 is read from N2 - N1 at the end of each step through M1's own curve, which a slow ramp of the
* input at code 0 measures first in the same run. Code a returns to 0 under a power-down pulse.
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={{2.4-vdd}}

vsupply vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
vdigital dvdd 0 {{dvdd}}
xiref vddb 0 irefb iref_source
viref irefb iref 0

* photodiode signal in uA; phase 0 calibrates A, 1 steps A, 2 calibrates B, 3 steps B
vsig sig 0 pwl({signal})
xpd in 0 sig photodiode
vphase phase 0 pwl({phase})

vpd pdd 0 pwl(0 {{dvdd}} 2u {{dvdd}} 2.002u 0 {t['turn']:g}u 0 {t['turn'] + 0.002:g}u {{dvdd}}
+ {t['turn'] + 2:g}u {{dvdd}} {t['turn'] + 2.002:g}u 0)
rpd pdd pd 2k
{chr(10).join(a_lines)}
{word("b", t["sweep_b"])}

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save {logic}
tran 20n {t['stop']:g}u 0 100n
set wr_singlescale
set wr_vecnames
wrdata dnl.dat {logic}
.endc
.end""")


if __name__ == "__main__":
    main()
