# A1's offset and the idle ladder's code

The model bench reads each ladder at all 64 codes with N1 held where A1 holds its own inverting
input. At ss_cold and ff_hot a fit of an offset and six bit weights left up to 0.24 LSB unexplained,
against 0.03 LSB at tt. The rest follows the ladders' sum-to-dump conductance: with that term in
the fit, and the idle ladder's bits and conductance read from a sweep of its own code, the residual
is under 0.01 LSB at every corner.

The cause is A1's systematic offset, which the same bench measures as +0.31 mV at ss_cold and
−0.31 mV at ff_hot (0.04 mV at tt), above the architecture's 0.2 mV for A1. N1 then sits that far
from vbuf, and both ladders, the idle one too, pass ΔV times their sum-to-dump conductance between
N1 and vbuf. That is 9.6 nA per unit of conductance at ss_cold and −7.3 nA at ff_hot, so a trip
moves with both codes by up to about 10 nA. Over all 4096 pairs the model's worst trip error is
1.45% of I_REF at ss_cold and 1.55% at ff_hot, against our own limit of 1.56% (model bench at
3b661ca, every corner in the model note). At ff_hot ladder B's feed, 1.4% over its ideal, adds to
it. The dnl bench on transistors gave 1.33% at ss_cold and 1.05% at ff_hot in the CI run of 3db5212,
at its 18 crossings, which do not include the worst pairs.

Nothing is changed in A1 here. Bringing its systematic offset under 0.2 mV at every corner would
cut this term by about a third and give the row some margin at ff_hot.
