#!/usr/bin/env python3
"""Types out benches/dnl.sp (python3 benches/dnl_deck.py > benches/dnl.sp)."""

SLOT = 8.0       # us per code
START = 8.0      # us, first slot of ladder A, after the wake hold
EDGE = 0.002     # us, code edges
SAFE = 0.6       # uA, input held here while a code changes, beyond the other trip
FAST = 0.05      # uA, the slow ramp starts this far inside the trip
PAST = 0.03      # uA, and ends this far past it


def word(name, sweep_start, fixed=31):
    """PWL of each bit: code counts 0..63 from sweep_start, fixed before and after."""
    codes = [(0.0, fixed)]
    for code in range(64):
        codes.append((sweep_start + code * SLOT, code))
    codes.append((sweep_start + 64 * SLOT, fixed))
    lines = []
    for bit in range(5, -1, -1):
        points = []
        level = (fixed >> bit) & 1
        points.append(f"0 {{{level}*dvdd}}")
        for when, code in codes[1:]:
            new = (code >> bit) & 1
            if new != level:
                points.append(f"{when:g}u {{{level}*dvdd}} {when + EDGE:g}u {{{new}*dvdd}}")
                level = new
        lines.append(f"v{name}{bit} d{name}{bit} 0 pwl({' '.join(points)})\nr{name}{bit} d{name}{bit} {name}{bit} 2k")
    return "\n".join(lines)


def signal(sweep_a, sweep_b):
    points = [(0.0, -SAFE)]
    for code in range(64):
        t = sweep_a + code * SLOT
        trip = (code + 1) / 64
        points += [(t + 1, -SAFE), (t + 2.5, trip - FAST), (t + 6.5, trip + PAST), (t + SLOT, -SAFE)]
    points += [(sweep_b - 2, -SAFE), (sweep_b - 1, SAFE)]
    for code in range(64):
        t = sweep_b + code * SLOT
        trip = -(code + 1) / 64
        points += [(t + 1, SAFE), (t + 2.5, trip + FAST), (t + 6.5, trip - PAST), (t + SLOT, SAFE)]
    return " ".join(f"{t:g}u {value:.6g}" for t, value in points)


def main():
    sweep_a = START
    sweep_b = START + 64 * SLOT + 8
    stop = sweep_b + 64 * SLOT + 1
    logic = ("v(sig) v(out) v(pd) v(vdd) v(dvdd) v(sweep) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) "
             "v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)")
    print(f"""* dnl: each ladder through its 64 codes, trips from the output edges on 20 nA/us ramps
* Typed out by benches/dnl_deck.py. A code changes while the input sits {SAFE} uA beyond the
* other trip, so no switch charge can flip the state, then the input ramps through the trip.
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={{2.4-vdd}}

vsupply vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
vdigital dvdd 0 {{dvdd}}
xiref vddb 0 irefb iref_source
viref irefb iref 0

* photodiode signal in uA; sweep is 0 while ladder A is stepped, 1 for ladder B
vsig sig 0 pwl({signal(sweep_a, sweep_b)})
xpd in 0 sig photodiode
vsweep sweep 0 pwl(0 0 {sweep_b - 4:g}u 0 {sweep_b - 3.998:g}u 1)

vpd pdd 0 pwl(0 {{dvdd}} 2u {{dvdd}} 2.002u 0)
rpd pdd pd 2k
{word("a", sweep_a)}
{word("b", sweep_b)}

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save {logic}
tran 20n {stop:g}u 0 100n
set wr_singlescale
set wr_vecnames
wrdata dnl.dat {logic}
.endc
.end""")


if __name__ == "__main__":
    main()
