#!/usr/bin/env python3
"""Types out benches/dnl.sp (python3 benches/dnl_deck.py > benches/dnl.sp)."""

# Each bit's weight from a code of its own; 31 and 63 check that the weights add up. The idle
# ladder's code moves the active trip a little, most at codes 31 and 63, and it equals the code
# read (ladder A) or the next one (ladder B), so the checks come first and carry that move
# rather than the weights. No change turns on more than five unit switches at once.
CODES = [63, 31, 0, 1, 2, 4, 8, 16, 32]
LSB = 1 / 64          # uA
WINDOW = 0.03         # uA either side of an ideal trip, crossed at SLOW
SLOW = 0.005          # uA/us
FAST = 0.1            # uA/us for OVERSHOOT either side of a window
OVERSHOOT = 0.1       # uA, so that a trip outside its window is still crossed
SWING = 0.5           # uA/us between the overshoots and the parks
MARGIN = 2.0          # uA from the active trip to the input while a code changes
HOLD = 2.0            # us held at a park after a code change
RELEASE = 2.0         # us, power-down released
FIRST = 8.0           # us, the input leaves its first park
TAIL = 1.0            # us after the last overshoot


def level(code):
    return (code + 1) * LSB


def schedule():
    """Input knots (us, uA), each crossing (direction, ladder, code) and each code change (us, ladder, code)."""
    crossings = []
    for code in CODES:
        crossings.append((+1, "a", code))
        crossings.append((-1, "b", code))
    here = -(level(CODES[0]) + WINDOW + OVERSHOOT)
    now = FIRST
    knots = [(0.0, here), (now, here)]
    changes = []
    codes = {"a": CODES[0], "b": CODES[0]}

    def go(value, rate):
        nonlocal now, here
        if abs(value - here) < 1e-9:
            return
        now = round(now + abs(value - here) / rate, 3)
        here = value
        knots.append((now, here))

    for k, (direction, ladder, code) in enumerate(crossings):
        trip = direction * level(code)
        start = trip - direction * (WINDOW + OVERSHOOT)
        if direction * (start - here) > 0:
            go(start, SWING)
        go(trip - direction * WINDOW, FAST)
        go(trip + direction * WINDOW, SLOW)
        go(trip + direction * (WINDOW + OVERSHOOT), FAST)
        if k + 2 >= len(crossings):
            continue

        # the ladder just crossed is idle, and takes its next code at a park beyond both of its
        # trips and MARGIN beyond the active ladder's trip
        following = CODES[k // 2 + 1]
        active = codes["b" if ladder == "a" else "a"]
        park = max(level(code) + WINDOW + OVERSHOOT, level(following) + WINDOW + OVERSHOOT, MARGIN - level(active))
        go(direction * park, SWING)
        changes.append((now, ladder, following))
        codes[ladder] = following
        now = round(now + HOLD, 3)
        knots.append((now, here))
    knots.append((round(now + TAIL, 3), here))
    return knots, crossings, changes


def word(name, changes):
    """One PWL per bit of a code word, code 0 at the start and 2 ns edges at each change."""
    lines = []
    for bit in range(5, -1, -1):
        value = CODES[0] >> bit & 1
        points = [f"0 {{{value}*dvdd}}"]
        for when, ladder, code in changes:
            if ladder != name:
                continue
            new = code >> bit & 1
            if new != value:
                points.append(f"{when:.3f}u {{{value}*dvdd}} {when + 0.002:.3f}u {{{new}*dvdd}}")
                value = new
        lines.append(f"v{name}{bit} d{name}{bit} 0 pwl({' '.join(points)})\n"
                     f"r{name}{bit} d{name}{bit} {name}{bit} 2k")
    return "\n".join(lines)


def pwl(knots):
    text = [f"{when:.3f}u {value:.6f}" for when, value in knots]
    lines = []
    for start in range(0, len(text), 6):
        lines.append(("vsig sig 0 pwl(" if start == 0 else "+ ") + " ".join(text[start:start + 6]))
    return "\n".join(lines) + ")"


def main():
    knots, crossings, changes = schedule()
    stop = knots[-1][0]
    saved = ("v(sig) v(out) v(pd) v(vdd) v(dvdd) v(in) v(xdut.n2) v(xdut.vbuf) v(xdut.xsplit.vgl) "
             "v(xdut.xsplit.xsteer.busy) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)")
    print(f"""* dnl: each ladder's levels and the trip errors from slow crossings, the idle ladder's code changed while running
* Typed out by benches/dnl_deck.py. Ladder A is read at its upper trip and ladder B at its lower
* trip, where N2 = N1 as at every real decision, at codes {", ".join(str(code) for code in CODES)}: one
* code for each bit's weight, and 31 and 63 to check that the weights add up. Each crossing runs at
* {SLOW * 1000:g} nA/us within {WINDOW * 1000:g} nA of its ideal trip and at {FAST * 1000:g} nA/us for {OVERSHOOT * 1000:g} nA either side, so that a trip
* outside its window is still crossed. Beyond that the input swings at {SWING * 1000:g} nA/us to a park, where
* the ladder just crossed, now idle, takes its next code and the input waits {HOLD:g} us.
* Codes change while the circuit runs, which the product never does. The switch gates draw their
* charge from vgl and their channels from N1 and vbuf, and A1 rings for about 0.5 us after it. At tt
* that kick turned the decision with the input 1.65 uA beyond the active trip, so each park lies
* {MARGIN:g} uA beyond it, and beyond both trips of the idle ladder, so that a turn would be undone at
* once and show as extra edges. vgl settles within 3 us, before the next window.
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={{2.4-vdd}}

vsupply vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
vdigital dvdd 0 {{dvdd}}
xiref vddb 0 irefb iref_source
viref irefb iref 0

* photodiode signal in uA
{pwl(knots)}
xpd in 0 sig photodiode

vpd pdd 0 pwl(0 {{dvdd}} {RELEASE:g}u {{dvdd}} {RELEASE + 0.002:g}u 0)
rpd pdd pd 2k

* codes
{word("a", changes)}
{word("b", changes)}

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save {saved}
tran 20n {stop:.3f}u 0 100n
set wr_singlescale
set wr_vecnames
wrdata dnl.dat {saved}
.endc
.end""")


if __name__ == "__main__":
    main()
