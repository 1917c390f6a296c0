Design review
=============

The plan was reviewed before any circuit work, by reading and arithmetic with the kit's device
figures. A second reading of the plan added two cases (S1 and S2). Each row names the bench, test or
run that covers it. Where that bench is not built yet, the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The closed form L = Rtune/w_T leaves out the gate-node capacitance C_g and gmb. At the top
       of range B it predicts 1.47 GHz where the full form gives 1.21 GHz, and the loss per side
       more than doubles.
     - serious
     - The full form Y_half = (gm + sC)(1 + sRC_g)/(1 + sR(C + C_g)) + gmb is used in the design
       window, the ai_ac bench and the model. The followers have their bulk on their source, which
       removes gmb, and a cap_cmim from gate to source keeps C_g/C near 0.1.
     - ai_ac (both forms, both ports), model_a and model_b (the model's full form within 3.87 %
       of the extracted core at every corner, sign-off of commit 8c03e35)
   * - R2
     - The ranges miss their ends at the corners, because a triode PMOS whose gate sees vdd - vtune
       is weak at slow_hot and half on at fast_hot.
     - serious
     - The triode gates are driven from a vdd-referenced diode replica, so their overdrive follows
       vtune alone. The tt ends are set wider than the specification (0.33 and 0.69 GHz in range A,
       0.66 and 1.38 GHz in range B).
     - tune_a and tune_b at every corner
   * - R3
     - A fully-on start overshoots to about 1 Vpp, or latches below 250 mVpp at slow_cold.
     - serious
     - vctl is held low while en is low and rises at a set slew after it, the steering caps the tail
       at I0, and the detector releases at about 0.8 mV/ns.
     - startup (first start and restart, vctl and detector peaks)
   * - R4
     - With fixed bleed sinks the follower current moves with the loop, and so does the frequency.
     - serious
     - A fixed current is steered between the tail and the two bleed sinks, so each follower
       carries I0/2 whatever the loop does. The first cut does not hold this yet: at tt the
       follower current moves from 0.45 to 0.74 mA over the vtune sweep, against 0.8 mA meant,
       because the steering source leaves saturation as vctl rises.
     - tune_a and tune_b print the follower current at each vtune point, and the model fits
       ai_load at I0/2 and the rest of the tank at the steered tail (model_a, model_b)
   * - R5
     - Recharging the mirror gate line from 20 uA takes about 26 ns at slow_cold.
     - minor
     - The reference diode stays on while en is low, and en switches the mirror outputs.
     - startup (restart after 30 ns off)
   * - R6
     - Benches that start from round-off settle at different times at each corner.
     - minor
     - Every bench that starts the core injects the same seeded differential noise current
       (trrandom, 50 ps step, sized from the core's .noise) and measures after a detected settle.
     - every transient bench
   * - R7
     - The amplitude loop's envelope pole is 7 to 12 times slower in range A, so a limit cycle there
       would show only as an amplitude miss.
     - minor
     - amploop runs both ranges.
     - amploop (loop_overshoot, loop_ripple)
   * - R8
     - The clock reaches about 1.5 GHz at the fast corners, faster than the 0.8 ns that the divider
       was to be timed at.
     - minor
     - The divider is timed at 0.65 ns.
     - logic_period and logic_slack_slow (0.57 ns with 0.0305 ns of slack at the slow corner,
       divider flow, sign-off of commit 8c03e35)
   * - R9
     - A plain detector target drifts from 336 to 377 mVpp over temperature, and the rppd corners
       widen that to 316 to 399 mVpp.
     - minor
     - The target comes from a replica of the detector's follower and a ratio of like resistors.
     - the amplitude rows at every corner
   * - R10
     - .noise of the active inductor alone misses the bleed sinks and the pair, about 1.3 dB
       optimistic.
     - minor
     - The phase-noise estimate takes .noise of the whole core.
     - phase_noise (-84.09 dBc/Hz at worst, an estimate from .noise, sign-off of commit 8c03e35)
   * - R11
     - The CI time budget was stated too low.
     - minor
     - The budget is restated. The benches are unchanged.
     - the CI run's own time
   * - S1
     - The detector's output moves only about 6 mV per 100 mVpp at the gate nodes, so a few
       millivolts of offset in the detector, the reference follower and the error amplifier move the
       core amplitude out of 250 to 450 mVpp, and no row runs the amplitude with mismatch.
     - serious
     - The duty bench also prints the core amplitude of every mismatch sample, held to 250 to
       450 mVpp by the project's rows duty_amplitude_min and duty_amplitude_max. The case holds:
       at tt the 32 samples give 201 to 482 mVpp, and 7 of them do not oscillate in range B at
       vtune 1.0 V. The detector and amplifier are not yet sized to an offset budget, so the rows
       stand in the pending list.
     - duty (32 samples)
   * - S2
     - Away from typical, clk and clk_div2 were compared with the core only at mid-vtune, so a
       buffer that drops pulses near 0.9 GHz at slow_hot passes.
     - serious
     - tune_a and tune_b compare clk and clk_div2 with the core at every vtune point, held by the
       project's rows ratio_a and ratio_b at every corner. The buffer's own bench showed the case at
       slow_hot: the flip-flop skips toggles at 1.5 GHz while clk is clean.
     - tune_a and tune_b


Review of the first cut
-----------------------

The first cut was run whole at the five corners and over the 32 duty samples, and the plan was
corrected where the cause lay in it (F rows). A reading of the corrected plan added the G rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The start waits on slow nodes. The detector's hold and its reference charge to the gates'
       power-down level, fall at the release rate and starve the error amplifier while vctl ramps
       from zero. At tt the first start settles at 363 ns, and at slow_cold, slow_hot and fast_hot
       no record settles.
     - serious
     - No node waits on a release rate. tail_mirror drives its sinks from copies of its diode
       loops' followers through pass switches, keeps 30 uA of bleed per side while en is low and
       starts the tail about 4 ns after the bleed, so the tail current at en peaks at 1.01 to 1.13
       times its final value. amp_loop holds vctl at a 0.46 V start level while en is low, holds
       the detector and the reference equal until about 12 ns after en, and raises vctl with a
       4.5 uA search current that a latch stops for good once the swing first reads half its
       target. Not met yet: the start takes 123.6 ns at tt, 143.6 ns at fast_hot and 158.1 ns at
       fast_cold, the swing overshoots by 333.6 to 393.3 %, and slow_cold and slow_hot give no
       figure (sign-off of commit 93262d7 in CI, extracted core, signoff/pending).
     - startup at every corner, first start and restart, with the project's rows startup_overshoot
       and startup_gate_bias
   * - F2
     - The steering source leaves saturation as vctl rises, so the follower current moves 0.22 to
       1.05 mA over the corners and the range ends follow it.
     - serious
     - A ground-referenced NMOS transconductor turns vctl into the tail current, clipped at I0/64
       per unit, and the bleed is I0 less the tail, formed by subtraction at a mirror.
     - tune_a and tune_b at every corner, with the project's rows follower_spread_a and
       follower_spread_b
   * - F3
     - The detector moves about 6 mV per 100 mVpp, so a few millivolts of loop offset spread the
       amplitude of the 32 duty samples over 201 to 482 mVpp, and 7 samples never start.
     - serious
     - The loop is budgeted in detector millivolts, with the detector and reference followers,
       sinks, amplifier pair and mirror sized for an offset sigma of 0.8 mV or less. Not met yet:
       the sizes give an estimated 0.94 mV, 0.69 mV of it from the two 16 um² detector followers,
       and the mirror is 10 times its first-cut area rather than 20 to 50. The search comparator
       no longer sets the swing, since a latch stops the search once the swing first reads half
       its target, and the 32 um pair with 340 fF coupling capacitors keeps k near 0.72 with the
       detector followers on the gates. All 32 duty samples now start and settle, at 48.59 to
       50.62 % and 295.3 to 331.2 mVpp (duty, sign-off of commit 93262d7 in CI, extracted core).
     - duty over 32 samples, with duty_amplitude_min and duty_amplitude_max
   * - F4
     - Withdrawn. A record that had not settled was thought to give a figure. A cycle-by-cycle read
       showed a decaying overshoot inside the settle's 2 % tolerance, so the figure stands, and the
       late start itself is F1.
     - none
     - No change.
     - the settle tests in tests/test_measure.py
   * - F5
     - In a plain p-substrate the followers' bulk is vss, so a layout either fails LVS against a
       schematic with bulk on source or brings back gmb and the body effect.
     - serious
     - Each follower sits in its own isolated p-well, an nBuLay under an nwell ring on vdd, first
       drawn and extracted as a one-device test cell.
     - lvs of signoff/core.toml, and the range rows on the extracted core
   * - F6
     - The whole of .ci/run took 28 minutes on 8 cores, most of it records of 600 to 835 ns that
       waited for the slow start.
     - minor
     - Records of about 300 ns once the start is inside its budget. .ci/run prints the sign-off's
       wall time.
     - the CI run's own time
   * - F7
     - The five leaf schematics are written by a script as grids of devices with a label on every
       pin, so no signal path can be read.
     - minor
     - The leaves are to be redrawn as wired circuits, edited as the sources (next issue).
     - not covered yet, listed in signoff/pending
   * - F8
     - Range B's tuning gain varies 7.97 times at tt against the stretch row's 3.
     - minor
     - With the follower current held, the tuning is spread between the segments' triode devices.
     - tuning_gain_a and tuning_gain_b (stretch rows)
   * - F9
     - Range A reaches 480 mVpp at fast_hot against 409 mVpp at tt, as the detector's weak-
       inversion gain falls with temperature.
     - minor
     - The corner share of the amplitude window is held to 30 mVpp by F3's budget.
     - amplitude_a_max at every corner
   * - G1
     - A start gain of 2 drives the swing toward 1.5 to 2.5 times its target at slow_cold, faster
       than the detector's hold can follow.
     - serious
     - vctl starts at a level meant to give an excess gain near 1.3 to 1.8, and the loop takes over
       at the release. Not met yet: the sustaining tail current spans 0.37 to 1.17 mA over vtune and
       corner on the extracted core, and the 350 mVpp target lies only 5 to 20 % above it, so one
       level cannot serve. The 32 um pair lowers it by 35 to 42 %, and vctl now starts at 0.46 V,
       but the search that lifts it from there overshoots
       by 333.6 to 393.3 %, since the swing grows out of the noise 10 to 20 ns after vctl passes
       the sustaining level (startup, sign-off of commit 93262d7 in CI, signoff/pending).
     - startup at every corner, startup_overshoot
   * - G2
     - The gate bias settles through RG and the divider with a time constant near 21 ns, so 20 ns
       after en the gates are 0.10 to 0.16 V high and the reference reads them as a false swing.
     - serious
     - The replica of the bias stays on while en is low, RG is lowered to 6 kOhm, and the hold and
       reference stay equal until the release. The standby bleed now holds the outputs within
       0.04 V of their running level from 10 ns after en. Not met yet: the gate level 20 ns after
       en is 21.1 mV off at tt and 15.43 to 20.82 mV at the fast corners (startup, sign-off of
       commit 93262d7 in CI, signoff/pending).
     - startup, startup_gate_bias
   * - G3
     - No follower detector gives more than 6 to 10 mV per 100 mVpp, so the first plan's offset
       budget was four times too loose.
     - serious
     - The budget uses 6 mV per 100 mVpp, a mismatch share of 40 mVpp and an offset sigma of 0.8 mV
       or less.
     - duty over 32 samples
   * - G4
     - A PMOS steering pair leaves vctl a range of 0.18 to 0.38 V at slow_cold, where the
       amplifier's mirror loses its gain.
     - serious
     - The ground-referenced NMOS transconductor of F2, which gives vctl a window of about 0.3 V at
       every corner.
     - tail_mirror's own bench, follower_spread_a and follower_spread_b at slow_cold
   * - G5
     - The top of range B falls by a factor of 0.715 from tt to slow_hot, so the plan's tt end of
       1.38 GHz leaves no room.
     - serious
     - Tt ends of 0.31 and 0.74 GHz in range A and 0.63 and 1.47 GHz in range B. The divider must
       then divide at about 1.75 GHz at fast_cold.
     - the range rows at every corner, ratio_b, logic_period


Review of the drawn core
------------------------

The drawn core was read as netlists and start records against the project's own measurements. The
H rows come from that reading, the J rows from a reading of the corrected plan, and the K rows from
a study of the core alone with an ideal tail and ideal bleed sinks. core_hold now measures the
operating-point rows at the five corners (doc/operating_point.rst), and the start rows wait for the
start to be rebuilt on the corrected core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The 350 mVpp target sits only 5 to 20 % above the sustaining tail current, so the swing
       rises by 3 to 6 mVpp per uA and the first start overshoots to 1.4 Vpp.
     - serious
     - A tail at the target of 1.25 times the sustaining one or more, with a slope
       d ln(swing)/d ln(tail) of 2.5 or less, reached in the core before the control is rebuilt.
     - core_hold (doc/operating_point.rst), then startup and startup_overshoot
   * - H2
     - The tail current at the target spans 3.2 to 1 over vtune and corner, and at fast_hot and
       vtune 1.0 V the sustaining current is 1.15 mA against an I0 of 1.38 mA.
     - serious
     - The largest tail at the target is I0/1.3 or less, and the start level follows vtune, range
       and the tank's loss to within 10 % of the final tail.
     - core_hold (doc/operating_point.rst), startup
   * - H3
     - A hard onset at the top of range B. Withdrawn by K1, which found no jump once vctl was held
       long enough.
     - withdrawn
     - The check stays in core_hold at the five corners.
     - core_hold (doc/operating_point.rst), make crossings
   * - H4
     - Near the sustaining level the swing needs 40 to 60 ns to grow out of the noise, so a search
       that waits for the detector always passes that level first.
     - serious
     - A start step, one switch holding one gate away from its partner until the tail arrives.
     - startup, first cycle above half the final swing
   * - H5
     - The drawn core's wiring puts 42 fF on each output against 8 fF estimated and costs 13 to
       18 % of frequency.
     - serious
     - A compact core with 10 fF or less on each RF net, drawn by a short script with chosen
       coordinates.
     - the pex figures of signoff/core.toml, function, the range rows
   * - H6
     - amp_loop and tail_mirror hold about 60 devices each, mostly start repairs.
     - minor
     - Both return to the functions that the budgets name once H1 to H4 are fixed.
     - the device tables' reasons, each naming its budget line
   * - H7
     - The whole circuit of commit cf98260 fails at all four crossings.
     - minor
     - Rerun after H1 to H4, and keep each failing case as a row or list it.
     - make crossings (doc/crossings.rst)
   * - H8
     - The sign-off takes 33 minutes on 8 cores against the 30-minute aim.
     - minor
     - Shorter records once the start settles near 100 ns.
     - the CI run's own time, ci_time in signoff/pending
   * - H9
     - startup holds ten recorded attempts while the model, the divider's logic and flow, and the
       datasheet are not built.
     - minor
     - The model, the logic and the datasheet are built before the core and the start are
       rebuilt.
     - model_a, model_b, phase_noise and the logic rows, met in the sign-off of commit 8c03e35,
       and doc/datasheet.rst
   * - J1
     - A tail of 1.25 times the fast_hot sustaining current with I0/1.3 of headroom needs I0 of
       1.71 to 1.87 mA, and the supply at tt would then reach 2.26 to 2.42 mA.
     - serious
     - A sustaining tail of 0.95 mA or less at fast_hot and vtune 1.0 V, so I0 near 1.55 mA
       serves and tt draws about 2.1 mA.
     - core_hold at fast_hot (doc/operating_point.rst), supply_current
   * - J2
     - A step released at en is gone before the tail arrives, since the tank with no loss
       cancelled forgets it within a few nanoseconds.
     - serious
     - The step is released once the tail reaches 90 % of its start level.
     - startup, the swing one cycle after the release
   * - J3
     - A constant-gm current on rppd follows the tank's loss over the corners only to within 21 to
       25 %.
     - serious
     - The corner term of the start level comes from MOS replicas of the loss, fitted against
       core_hold's factors.
     - core_hold's factor table (doc/operating_point.rst), startup
   * - J4
     - A compact layout returns under half of the 36 % raise that the top of range B needs.
     - serious
     - The raise is budgeted by item, and the sustaining line of J1 is checked with the top
       raised.
     - core_hold at fast_hot (doc/operating_point.rst), the range rows
   * - J5
     - At slow_cold the outputs sit at 0.39 V, so the tail device runs in triode and gives at most
       0.68 mA against a target of 0.65 mA.
     - serious
     - The output common mode back at 0.48 V, and the tail device's largest current at 1.3 times
       the target or more.
     - core_hold at slow_cold (doc/operating_point.rst)
   * - J6
     - The start arithmetic took 0.77 of the final swing for a tail 10 % low, where a square-root
       onset gives 0.71, and range A's top at tt was set from range B's corner ratio.
     - minor
     - Corrected in the plan. Range A's top at tt is 0.73 GHz.
     - tune_a at every corner
   * - K1
     - With vctl held 200 ns a level, neither the core alone nor the joined circuit shows a jump
       or hysteresis at tt. The jump seen earlier came from steps of 40 ns.
     - finding
     - H3 is withdrawn as a hard onset.
     - core_hold at the five corners (doc/operating_point.rst)
   * - K2
     - A 64 um pair meets the compression ratio at tt and slow_cold but gives 1.20 at fast_hot, at
       25 % of frequency.
     - finding
     - fast_hot at the top of range B decides the pair's width.
     - core_hold (doc/operating_point.rst)
   * - K3
     - At the top of range B extraction takes 26 % of the frequency and the joined blocks' loads a
       further 22 %.
     - finding
     - Extraction and the other loads get their own budgets before Rtune is lowered.
     - core_hold with each block added in turn (doc/operating_point.rst), function
   * - K4
     - The buffer costs 4.4 %, amp_loop 7.4 % and tail_mirror's sinks 12.4 % of the frequency at the
       top of range B, and the detector adds 114 uA to the sustaining tail.
     - finding
     - The joined blocks' loads belong in the loss budget.
     - core_hold with each block added in turn (doc/operating_point.rst), the model's rest-of-tank run
   * - K5
     - At slow_cold the tail device in triode lets the mean tail current rise from 0.63 to 0.77 mA
       as the swing grows to 626 mVpp.
     - serious
     - J5's headroom lines keep the tail device in saturation.
     - core_hold at slow_cold (doc/operating_point.rst)
   * - K6
     - At slow_cold near 1.17 GHz clk stops short of the rails and clk_div2 stops.
     - serious
     - The buffer's self-bias resistors in rhigh, 1 fF a node in place of 5.
     - clock_ratio_b and clock_swing_b at every corner
   * - K7
     - en raised soon after power-up finds the detector and vctl unsettled, and the start comes late.
     - serious
     - en held low 1 us after vdd is up, in the datasheet. No circuit change.
     - powerup_start, make powerup_hold
   * - K8
     - The datasheet and README gave en low as powering the circuit down, the start as met and
       supply_current without what it counts.
     - minor
     - Each now states what stays on, that the start is not yet met and what is counted.
     - the datasheet's Ports and Results, the README's Results
