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
     - ai_ac (both forms, both ports), model_a and model_b (model not built)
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
     - tune_a and tune_b print the follower current at each vtune point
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
     - logic_period and logic_slack_slow (divider flow not built)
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
     - phase_noise (model not built)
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
