# descant-trip datasheet

descant-trip is a current-mode Schmitt trigger for the decision stage of an optical remote-control
receiver on IHP SG13G2. The photodiode current flows into `in`. The output rises when the current
exceeds +αI_REF and falls when it drops below −βI_REF, with α = (a+1)/64 and β = (b+1)/64 set by two
6-bit MOSFET-only current dividers. It runs from 1.08 to 1.32 V at −40 to 85 °C with I_REF = 1 uA,
and it is built from sg13_lv devices, rppd resistors and MIM capacitors.

## How it works

A1 holds the summing node N1 at V'_BIAS (0.21 to 0.34 V) by driving N2 through M1, an NMOS with its
gate on, so N2 − N1 is the current that the ladders and the photodiode leave over, divided by g1
(about 15 uS at tt). A2 reads its sign. Two matched XOR gates, one wired as a buffer and one as an
inverter, select ladder A while `out` is low and ladder B while it is high. Ladder A sinks αI_REF
from N1 and ladder B sources βI_REF into it, so the selected ladder always pushes N2 the way the
decision went. The feed of the idle ladder is steered into V'_BIAS, which keeps both feed mirrors
saturated, and the feed switches make before they break.

Every edge of `out` starts a decision hold-off of about 0.5 us, timed by a MIM charged from the bias.
During it A2 can move neither `out` nor the ladders, so the swap has time to reach A2 through A1's
loop. That is also the shortest pulse that `out` gives.

The ladders are built of one unit, an sg13_lv NMOS of W = 1.2 um and L = 4.8 um. Leg 5, its two
switches and rung 5 are four units each in series-parallel, which halves their spread, so each
ladder has 37 units. Every ladder gate sits on the rail vgl, which trip_rail holds about 0.5 V above
V'_BIAS with two units in series as a diode, and the code switches are driven from gates on vgl. The
thin oxide tunnels far less at 0.5 V than at vdd, so the unit can be large enough to match. M1 is
one 0.3 um by 4.8 um device, with the W/L of four units in series on a sixteenth of their gate. Each
ladder divides its feed exactly as long as its sum and dump lines sit at one potential, which A1 and
the V_BIAS buffer provide to within A1's offset. A1's random offset holds N1 off V'_BIAS, so over
mismatch the whole circuit's steps, the major carry's most, spread far wider than the core's own,
and on some samples the step from code 31 to 32 is not monotonic. The C_f zero across M1 gives A1's
loop its phase margin with the 5 pF photodiode on N1.

Even at 0.5 V the ladders' 74 units tunnel at ff_hot, and the share of that current that leaves by
the sum lines (about 4.5 nA at codes 0/0 and 16 nA at 63/63) adds to the photocurrent. trip_leak
sinks a matching current from N1. Its replica is one small NMOS with its gate on pdb, which tunnels
about a hundred times more per um² than a unit at vgl, into a diode that a 1:1 mirror copies out of
N1. It follows the ladders over process and temperature but not over the supply, and it is off in
power-down, where its gate is at vss.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 1 uA into the pin from a source of at least 0.5 Gohm; cut in power-down, so the pin rests at vdd |
| in | analog | photodiode current, positive into the pin; parked at vss in power-down |
| pd | in | power-down, active high |
| a[5:0], b[5:0] | in | codes of α and β |
| out | out | decision, low in power-down and during the wake hold |

The wake figures are for the testbench's source, a cascoded PMOS mirror with nothing added on the
pin. The pin discharges from vdd after each release, so capacitance on the iref line delays the
first decision near a trip, and the line should be kept short.

The digital inputs may come from a supply of 1.08 to 1.32 V that is not tied to vdd. Every input is
received by a gate on vdd, and both switches of each ladder pair are driven from gates on vgl.

## Programming and power-down

| a (or b) | α (or β) | Trip (I_REF = 1 uA) |
|---|---|---|
| 0 | 1/64 | 15.6 nA |
| 15 | 1/4 | 250 nA |
| 31 | 1/2 | 500 nA |
| 47 | 3/4 | 750 nA |
| 63 | 1 | 1000 nA |

Codes must change only while pd is high. A code change while running draws a switch gate's charge
from vgl and injects it into N1, and can latch a false edge. After pd falls, `out` stays low and
ladder A stays selected for the wake hold (about 2 us, timed by a MIM capacitor charged from the
bias), so that the biases, vgl, V'_BIAS and N1 settle before the first decision. The first correct
decision comes within 5 us of pd falling.

At power-up the wake hold is held off while vdd rises, so `out` stays low through a supply ramp with
pd low as well. A ramp detector (a MIM from vdd into a diode, mirrored onto the hold timer) clears
the timer while vdd rises faster than about 40 mV/us, and is armed only while the hold runs, so
supply steps in normal operation do not touch it. pd empties the detector, so a release after a ramp
under pd starts a normal wake hold. Hold pd high through the ramp. With pd released 5 us and 20 us
after a 1 us ramp from 0, the first decision came within 2.84 us at every corner (powerup bench, in
the CI run of commit 86126b2). With pd low through the ramp, the wake hold can last far longer than
its 2 us after vdd settles, and decisions come only once it ends.

## Control logic

trip_ctrl is the trigger's control logic, synthesisable SystemVerilog (rtl/trip_ctrl.sv) for the
kit's standard cells on the digital supply of 1.08 to 1.32 V, clocked at 10 MHz. It keeps the two
codes, changes them only under a power-down pulse, sequences power-down from a host enable,
synchronises `out`, and has a production test mode. Its flip-flops sit on their own supply, because
on the analog vdd their leakage alone would exceed the power-down limit.

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 10 MHz clock |
| rst_n | in | 1 | reset, asserted low at once and released on a clock edge |
| write | in | 1 | host write strobe, one clock cycle |
| address | in | 2 | register address |
| write_data | in | 8 | host write data |
| read_data | out | 8 | the addressed register |
| strobe | in | 1 | tester strobe, synchronised inside |
| trip_out | in | 1 | `out` of the trigger, synchronised by two flip-flops |
| pd | out | 1 | power-down of the trigger, high in reset |
| a, b | out | 6 each | applied codes of ladders A and B |
| ready | out | 1 | the trigger has been awake for the wake time with the applied codes |
| decision | out | 1 | `out`, synchronised |

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CONTROL | 0 ENABLE, 1 TEST, 2 TEST_LADDER (0 = A, 1 = B) | read/write | 0 |
| 1 | ALPHA | 5:0 code a | read/write (reads the applied code) | 31 |
| 2 | BETA | 5:0 code b | read/write (reads the applied code) | 31 |
| 3 | STATUS | 0 READY, 1 DECISION, 2 TEST_RESULT | read only | 0 |

After reset pd is high and both codes are 31 (α = β = 1/2). Setting ENABLE releases pd, and READY
rises WAKE_CYCLES later (60 cycles, 6 us, above the 5 us wake of the trigger). Clearing ENABLE raises
pd at once and clears READY.

A write to ALPHA or BETA while enabled raises pd for PD_PULSE_CYCLES (10 cycles, 1 us), applies the
new code half-way through the pulse, so never on an edge of pd, then releases pd and holds READY low
for the wake time. A write while disabled applies the code at once, since pd is already high. The
codes at the trigger therefore never change while it runs. The host should wait for READY before it
reads DECISION.

In test mode (TEST and ENABLE set) every rising edge of `strobe` steps the code of the ladder that
TEST_LADDER names by one, through the same pd pulse, and STATUS.TEST_RESULT takes the decision as
READY rises again. A tester holds a known input current and reads the code at which the decision
flips, which measures that ladder's trip point code by code.

The logic's own figures from the same CI run: the testbench around a behavioural trip_top, the reset
test in Icarus, and the stock OpenROAD flow, timed at the slow (1.08 V, 125 °C) and fast (1.32 V,
−40 °C) standard-cell corners with a 5 % derate.

| Control logic | Value | Limit |
|---|---|---|
| Failures of the logic testbench | 0 | 0 |
| Outputs unknown after reset (Icarus) | 0 | 0 |
| Routing violations after the stock flow | 0 | 0 |
| Worst setup slack, slow and fast corners, 5 % derate (ns) | 58.53 | ≥ 0 |
| Worst hold slack, slow and fast corners, 5 % derate (ns) | 0.098 | ≥ 0 |

## Characteristics

Worst value at each corner from `signoff run signoff/trip.toml` as run by `.ci/run` in a fresh clone
of commit 86126b2 (table by `python3 measure/results.py`, plots by `make plots` with RUN set to that
run's spec folder). The core is simulated from its extracted
layout and the other blocks from their schematics, as the last column says.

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

The centre shift is the sigma of 30 fixed-seed mismatch samples at tt. The dnl bench reads each
ladder at its trip points, at codes 0, 1 to 32 and the checks 31 and 63, and builds the 64 levels from
the bit weights and a fitted sum-to-dump term (the note on the dnl bench explains why the plain sums
do not add up). The trip error is the worst of its 18 slow crossings. Other figures from the same
run: the shortest pulse of out in the func bench (tt 83.3 us, ss_cold 82.9 us, ss_hot 83.2 us,
ff_hot 83.3 us, ff_cold 83.3 us), the decision hold-off (0.49 to 0.55 us over the corners) and the
DNL of the drawn core alone with its sum and dump lines held at one potential (0.095 LSB at ff_hot;
over 30 mismatch samples at tt a median of 0.150, a maximum of 0.320 and 0.354 LSB at 3 sigma, from
`signoff run signoff/trip_core.toml`).

![Hysteresis loop at tt, alpha = beta = 1/2](plots/hysteresis_tt.png)

Each ladder's DNL against code at tt, from the dnl bench of the same run (the 64 levels rebuilt from
its readings at nine codes):

![DNL of ladders A and B against code at tt](plots/ladders_dnl_tt.png)

A wake at tt from the wake bench of the same run, with the input held at +1.5 I_REF. `out` stays low
through the wake hold and rises at the first decision, about 2.3 us after pd falls:

![Wake from power-down at tt](plots/wake_tt.png)

## Behavioural model

`model/trip.va` is a Verilog-A model of the whole trigger for runs that would take too long on
transistors, such as all 4096 code pairs or the trip move over frequency. It has no events and no
stored state: A1 is one pole, M1 and C_f close its loop, A2 is a pole and a steep tanh decision, and
the decision steers two ladder currents, each an offset, six bit weights and a sum-to-dump term. Its
parameters are fitted at each corner from block runs of the transistor circuit with the core
extracted, and doc/model.md gives its equations. The model bench then runs the model and the
transistors on the sine20k bench's stimulus and compares their trip moves.

The model bench fits these parameters at each corner and prints the figures below, from the same
CI run (`python3 measure/results.py`). The moves are at α = β = 1/2, peak 1.5·I_REF.

| Model | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| V'_BIAS (mV) | 271 | 207 | 232 | 336 | 316 |
| A1 offset (mV) | 0.0416 | 0.309 | 0.0928 | -0.311 | 0.0193 |
| A1 DC gain (dB) | 62.6 | 62.9 | 59.1 | 63.5 | 64.2 |
| A1 gain-bandwidth (MHz) | 41.8 | 47.7 | 33 | 36.9 | 60.9 |
| g1 (uS) | 15.6 | 18.1 | 9.73 | 13.7 | 25.6 |
| C_f (pF) | 1.15 | 1.26 | 1.26 | 1.03 | 1.03 |
| C_f/g1 (ns) | 73.5 | 69.5 | 130 | 75.5 | 40.3 |
| A2 offset (mV) | 0.0459 | 0.0566 | 0.0641 | -0.00814 | 0.0331 |
| A2 pole at the sine's N2 slope (ns) | 68.5 | 70.7 | 65.6 | 69.8 | 68.3 |
| Ladder A fit, worst residual (LSB) | 0.000661 | 0.00274 | 0.00596 | 0.000205 | 0.00019 |
| Ladder B fit, worst residual (LSB) | 4.82e-05 | 7.48e-05 | 8.49e-05 | 0.000202 | 3.75e-05 |
| Upper move at 20 kHz, model (% of αI_REF) | 4.98 | 4.93 | 6.78 | 5.08 | 3.9 |
| Upper move at 20 kHz, transistors (% of αI_REF) | 5.24 | 5.21 | 7.45 | 5.33 | 3.81 |
| Lower move at 20 kHz, model (% of βI_REF) | 4.98 | 4.94 | 6.78 | 5.07 | 3.89 |
| Lower move at 20 kHz, transistors (% of βI_REF) | 5.71 | 5.69 | 7.89 | 5.84 | 4.19 |
| Agreement (points) | 0.734 | 0.754 | 1.11 | 0.769 | 0.302 |
| Worst trip error over 4096 pairs (% of I_REF) | 0.35 | 1.45 | 0.35 | 1.55 | 0.75 |
| Move at 50 kHz (% of αI_REF) | 12.5 | 12.4 | 17.1 | 12.8 | 9.67 |

The map below is the model's trip error over all 4096 pairs at tt, and the plot after it the
model's trip move against frequency at α = β = 1/2 with the transistors' at 20 kHz.

![Trip error of the model over the 4096 code pairs at tt](plots/model_map_tt.png)

![Trip move against frequency, model and transistors, tt](plots/model_moves_tt.png)

## Area

The drawn core covers 6651 um² (122.5 um by 54.3 um), from signoff's trip_core.area_um2 in the CI run of
commit 86126b2. More than half of it is the bank of Metal2 tracks below the array, one track per net.

The other analog blocks are not drawn. `python3 measure/area.py` estimates each from its netlist:
every transistor and resistor with its contacts and ends, doubled for wells, ties and wiring, and
every MIM once. The same estimate gives the core 2370 um² against the 6651 um² drawn, so the
estimates are lower bounds rather than forecasts.

| Block | Estimate (um²) |
|---|---|
| trip_bias | 1552 |
| trip_vbias | 78 |
| trip_rail | 43 |
| trip_leak | 57 |
| trip_buf | 2734 |
| trip_a1 | 2030 |
| trip_a2 | 979 |
| trip_steer | 2091 |
| Undrawn blocks in all | 9564 |
| trip_core, drawn | 6651 |
| Analog IP | about 16200 |

The control logic, placed and routed by the stock OpenROAD flow (the `flow` bench of the same CI
run), takes a die of 16207 um² with 5688 um² of standard cells, at a core utilisation of 50 %.

![Drawn core: 6 by 14 array of units in a ring of dummies, with its track bank below](plots/trip_core_layout.png)

The picture is made by `make layout-plot` from the GDS that `make layout` draws.

## Limitations and open items

- trip_leak's replica follows vdd while the ladders' gate current does not, so at ff, 85 C and
  1.08 V it sinks only about 0.42 of what it sinks at ff_hot, and about 10 nA stays on N1 at codes
  63/63 (trip error 1.06 % in a review run there). After each wake its node settles over a few
  microseconds and sinks a few nA extra from N1, towards out low.
- V'_BIAS is a divider of vdd, so N1 follows the supply, and a supply step or ripple drives a
  current through the photodiode's capacitance that adds to the signal. A fast step across the
  supply range can give a false edge.
- At the smallest codes the input noise approaches the hysteresis, so a slow crossing there may
  give extra edges. This is not simulated.
- A supply step of more than about 40 mV in under 1 us during the wake hold restarts it.
- A1's phase margin comes from a resistor in series with its Miller capacitor, not from the second
  pole at three times the GBW that the plan asked for.
- The two regulating amplifiers in trip_bias take their tail current from a long PMOS whose gate is
  on pd, not from I_REF. Their current sets only their speed, but the block is not biased from I_REF
  alone as the plan intended.
- A1's systematic offset reaches ±0.31 mV at ss_cold and ff_hot (the plan allowed 0.2 mV). Through
  the ladders' sum-to-dump conductance it adds to the trip error there, as does ladder B's feed,
  1.4 % high at ff_hot, so the model's worst trip error over the 4096 pairs at ff_hot sits close to
  1 LSB.
- In test mode TEST_RESULT is taken as READY rises, and `out` always wakes low, so it reads ladder
  A's trip directly. To find ladder B's trip the tester raises the input above the upper trip after
  each step and reads DECISION.
- The model has one A2 delay for both directions and takes the gates and the ladder swap as
  instant, so its moves run up to about 1 point under the transistors'. Its 50 kHz move (a stretch
  goal of 10 %) is missed at every corner but ff_cold, as the delay budget predicts.
