# Verilog-A model of trip_top

The model (`model/trip.va`, module `trip_model`) stands in for the whole trigger where transistor
runs would be too long: all 4096 code pairs, and the trip move over frequency. It has the ports of
`trip_top` and is built from the same loop as the circuit. N1 is the model's `in` pin, so the
bench's photodiode (5 pF) sits on it as on the real circuit. A1 drives an inner N2 through M1 and
C_f, A2 reads N2 − N1 through one pole, and the decision steers the ladder currents back into N1.
The hysteresis is that loop's own positive feedback, so the model has no events and no stored
state. OpenVAF compiles it (`make model` writes build/model/trip.osdi), and `make signoff`, so
also `make check`, builds it first. The planted fault's build runs `make netlists model`.

## Equations

The codes and pd are read as smooth levels, b = ½(1 + tanh((V − V_DD/2)/20 mV)). The `iref` pin is
a 500 kΩ resistor to vss, and the current that enters it scales both ladders:

    I_A = I_iref · (z_A + Σ w_A,k · a_k + κ_A · Q(a) + Σ v_A,k · (b_k − c_k) + λ_A · (Q(b) − Q(c)))

and I_B likewise with a and b swapped. Here c is the idle code at which the ladders were read (31),
and Q(code) is the conductance from a ladder's sum line to its dump line in units, with its feed
open. A1 holds N1 a little off vbuf, so both ladders pass a current ΔV · g_unit · Q from N1 to vbuf
in either state, and that current does not add up by bits. The function `sum_dump` in trip.va works
Q out from the bits of an R-2R ladder of equal units, the same network as the dnl bench's fit. The
idle ladder also moves the reading with its own bits (v_A,k, under 2 nA a bit at ff_hot). For
example, κ_A and λ_A are both −7.3 nA per unit at ff_hot, and Q runs from 0 at code 63 to 0.78 at
code 20 (0.25 at code 31), so ladder B's code alone moves an upper trip there by up to 4 nA through
Q.

A1 is one pole of DC gain A0 and gain-bandwidth f_u around V'_BIAS (vbuf):

    V(N2) = vbuf + H(s) · (vbuf + V_OS1 − V(N1)),   H(s) = A0 / (1 + s · A0 / (2π f_u))

M1 and C_f carry I = g1 · (V(N2) − V(N1)) + C_f · d(V(N2) − V(N1))/dt into N1, and the ladders take
(1 − h) · I_A − h · I_B out of it, where h is the state (0 low, 1 high). A2 is a pole and a sharp
decision:

    τ2 · dx/dt + x = V_OS2 − (V(N2) − V(N1)),   h = (1 − pd) · ½(1 + tanh(x / 10 µV)),   out = V_DD · h

At DC, N2 − N1 = −I_diff/g1 with I_diff = I_in − (1 − h) I_A + h I_B. While h = 0 the state holds
until I_in reaches I_A − g1·V_OS2. The swap to ladder B then pushes I_diff further up, and the loop
gain (α + β)·I_REF / (2 g1 · 10 µV) is at least 60 at every code and corner, so the state snaps to
h = 1. It falls again at −I_B − g1·V_OS2. The finite steepness moves each trip by about
2.5 · g1 · 10 µV toward the centre, 0.4 nA at tt and 0.6 nA at ff_cold.

Under the sine, the delay from the true crossing to the swap is about C_f/g1 from A1's loop plus τ2,
and the trip moves by 2πf·τ·(X_i/α)·cos θ, as in the architecture's budget.

## Parameters

Every parameter is fitted by `model/bench.py` from block runs at the corner that the bench runs
(signoff's header and netlist, so trip_core is the extracted layout), and written to
`model_parameters.spice` in the run folder. None is typed in.

| Parameter | Name in trip.va | Block run |
|---|---|---|
| V'_BIAS | vbuf | operating point of trip_bias, trip_vbias, trip_buf and trip_rail, fed by the bench's I_REF mirror |
| A1 offset | a1_offset | same operating point, A1 closed through 1 GΩ: its inverting input less vbuf |
| A1 DC gain, gain-bandwidth | a1_gain, a1_gbw | AC of the same A1 held open by 1 F, loaded by C_f and 40 fF: gain at 1 Hz and the unity crossing |
| C_f | c_f | the same AC: current of A1's fb pin over the voltage across C_f, median of 1 kHz to 1 MHz |
| g1 | g1 | DC sweep of N2 − N1 over ±2 mV on M1 of the extracted core, N1 at A1's inverting input |
| Ladder A: z_A, w_A,k, κ_A | la_zero, la_bit0 to la_bit5, la_sum_dump | one DC sweep of code a over 64 codes: the extracted core fed by trip_bias's sink, N1 at A1's inverting input, dump lines on vbuf, ladder B idle at code 31 with its feed steered to vbuf, trip_leak in place; least squares over the 64 currents, over the bench's I_REF |
| Ladder B's effect on A: v_A,k, λ_A | la_beside_bit0 to la_beside_bit5, la_beside | one DC sweep of code b over 64 codes with ladder A active at code 31, fitted the same way |
| Ladder B, and A's effect on it | lb_... | the same two sweeps with ladder B active |
| Idle code c of those sweeps | idle_code | the bench's own setting, 31 |
| A2 offset | a2_offset | transient of A2 with its bias, N2 − N1 ramped through ±10 mV down and up at 12 and 20 mV/us: the mean of the falling and rising switch points |
| A2 delay | a2_tau | the same run: half the gap between the switch points over the slope, at each slope, then a line in 1/slope taken at the N2 slope of the 20 kHz sine at that corner's g1 |

Because N1 is held where A1 holds its own inverting input, the ladder readings already carry A1's
offset, through the sum-to-dump terms. a1_offset in the model only sets the level of N1. What the
fits do not explain is printed as `ladder_a_fit_lsb`, `ladder_b_fit_lsb`, `ladder_a_beside_lsb` and
`ladder_b_beside_lsb`, the worst residual over the 64 codes of each sweep. With an offset and six bit
weights alone the residual reached 0.24 LSB at ss_cold and 0.18 LSB at ff_hot, where A1's offset is
largest. A second version took the idle ladder's effect as the sum-to-dump term alone, and put it
at twice what a DC run of the circuit gave at one pair (ff_hot, a = 18, b = 58). With every term
the residuals are under 0.01 LSB, and the model's lower trip at that pair (−936.4 nA)
is within 0.4 nA of the circuit's ladder B current there over I_REF (−936.8 nA).

## The model bench

`signoff sim signoff/trip.toml model --corner CORNER --samples 0` runs `model/bench.py`. It starts
the whole circuit on the sine20k bench's stimulus (its own copy of that deck), makes the block runs
beside it, fits the parameters, and then runs the model:

- on the same stimulus, static trips from the slow ramp and then the 20 kHz sine, for `agree_pp`
  (the larger difference of the two moves against the transistors, in percentage points);
- on sines of the same peak at 5, 10, 50 and 100 kHz, for `open50k_pct` (the larger move at 50 kHz)
  and `model_moves.csv`;
- over every (a, b) pair in one DC sweep for each code a: the input climbs through +αI_REF and falls
  through −βI_REF in 1 nA steps across a window of ±80 nA around the ideal trip, for `pairs` (pairs
  with both trips found), `trip_error_pct` (the worst error against +(a+1)/64 and −(b+1)/64 I_REF)
  and `model_pairs.csv` (a, b, upper and lower trip in uA).

A trip is read halfway between the last point in one state and the first in the other, so it is
good to ±0.5 nA (0.05% of I_REF). Each sweep starts 1.3 uA beyond both trips, where only one state
exists, and nears the window in ten steps. We first stepped straight to the window, and Newton then
landed in the wrong state at some codes. A sweep that changes state more than once, or outside the
window, does not count as a pair. The bench also prints every fitted parameter, the moves of the
model (`upper_move_pct`, `lower_move_pct`) and of the transistors (`top_upper_move_pct`,
`top_lower_move_pct`), and the CPU time of its ngspice runs (`cpu_s`).

The bench `modelmap` runs the same script with `--map`: the block runs, the fit and the 4096 pairs
without any sine, in about 47 s of CPU at tt against about 200 s. The row `model_trip_error` reads its
`trip_error_pct`, so the planted fault, which reruns that row at every corner, stays short.

## Results

The figures below come from `signoff sim signoff/trip.toml model --corner CORNER --samples 0`, run
once at each corner in the worktree at commit 3b661ca. The model's figures are those of the model
with parameters from the schematic blocks and the extracted core, and the transistors' moves are
from the whole circuit with the extracted core. The transistors' moves equal those of the sine20k
bench in the CI run of 3db5212, so the bench's copy of that deck matches it.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Agreement on the 20 kHz move (percentage points) | 0.734 | 0.754 | 1.11 | 0.769 | 0.302 | ≤ 2 |
| Upper move at 20 kHz, model (% of αI_REF) | 4.98 | 4.93 | 6.78 | 5.08 | 3.9 |  |
| Lower move at 20 kHz, model (% of βI_REF) | 4.98 | 4.94 | 6.78 | 5.07 | 3.89 |  |
| Upper move at 20 kHz, transistors (% of αI_REF) | 5.24 | 5.21 | 7.45 | 5.33 | 3.81 |  |
| Lower move at 20 kHz, transistors (% of βI_REF) | 5.71 | 5.69 | 7.89 | 5.84 | 4.19 |  |
| Code pairs with both trips | 4096 | 4096 | 4096 | 4096 | 4096 | ≥ 4096 |
| Worst trip error over the pairs (% of I_REF) | 0.35 | 1.45 | 0.35 | 1.55 | 0.75 | ≤ 1.56 (own row) |
| Larger move at 50 kHz (% of αI_REF) | 12.5 | 12.4 | 17.1 | 12.8 | 9.67 | ≤ 10 (stretch) |
| Larger move at 5 kHz (%) | 1.18 | 1.18 | 1.58 | 1.2 | 0.965 |  |
| Larger move at 10 kHz (%) | 2.46 | 2.44 | 3.32 | 2.5 | 1.96 |  |
| Larger move at 100 kHz (%) | 24.9 | 24.6 | 34.1 | 25.5 | 19.2 |  |
| V'_BIAS (mV) | 271 | 207 | 232 | 336 | 316 |  |
| A1 offset (mV) | 0.0416 | 0.309 | 0.0928 | -0.311 | 0.0193 |  |
| A1 DC gain (dB) | 62.6 | 62.9 | 59.1 | 63.5 | 64.2 |  |
| A1 gain-bandwidth (MHz) | 41.8 | 47.7 | 33 | 36.9 | 60.9 |  |
| g1 (uS) | 15.6 | 18.1 | 9.73 | 13.7 | 25.6 |  |
| C_f (pF) | 1.15 | 1.26 | 1.26 | 1.03 | 1.03 |  |
| C_f/g1 (ns) | 73.5 | 69.5 | 130 | 75.5 | 40.3 |  |
| A2 offset (mV) | 0.0459 | 0.0566 | 0.0641 | -0.00814 | 0.0331 |  |
| A2 delay at 12 mV/us (ns) | 67.7 | 66.7 | 71.6 | 71 | 58.8 |  |
| A2 delay at 20 mV/us (ns) | 61.3 | 59.7 | 64.7 | 65 | 53.6 |  |
| N2 slope of the 20 kHz sine (mV/us) | 11.4 | 9.8 | 18.3 | 13 | 6.94 |  |
| A2 pole τ2 (ns) | 68.5 | 70.7 | 65.6 | 69.8 | 68.3 |  |
| κ_A (nA per unit) | 1.09 | 9.63 | 1.84 | -7.25 | 0.639 |  |
| λ_A (nA per unit) | 1.12 | 9.76 | 2.12 | -7.26 | 0.648 |  |
| Worst fit residual of the four ladder sweeps (LSB) | 0.000661 | 0.00274 | 0.00596 | 0.000205 | 0.00019 |  |
| CPU time of the bench's ngspice runs (s) | 202 | 196 | 177 | 189 | 202 | about 240 |

The model's moves run 0.2 to 0.7 points under the transistors' on the upper trip (0.1 over at
ff_cold) and 0.3 to 1.1 points under on the lower one. The gates and the ladder swap, which the
model leaves out, account for about 0.2 points of that. The circuit's lower move is larger than its
upper one, and the model, with one A2 delay for both directions, cannot show that. At ff_cold the
sine's N2 slope (6.9 mV/us) lies below the two ramps, so τ2 is extrapolated along the line in
1/slope.

The worst trip error over the pairs is 1.55% of I_REF at ff_hot, against our own limit of 1.56%
and a read-out step of 0.1%, so that row is met with no margin. There ladder B sources 1.4% more
than its ideal at the top codes, and A1's offset (−0.31 mV) adds the sum-to-dump terms of both
ladders (worst pair a = 38, b = 58, lower trip 15.5 nA beyond −59/64 uA). At ss_cold the same terms
with the opposite sign give 1.45% (a = 18, b = 18). The note on A1's offset and the idle ladder's
code has the cause.

The 50 kHz stretch row is missed at every corner but ff_cold, as the architecture expects: it needs
a total delay of at most 113 ns, and C_f/g1 + τ2 is 142 ns at tt and 195 ns at ss_hot. The move
grows in proportion to frequency from 5 to 100 kHz, as ε = 2πf·τ·(X_i/α)·cos θ says.

The planted fault `feed_sink_width` (tests/faults/feed_sink_width.patch) draws one device of ladder
A's feed sink in trip_bias 1.5 um wide instead of 2 um. Applied to a copy of the worktree, with
`make netlists model` and the same command at tt, it gives a trip error of 5.75% of I_REF
(the upper trip at code 63), so model_trip_error fails, while agree_pp and the pairs row still pass.
Without the patch the row reads 0.35% at tt. `signoff sim signoff/trip.toml modelmap --corner tt`
on such a copy reads the same 5.75%.

## What the model leaves out

- Power-down only holds the state and `out` low. The wake hold, the park switch and the bias start
  are not modelled, so the model says nothing about wake time or supply current.
- The decision hold-off is not modelled. The model's loop cannot give a runt, so it needs none.
- The gates from cmp to the feed enables and the ladder swap are taken as instant. A trial run of A2
  with trip_steer and the core at tt (not part of the bench, because trip_steer's wake took 40 to
  70 s of CPU there) put 3 to 7 ns between cmp and the feed enables, which is worth about 0.2
  points of move at 20 kHz.
- A1's second pole, M1's nonlinearity at large N2 − N1, and A2's slowing at small overdrive beyond
  its two-slope line are left out. M1 is linear in the model, so N2's swing at the sine's peak is
  not the circuit's.
- Mismatch and noise are not modelled. The parameters come from the schematic blocks and the
  extracted core without mismatch.
