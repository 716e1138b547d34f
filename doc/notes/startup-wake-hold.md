# Output pulse during a supply ramp

The start-up bench ramps vdd from 0 to 1.2 V in 10 us with pd held low. At tt `out` rose at 9.34 us
and fell at 9.75 us with no input, while vdd was still at 1.12 V. The wake hold had ended at 8.9 us.

The hold is timed by ihold, a copy of the bias, charging CHOLD up to a detector threshold near
0.8 vdd. While vdd rises, trip_bias's regulation loops slew and the bias is overdriven (pbias at
0.23 V at 9 us against 0.535 V settled), so ihold charged at about 0.6 V/us instead of 0.34 V/us and
the hold was over before the bias had settled. In the next 0.4 us A2's output flipped high once
with N2 - N1 at +42 mV on the right side, and the hold-off kept the wrong decision for its length.

A supply ramp detector now clears the timer while vdd rises. A 16 um square MIM from vdd feeds a
diode NMOS (0.3u/0.5u), whose current is mirrored 20 times (6u/0.5u) onto ihold. At 0.12 V/us that is
about 0.9 uA, more than the overdriven ihold, so the hold starts only once vdd stops rising and ends
about 2 us later, after the bias has settled. With vdd steady the detector carries no current. A
supply step of more than about 40 mV in under 1 us also restarts the hold, which keeps out low for
about 2 us. Ramps slower than about 40 mV/us are not seen, and the bias then tracks the supply.

Runs: `signoff sim signoff/trip.toml startup --corner tt --samples 0` (2 early edges before, 0
after; first trips within 0.32 LSB in both), and a copy of the deck with vdd, in, n2, vbuf, vgl,
hold, cmp, ihold, nbias and pbias saved over the first 14 us.
