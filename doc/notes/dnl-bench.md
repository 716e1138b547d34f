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

## Codes under power-down, and the bench at DC

With the code switches driven from the gate rail vgl, a code step while the circuit ran drew the
switch gate's charge from vgl and flipped the decision (see the note on code steps while running).
Stepping each code under a 0.5 us power-down pulse worked, and N2 - N1 settled to a few microvolts
about 4 us after each wake, but 110 us of that deck took 5 minutes at tt, so the whole sweep would
have taken about 25 minutes a corner.

The bench now finds the same figures at DC. The input is held 0.25 uA inside the active ladder's
state and the idle ladder's code is 0, so the other latch state cannot hold and every operating
point is the one meant. A DC sweep of the input at code 0 gives M1's curve, a DC sweep of the code
(bits from behaviour sources through 2 kohm, as a code word from the control logic would come) gives
N2 - N1 at each code, and the post turns each reading into the sum current through the curve. A1
holds N1 and the buffer holds the dump line, as in the circuit, so their offsets stay in the figure.
The post refuses a sweep in which out is not in the state of its ladder. Sweeping in quarter codes
with the changing bits ramped did not save any steps of gmin stepping, so whole codes are swept.

Runs: `signoff sim signoff/trip.toml dnl --corner tt --samples 0` for each version.
