# descant-trip

descant-trip is the decision stage of an optical remote-control receiver on IHP SG13G2: a
current-mode Schmitt trigger whose trip points, +αI_REF and −βI_REF, are set by two 6-bit
MOSFET-only current dividers, with α = (a+1)/64 and β = (b+1)/64. It runs from one supply of 1.08 to
1.32 V, takes I_REF = 1 uA, and is power-cycled with the receiver. It is transistor-level IP built from
sg13_lv devices and the kit's MIM capacitors, after "A Digitally Programmable Analog Current Schmitt
Trigger" (sections 2 and 3).

```
 iref ─►[trip_bias]── sink ia ──► ladder A feed (or vbuf when idle)
   pd ─►│          ── source ib ─► ladder B feed (or vbuf when idle)
        │          ── bias ──► buf, A1, A2, wake hold
 [trip_vbias]─ vbias ─►[trip_buf]─ vbuf ─┬─► dump lines A, B
                                         └─► A1 (+)
 in (N1) ─┬─ sum lines A, B                                  [trip_core]: ladders, feed steering, M1
  5 pF pd ├─► A1 (−) ──── A1 ─── n2 ─┬─► A2 (−)
          ├─ M1 (N1–N2, gate vdd) ───┤
          ├─ C_f (N1–N2, MIM) ───────┘
          ├─ park switch to vss (hold)
          └─► A2 (+)    A2 ─ cmp ─►[trip_steer]─► en_a, en_b, out
```

While `out` is low, ladder A sinks αI_REF from N1, so `out` rises when the photocurrent exceeds
+αI_REF. Ladder B then sources βI_REF into N1, and `out` falls only when the current drops below
−βI_REF. A1 holds N1 at V'_BIAS through M1, and A2 reads the sign of the current in M1 from N2 − N1.

## Results

Worst value at each corner, from the schematic (leaf netlists with estimated wire loads at the top
level). Nothing is drawn or extracted yet. The figures come from `signoff run signoff/trip.toml`, run
by `.ci/run` (`make check`) in a fresh clone of commit COMMIT, and the table was made from that run's
values with `python3 measure/results.py`. Corners: tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot
(1.08 V, 85 C), ff_hot (1.32 V, 85 C).

RESULTS_TABLE

The last line of that run is SIGNOFF OPEN: everything that failed is on the pending list. Two rows are
missed on transistors. The hysteresis width at ff_hot reads -100% because the output gives a 13 ns
runt pulse at each trip on the 1 nA/us ramp, and ladder A's feed sink keeps only 93 mV of V_DS at
ss_hot. The Verilog-A model, the control logic and the drawn core are not built, so their rows are
open too. `signoff/pending` has every open item with its figure and reason, and `make check` prints it.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 1 uA into the pin; cut by an NMOS in power-down, so the pin rests at vdd |
| in | analog | photodiode current, positive into the pin; parked at vss in power-down |
| pd | in | power-down, active high |
| a[5:0], b[5:0] | in | codes of α and β, changed only in power-down |
| out | out | decision; low in power-down and for about 2 us after it |

pd and the codes may come from a digital supply of 1.08 to 1.32 V that is not tied to vdd; every input
is received by a gate on vdd.

## Commands

    make demo     # the whole circuit at typical: hysteresis loop at α = β = 1/2, trips printed, PNG in build/demo
    make check    # netlists from source, pytest, signoff run on each configuration, then signoff/pending

`make check` is the test command, and `.ci/run` installs what it uses and calls it. CI_TIME

The project needs `signoff`, the sign-off command installed on the machine, as well as ngspice 45,
xschem and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols (`trip_mocd` and `trip_core` are typed out by `unit_cells.py`) |
| `spice/trip_top.spice` | the top level above the leaves, with estimated wire loads |
| `benches/` | ngspice decks, one per bench, and their shared fixtures |
| `measure/` | Python measurement code that the benches call, and the datasheet plots |
| `tests/` | pytest for the measurement code, with inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits (a copy, never edited) and the pending list |
| `doc/` | datasheet, design review and design notes |
