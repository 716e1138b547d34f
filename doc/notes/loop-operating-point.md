# Loop bench: operating point and the bias loops

The loop bench's phase margins at code 0 came from an operating point that ngspice found only by
its transient fallback, after gmin and source stepping failed. With no input at code 0 the latch
sits 15.6 nA from its upper trip, so N2 - N1 is about 1 mV and A2's second-stage node hangs off the
rail near 1.02 V. Newton kept moving that node by a few microvolts and never met its tolerance. With
every node preset to the fallback's own solution it still failed, which showed that the guess was
not the problem.

The bench first held the input at -0.25 uA, which converged at tt, but the first CI run still fell
back at ss_cold and code 63, where -0.25 uA lies inside the hysteresis and both states can hold. The
input now sits at least 0.25 uA below the lower trip and 0.5 uA below zero, so out low is the only
state at every code, and every code converged directly at ss_cold. A1's margin at code 31 and tt
moved from 68.6 to 68.7 degrees with the first change. With M1 carrying more current at code 63 the
margin there reads higher (77 degrees at ss_cold against 70), since M1's conductance drops.

The bench also breaks trip_bias's two regulation loops at the cascode gates (MCR and MCB), which
now leave the cell as port pairs that trip_top joins. With the 8 um square compensation MIM the
margins were 55 degrees at tt and 49 at ff_cold, below the 50 that every feedback loop must keep.
The MIM is now 12 um square (about 0.22 pF), which gave 63 to 66 degrees at ff_cold.

Runs: `signoff sim signoff/trip.toml loop --corner tt`, `--corner ff_cold` and `--corner ss_cold`,
each with `--samples 0`, before and after each change, and the first CI run.
