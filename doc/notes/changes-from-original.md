# Changes from the ±1.65 V original

The circuit follows "A Digitally Programmable Analog Current Schmitt Trigger" (sections 2 and 3),
which was built in 0.8 um CMOS between ±1.65 V. We run it from one supply of 1.08 to 1.32 V on
SG13G2 with sg13_lv devices. These are the changes and the reasons for them.

| Original | Here | Why |
|---|---|---|
| V_BIAS near V_SS of a ±1.65 V supply | V_BIAS 0.2 to 0.36 V above vss | One 1.2 V supply. The NMOS divider still sets it (section 2.1), so the PMOS input pairs keep their headroom at 1.08 V and -40 C. |
| Ladders fed with the unit's own I_MAX/2 | Ladders fed with mirrors of a given I_REF of 1 uA | The receiver supplies I_REF, and the trips are then alpha and beta times a known current. |
| No capacitance on N1 beyond wiring | 5 pF photodiode on N1, C_f (1.15 pF) across M1, M1 only two units | The photodiode pole sits inside A1's loop. A large g1 would cost offset and speed, so we keep g1 near 15 uS and return the phase with the zero of C_f. |
| A2 compares N2 with V_BIAS | A2 compares N2 with N1 | This takes A1's and the buffer's offsets out of the term that g1 multiplies (section 4.1). |
| Idle ladder switched off | Idle ladder's feed steered into V'_BIAS | Both feed mirrors stay saturated and V'_BIAS sees only an (alpha + beta) I_REF step, in the direction that helps the decision. |
| Always on | Power-down pin, N1 parked at vss, a wake hold, receivers that level-restore the codes | Duty-cycled operation from 1.2 V. Codes change only in power-down, and the first decision after a wake must be right. |
| MOCD unit W = 4 um, L = 5 um | Unit W = 0.2 um, L = 1.6 um | The thin gate oxide of this kit leaks into the ladder nodes at the fast corner and 85 C. See the note on ladder gate leakage. |
| Miller op-amp used open-loop as A2 | A2 a two-stage comparator with a first stage of gain at most 50 | A high-gain first stage sits clamped before the crossing and is too slow on the slow ramps at N2. |
