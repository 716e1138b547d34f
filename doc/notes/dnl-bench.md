# DNL bench: two approaches that did not work

The first dnl bench found each trip from two operating points just inside it, with a .nodeset to pick
the state. Every op fell back to a transient op after source stepping failed, landed in the wrong
latch state (out high while ladder A was meant to be active), and took seconds each.

The second one ramped the input through the trip for each code at 20 nA/us and took the input at the
output edge. It needed 128 decision flips in one transient of about 0.8 ms, took 5 to 9 minutes a
corner, and some of the flips ran into the step collapse described in the note on ngspice's steps.

The bench now reads the steps of each ladder's sum current, which the specification allows. The input
sits 100 nA inside the active ladder's state, so nothing flips while the codes step, and A1 holds N1
as in the real circuit. N2 - N1 is read at the end of each 2 us code step and turned into the current
in M1 through M1's own curve, which a slow ramp of the input at code 0 measures first in the same run.
The unknown current of code 0 is a common offset that cancels in the steps. Ladder B is selected by
the first decision after a short power-down pulse, under which code a changes.

## Codes under power-down, at DC, and from the bit weights

With the code switches driven from the gate rail vgl, a code step while the circuit ran drew the
switch gate's charge from vgl and turned the decision (see the note on code steps while running).
Three ways round it were tried at tt:

| Bench | Result |
|---|---|
| each code under a 0.5 us power-down pulse, read 7.5 us after the wake | N2 - N1 settled to microvolts about 4 us after each wake, but 110 us of the deck took 5 minutes, so about 25 minutes a corner |
| DC sweeps of the code with the input holding one latch state | the code receivers' keepers fold at each step, so most points needed gmin stepping and some a transient operating point; sweep A alone ran past 10 minutes |
| all 64 codes stepped while running, the input 0.5 uA beyond the idle code's trips | the decision turned at about half the steps and came back (16 edges in 16 codes), 1,180 time steps a code, and signoff stopped the run at its 30 minute limit |

The bench now reads each ladder at codes 0, 1, 2, 4, 8, 16 and 32, which give the six bit weights,
and at 31 and 63, which check them. The 64 levels are the sums of the weights. A ladder whose sum
and dump lines sit at one potential divides linearly, so the sums should meet the two check codes,
and the post prints the worse miss of each ladder as alpha_check_lsb and beta_check_lsb. The DNL of
all 64 codes with the lines held exactly is the core bench's (trip_core), on the extracted core.

At tt the sums fell short of the measured code 63 by 0.30 LSB (ladder A) and 0.38 LSB (ladder B),
and of code 31 by 0.13 and 0.22 LSB, while the six weights were within 0.06 LSB of binary. In the
first CI run the miss reached 0.59 LSB at ss_cold, 0.99 at ff_hot and 1.10 at ss_hot. A first
version of the post refused a run whose miss passed the DNL limit, which left the locked rows with
no value at those corners, so the miss is now printed beside the figure and the open item
dnl_superposition keeps it in view. A copy of the deck with 6 us code steps gave the same figures at
ss_cold (beta 0.568 LSB, miss 1.28 LSB, against 0.565 and 1.28), so the readings are settled and the
miss is systematic. The measured totals run high as the sum current grows. One cause that fits is
A1's finite gain: N2 sits up to about 150 mV from N1 at code 63 in this bench, which it never does
at a trip, so the sum-to-dump difference moves with the code (the third review's case R3-5). In the
second CI run the weights' DNL passed 0.5 LSB at ff_hot (ladder A, 0.566) and ss_cold (ladder B,
0.565), while the drawn core alone stays under 0.1 LSB at every corner. The bench still has to be
made to read the ladders at N2 = N1, for example from the trips of each bit's code.

Runs: `signoff sim signoff/trip.toml dnl --corner tt --samples 0` for each version, and a 100 us copy
of the third deck run by ngspice alone.
