# ngspice step collapse at the wake-hold detector

Whole-circuit transients stopped with "timestep too small" at a few moments: at the end of the wake
hold, and in the dnl bench when a decision came at the end of a hold or on certain ramps. ngspice
named the diode node of the bench's I_REF mirror as the trouble node, or the iref pin when the mirror
was replaced by an ideal source for a test, but those nodes were steady to six digits up to the
failing step. Saving every node around one failure at tt showed that the nodes moving fastest were
the wake-hold detector's: its timer node was ramping through the first inverter's threshold while the
keeper PMOS fed the inverter's output back onto the timer node, a regenerative snap.

These settings were tried first, on a 23 us deck that repeats one failure (gear, reltol 1e-4):

| Change | Result |
|---|---|
| chgtol 1e-16, rshunt 1e12 | still fails |
| 1 pF on the mirror's diode node, 50 fF on iref, 50 ns maximum step | still fails |
| maxord 2, KLU, pivrel 1e-6 | still fails on the full deck |
| trtol 1 or 3 | passes the short deck, but the old full dnl deck (128 flips) ran for over 15 minutes |
| trapezoidal integration | passes the short deck, fails the full one |

The keeper was removed from trip_steer. The timer node now rises on to vdd on ihold alone, which turns
the detector's PMOS off, so there is still no static current, only the detector's crossbar current
while the ramp passes its threshold, once per wake. With it gone, dnl ran at tt, ss_cold and ff_hot
and wake at tt with no failure (`signoff sim`). The dnl bench also changed so that it has no decision
flip on a ramp at all (see the note on the dnl bench).

chgtol 1e-16 stays in the configuration (the note on the step collapse without chgtol explains
why). rshunt 1e12 stays too, because the power-down operating point
at ss_cold does not converge without it.

The hyst deck then stopped in the same way at its slow lower trip (1 nA/us) at tt, ss_cold and ff_hot
and in 12 of 30 mismatch samples. On that deck at tt, gear with trtol 3 ran through in 18 s, while a
50 ns maximum step, maxord 2, trapezoidal integration and the default chgtol all still failed. trtol 3
is now in the configuration for every bench.

With trtol 3 every bench ran at every corner except hyst at ss_cold, which stopped at 119.5 us. On
that deck trtol 2 ran through in 20 s, while trtol 3 with maxord 2 or a 50 ns maximum step did not,
and trtol 5 stopped later. trtol 2 is in the configuration now.
