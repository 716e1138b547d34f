# A1's offset and the idle ladder's code

The model bench reads each ladder at all 64 codes with N1 held where A1 holds its own inverting
input. At ss_cold and ff_hot a fit of an offset and six bit weights left up to 0.24 LSB unexplained,
against 0.03 LSB at tt. The rest follows the ladders' sum-to-dump conductance exactly: with that
term in the fit the residual is under 0.01 LSB at every corner.

The cause is A1's systematic offset, which the same bench measures as +0.31 mV at ss_cold and
−0.31 mV at ff_hot (0.04 mV at tt), above the architecture's 0.2 mV for A1. N1 then sits that far
from vbuf, and both ladders, the idle one too, pass ΔV times their sum-to-dump conductance between
N1 and vbuf. At ss_cold that is 9.6 nA per unit of conductance, so a trip moves with both codes by up
to about 10 nA. Over all 4096 pairs the model's worst trip error at ss_cold is 1.45% of I_REF
against our own limit of 1.56% (model bench at b10c215; doc/model.md has every corner). The dnl
bench on transistors gave 1.33% there in the CI run of 3db5212 at its 18 crossings.

Nothing is changed in A1 here. Bringing its systematic offset under 0.2 mV at every corner would
cut this term by a third. The model carries the term, so the pairs map shows it.
