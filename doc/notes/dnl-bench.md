# DNL bench

The dnl bench reads each ladder at its own trip point, where N2 = N1 as at every real decision.
An upper trip gives ladder A's level at code a, a lower trip gives ladder B's level at code b. Both
ladders are read at codes 63, 31, 0, 1, 2, 4, 8, 16 and 32, in that order, in one transient with one
wake at the start. Codes 1 to 32 give the six bit weights, and 31 and 63 show whether the weights add
up. The same crossings give the trip errors and the hold-offs that the trips bench used to give, so
that bench is gone and its rows (trip_error, holdoff_shortest, holdoff_longest) now read dnl figures.

## Stimulus

Each crossing runs at 5 nA/us within ±30 nA of its ideal trip and at 100 nA/us for 100 nA either
side. Trip errors reach 2.3 % of I_REF at ff_hot, so the window holds every trip seen so far, and a
trip outside it is still crossed and shows as a large error. Beyond that the input swings at
500 nA/us to a park. There the ladder just crossed is idle, takes its next code and the input waits
2 us. So code a changes while out is high and code b while out is low, and the two ladders alternate:
cross up at a = C[i] beside b = C[i], change a to C[i+1], cross down at b = C[i] beside a = C[i+1],
change b to C[i+1].

Codes change while the circuit runs, which the product never does. The switch gates draw their
charge from vgl and their channels from N1 and vbuf, vbuf dips by up to 40 mV, and A1 rings for about
0.5 us. In a first version, which changed codes 130 nA past the trip just crossed, that turned the
decision at most code changes at tt (one unit at a time was enough with the input 161 nA beyond the
active trip), and each turn cost about 1,500 time points. A park 1.65 uA beyond the active trip still
turned once (code 32 to 63, five units). Each park now lies 2 uA beyond the active trip and beyond
both trips of the idle ladder, so that a turn is undone within one hold-off and shows in extra_edges.
At ff_cold two changes of five units (a from 31 to 0 and from 16 to 32) still turned it, which gave
four extra edges and about 3,000 more time points but left every reading alone. No other corner
turned. vgl is back within 10 uV 3 us after a change, well before the next window. No change
turns on more than five unit switches at once, and the checks come first in the code order, for the
reason given under the idle ladder's gate current below.

## Figures

| Figure | Meaning |
|---|---|
| alpha_lsb, beta_lsb | worst \|DNL\| of the 64 levels rebuilt from the fit below |
| alpha_check_lsb, beta_check_lsb | worst miss of the plain bit-weight sums at codes 31 and 63 |
| alpha_fit_lsb, beta_fit_lsb | worst residual of the nine readings against the fit |
| error_pct, upper_err_pct, lower_err_pct | worst trip error of the 18 crossings against +(a+1)/64 and -(b+1)/64 I_REF, with the codes of the moment |
| extra_edges | edges of out that answer no crossing |
| sum_dump_mv | worst N1 - vbuf 0.5 us before a decision |
| holdoff_min_us, holdoff_max_us | shortest and longest busy pulse |

The post also writes dnl_cases.txt with each crossing, its codes, its error, and N1 - vbuf and N2 - N1
just before it.

## Why the bit weights alone do not add up

A1 holds N1 a little off vbuf at a decision: +27 uV at tt, +0.31 mV at ss_cold and -0.26 mV at ff_hot,
the same at every code. That difference drives a current from each ladder's sum line to its dump line
through the ladder itself. Its size follows the ladder's sum-to-dump conductance with the feed open,
which depends on the code and does not add up by bits. In units of one device's conductance it is
1/3 at code 0 and at 62, 1/4 at 31 and 0 at 63, where no leg reaches the dump line. The idle ladder
carries the same current at its own code. The bit-weight sums therefore miss codes 31 and 63 by up to
1.9 LSB (ss_cold), and they turn a term that moves by a third of a unit at most between neighbouring
codes into a false step of about 0.4 LSB at code 32.

The post fits the nine readings of a ladder with an offset, the six bit weights and one factor times
the sum-to-dump conductance of both ladders (its own code and the idle ladder's). The 64 levels are
then rebuilt with the idle ladder's share left out, as for a product whose other code never changes.
The factor comes out as N1 - vbuf times 23 to 31 uS, which is one unit's conductance, and the step
from 62 to 63 as 8 to 10 nA per mV of N1 - vbuf, near the 10 nA/mV that the architecture uses for
its 0.4 mV budget. This step is real and stays in the figure. It is the worst step of ladder B at ff_hot and
ss_cold.

Two scratch runs at ff_hot read each ladder with the other ladder's code held at 0 (36 decisions in
all, outside signoff, copies of the deck with the same windows and parks):

| Ladder at ff_hot | Plain bit weights | Miss at 31 / 63 | Fit | Fit residual |
|---|---|---|---|---|
| A, b held at 0 | 0.428 LSB | 0.42 / 0.61 LSB | 0.098 LSB | 0.001 LSB |
| B, a held at 0 | 0.414 LSB | 0.41 / 0.59 LSB | 0.097 LSB | 0.001 LSB |
| A, bench | 0.866 LSB | 0.86 / 1.23 LSB | 0.115 LSB | 0.002 LSB |
| B, bench | 0.847 LSB | 1.03 / 1.18 LSB | 0.118 LSB | 0.061 LSB |

trip_core alone, with both lines held at one potential, gives 0.093 and 0.095 LSB at ff_hot
(`signoff sim signoff/trip_core.toml core --corner ff_hot`). The model of the conductance is an ideal
R-2R of equal units (sum_dump_conductance among the measurement helpers).

What the fit cannot take out is the idle ladder's own gate current. It enters N1 in proportion to the
idle code's bits, so it looks like a change of the bit weights: about 0.02 LSB at ff_hot (0.115 and
0.118 against 0.098 and 0.097). At tt the idle code moves the upper trip at code 0 by at most 0.14 nA
for idle codes 0 to 32 and by 0.68 and 1.25 nA at 31 and 63. The code order puts the idle ladder at
31 or 63 only beside the readings at 31 and 63, so that every weight is read beside an idle code of
32 or less.

## Why the old bench read wrong

The bench before this one held the input fixed and read each code's sum current from N2 - N1 through
M1's calibrated curve. N2 then sat up to 150 mV from N1, so A1's output and with it N1 - vbuf moved
with the code, and the sum-to-dump term above changed from code to code as well. Its bit-weight sums
missed code 63 by 0.3 LSB at tt and by up to 1.3 LSB at ss_cold, and its 0.566 LSB at ff_hot and 0.565
LSB at ss_cold most likely came from the same false step at code 32.

Earlier still, trips found from pairs of operating points landed in the wrong latch state, 128 slow
flips in one transient ran 5 to 9 minutes a corner, every code under its own power-down pulse would
have taken about 25 minutes a corner, and DC sweeps of the code folded the code receivers' keepers.

## Runs

`signoff sim signoff/trip.toml dnl --corner CORNER --samples 0` on the deck of this change (tt and
ff_hot run again after the fit was added, with the same waveforms; the other corners ran with the fit):

| Corner | alpha_lsb | beta_lsb | check A / B | fit residual A / B | sum_dump_mv | error_pct, worst crossing | hold-off (us) | extra edges | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.058 | 0.019 | 0.143 / 0.128 | 0.001 / 0.012 | +0.027 | 0.51, fall at b = 63 beside a = 31 | 0.520 to 0.523 | 0 | 435 |
| ss_cold | 0.207 | 0.201 | 1.86 / 1.95 | 0.001 / 0.002 | +0.306 | 1.32, rise at a = 16 beside b = 16 | 0.530 to 0.533 | 0 | 504 |
| ss_hot | 0.065 | 0.042 | 0.366 / 0.370 | 0.002 / 0.007 | +0.087 | 0.46, rise at a = 32 beside b = 32 | 0.541 to 0.546 | 0 | 429 |
| ff_hot | 0.115 | 0.118 | 1.23 / 1.18 | 0.002 / 0.061 | -0.261 | 2.33, fall at b = 63 beside a = 31 | 0.500 to 0.501 | 0 | 383 |
| ff_cold | 0.063 | 0.004 | 0.043 / 0.083 | 0.001 / 0.017 | -0.007 | 1.05, fall at b = 63 beside a = 31 | 0.486 to 0.515 | 4 | 582 |

The check misses follow N1 - vbuf, and the fit leaves at most 0.06 LSB. CPU is the user time of the
signoff command, about 14 to 16 ms a time point, and it moves with the load on the machine: the same
tt run took 535 s beside other workers' runs and 435 s alone. A decision costs 900 to 1,400 points
(more at small codes, where the swap reinforces the decision least), an idle code change 350 to 500
and the wake about 1,700. The ff_hot trip error in these runs is the lower trip about 23 nA low, from
the ladders' gate current onto N1. These runs were made before trip_leak, which sinks that current
(see the note on the ladders' gate current and its replica), was merged.
