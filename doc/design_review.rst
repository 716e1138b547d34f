Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom, range,
stability and start-up at the worst corner, the sequences of power-down and code changes, and the CPU
time of the longest run. Each line below is one fault that the review could show, the fix now in the
design, and the bench or run that covers it. Cases R2-1 and R2-2 came from a second reading of the
plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 0
     - Holding the photodiode pole (g1/5 pF) above A1's unity gain with no other help needs g1 near
       150 uS. A2 then sees only about 1.2 mV/us at N2, and g1 times A2's offset is near 75 nA, so
       both the 20 kHz row and the centre-shift row fail.
     - serious
     - g1 is two core units in series (about 14 uS at tt), and C_f across M1 returns the phase
       through the zero at g1/C_f.
     - loop (a1_pm_deg at codes 0, 31, 63), sine20k, hyst with 30 mismatch samples
   * - 1
     - With M1 a single unit the ladder input is only g1/2, drops up to 185 mV at 1 uA, and leaves
       ladder A's feed sink 45 to 75 mV at ss_hot, where it runs up to 23% low. The width error
       reaches -12%.
     - serious
     - M1 is two units in series, so the ladder (feed switch plus ladder) is W/2L of one unit and
       drops about 70 mV at tt. The sink's V_DS is printed and held to 100 mV.
     - hyst at every corner (width_err_pct, and sink_vds_mv under the row feed_sink_headroom)
   * - 2
     - Gating the idle ladder's feed steps vbuf's load by (2 - alpha - beta) I_REF at each decision.
       At alpha = beta = 1/64 the hysteresis at A2 is 2.1 mV and a 0.4 mV vbuf bump undoes it, so
       the trigger chatters.
     - serious
     - The idle feed is steered into vbuf through its own unit switch, so the step is
       (alpha + beta) I_REF and reinforces the decision. Only power-down stops the feeds.
     - func (second segment at alpha = beta = 1/64)
   * - 3
     - With a small positive input through power-down, N1 floats up past V'_BIAS, A2 reads high
       first on release, ladder B turns on and the output latches high below the upper trip.
     - serious
     - N1 is parked at vss in power-down by a small NMOS stack in A1, and the wake hold of R2-1 keeps
       ladder A selected until N1 has settled.
     - wake (cases +1.5, -1.5, +0.5 alpha and -0.5 beta times I_REF)
   * - 4
     - An ideal 1 uA source keeps flowing into a cut iref pin, so pd_na reads 1 uA or the run does
       not converge. A simple mirror as source (20 Mohm) costs 2.5% of the width.
     - serious
     - Benches drive iref from a wide-swing cascoded PMOS mirror (its output resistance is printed
       and held to 0.5 Gohm). The cut switch is an NMOS in series, so the pin rests at vdd.
     - supply at ff_hot (pd_na, iref_rout_gohm), hyst at every corner
   * - 5
     - Flip-flops of the control logic on the analog vdd leak 10 nA each at ff_hot, so 20 of them
       break the 100 nA row alone.
     - serious
     - The control logic sits on its own digital supply. trip_steer's lengths come from a leakage
       run at ff_hot, because long NMOS in this kit have low thresholds.
     - supply at ff_hot
   * - 6
     - A code change while running injects 18 to 100 fC into N1 through the idle ladder and can
       latch a false edge.
     - serious
     - Codes change only in power-down. The control logic applies a write under a short pd pulse
       and holds ready low for the wake time. The datasheet states the rule.
     - func changes codes only under pd; the control logic's bench (not built yet, pending)
   * - 7
     - A2 with a high-gain mirror-loaded first stage sits clamped before the crossing and needs 120
       to 210 ns on the 12 to 20 mV/us ramp at N2, so the 20 kHz move reaches 12%.
     - serious
     - A2's first stage has a gain of at most 50 into at most 20 fF.
     - sine20k at every corner
   * - 8
     - The delay split used typical g1. At ss_hot g1 is about 9 uS and C_f/g1 alone is 111 ns.
     - serious
     - Targets per corner: tau at most 170 ns at tt and 240 ns at ss_hot.
     - sine20k at every corner
   * - 9
     - A1 at code 63 has the least margin, and a 0.4 mV offset target forces a large NMOS load whose
       mirror pole drops the margin to 32 to 35 degrees.
     - serious
     - sigma(V_OS1) of 1 mV is enough because the sum-to-dump conductance at alpha = beta = 1/2 is
       small. GBW about 30 MHz, second pole at three times GBW or more.
     - loop at codes 0, 31, 63 and every corner
   * - 10
     - A sum-to-dump difference of 1 mV moves the step to code 63 by 0.64 LSB.
     - minor
     - The systematic difference stays within 0.4 mV, and the dnl bench keeps N1 held by A1, so the
       real difference is in the figure.
     - dnl at every corner
   * - 11
     - M1's range I_MAX/2 is only 2.0 to 2.8 uA at ss_hot against 2.5 uA needed at code 63 with a
       1.5 I_REF peak.
     - minor
     - The sine bench prints N2's minimum, and the datasheet states where A1 saturates.
     - sine20k (n2_min)
   * - 12
     - Phase margin and delay pull C_f in opposite directions across the g1 spread.
     - minor
     - Phase comes from A1's second pole (output-stage current), not from a larger C_f.
     - loop, sine20k
   * - 13
     - A constant 1 nA/us triangle takes 6 ms of simulated time, about half of CI.
     - minor
     - 100 nA/us away from the trips and 1 nA/us within 100 nA of each.
     - CI time in the README
   * - 14
     - At the 200 ns delay target the 50 kHz move is about 18%; 10% needs tau at most 113 ns.
     - minor
     - The 50 kHz row stays a stretch row, printed with its figure.
     - model bench (not built yet, pending)
   * - R2-1
     - Both codes 63 and I_IN = +0.9 uA. When pd falls the park switch opens while the biases are
       still charging, the photocurrent lifts N1 well above the still-low vbuf, and at code 63 no
       ladder ties N1 to vbuf. A1 wakes, drives N2 below N1, out rises and latches. The case held:
       with N1 parked through a wake hold, the wake bench at tt latched high at +0.5 alpha and
       +0.9 alpha times I_REF at code 31 as N1 settled after the park let go.
     - serious
     - For a hold of about 2 us after pd falls, timed by a MIM capacitor charged from the bias,
       trip_steer gates cmp low ahead of the two XOR gates, so ladder A stays selected and out stays
       low while the biases start and A1 settles N1. N1 is parked only in power-down.
     - wake (the four locked cases, and 0.9 of the upper trip at codes 31 and 63 and 0.9 of the lower
       at 63 under the row wake_near_trip); func at alpha = beta = 1/64
   * - R2-2
     - Codes and pd come from a digital supply that is not tied to vdd. A code inverter alone drives
       one switch of a pair at 1.32 V and the other at 1.08 V, which costs 1.6 LSB of DNL, and an
       input 0.24 V below vdd makes a PMOS leak in power-down.
     - serious
     - Every input is received by a gate on vdd (code bits by a NOR with power-down, so an off PMOS
       at V_SG = 0 is in each pull-up stack in power-down), and both switches of a pair are driven
       from vdd logic. The case held by analysis (one supply per corner hides it), and no run with
       plain code inverters was made.
     - every bench drives the inputs from a digital supply at the opposite extreme (2.4 V - vdd),
       so dnl and supply run at 1.32 V against 1.08 V and the reverse

Second round: the decision hold-off, the ladder gate rail and the drawn core
---------------------------------------------------------------------------

After the first cut ran, runs of it showed a runt at slow trips, the ladders' DNL over mismatch and a
trip offset at ff_hot. The fixes changed the plan, and the changes were read again by two reviewers
who had no part in them. Findings 15 and 16 are the measured faults that started the change. Items
M1 to M5 are faults measured on the landed first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 15
     - On a 1 nA/us ramp at ff_hot out rose, fell 13 ns later and rose again, and the same runt
       showed at ff and -40 C with alpha = beta = 1 on 5 nA/us. The ladder swap reaches A2 only
       through A1's loop, and switch charge from the feed steering turned A2 back meanwhile.
     - serious
     - A decision hold-off in trip_steer. Each edge of out holds the decision for t_h (0.49 to
       0.55 us), timed by ioff on a MIM per state. The feed switches make before they break.
     - function and hysteresis_width at every corner, ff_cold among them; trips (holdoff_shortest,
       holdoff_longest); noisy (noisy_extra_edges)
   * - 16
     - Worst ladder DNL over 30 mismatch samples at tt had a median of 0.74 LSB and a maximum of
       1.58 LSB with the 0.32 um2 unit, which had been sized against gate current at ff_hot.
     - serious
     - Ladder gates on the rail vgl, about 0.5 V above vbuf, and a 1.2 um by 4.8 um unit.
     - core_dnl_mismatch (trip_core, 30 samples at tt, 3 sigma); dnl_alpha and dnl_beta at every
       corner; core_dnl at every corner
   * - 17
     - A power-down entered during a hold-off froze its timer half-way, so its detector could draw
       up to 1 uA, or the node floated and fired in power-down.
     - serious
     - pd ties both timer nodes to rails and clears the hold-off; the wake hold alone governs
       release.
     - supply at ff_hot with power-down entered 0.3 us after out rises (powerdown_current); wake
   * - 18
     - At ss_cold a 5 nA/us crossing at a code other than 31 stopped ngspice as N2 crossed N1,
       before out moved.
     - serious
     - The stop did not come back on the landed circuit: the trips bench crosses both trips at five
       code pairs at 5 nA/us at every corner, and ran through at ss_cold before and after the
       hold-off. A2 is unchanged. ff_cold is among the corners.
     - trips (trip_error) and hyst at every corner
   * - 19
     - A unipolar carrier burst never reaches the lower trip, so out stays high for the burst.
     - minor
     - The input is bipolar by the specification; the ports table says so.
     - none beyond the bipolar benches
   * - 20
     - t_h was sized from C_f/g1, but the runt rose again 16 ns after the first edge, and nothing
       measured the shortest pulse.
     - minor
     - t_h sized from the measured ring of N2 - N1 after the swap at code 0 at ff_hot.
     - func (shortest_pulse_us); trips (holdoff_shortest)
   * - 21
     - The plan counted 58 core units where the schematic had 56.
     - minor
     - Corrected: 37 units a ladder, four feed switches and M1.
     - LVS of the drawn core (trip_core)
   * - 22
     - One unit per element still misses 0.5 LSB at 3 sigma.
     - serious
     - Leg 5, its two switches and rung 5 are four units each in series-parallel.
     - core_dnl_mismatch
   * - 23
     - trip_bias's ladder replica on pdb no longer matched ladder A's path on vgl, so the sink ran
       18% high or 5% low.
     - serious
     - The replica is one core unit on vgl over one on pdb, as ladder A's input and feed switch.
     - hysteresis_width and feed_sink_headroom at every corner
   * - 24
     - Building M1 from the new unit on vdd would double g1.
     - minor
     - M1 has the W/L of four units in series, first as four units, now as one 0.3 um by 4.8 um
       device to cut its gate current (g1 15.6 uS at tt in a DC run).
     - centre_shift_sigma, sine20k, loop
   * - 25
     - A shared poly line would short vgl to vdd where M1 or a feed switch sits in the array.
     - minor
     - Every unit brings its gate up on its own lane to its net's own Metal2 track.
     - LVS of the drawn core
   * - 26
     - A MIM on vgl had no case and costs wake time.
     - minor
     - No MIM on vgl. The rail is two units in series fed 1.8 uA and settles within 1.3 us of a
       wake.
     - wake and wake_near_trip at every corner
   * - M1
     - Ladder DNL over mismatch was too large (median 0.74 LSB at tt).
     - serious
     - As finding 16.
     - core_dnl_mismatch
   * - M2
     - The runt at slow trips also showed at ff and -40 C, and ss_cold stopped at a decision.
     - serious
     - As findings 15 and 18.
     - function, hysteresis_width, trip_error at every corner
   * - M3
     - Both trips sat 1.5 to 2% of I_REF low at ff_hot.
     - serious
     - Gate tunnelling, found by turning it off device by device in a DC deck: M1 gave about 10 nA,
       the ladders' gates on vgl about 10 nA at 31/31, the feed switches about 2 nA. M1 is now one
       0.3 um by 4.8 um device (the W/L of the four units, a sixteenth of their gate), so func
       passes at ff_hot. The lower trip at 31/31 is still 17 nA low there.
     - trip_error and function at ff_hot
   * - M4
     - make demo failed in a fresh clone, since nothing installed its plotting package.
     - minor
     - requirements.txt lists it, and .ci/run installs it and runs make demo once.
     - .ci/run
   * - M5
     - The loop bench's margins came from a transient-fallback operating point, and trip_bias's
       loops had no stability figure. No bench started the circuit from a supply ramp.
     - serious
     - The loop input sits 0.25 uA below zero so the operating point converges; trip_bias's two
       loops are broken at their cascode gates and their MIM grew to 12 um square; a start-up bench
       ramps vdd in 10 us with pd low, and with pd high then released.
     - a1_phase_margin, buffer_phase_margin, bias_reference_phase_margin,
       bias_copy_phase_margin, startup_quiet and startup_trips at every corner

Third round: changes beyond the plan
------------------------------------

Three changes went beyond the plan: a supply ramp detector on the wake hold, a gate rail of two
units in series, and the dnl bench. One fresh reviewer read them with the specification and the
plan, and worked the cases below with hand figures and small block runs of the timer and of the rail
alone. The whole circuit was not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R3-1
     - The ramp detector stayed armed in normal operation. A legal supply move of 1.08 to 1.32 V in
       2 us, long after power-up, pulled ihold from 1.08 V to 0.2 to 0.5 V, below the detector's
       threshold, and restarted the wake hold for 5.4 us at tt, which forces out low.
     - serious
     - The mirror is armed only while hold is high, through a series NMOS on hold.
     - startup (a 10 us ramp with pd low keeps the hold armed); the supply step itself has no bench
   * - R3-2
     - The ramp detector's node kept its charge through power-down, so after a fast ramp the first
       wake hold ran past 5 us (ss_cold: no rise within 11 us).
     - serious
     - pd clamps the node to vss.
     - powerup bench, wake_after_power_up, every corner
   * - R3-3
     - The detector's 6u/0.5u mirror leaked 76 to 107 nA at ff and 85 C, which lengthened every
       ff_hot wake hold from 1.98 to 2.62 us.
     - minor
     - Both devices at L = 0.13 um. The mirror is now 15u to the diode's 0.15u, because at ff_cold
       the bias drives ihold with several uA during a ramp and a ratio of 20 let the hold end early
       (2 early edges in startup at ff_cold, none after).
     - wake at ff_hot; startup at every corner
   * - R3-4
     - vgl still slews when the wake hold ends, and the channel charge of the idle ladder's units
       reaches N1. A hand estimate gave 37 nA into N1 at ss_hot, against 31 nA of margin for a wake
       at alpha = 1/16, beta = 1 with I_IN = +0.5 alpha.
     - serious (estimated)
     - A whole-circuit run of that wake at ss_hot held out low, as did a wake at alpha = 1/64 with
       +7.8 nA. At ff_hot the second case rose, from the trip offset at ff_hot rather than the rail.
     - wakesmall bench, row wake_small_code, at every corner
   * - R3-5
     - A DNL bench that holds the input away from the trip reads the sum-to-dump difference with
       A1's output displaced from its level at a trip (up to 120 mV at code 63), so A1's finite gain
       can enter the figure.
     - minor
     - The case held. The bench reads bit weights with the input 0.5 uA beyond the idle code's trips,
       and the sums of the weights miss the measured code 63 by 0.3 to 1.3 LSB, the same with 6 us
       steps as with 3 us. The weights' DNL passed 0.5 LSB at ff_hot and ss_cold. Not mended: the
       bench must read the ladders at N2 = N1.
     - dnl (alpha_check_lsb, beta_check_lsb); the pending rows dnl_alpha, dnl_beta and
       dnl_superposition

Fourth round: the gate-current replica and the dnl bench
--------------------------------------------------------

The ff_hot trip offset left three of our own rows unmet, and the dnl bench's bit-weight sums did not
add up. Two changes followed: trip_leak, a new leaf that sinks the ladders' gate current from N1 from
a small replica on pdb, and a dnl bench that reads the ladders at their trip points. One fresh
reviewer read trip_leak with the specification and the plan and worked the cases below, with block
runs of trip_leak alone, scratch copies of whole-circuit decks, and three whole-circuit benches at
one corner each. The dnl bench and the receiver change were not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R4-1
     - The replica's current follows vdd and the ladders' does not. At ff, 85 C and 1.08 V it gives
       0.42 of its ff_hot current, so about 10 nA stays on N1 at codes 63/63.
     - held
     - None. In the review's scratch runs at that crossing the worst trip error was 1.055 % of
       I_REF, wake_small_code 3.72 us and startup_trips 0.57 LSB.
     - the review's scratch runs at that crossing; make crossings does not run these benches
   * - R4-2
     - The diode sits at 60 to 110 mV, about 2 U_T, so it is not saturated and the sink runs 2 to
       24 % above the replica over the corners.
     - minor
     - The replica's size takes up the ff_hot share. The schematic text and the note now say so.
     - dnl (trip_error) at every corner
   * - R4-3
     - When pdb falls, the replica's channel charge drives leak to -0.7 V and forward-biases its
       junctions, and at ss_cold the node stays there through a 2 us power-down.
     - minor
     - Not mended. No current comes from vdd and no row moves. A clamp on hold was tried for R4-4
       and taken out again (below).
     - supply at ff_hot (powerdown_current 47.5 nA); wake at every corner
   * - R4-4
     - After a wake the sink exceeds the replica by a tail of about n U_T C/t (4.5 nA at 1 us at
       ss_hot), which pushes towards out low.
     - held
     - The review found no row moved; wakesmall at ss_hot released in 4.15 us against 3.63 us
       before trip_leak. A clamp on leak gated by hold gave 3.55 us there, but in CI it made leak
       recharge from vss after the hold (wakesmall at tt 5.63 us) and stopped the noisy bench at
       ss_cold at the wake, so it was removed.
     - wake_small_code and wake_near_trip at every corner
   * - R4-5
     - The compensation is fixed while the ladders' share grows with the codes.
     - held
     - The residue runs from about -8 nA at 0/0 to +3 nA at 63/63 at ff_hot, within trip_error.
       DNL is not moved, since a constant current cancels in the weights.
     - dnl (trip_error, dnl_alpha, dnl_beta) at every corner
   * - R4-6
     - Mismatch and noise of the sink on N1.
     - held
     - 7.1 % of 12.9 nA at ff_hot and 0.14 nA at tt (30 seeds of the block); 1.46 nA rms of shot
       noise against the noisy bench's 25 nA rms.
     - centre_shift_sigma; noisy_extra_edges
   * - R4-7
     - The dnl bench's bit-weight sums missed codes 31 and 63 by up to 1.9 LSB even at the trip
       points, because A1 holds N1 a little off vbuf and the ladders' sum-to-dump conductance does
       not add by bits.
     - serious
     - The post fits the nine readings with the six weights, an offset and one factor times the
       sum-to-dump conductance of both ladders, and rebuilds the 64 levels with the active
       ladder's share kept and the idle ladder's left out. The idle ladder's gate current, which
       rides on its code, adds about 0.02 LSB at ff_hot and stays in the figure.
     - dnl (alpha_lsb, beta_lsb, alpha_fit_lsb, beta_fit_lsb) at every corner
   * - R4-8
     - The loop bench's operating points fell back to the transient at tt code 0 and ss_hot code 31:
       a code receiver's keeper folded the gmin-stepping path.
     - minor
     - The receivers' pull-up pairs are 0.6 um wide. innoise at ss_cold still fell back, and
       later so did loop at ss_cold code 0. A keeper weak enough not to fold the path restores
       nothing, so the code receivers' keepers gave way to a long PMOS gated by the code input,
       which is in no loop and restores the full level. Every loop operating point converges by
       gmin stepping (signoff sim runs, note on the loop operating point). innoise at ss_cold, whose
       input sits inside the hysteresis, still reaches its point through the transient fallback,
       now by a fold in the wake-hold and hold-off timers; its figure is unchanged.
     - loop at every corner (signoff prints no transient-fallback note for it)
