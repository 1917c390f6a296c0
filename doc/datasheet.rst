Tunko datasheet
===============

Tunko is an inductor-free, two-range voltage-controlled oscillator on IHP SG13G2. Range A covers
0.40 to 0.50 GHz (433 MHz) and range B 0.80 to 1.00 GHz (868 and 915 MHz) over vtune 0.2 to 1.0 V,
from a 1.08 to 1.32 V supply at 0 to 85 C. It gives a buffered CMOS clock and that clock divided
by two. The specification asks for a start within 150 ns of enable, which is not yet met at every
corner (Results).

The design is not signed off. The sign-off of the whole circuit ends in SIGNOFF OPEN, and the rows
that are missed or have no figure at some corners stand in the project's pending list. The drawn
core ends in SIGNOFF PASS. The results below are those of the sign-off of commit 8c03e35, on the
drawn core. The core has since been corrected (wider followers and coupling capacitors, I0 of
1.55 mA, range-B triode devices of 12 um, a compact layout), and the README's Results give the
sign-off of commit c4dca01 on it. This datasheet is redone once the start and the loop are
rebuilt on the corrected core.

Design
------

Each side of the differential tank is a gyrator active inductor, an NMOS source follower whose gate
returns to vdd through Rtune. vtune sets Rtune through triode PMOS devices across its segments,
and range selects a range-A or a range-B segment. The frequency rises with vtune in both ranges. A
capacitively cross-coupled NMOS pair cancels the tank loss. A fixed current I0, mirrored from iref,
is steered between the pair's tail and two bleed sinks on the outputs, so each follower carries I0/2
whatever the amplitude loop does, and the frequency does not move with the loop. The amplitude
loop's detector reads the pair's gates and sets the tail current for a swing near 350 mVpp. A
differential-to-CMOS buffer drives clk, and the kit's sg13g2_dfrbp_1 divides it by two, held in
reset while en is low.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Content
   * - ai_load
     - The followers M2p and M2n with their bulk on their source in isolated p-wells, gate-source
       capacitors, Rtune in a range-A and a range-B segment of rppd, the range switch, the triode
       PMOS devices and their vdd-referenced gate drive. Drawn, and simulated from its extracted
       layout.
   * - negm_pair
     - The pair M1p and M1n of 32 um, 340 fF coupling capacitors, 6 kOhm gate bias resistors and a
       replica follower that sets the gate bias. Drawn, and simulated from its extracted layout.
   * - tail_mirror
     - The reference diode, the transconductor that turns vctl into the tail current, the bleed
       sinks that take I0 less the tail, and the bias currents of the other blocks. Schematic.
   * - amp_loop
     - The follower peak detector on the pair's gates, its matched reference, a five-transistor
       error amplifier driving vctl, the start level held while en is low and a latched search
       current for the start. Schematic.
   * - buffer
     - AC-coupled self-biased inverters, a differential pair, a restoring inverter and the clock
       driver. Schematic.
   * - divider
     - The kit's sg13g2_dfrbp_1 as a divide-by-two, with en as its active-low reset. The same
       logic is written as rtl/divider.sv and taken through the kit's stock OpenROAD flow.

tail_mirror, amp_loop and buffer are not drawn yet, and the benches load their nets with estimated
wire capacitances. The core's two drawn leaves are shown below, ai_load (228.9 by 80.4 um) and negm_pair (80.1 by
47.2 um). Both are clean in DRC and match their schematics in LVS in the sign-off of the drawn core
for commit 8c03e35.

.. figure:: ai_load.png
   :width: 100%

   ai_load, the two followers with their Rtune segments and triode devices.

.. figure:: negm_pair.png
   :width: 60%

   negm_pair, the cross-coupled pair with its coupling capacitors and the replica.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.
   * - en
     - input
     - High runs the oscillator. Low stops it and holds the divider in reset, while the
       reference, the pair's replica bias, the standby bleed of each side and vctl's start level
       stay on. No bench reports the current drawn while en is low.
   * - range
     - input
     - Low selects range A, high selects range B.
   * - vtune
     - input
     - 0.2 to 1.0 V, a high-impedance gate input. The frequency rises with vtune.
   * - iref
     - input
     - 20 uA reference current sourced into the pin.
   * - clk
     - output
     - Buffered oscillator output, full CMOS swing, in antiphase with out_p. It carries the
       divider and at most one sg13g2_inv_1.
   * - clk_div2
     - output
     - clk divided by two.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - Temperature
     - 0 to 85 C
     - 27 C typical
   * - vtune
     - 0.2 to 1.0 V
     -
   * - iref
     - 20 uA
     - sourced into the pin
   * - en, range
     - vss or vdd
     - as driven in the benches
   * - en low after power-up
     - 1 us or more
     - from vdd within its range

The benches drive vtune through 10 kOhm, range and en through 1 kOhm, and load clk_div2 with one
sg13g2_inv_1. clk carries the divider alone, and the clock bench runs it once more with one
sg13g2_inv_1 beside the divider. en rises 5 ns into each record but the power-up bench's first.
The results hold at the five corners below, with the kit's models at those corners.

en must be held low while vdd comes up, and for the time in the table above once vdd is within its
range. The power-up bench ramps vdd, iref, range and vtune from 0 in 1 ns with no operating point,
raises en a set time after the ramp and times the start in range B at vtune 0.6 V against a start
from a settled bias. That time is the shortest hold of a sweep from 0.4 to 2 us from which every
longer hold keeps the start within 110 % of the settled one at tt and slow_hot. With it the start
takes 81.8 ns against 93.22 ns at tt and 144.8 ns against 134.3 ns at slow_hot. At slow_cold neither
start settles within 200 ns of en, and from 1 us on vctl lies within 0.6 mV of its settled level at
en. Shorter holds start late, up to 139.2 ns at tt with 400 ns and 176.7 ns at slow_hot with 500 ns
(``make powerup_hold`` on the bench of commit 97800e2, extracted core). The sweep leaves out the
fast corners, and the sign-off's row powerup_start, which runs the 1 us hold at every corner, stands
open at fast_hot (README, Results).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors and HBTs
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Results
-------

Every row of the specification's table and every row of the project's own follows, with its limit
and its worst figure over the corners that gave one. All figures but supply_current's come from the
whole sign-off of commit 8c03e35 on a clean clone with an empty HOME
(``signoff run signoff/tunko.toml`` from .ci/run), with ai_load and negm_pair extracted from their layout and the
other blocks as schematics. The transistor figures equal those of the sign-off of commit 93262d7,
since the circuit is unchanged. model_a, model_b and phase_noise come from the model bench, whose
model is fitted to block runs of the same netlists at each corner. The logic rows come from the
divider's Icarus bench and its stock flow. A corner without a figure is a failed row in the
sign-off, since no record there settled within its window (Design failures, Corners after the 32 um
pair). The duty rows run 32 mismatch samples at tt. Rows marked stretch are printed and gate
nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 16 24 18 22

   * - Row
     - Limit
     - Worst figure, sign-off of 8c03e35, extracted core
     - Corners without a figure
     - Status
   * - function_typical
     - 0.5 % or less, at tt
     - 0.0039 % at tt
     -
     - met
   * - function_corners
     - 0.5 % or less
     - 0.0039 % at tt
     - slow_cold, slow_hot
     - open
   * - range_a_low
     - 0.40 GHz or less
     - 0.4562 GHz at fast_hot (0.3532 GHz at tt)
     - slow_cold, slow_hot, fast_cold
     - missed
   * - range_a_high
     - 0.50 GHz or more
     - 0.6837 GHz at tt
     - slow_cold, slow_hot, fast_cold
     - open
   * - range_b_low
     - 0.80 GHz or less
     - 0.6253 GHz at fast_hot
     - slow_cold, fast_cold
     - open
   * - range_b_high
     - 1.00 GHz or more
     - 0.7751 GHz at slow_hot (1.031 GHz at tt)
     - slow_cold, fast_cold
     - missed
   * - amplitude_a_min
     - 250 mVpp or more
     - 312.8 mVpp at tt
     - slow_cold, slow_hot, fast_cold
     - open
   * - amplitude_a_max
     - 450 mVpp or less
     - 346.2 mVpp at fast_hot
     - slow_cold, slow_hot, fast_cold
     - open
   * - amplitude_b_min
     - 250 mVpp or more
     - 304.6 mVpp at slow_hot
     - slow_cold, fast_cold
     - open
   * - amplitude_b_max
     - 450 mVpp or less
     - 345.2 mVpp at fast_hot
     - slow_cold, fast_cold
     - open
   * - startup
     - 150 ns or less
     - 158.1 ns at fast_cold (123.6 ns at tt)
     - slow_cold, slow_hot
     - missed
   * - supply_current
     - 2.2 mA or less, at tt
     - 2.146 mA at tt on the present core, sign-off of fcaa00d (README, Results)
     -
     - met
   * - duty_min
     - 45 % or more, 32 samples at tt
     - 48.59 %
     -
     - met
   * - duty_max
     - 55 % or less, 32 samples at tt
     - 50.62 %
     -
     - met
   * - loop_overshoot
     - 25 % or less
     - 15.88 % at fast_cold
     - slow_cold, slow_hot
     - open
   * - loop_ripple
     - 2 % or less
     - 4.063 % at fast_hot (0.1181 % at tt)
     - slow_cold, slow_hot
     - missed
   * - model_a
     - 5 % or less
     - 3.459 % at slow_cold (1.187 % at tt), model against the extracted core
     -
     - met
   * - model_b
     - 5 % or less
     - 3.874 % at slow_cold (1.871 % at tt), model against the extracted core
     -
     - met
   * - logic_bench
     - 0 failures, at tt
     - 0 failures in 192 checks (Icarus, RTL)
     -
     - met
   * - logic_period
     - 0.65 ns or less, at tt
     - 0.57 ns (stock flow)
     -
     - met
   * - logic_slack_slow
     - 0 ns or more, at tt
     - 0.0305 ns, setup (routed, slow corner, 5 % derate)
     -
     - met
   * - logic_slack_fast
     - 0 ns or more, at tt
     - 0.1507 ns, hold (routed, fast corner, 5 % derate)
     -
     - met
   * - logic_route
     - 0 violations, at tt
     - 0 (stock flow)
     -
     - met
   * - phase_noise (stretch)
     - -80 dBc/Hz or less at 1 MHz from 1 GHz
     - -84.09 dBc/Hz at slow_hot (-85.19 dBc/Hz at tt), estimate from .noise
     -
     - met
   * - tuning_gain_a (stretch)
     - 3 or less
     - 2.216 at tt
     - slow_cold, slow_hot, fast_cold
     - printed
   * - tuning_gain_b (stretch)
     - 3 or less
     - 5.452 at slow_hot (4.583 at tt)
     - slow_cold, fast_cold
     - printed, above its limit
   * - ratio_a (project)
     - 0.5 % or less
     - 0.0041 % at fast_hot
     - slow_cold, slow_hot, fast_cold
     - open
   * - ratio_b (project)
     - 0.5 % or less
     - 0.0030 % at slow_hot and fast_hot
     - slow_cold, fast_cold
     - open
   * - follower_spread_a (project)
     - 10 % or less
     - 0.17 % at tt
     - slow_cold, slow_hot, fast_cold
     - open
   * - follower_spread_b (project)
     - 10 % or less
     - 2.82 % at slow_hot
     - slow_cold, fast_cold
     - open
   * - duty_amplitude_min (project)
     - 250 mVpp or more, 32 samples at tt
     - 295.3 mVpp
     -
     - met
   * - duty_amplitude_max (project)
     - 450 mVpp or less, 32 samples at tt
     - 331.2 mVpp
     -
     - met
   * - startup_overshoot (project)
     - 30 % or less
     - 393.3 % at fast_cold (360.3 % at tt)
     - slow_cold, slow_hot
     - missed
   * - startup_gate_bias (project)
     - 5 mV or less
     - 21.1 mV at tt
     - slow_cold, slow_hot
     - missed
   * - function_amplitude_min (project)
     - 250 mVpp or more
     - 310.7 mVpp at tt
     - slow_cold, slow_hot
     - open
   * - function_amplitude_max (project)
     - 450 mVpp or less
     - 336.9 mVpp at fast_hot
     - slow_cold, slow_hot
     - open

Met means that every corner of the row gave a figure within the limit. Open means that the corners
that gave a figure are within the limit while others gave none, and missed that at least one figure
lies outside the limit. The range rows judge the frequency at the end of the vtune sweep, so
range_a_low is met only at or below 0.40 GHz and range_b_high only at or above 1.00 GHz. The
tuning-gain figures are the largest over the smallest tuning gain within each range (tune_a,
tune_b, kvco_ratio).

supply_current is the mean current into vdd over the settled part of each tune_b record in range
B, the highest of its five points from vtune 0.2 to 1.0 V. It counts every block and the
sg13g2_inv_1 on clk_div2, with clk carrying the divider alone. The 20 uA into iref is not counted,
and with it the figure would be 2.166 mA. A load on clk beyond the divider adds its own current,
which no bench reports. Unlike the rest of the table, this row gives the present core's figure,
since the corrected core draws more than the drawn core did.

The phase-noise row is an estimate from .noise of the core around the active inductor, since
ngspice has no periodic noise analysis. It is not a measured phase noise of the running
oscillator.

The drawn core has a row of its own in the sign-off of the drawn core: the differential inductance of
the extracted ai_load lies within 0.87 % of twice its half-circuit inductance at the worst of the
five corners, against at most 5 % (ai_ac, sign-off of the drawn core for commit 8c03e35).

Tuning model
------------

The tuning model (model/tunko_model.py, described in doc/model.rst) predicts each range's tuning
curve from block runs at each corner, never from the oscillator's own frequency. Each half of the
active inductor is fitted as

.. math::

   Y_{half} = \frac{(g_m + sC)(1 + sRC_g)}{1 + sR(C + C_g)} + g_{mb}

from ac runs of ai_load alone with each follower at I0/2, at five vtune points in each range. The
rest of the tank (the pair with its steered tail, tail_mirror's bleed sinks, amp_loop's detector
and the buffer) comes from an ac run with ai_load left out and vctl held, and the oscillation lies
where Im(Y_half + Y_rest) turns from inductive to capacitive at the tail where the net conductance
there is zero. The specification's closed form L = 2Rtune/w_T with the tank capacitance reads 49 %
high in range A and 55 % high in range B at tt, so the model's figure comes from the full form.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model A (GHz)
     - Circuit A (GHz)
     - Model B (GHz)
     - Circuit B (GHz)
     - Phase noise (dBc/Hz)
   * - tt
     - 0.5674
     - 0.5608
     - 0.8899
     - 0.8736
     - -85.19
   * - slow_cold
     - 0.4663
     - 0.4507
     - 0.7282
     - 0.7010
     - -85.48
   * - slow_hot
     - 0.4429
     - 0.4315
     - 0.6848
     - 0.6643
     - -84.09
   * - fast_cold
     - 0.6766
     - 0.6675
     - 1.067
     - 1.043
     - -85.78
   * - fast_hot
     - 0.6458
     - 0.6376
     - 1.007
     - 0.985
     - -84.44

The frequencies are at vtune 0.6 V, the circuit's from a 400 ns transient of the whole circuit
with the core extracted, measured over the stretch in which the frequency holds within 0.1 % for
20 cycles (model bench, sign-off of commit 8c03e35). The phase noise at 1 MHz from 1 GHz is an
estimate from .noise of ai_load joined with the rest of the tank just below its sustaining tail,
at the differential peak of the 350 mVpp target.

Divider logic
-------------

rtl/divider.sv is the divide-by-two with en as its active-low asynchronous clear. A self-checking
Icarus bench compares it with a separate reference model at clk periods from 0.57 to 2.5 ns, with
en dropped and raised at and between edges, and counts any unknown output as a failure. The stock
OpenROAD flow places and routes it on the kit's cells at a 0.57 ns clock, the fastest clk that the
oscillator is planned to reach over the corners, with the slow and fast corners and a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bench checks and failures
     - 192 checks, 0 failures
   * - clock period
     - 0.57 ns
   * - setup and hold slack, slow corner
     - 0.0305 ns and 0.3548 ns
   * - setup and hold slack, fast corner
     - 0.3507 ns and 0.1507 ns
   * - routing violations
     - 0

The flow chose sg13g2_dfrbpq_2 with an sg13g2_inv_2 in the feedback, while the circuit's benches
simulate the kit's sg13g2_dfrbp_1. The constraints take en as a false path, since the oscillator
starts only with en, so clk is idle when en rises.

Plots
-----

``make plots`` writes the plots below from the records of a sign-off (build/signoff/tunko), or from a
``signoff sim`` folder given as ``make plots RUN=FOLDER``. A corner that gave no figure is named in
the plot, and the script prints it. The plots here were made from the records of the sign-off of
commit 8c03e35, with the core extracted and the other blocks as schematics.

.. figure:: tuning.png
   :width: 100%

   Core frequency against vtune in range A (tune_a) and range B (tune_b), with the ends of each
   range that the specification asks for.

.. figure:: amplitude.png
   :width: 100%

   Differential core amplitude against vtune, with the 250 and 450 mVpp limits.

.. figure:: startup.png
   :width: 100%

   Start-up in range B at vtune 0.6 V and tt: the core's differential voltage and vctl, for the
   first start at en and a restart after 30 ns off.

.. figure:: duty.png
   :width: 100%

   Duty cycle of clk in each mismatch sample, range A at vtune 0.2 V and range B at vtune 1.0 V,
   with the 45 and 55 % limits.

.. figure:: model.png
   :width: 100%

   The model's tuning curves, full form and closed form, against tune_a and tune_b's points at each
   corner.
