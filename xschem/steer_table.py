"""trip_steer device table, gate by gate. xschem/steer_sheet.py types it out as the schematic."""
N = dict(w=0.3, l=0.13)     # logic NMOS: shortest L leaks least
P = dict(w=0.5, l=0.3)      # logic PMOS: L 0.3u cuts off-leakage 8x against 0.13u
OFF_CAP = 11.4e-6            # side of each hold-off MIM
PORTS = ("vdd vss pd_in a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 cmp ihold pd pdb hold en_a en_an en_b en_bn "
         "sa5 sa4 sa3 sa2 sa1 sa0 da5 da4 da3 da2 da1 da0 sb5 sb4 sb3 sb2 sb1 sb0 db5 db4 db3 db2 db1 db0 out vgl ioff").split()
devs = []      # (name, kind, pins dict, params dict)
groups = []    # (title, comment, [device names])

def nmos(name, d, g, s, w=None, l=None, ng=1):
    devs.append((name, "n", dict(D=d, G=g, S=s, B="vss"), dict(w=w or N["w"], l=l or N["l"], ng=ng))); return name
def pmos(name, d, g, s, w=None, l=None, ng=1):
    devs.append((name, "p", dict(D=d, G=g, S=s, B="vdd"), dict(w=w or P["w"], l=l or P["l"], ng=ng))); return name
def cap(name, top, bot, w, l):
    devs.append((name, "c", dict(c0=top, c1=bot), dict(w=w, l=l))); return name

def inv(name, a, y, wn=None, wp=None, ln=None, lp=None):
    return [pmos(f"P{name}", y, a, "vdd", wp, lp), nmos(f"N{name}", y, a, "vss", wn, ln)]
def nor2(name, a, b, y, wn=None, wp=None, lp=None):
    m = f"{name.lower()}_m"
    return [pmos(f"P{name}A", m, a, "vdd", wp, lp), pmos(f"P{name}B", y, b, m, wp, lp),
            nmos(f"N{name}A", y, a, "vss", wn), nmos(f"N{name}B", y, b, "vss", wn)]
def nand2(name, a, b, y, wn=None, wp=None):
    m = f"{name.lower()}_m"
    return [pmos(f"P{name}A", y, a, "vdd", wp), pmos(f"P{name}B", y, b, "vdd", wp),
            nmos(f"N{name}A", y, a, m, wn), nmos(f"N{name}B", m, b, "vss", wn)]
def enable(name, a, partner, y, wn=None, wp=None):
    """y = not (a and (partner or hold) or pd)"""
    m, n, k = f"{name.lower()}_m", f"{name.lower()}_n", f"{name.lower()}_k"
    return [pmos(f"P{name}A", m, a, "vdd", wp), pmos(f"P{name}B", k, partner, "vdd", wp), pmos(f"P{name}H", m, "hold", k, wp),
            pmos(f"P{name}D", y, "pd", m, wp),
            nmos(f"N{name}A", y, a, n, wn), nmos(f"N{name}B", n, partner, "vss", wn), nmos(f"N{name}H", n, "hold", "vss", wn),
            nmos(f"N{name}D", y, "pd", "vss", wn)]
def rx_nor(name, a, y):
    top, mid = f"{name.lower()}_s", f"{name.lower()}_m"
    # The restorer PR is gated by the input, not by the second NOR: a keeper in that loop folded the
    # operating point's gmin path whatever its size. At an input 0.24 V under vdd PR leaks under 1 nA.
    return [pmos(f"P{name}D", top, top, "vdd", 0.6, 1.0), pmos(f"P{name}A", mid, a, top, 0.6, 1.0),
            pmos(f"P{name}R", mid, a, "vdd", 0.15, 4.0), pmos(f"P{name}B", y, "pd", mid, 0.3, 0.5),
            nmos(f"N{name}A", y, a, "vss"), nmos(f"N{name}B", y, "pd", "vss")]
def xor2(name, a, b, y):
    an, bn, pu = f"{name.lower()}_an", f"{name.lower()}_bn", f"{name.lower()}_pu"
    d1, d2 = f"{name.lower()}_d1", f"{name.lower()}_d2"
    return (inv(f"{name}A", a, an) + inv(f"{name}B", b, bn) +
            [pmos(f"P{name}1", pu, a, "vdd", 0.3), pmos(f"P{name}2", pu, b, "vdd", 0.3),
             pmos(f"P{name}3", y, an, pu, 0.3), pmos(f"P{name}4", y, bn, pu, 0.3),
             nmos(f"N{name}1", y, a, d1), nmos(f"N{name}2", d1, b, "vss"),
             nmos(f"N{name}3", y, an, d2), nmos(f"N{name}4", d2, bn, "vss")])

# power-down receiver
groups.append(("pd receiver", "pd_in may sit 0.24 V under vdd. The diode drops the source of PRX below pd_in, so PRX is off in power-down, and the keeper restores the full level once pd is low.",
    [pmos("PRXD", "rx_s", "rx_s", "vdd", 0.15, 1.0), pmos("PRX", "pd_inb", "pd_in", "rx_s", 0.15, 1.0),
     pmos("PRXK", "pd_inb", "pd", "vdd", 0.15, 1.0), nmos("NRX", "pd_inb", "pd_in", "vss", 0.6, 0.13)]))
groups.append(("pd, pdb drivers", "pd and pdb go to every block clamp",
    inv("PD", "pd_inb", "pd", wp=0.6) + inv("PDB", "pd", "pdb", wp=0.6)))

# code receivers
# The switch drivers run from vgl with their wells on it, so no ladder gate rises above the rail.
# Inputs at vdd or vss keep their PMOS fully off or on, and vgl is at vss in power-down.
def rail_nor2(name, a, b, y):
    middle = f"{name.lower()}_m"
    for device, drain, gate, source in ((f"P{name}A", middle, a, "vgl"), (f"P{name}B", y, b, middle)):
        devs.append((device, "p", dict(D=drain, G=gate, S=source, B="vgl"), dict(w=P["w"], l=P["l"], ng=1)))
    return [f"P{name}A", f"P{name}B", nmos(f"N{name}A", y, a, "vss"), nmos(f"N{name}B", y, b, "vss")]

for bus, s, d in (("a", "sa", "da"), ("b", "sb", "db")):
    for i in range(5, -1, -1):
        s_logic, d_logic = f"{s}{i}_logic", f"{d}{i}_logic"
        groups.append((f"{bus}{i} receiver", "",
            rx_nor(f"{d.upper()}{i}", f"{bus}{i}", d_logic) + nor2(f"{s.upper()}{i}", d_logic, "pd", s_logic, wp=0.3, lp=0.5)
            + rail_nor2(f"{s.upper()}{i}R", d_logic, "pd", f"{s}{i}") + rail_nor2(f"{d.upper()}{i}R", s_logic, "pd", f"{d}{i}")))

# decision
groups.append(("tie-offs", "Two separate tie nets, one per XOR gate",
    [nmos("NTIEBUF", "tie_buf", "vdd", "vss"), pmos("PTIEINV", "tie_inv", "vss", "vdd")]))
groups.append(("cmp receiver", "", inv("CMPN", "cmp", "cmp_n") + inv("CMPP", "cmp_n", "cmp_p")))

# held_n = not (cmp_p and take or cmp_g and (busy or cmp_p)). The cmp_p and cmp_g term keeps
# the latch free of a glitch while take and busy change over.
groups.append(("hold-off latch", "",
    [pmos("PLATD", "lat_p1", "cmp_p", "vdd"), pmos("PLATE", "lat_p1", "take", "vdd"),
     pmos("PLATA", "held_n", "cmp_g", "lat_p1"), pmos("PLATB", "lat_p2", "busy", "lat_p1"),
     pmos("PLATC", "held_n", "cmp_p", "lat_p2"),
     nmos("NLATA", "held_n", "cmp_g", "lat_n1"), nmos("NLATB", "lat_n1", "busy", "vss"),
     nmos("NLATC", "lat_n1", "cmp_p", "vss"), nmos("NLATD", "held_n", "cmp_p", "lat_n2"),
     nmos("NLATE", "lat_n2", "take", "vss")]))
groups.append(("decision gate", "", nor2("CMPG", "held_n", "hold", "cmp_g")))
groups.append(("XOR as buffer", "", xor2("XBUF", "cmp_g", "tie_buf", "x_buf")))
groups.append(("XOR as inverter", "", xor2("XINV", "cmp_g", "tie_inv", "x_inv")))
groups.append(("ladder enables", "",
    enable("ENA", "x_buf", "en_an", "en_a", wn=0.45) + enable("ENAN", "x_inv", "en_a", "en_an", wn=0.45)
    + enable("ENB", "x_inv", "en_bn", "en_b", wn=0.45) + enable("ENBN", "x_buf", "en_b", "en_bn", wn=0.45)))
groups.append(("output buffer", "", inv("OUT1", "en_b", "out_n") + inv("OUT2", "out_n", "out")))

# decision hold-off
groups.append(("hold-off timers", "",
    [pmos("PSTLO", "off_lo", "x_buf", "ioff"), nmos("NRSTLO", "off_lo", "x_buf", "vss", 1.0, 0.13),
     pmos("PCLR", "off_lo", "pdb", "vdd"), cap("COFFLO", "off_lo", "vss", OFF_CAP, OFF_CAP),
     pmos("PSTHI", "off_hi", "x_inv", "ioff"), nmos("NRSTHI", "off_hi", "x_inv", "vss", 1.0, 0.13),
     cap("COFFHI", "off_hi", "vss", OFF_CAP, OFF_CAP)]))
groups.append(("hold-off detector", "",
    inv("DLO", "off_lo", "run_lo", wp=3.0) + inv("DHI", "off_hi", "run_hi", wp=3.0)
    + nand2("TAKE", "run_lo", "run_hi", "take") + inv("BUSY", "take", "busy")))

# wake hold
groups.append(("wake hold timer", "",
    [nmos("NRST", "ihold", "pd", "vss", 0.5, 0.13), cap("CHOLD", "ihold", "vss", 22.5e-6, 22.5e-6)]
    + [pmos("PDET1", "det_n", "ihold", "vdd", 1.0, 0.5), nmos("NDET1A", "det_n", "ihold", "det_m", 0.15, 0.13),
       nmos("NDET1B", "det_m", "ihold", "vss", 0.15, 0.13)]
    + inv("DET2", "det_n", "det") + nand2("HOLD", "det", "pdb", "hold", wn=0.6, wp=0.6)))
groups.append(("supply ramp detector", "",
    [cap("CRAMP", "ramp", "vdd", 16e-6, 16e-6), nmos("NRAMPD", "ramp", "ramp", "vss", 0.15, 0.13),
     nmos("NRAMP", "ihold", "ramp", "ramp_arm", 15.0, 0.13, ng=5), nmos("NARM", "ramp_arm", "hold", "vss", 3.0, 0.13),
     nmos("NRAMPCLR", "ramp", "pd", "vss")]))

def spice(name="trip_steer", over={}):
    out = [f".subckt {name} " + " ".join(PORTS)]
    for n, k, pins, par in devs:
        par = dict(par); par.update(over.get(n, {}))
        if k == "c":
            out.append(f"X{n} {pins['c0']} {pins['c1']} cap_cmim w={par['w']} l={par['l']} m=1")
        else:
            model = "sg13_lv_nmos" if k == "n" else "sg13_lv_pmos"
            out.append(f"X{n} {pins['D']} {pins['G']} {pins['S']} {pins['B']} {model} w={par['w']}u l={par['l']}u ng={par['ng']} m=1")
    out.append(".ends")
    return "\n".join(out) + "\n"

