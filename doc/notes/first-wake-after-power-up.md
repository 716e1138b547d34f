# First wake after power-up

## The ramp detector and its charge

The wake hold is timed by ihold charging CHOLD from 0 V. Beside it, trip_steer has a supply ramp
detector: vdd's slope drives a current through CRAMP (0.38 pF) into a narrow diode, MNRAMPD
(0.15/0.13), and MNRAMP copies it onto ihold, about a hundred times larger, while the hold runs.
During a ramp with pd low that keeps the hold from ending before the bias has settled.

After a fast ramp the node between CRAMP and the diode kept its charge. Only the diode's own
subthreshold current drains it, which takes tens of microseconds, and power-down did not touch the
node. When pd fell, hold was high, MNARM armed the mirror, and MNRAMP, a hundred times wider and
free of the narrow diode's higher threshold, took much of the current meant for CHOLD. The first wake
hold after power-up then ran far past its 2 us, so the first decision came late although `out`
made no wrong edge.

None of the benches timed this case. wake and wakesmall start from a steady power-down at a constant
supply, where the node sits at 0 V, and startup judges trips that come about 30 us after its
release. The powerup bench now does: vdd ramps from 0 in 1 us with pd high, pd falls 5 us after vdd
has settled and, in a second cold run, 20 us after, with +1.5 I_REF on the input at code 31. Its
row, wake_after_power_up, holds the first rise of `out` to 5 us from the fall of pd at every corner.
Both runs start cold, one after the other in the same deck. A second ramp inside one run must follow
a supply fall, which couples CRAMP's node the other way, and such a case added to the wake bench read
3.04 us at ss_cold where the cold start gave no rise at all.
Before the mend, at ss_cold, `out` had not risen 11 us after either release (`signoff sim
signoff/trip.toml powerup --corner ss_cold`, the end of that run's window).

## Fix

MNRAMPCLR (0.3/0.13) ties the ramp node to vss while the internal pd is high, so a ramp under pd
leaves no charge there and the hold starts cleanly at the release. With pd low the clamp is off, and
the detector still holds the wake hold off while vdd rises. In power-down the node sits at vss, where
neither the diode nor the clamp carries current.

First rise of `out` after pd falls, from `signoff sim signoff/trip.toml powerup --corner CORNER` on
the mended circuit:

| Corner | 5 us after vdd settled (us) | 20 us after (us) |
|---|---|---|
| tt | 2.20 | 2.20 |
| ss_cold | 2.84 | 2.84 |
| ss_hot | 2.78 | 2.64 |
| ff_hot | 1.98 | 1.96 |
| ff_cold | 1.87 | 1.87 |

The clamp does nothing for a ramp with pd low. The node then still drains only through the diode,
so the first hold after vdd settles can last far longer than 2 us and decisions come only once it
ends. That case was not simulated after the mend.
