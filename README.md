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
        │          ── bias ──► buf, A1, A2, wake hold, hold-off, trip_rail
 [trip_vbias]─ vbias ─►[trip_buf]─ vbuf ─┬─► dump lines A, B
                                         ├─► A1 (+)
                                         └─►[trip_rail]─ vgl ─► every ladder gate
 in (N1) ─┬─ sum lines A, B                                  [trip_core]: ladders, feed steering, M1
  5 pF pd ├─► A1 (−) ──── A1 ─── n2 ─┬─► A2 (−)
          ├─ M1 (N1–N2, gate vdd) ───┤
          ├─ C_f (N1–N2, MIM) ───────┘
          ├─ park switch to vss (pd)
          └─► A2 (+)    A2 ─ cmp ─►[trip_steer]─► en_a, en_b, code switches (on vgl), out
```

While `out` is low, ladder A sinks αI_REF from N1, so `out` rises when the photocurrent exceeds
+αI_REF. Ladder B then sources βI_REF into N1, and `out` falls only when the current drops below
−βI_REF. A1 holds N1 at V'_BIAS through M1, and A2 reads the sign of the current in M1 from N2 − N1.
Each edge of `out` holds the decision for about 0.5 us while the ladder swap reaches A2. The ladder
gates sit on a rail about 0.5 V above V'_BIAS, so the thin oxide tunnels little and the 5.8 um² units
can match. The core (both ladders, their feed switches and M1) is drawn common-centroid in Magic and
simulated from its extraction in every whole-circuit bench.

## Results

Worst value at each corner. The core (both ladders, their feed switches and M1) is simulated from its
extracted layout (capacitance only) in every whole-circuit bench, and the other blocks from their
schematics with estimated wire loads between blocks. The figures come from `signoff run
signoff/trip.toml`, run by `.ci/run` (`make check`) in a fresh clone of commit 86126b2, and the
table was made from that run's values with `python3 measure/results.py`. Corners: tt (1.20 V, 27 C),
ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C), ff_cold (1.32 V, -40 C).

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| Wrong edges, whole circuit | 0 | 0 | 0 | 0 | 0 | 0 | trip_core extracted, other blocks schematic |
| Hysteresis width error (% of I_REF) | 0.208 | 0.142 | 0.174 | 0.634 | 0.433 | ±3 | trip_core extracted, other blocks schematic |
| Centre shift, sigma of 30 samples (% of I_REF) | 1.78 |  |  |  |  | 4 | trip_core extracted, other blocks schematic |
| Ladder A worst DNL (LSB) | 0.058 | 0.207 | 0.0654 | 0.116 | 0.0633 | 0.5 | trip_core extracted, other blocks schematic |
| Ladder B worst DNL (LSB) | 0.0187 | 0.201 | 0.042 | 0.118 | 0.0038 | 0.5 | trip_core extracted, other blocks schematic |
| Upper trip move at 20 kHz (% of αI_REF) | 5.24 | 5.21 | 7.45 | 5.33 | 3.81 | 10 | trip_core extracted, other blocks schematic |
| Lower trip move at 20 kHz (% of βI_REF) | 5.71 | 5.69 | 7.89 | 5.84 | 4.19 | 10 | trip_core extracted, other blocks schematic |
| Wake to a correct decision (us) | 2.27 | 2.68 | 2.6 | 1.95 | 1.87 | 5 | trip_core extracted, other blocks schematic |
| Wake at 0.9 of a trip (us) | 2.81 | 2.22 | 3.14 | 2.5 | 2.2 | 5 (own row) | trip_core extracted, other blocks schematic |
| Wake 5 and 20 us after a 1 us supply ramp under pd (us) | 2.2 | 2.84 | 2.78 | 1.98 | 1.87 | 5 (own row) | trip_core extracted, other blocks schematic |
| Active supply current (uA) | 47.3 |  |  |  |  | 80 at tt | trip_core extracted, other blocks schematic |
| Power-down current (nA) |  |  |  | 47 |  | 100 at ff_hot | trip_core extracted, other blocks schematic |
| A1 loop phase margin, worst code (deg) | 70.9 | 77 | 78.8 | 65.9 | 62.5 | ≥ 50 | trip_core extracted, other blocks schematic |
| Buffer phase margin, worst code (deg) | 84.1 | 93.4 | 86.3 | 74.7 | 83.7 | ≥ 50 | trip_core extracted, other blocks schematic |
| Ladder A feed sink V_DS (mV) | 221 | 165 | 167 | 278 | 278 | ≥ 100 (own row) | trip_core extracted, other blocks schematic |
| trip_bias reference loop phase margin (deg) | 65.2 | 68.4 | 68.1 | 79.3 | 60.1 | ≥ 50 (own row) | trip_core extracted, other blocks schematic |
| trip_bias copy loop phase margin (deg) | 67.5 | 70.2 | 72.8 | 64 | 63.6 | ≥ 50 (own row) | trip_core extracted, other blocks schematic |
| Worst trip error, dnl crossings (% of I_REF) | 0.395 | 1.33 | 0.497 | 1.05 | 0.69 | 1.56 (own row) | trip_core extracted, other blocks schematic |
| Shortest decision hold-off (us) | 0.52 | 0.53 | 0.541 | 0.5 | 0.486 | ≥ 0.25 (own row) | trip_core extracted, other blocks schematic |
| Longest decision hold-off (us) | 0.523 | 0.533 | 0.546 | 0.501 | 0.515 | 0.6 (own row) | trip_core extracted, other blocks schematic |
| Extra edges, noisy slow crossings at codes 31 and 63 | 0 | 0 | 0 | 0 | 0 | 0 (own row) | trip_core extracted, other blocks schematic |
| Edges before the input, after a supply ramp | 0 | 0 | 0 | 0 | 0 | 0 (own row) | trip_core extracted, other blocks schematic |
| First trips after a supply ramp, error (LSB) | 0.171 | 0.49 | 0.276 | 0.513 | 0.292 | 1 (own row) | trip_core extracted, other blocks schematic |
| First trips after a code write by trip_ctrl, error (LSB) | 0.2 | 0.618 | 0.304 | 0.282 | 0.263 | 1 (own row) | trip_core extracted, other blocks schematic |
| Wrong edges with trip_ctrl in the loop | 0 | 0 | 0 | 0 | 0 | 0 (own row) | trip_core extracted, other blocks schematic |
| Code changes while awake, trip_ctrl in the loop | 0 | 0 | 0 | 0 | 0 | 0 (own row) | trip_core extracted, other blocks schematic |
| Model against transistors, 20 kHz trip move (points) | 0.734 | 0.754 | 1.11 | 0.769 | 0.302 | 2 | model and transistors (trip_core extracted) |
| Code pairs swept by the model | 4096 | 4096 | 4096 | 4096 | 4096 | 4096 | model |
| Worst trip error of the model over 4096 pairs (% of I_REF) | 0.35 | 1.45 | 0.35 | 1.55 | 0.75 | 1.56 (own row) | model |
| Trip move at 50 kHz, model (% of αI_REF) | 12.5 | 12.4 | 17.1 | 12.8 | 9.67 | 10 (stretch) | model |

The drawn core on its own (`signoff run signoff/trip_core.toml`, same run) is clean in DRC and LVS,
covers 6651 um², and its worst DNL over the 64 codes of either ladder, with the sum and dump lines
held at one potential, is 0.095 LSB (ff_hot). Over 30 mismatch samples at tt, of the core alone with
its lines held the same way, the worst DNL has a median of 0.150 LSB, a maximum of 0.320 LSB and
0.354 LSB at 3 sigma (limit 0.5).

![Hysteresis loop at tt](doc/plots/hysteresis_tt.png)

The loop above is the hyst bench at tt from the same run (`make plots`). That run of
signoff/trip.toml ended SIGNOFF PASS, with the stretch row of the model's 50 kHz move printed as
missed, and signoff noted that the innoise bench at ss_cold reached its operating point through
ngspice's transient fallback. The trip_core run ended SIGNOFF PASS.
`signoff/pending` has every open item with its figure and reason, and `make check` prints it.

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

    python3 -m pip install -r requirements.txt   # numpy, pytest and matplotlib
    make demo     # the whole circuit at typical: hysteresis loop at α = β = 1/2, trips printed, PNG in build/demo
    make check    # netlists and layout from source, pytest, kit-rule script, signoff run on each configuration, then signoff/pending

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges and
writes doc/crossings.md, and `make layout` draws the core into build/layout.

`make check` is the test command, and `.ci/run` installs what it uses and calls it. On 8 cores the
whole `make check` took 3,673 s in the run of 86126b2 (the signoff run of signoff/trip.toml 3,370 s
of spec and 274 s of faults, with signoff/trip_core.toml beside it), far above the target of 30
minutes. The run of 18da524 took 1,951 s. Of the benches, only powerup was added between the two,
and its five runs took about 1,040 s of the 26,200 s summed over every run of the spec (each from
its start to its log's last write); the rest of the rise was not traced. This is an open item in signoff/pending.

The project needs `signoff`, the sign-off command installed on the machine, as well as ngspice 45
(with d_cosim and its Icarus shim), xschem, Magic, netgen, KLayout with its Python module
(`PYTHON_EXE`), OpenVAF for the Verilog-A model, Icarus Verilog (iverilog, vvp) for the control
logic, Yosys and OpenROAD with the stock OpenROAD flow (`FLOW_HOME`, by default /opt/orfs/flow) for
its layout, and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols (`trip_mocd` and `trip_core` are typed out by `unit_cells.py`, `trip_steer` by `steer_sheet.py`) |
| `spice/trip_top.spice` | the top level above the leaves, with estimated wire loads between blocks |
| `layout/` | the Magic Tcl script that draws the core, the kit-rule script (LU.b and wide-metal spacing) and the layout picture |
| `crossings/` | configurations for `make crossings` |
| `benches/` | ngspice decks, one per bench, and their shared fixtures |
| `measure/` | Python measurement code that the benches call, and the datasheet plots |
| `model/` | the Verilog-A model of trip_top (`make model` compiles it with OpenVAF) and the model bench's script and decks |
| `tests/` | pytest for the measurement code and the kit-rule script, with inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (`trip`, kind models; `trip_core`, kind analog), the locked limits (a copy, never edited) and the pending list |
| `rtl/` | trip_ctrl, the control logic in SystemVerilog |
| `tb/` | the logic's testbench around a behavioural trip_top, its reset test, and the host used by the cosim bench |
| `flow/` | the script and constraints that take trip_ctrl through the stock OpenROAD flow |
| `doc/` | datasheet, model description, design review and design notes |
