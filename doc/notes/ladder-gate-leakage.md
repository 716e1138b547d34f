# Gate leakage of the ladder units at ff_hot

The first unit was W = 1 um, L = 8 um, sized for matching (sigma(VT) about 1.4 mV). A sweep of one
trip_mocd through its 64 codes, fed with 1 uA and with sum and dump held at V_BIAS, gave these worst
|DNL| figures:

| Unit | tt | ss_hot | ff_hot |
|---|---|---|---|
| 1u / 8u | 0.54 LSB | 0.18 LSB | 4.8 LSB |
| 0.5u / 4u | 0.17 | 0.06 | 1.34 |
| 0.3u / 2.4u | 0.07 | 0.02 | 0.58 |
| 0.2u / 1.6u | 0.04 | 0.01 | 0.32 |
| 0.15u / 1.2u | 0.03 | 0.01 | 0.21 |

The cause is direct tunnelling through the thin gate oxide. Every leg, rung and conducting switch has
its gate at vdd and its channel near 0.3 V, and the kit's ff model leaks about 0.7 nA per um^2 there at
85 C (0.09 nA per um^2 at tt). That current enters the ladder's inner nodes, so the branch currents are
no longer binary, and the error is worst at the step to code 32. At ff_hot the large unit also lost
12% of the feed current before it reached the sum and dump lines.

The conductance of a unit depends only on W/L, and the leakage on W·L, so the unit was shrunk at a
fixed W/L of 1/8 to W = 0.2 um, L = 1.6 um (0.32 um^2). It still gives 28 uS at tt and 19 uS at ss_hot.
The price is matching: sigma(VT) rises to about 7 mV and the 4 nm width sigma is 2% of W, so one unit's
conductance varies by about 2.5% (1 sigma). That is random DNL of roughly 0.4 LSB (1 sigma) at the
step to code 32, which the locked DNL rows do not see because they run without mismatch. It is listed
as an open item in the datasheet. A thick-oxide ladder would remove the leakage, but the design keeps
to sg13_lv devices.

Run: `make ladder-sweep` (measure/ladder_sweep.py), a block run outside CI. The ladder rows of the
whole circuit are the dnl bench's.
