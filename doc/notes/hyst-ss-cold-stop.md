# hyst at ss_cold stops at the upper trip

With the 5.76 um2 unit and the first three-unit rail, the hyst bench at ss_cold stopped at 118.52 us
with "timestep too small" on the bench's I_REF mirror (xiref.p1). The input was +0.5045 uA there,
which is the upper trip. Run: `signoff sim signoff/trip.toml hyst --corner ss_cold`.

A copy of the deck that ramps from +0.49 to +0.51 uA in 20 us, with the nodes around the decision
saved, got through. It showed the trip at +0.5046 uA and the runt of finding 15 (out up, down 16 ns
later, up again 6 ns after that). During the swap en_a, en_an, en_b and en_bn move the feed switches,
now 18 times the gate area of the first unit, and vgl moves by a few mV. The stop belongs to
that runt, which the hold-off in trip_steer and the change in trip_a2 address. It was not rerun with
the rail as it is now.
