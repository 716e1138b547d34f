# Loop bench: operating point and the bias loops

The loop bench breaks A1's loop, the V_BIAS buffer's and trip_bias's two regulation loops at port
pairs of trip_split and reads each loop gain with Tian's double injection, so it needs two `ac`
runs a loop and eight in all. ngspice sets the circuit up afresh for every analysis command, which
clears the solution vector, so each `ac` solves its operating point again from the all-zero guess.
A run therefore costs eight operating points, and when those converge through gmin stepping the
whole run takes 25 to 50 s of CPU. Each `ac` that needs ngspice's transient fallback adds 30 to
60 s, and a run where every `ac` falls back takes about 250 s.

## Input and state

With no input at code 0 the latch sits 15.6 nA from its upper trip, so N2 - N1 is about 1 mV and
A2's second-stage node hangs off the rail near 1.02 V, where Newton never met its tolerance. The
input is therefore held at -max(0.5, 0.25 + (code + 1)/64) uA, at least 0.25 uA below the lower trip
and 0.5 uA below zero, so out low is the only state at every code. An earlier -0.25 uA lay inside
the hysteresis at code 63 and fell back at ss_cold. A1's margin at code 31 and tt moved from 68.6 to
68.7 degrees with the first change.

## Bias loops

The bench also breaks trip_bias's loops at the cascode gates (MCR and MCB), which leave the cell as
port pairs that trip_top joins. With an 8 um square compensation MIM the margins were 55 degrees at
tt and 49 at ff_cold, below the 50 that every feedback loop must keep. The MIM is now 12 um square
(about 0.22 pF), and the margins at ff_cold now read 60.1 degrees (reference) and 63.6 (copy).
Both rows are read at code 31, which is
also one of the A1 and buffer rows' codes, so signoff runs three decks a corner instead of four.

## Why some operating points still fall back

Plain Newton from the all-zero guess fails in the loop deck. The kit's PSP 103 model has no
voltage limiting, so ngspice starts every transistor at zero bias, and the first step moves nodes fed
by a current source with nothing but off devices on them by up to a megavolt. PSP returns NaN for a
PMOS driven that far (a lone PMOS diode fed 1 uA does it, one fed 100 nA converges), and the NaN
then fills the whole solution. The bench's I_REF mirror
(`iref_source`) does this on its own, with its output held at 0.6 V, and `.nodeset v(xiref.p1)=0.7`
cures it there. In the loop deck it is only the first NaN in node order, though. With all 47 nodes
outside the IP (fixture nodes and the bench's break nets) preset to their converged values, Newton
still went to NaN, and presets were needed inside trip_steer, trip_bias, A2 and the core as well.
So every operating point of this circuit relies on gmin stepping, and gmin stepping is what fails.

Dynamic gmin stepping stalls with 7.4e-8 S on every node at tt code 0 and 2.4e-8 S at ss_hot code
31. The nodes that move fastest there are those of the code receivers in trip_steer whose input is
low (all twelve at code 0, a5 and b5 at code 31). With 7.45e-8 S at tt code 0 their outputs
da*_logic sit at 0.52 V instead of vdd, and sa*_logic at 0.92 V instead of 0. A receiver pulls its
output up only through a diode-connected 0.15u/1u PMOS (MPDA*D) and an input PMOS of the same size
(MPDA*A), which cannot hold the node against the shunt. As the shunt drops, the output rises until
the keeper (MPDA*K) turns on and snaps it to vdd, so the solution path folds back and gmin stepping
cannot follow it. The DNL bench's DC code sweeps met the same fold. True gmin stepping and source
stepping then fail too, and ngspice ends with its transient operating point.

That point is not a DC solution. The fallback's transient runs for 10 us and stops inside the wake
hold. At tt code 0 it left hold at 1.2 V, ihold at 0.42 V and the supply-ramp detector's node at
0.25 V, and Newton started from that point, with every node preset, converged to hold at 0, ihold
at vdd and the ramp node at 0.08 V, which is the state after a wake. The loops' own nodes moved by
microvolts only (N1 at 0.27093 V in both), and the margins agree to within 0.01 degree (below).

## The change in trip_steer

Each receiver's pull-up pair, MPDA*D and MPDA*A (and MPDB*D and MPDB*A), is now widened from
0.15 um to 0.6 um, with L unchanged. The output then stands high against the shunt before the keeper
comes in, and dynamic gmin stepping gets through. Removing the keepers instead worked too at tt code
0 and ss_hot code 31. With the wider pair the supply current at ff_hot and code 63, where every code
input sits at dvdd = 1.08 V below vdd = 1.32 V, rises from 51.246 to 51.259 uA (13.6 nA for twelve
receivers). At ff_cold it rises by under 0.1 nA.

We tried the wider pair on copies of every deck of the loop and innoise benches, with nothing else
changed. Every operating point converged by dynamic gmin stepping, and every figure stayed within
0.02 degree (0.004 nA for innoise) of the runs as built. CPU seconds of one ngspice run (user time)
on a shared machine, which varies by about 20 %:

| Run | As built | Fallbacks (of 8) | Wider pull-up | Worst change of a margin (deg) |
|---|---|---|---|---|
| loop tt code 0 | 274 | 4 | 37 | 0.008 |
| loop tt code 31 / 63 | 35 / 31 | 0 | 46 / 36 | 0 |
| loop ss_cold codes 0, 31, 63 | 52, 49, 45 | 0 | 43, 34, 43 | 0 |
| loop ss_hot code 0 / 63 | 45 / 33 | 0 | 30 / 28 | 0 |
| loop ss_hot code 31 | 245 | 8 | 30 | 0.02 |
| loop ff_hot codes 0, 31, 63 | 26, 24, 28 | 0 | 32, 27, 30 | 0 |
| loop ff_cold codes 0, 31, 63 | 44, 36, 31 | 0 | 35, 36, 37 | 0 |
| innoise tt | 5.8 | 0 | 4.6 | 0 |
| innoise ss_cold | 40.6 | 1 (of 1) | 6.5 | 0.004 nA |
| innoise ss_hot, ff_hot, ff_cold | 7.6, 6.5, 6.9 | 0 | 4.3, 6.7, 8.1 | 0 |

The margins as built, from `signoff sim`:

| Corner | A1, codes 0 / 31 / 63 | Buffer, codes 0 / 31 / 63 | Reference | Copy |
|---|---|---|---|---|
| tt | 80.41 / 72.31 / 70.89 | 84.07 / 89.62 / 93.72 | 65.24 | 67.49 |
| ss_cold | 87.58 / 77.35 / 76.99 | 93.35 / 98.65 / 102.79 | 68.37 | 70.22 |
| ss_hot | 83.76 / 78.76 / 83.87 | 86.34 / 90.51 / 93.43 | 68.14 | 72.74 |
| ff_hot | 74.17 / 67.97 / 65.85 | 74.72 / 80.65 / 84.98 | 79.29 | 64.04 |
| ff_cold | 77.03 / 65.04 / 62.47 | 83.71 / 90.08 / 94.75 | 60.08 | 63.56 |

Runs: `signoff sim signoff/trip.toml loop --corner CORNER --samples 0 -j 2` and `signoff sim
signoff/trip.toml innoise --corner CORNER --samples 0` at all five corners, before the bias rows
got their code. The CPU times come from copies of those decks run by ngspice alone, once with the
cells as built and once with the receivers' pull-up pairs widened. The gmin stepping traces come from
`op` with `set ngdebug` and gmin stepping only, and the solutions along the path from `op` with
`.option gshunt` at the stall. After the bias rows got their code, `signoff sim signoff/trip.toml
loop --corner ff_hot --samples 0 -j 2` ran three decks in 73 s of CPU (130 s before) with the same
figures.

## After the change

With the wider pull-ups and trip_leak in place, `signoff sim signoff/trip.toml loop --corner X
--samples 0` ran every code at all five corners with no transient fallback, and the margins moved
by under 0.4 degree from the last CI run. powerdown_current at ff_hot read 47.54 nA (supply bench).
innoise at ss_cold still falls back. Its input sits inside the hysteresis at code 31, and scratch
operating-point runs of its deck converged without trip_leak but not with it, even with the
replica's drain and source on vss, so the replica's gate load on pdb tips that deck's gmin path.
That case stays open in signoff/pending.

Those runs had a clamp on trip_leak's node, gated by hold, which was later taken out (see the note on
the ladders' gate current). In the CI run of 3db5212, without the clamp, the loop bench fell back at
ss_cold code 0 (4 of its 8 ac runs) and innoise at ss_cold, and every other corner and code of the
loop bench converged directly. The margins there read within 0.4 degree of the earlier runs.

## The keepers taken out

The fold was still there, only moved. With the keepers lengthened to 4 um (0.15/4), ss_cold code 0
converged and ff_hot code 31 fell back in 4 of its 8 `ac` runs instead. `op` runs of the failing deck
with `.option gshunt` on both sides of the stall (5.8e-7 and 6.1e-7 S at ff_hot code 31, 4.1e-8 and
4.3e-8 S at ss_cold code 0) showed the same nodes jumping each time: the a5 and b5 receivers at code
31 and all twelve at code 0, whose input is low. The receiver's first output d is pulled up by the
pair and, once the second NOR's output s falls, by the keeper, so the pull-up current rises steeply
with d near the second NOR's threshold. The homotopy has no fold only while that slope stays below the
shunt conductance at the point where d crosses the threshold, which needs a keeper weaker than the pair
divided by the NOR's gain. A keeper that weak restores nothing.

The code receivers therefore have no keeper now. A high first output then sits a subthreshold diode
drop under vdd (the diode carries only the off NMOS's leakage), which keeps the second NOR's PMOS and
the switch drivers' PMOS (on `vgl`) off. In power-down the output is pulled low as before. The pd
receiver keeps its keeper, whose gate is pd itself.

Runs with the keepers taken out, `signoff sim signoff/trip.toml loop --corner X --samples 0 -j 3` and
`signoff sim signoff/trip.toml innoise --corner X --samples 0` at all five corners: every operating
point converged by dynamic gmin stepping (no transient fallback in any log), and the margins moved by
under 0.01 degree from the runs with the 4 um keepers (A1 worst 62.47 degrees at ff_cold code 63,
bias reference 59.35 at ff_cold code 0). innoise read 12.05 nA at ss_cold and 21.58 nA at ff_cold.
`signoff sim signoff/trip.toml wake --corner ss_cold` read 2.686 us and `supply --corner ff_hot`
read 46.2 nA in power-down and 52.3 uA active.

## A restorer on the input

The CI run of 6aa8bbd showed what the keeper-less receivers cost. A high first output there crept
toward vdd on the diode's subthreshold current after every wake, and with chgtol=1e-16 the step
control followed that slow node: func took 328 s at tt (150 s before) and 350 s at ff_cold, and noisy
at ff_cold stopped with "timestep too small" at the release of pd. Each receiver now has a long
PMOS (0.15/4 um) from vdd to the pair's output node with its gate on the code input itself. It is not
in a loop, so the operating point's path has no fold, and it pulls a low input's output fully to vdd.
With the input at dvdd, 0.24 V under vdd at ff_hot, it leaks under 1 nA, and in power-down the node
it pulls up has no path to vss.

Runs after the change, `signoff sim signoff/trip.toml BENCH --corner CORNER --samples 0`: loop at
ss_cold code 0 and ff_hot code 31 converged with no transient fallback and the same margins, noisy at
ff_cold ran through (no extra edges, 212 s), and func at tt took 151 s with no wrong edges.

innoise at ss_cold fell back again with the restorer in place (`signoff sim signoff/trip.toml innoise
--corner ss_cold`), while innoise at the other four corners and all fifteen loop runs converged. Its
input (+0.3 uA at code 31) lies inside the hysteresis, and `op` runs with `.option gshunt` on both
sides of the stall (5e-8 and 4.5e-8 S) showed the wake-hold timer (ihold), the hold-off timer
(off_lo), their detectors and the switch drivers on vgl moving there, not the receivers. Nodesets on
ihold and off_lo did not help, since ngspice drops them once gmin stepping starts. The figure is the
same as from the converged point of the keeper-less receivers (12.056 against 12.052 nA), and no mend
was tried beyond these runs.
