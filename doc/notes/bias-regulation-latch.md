# Bias regulation latched on the ladder node

trip_bias first held the drain of its reference transistor at the voltage of ia, the drain of
ladder A's feed sink, so that the sink and the reference saw the same V_DS. In its own block runs ia
was a voltage source and the mirror matched to 0.1%. In the whole circuit at tt the iref pin sat at
1.17 V, ia at 0 V, and the supply current was 186 uA against 80.

The cause is a positive feedback loop through the ladder. ia is not held by anything. The ladder's
conductance sets it about 70 mV below vbuf, so a higher nbias pulls ia down, the amplifier then pulls
the reference drain down with it, the reference needs more V_GS for the same I_REF, and nbias rises
further. The loop settles with nbias high and every mirror output far above its current.

The amplifier now senses vbias, a new input of trip_bias, instead of ia. ia sits 35 to 70 mV below
vbuf while the ladder or the idle switch carries the feed, so the two drains still differ by less than
70 mV, which the long sink devices tolerate. Run: the supply bench at tt through
`signoff sim signoff/trip.toml supply --corner tt` (186 uA before, 44.6 uA after).
