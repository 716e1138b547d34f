# Step collapse without chgtol

The whole-circuit benches run with chgtol=1e-16 (ngspice's default is 1e-14). Without it the
transient stops with "Timestep too small ... trouble with node xiref.p1". On the present circuit
the first stops come at the end of the wake hold (trips at ss_cold at 4.60 us, hyst at ff_cold at
3.81 us). Once those are out of the way, the stops come at decisions (hyst at ff_cold at 112.67 us,
trips at ss_cold at 11.62 us, func at ss_cold at 35.31 us). We found the cause but no mend in the
circuit, so chgtol stays in the configuration.

## Cause

Each stop begins with a slow input reaching a logic threshold in trip_steer. At the end of the
wake hold, ihold ramps through the detector's first stage at 0.3 to 0.4 V/us. At a decision, cmp
(A2's output) crosses mid-rail over tens to hundreds of nanoseconds. The gates that follow (det_n,
cmp_n, cmp_p, the hold-off latch and the decision gate) carry only the capacitance of their own
devices, a few fF, so their charge is below chgtol. ngspice then holds their truncation error to
chgtol instead of to their own charge. It does not see them start to move and lets the step grow
right up to the edge. The last accepted steps were 98 ns at 3.81 us, 100 ns at 4.60 us, 61 ns at
112.67 us and 11 ns at 11.62 us.

The next step then holds the whole flip, including the regenerative flip of the hold-off latch
with the decision gate (held_n, cmp_g). We followed its Newton iterations with a scratch wrapper
around the kit's psp103.osdi. The wrapper exports the same descriptor with `eval` replaced, and
it prints the node voltages of every evaluation that sees a node beyond 3 V. At trips ss_cold,
11.63 us, cmp_p overshot to 2.0 V, then held_n went to -4.7 V, cmp_g to 10.8 V and the latch's
stack node lat_n1 to -104.5 V, then held_n to 40 V. A few iterations later the solution was NaN.
At hyst ff_cold, 112.7 us, cmp_p reached 20.6 V in the first iterate and -86 V later on. No
evaluation asked for limiting, so nothing keeps the iterates near the rails the way the limiting
in ngspice's built-in MOS models does. ngspice evaluates OSDI devices at the last iterate, not at
a prediction from the accepted points. Every retry at an eighth of the step therefore started from
NaN and failed, down to about 1e-19 s.

xiref.p1 is only the first node in ngspice's list that failed the convergence test before the
NaN, and the fixture plays no part in the stop. When the circuit changes, the reported node moves
(to irefb in one of the runs below).

With chgtol=1e-16 these small charges are held to their own size, so the step shrinks as soon
as det_n or cmp_n starts to move and each flip is taken in picosecond steps.

## What was tried

We added 20 fF loads to vss (plain capacitors in the first scratch runs, then 3.65 um square MIMs
in the schematic) so that the charge of the first gate after each slow input exceeds chgtol. All
runs below are without chgtol.

| Bench, corner | Loads added | Result |
|---|---|---|
| hyst, ff_cold | none | stops at 3.81 us (wake) |
| trips, ss_cold | none | stops at 4.60 us (wake) |
| hyst, ff_cold | det_n | stops at 112.67 us (decision) |
| hyst, ff_cold | det_n and cmp_p | passes 112.67 us (run ended at 114 us) |
| hyst, ff_cold | det_n and cmp_n, 10 fF each | runs to the end, 72 s |
| hyst, ff_cold | det_n and cmp_n | runs to the end, 53 s, width_err_pct 0.433642 |
| hyst, tt | det_n and cmp_n | runs to the end, 47 s, width_err_pct 0.209222 |
| func, ss_cold | det_n and cmp_n | stops at 35.31 us (decision) |
| trips, ss_cold | det_n and cmp_n | stops at 11.62 us (decision) |
| trips, ss_cold | det_n, cmp_n, cmp_p, held_n and cmp_g | passes 11.62 us, stops at 21.32 us |

Each load moved the stop on to the next flip that starts inside a long step. Loads that would
keep every regenerative flip inside short steps would be far above any wire load and would serve
only the simulator, so none of them were kept.

With chgtol and the loads on det_n and cmp_n, `signoff sim` passed func, hyst and wake at every
corner and trips at ss_cold. The hyst width at ff_cold was 0.433651 % with chgtol, against
0.433642 % without it and 0.43318 % on the circuit without the loads. At tt it was 0.209241 % with
chgtol. The hyst run at ff_cold took 86 s in `signoff sim` with chgtol and 53 s for ngspice alone
without it.

## Runs

Every bench run with chgtol was `signoff sim signoff/trip.toml BENCH --corner CORNER --samples 0`.
Every run without it used a copy of the resulting deck (build/signoff/trip.sim.BENCH/spec/BENCH/CORNER)
with chgtol removed from the .option line, a changed `tran` window for the saved-node runs, and the
loads added to cells.spice. The wrapper was built and used in /tmp only.

## Where a mend could come from

The collapse needs two things that the circuit does not control: a MOS model with no Newton
limiting, and retries that start from the diverged iterate. A PSP build that limits its terminal
voltages from one iteration to the next, or an ngspice that restarts OSDI devices from the last
accepted solution, would remove it. Both are outside this project. Until one of them changes,
chgtol=1e-16 stays.
