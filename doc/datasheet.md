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
thin oxide tunnels far less at 0.5 V than at vdd, so the unit can be large enough to match. M1 is one
0.3 um by 4.8 um device, with the W/L of four units in series on a sixteenth of their gate. Each
ladder divides its feed exactly as long as its sum and dump lines sit at one potential, which A1
and the V_BIAS buffer provide. The C_f zero across M1 gives A1's loop its phase margin with the 5 pF
photodiode on N1.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 1 uA into the pin from a source of at least 0.5 Gohm; cut in power-down, so the pin rests at vdd |
| in | analog | photodiode current, positive into the pin; parked at vss in power-down |
| pd | in | power-down, active high |
| a[5:0], b[5:0] | in | codes of α and β |
| out | out | decision, low in power-down and during the wake hold |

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

At power-up the wake hold is held off while vdd rises, so `out` stays low through a supply ramp
with pd low as well. A ramp detector (a MIM from vdd into a diode, mirrored onto the hold timer)
clears the timer while vdd rises faster than about 40 mV/us, and is armed only while the hold runs,
so supply steps in normal operation do not touch it. After a fast ramp its diode node decays
slowly, and a pd released within about 5 us of vdd settling can see a wake hold of up to 8.8 us
(a block run of the timer alone). Hold pd high for 20 us after vdd has settled.

## Characteristics

Worst value at each corner, from the schematic, from `signoff run signoff/trip.toml` as run by
`.ci/run` in a fresh clone of commit 94fb907 (table by `python3 measure/results.py`).

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Wrong edges, whole circuit | 0 | 0 | 0 | 1 | 0 |
| Hysteresis width error (% of I_REF) | 0.161 | 0.139 | 0.168 | -100 | ±3 |
| Centre shift, sigma of 30 samples (% of I_REF) | 1.38 |  |  |  | 4 |
| Ladder A worst DNL (LSB) | 0.0677 | 0.169 | 0.0636 | 0.173 | 0.5 |
| Ladder B worst DNL (LSB) | 0.115 | 0.291 | 0.255 | 0.251 | 0.5 |
| Upper trip move at 20 kHz (% of αI_REF) | 5.3 | 5.41 | 7.52 | 5.35 | 10 |
| Lower trip move at 20 kHz (% of βI_REF) | 5.62 | 5.63 | 7.65 | 5.7 | 10 |
| Wake to a correct decision (us) | 2.14 | 2.34 | 2.83 | 1.99 | 5 |
| Wake at 0.9 of a trip (us) | 1.31 | 1.34 | 2.44 | 1.32 | 5 (own row) |
| Active supply current (uA) | 45.3 |  |  |  | 80 at tt |
| Power-down current (nA) |  |  |  | 35.5 | 100 at ff_hot |
| A1 loop phase margin, worst code (deg) | 72.4 | 81.4 | 77.5 | 65.4 | ≥ 50 |
| Buffer phase margin, worst code (deg) | 87 | 96.1 | 89.8 | 78 | ≥ 50 |
| Ladder A feed sink V_DS (mV) | 144 | 103 | 92.8 | 183 | ≥ 100 (own row) |

The centre shift is the sigma of 30 fixed-seed mismatch samples at tt. The ff_hot entries for wrong
edges and width are the runt pulse described below. Other figures from the same run: I_REF source
resistance of the bench 1.1 to 2.4 Gohm, N2's minimum under the 20 kHz sine 53 mV at ss_hot, and the
unity-gain crossings of A1's loop 6 to 9 MHz and of the buffer's 0.96 to 1.4 MHz.

![Hysteresis loop at tt, alpha = beta = 1/2](plots/hysteresis_tt.png)

## Limitations and open items

- At ff_hot the output gives a 13 ns runt pulse at a slow trip (1 nA/us) and chatters at one trip of
  the 5 kHz triangle, because A2 flips back once before the ladder swap reaches N2 through A1. This is
  not fixed. tt, ss_cold and ss_hot switch cleanly.
- Ladder A's feed sink keeps 93 mV of V_DS at ss_hot against the 100 mV planned. A replica of the
  ladder's drop in trip_bias keeps the feed matched there all the same.
- Every figure is from the schematic with estimated wire loads. The core is not drawn yet, so nothing
  is extracted, and the Verilog-A model and the control logic (trip_ctrl) are not built.
- The ladder unit is small to keep gate leakage out of the ladder at the fast corner (see the design
  note on ladder gate leakage). Its matching is about 2.5% per unit, which we estimate gives random
  DNL near 0.4 LSB (1 sigma) at the step to code 32. The DNL figures below have no mismatch.
- M1 reaches only about 2.3 uA at ss_hot, so at code 63 with a 1.5 I_REF peak A1 runs out of range
  near the peak. The sine bench prints N2's minimum (n2_min).
- A1's phase margin comes from a resistor in series with its Miller capacitor, not from the second
  pole at three times the GBW that the plan asked for.
- The two regulating amplifiers in trip_bias take their tail current from a long PMOS whose gate is
  on pd, not from I_REF. Their current sets only their speed, but the block is not biased from I_REF
  alone as the plan intended.
