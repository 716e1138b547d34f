# ngspice step collapse at fast decisions

Whole-circuit transients stopped with "timestep too small" at a few moments: first at the end of the
wake hold (while N1 was still parked through the hold), and later in the dnl bench where the output
flipped on a slow ramp at small codes. The trouble node ngspice named was the diode node of the
bench's I_REF mirror, or the iref pin itself when that mirror was replaced by an ideal source for a
test. We did not find a circuit fault behind it. The biases, vbuf, N1 and N2 were steady up to the
failing step, and the same decks ran through with a smaller maximum step.

These are the settings that were tried on a 23 us deck that repeats the dnl failure at tt (code 2 of
ladder B):

| Options on top of gear, reltol 1e-4, chgtol 1e-16 | Result |
|---|---|
| none | fails at 15.8 us |
| 1 pF on the mirror's diode node, 50 fF on iref, 50 ns maximum step | fail |
| trtol 1 | passes, but the whole dnl deck took over 15 minutes |
| trtol 3 | passes in 25 s |
| maxord 1 | passes in 124 s |
| trapezoidal integration | passes in 18 s |

chgtol 1e-16 and rshunt 1e12 (needed for the power-down operating point at ss_cold) stay in every
configuration. The choice between trtol 3 and trapezoidal integration was made on the full dnl deck
and is the one in signoff/trip.toml.
