# Loop bench: operating point and the bias loops

The loop bench's phase margins at code 0 came from an operating point that ngspice found only by
its transient fallback, after gmin and source stepping failed. With no input at code 0 the latch
sits 15.6 nA from its upper trip, so N2 - N1 is about 1 mV and A2's second-stage node hangs off the
rail near 1.02 V. Newton kept moving that node by a few microvolts and never met its tolerance. With
every node preset to the fallback's own solution it still failed, which showed that the guess was
not the problem.

The bench now holds the input at -0.25 uA. Out is then firmly low at every code (below the lower
trip at code 0, more than 17 mV from A2's threshold at the others), and the operating point
converges by gmin stepping at every code and corner that was run. A1's margin at code 31 and tt
moved from 68.6 to 68.7 degrees with the change, so the input current does not bear on the figure.

The bench also breaks trip_bias's two regulation loops at the cascode gates (MCR and MCB), which
now leave the cell as port pairs that trip_top joins. With the 8 um square compensation MIM the
margins were 55 degrees at tt and 49 at ff_cold, below the 50 that every feedback loop must keep.
The MIM is now 12 um square (about 0.22 pF), which gave 63 to 66 degrees at ff_cold.

Runs: `signoff sim signoff/trip.toml loop --corner tt` and `--corner ff_cold`, each with
`--samples 0`, before and after each change.
