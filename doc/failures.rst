Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Runs named here are
schematic simulations at tt unless the entry says otherwise.

Rtune of meters
---------------
The first ac run of the core showed no inductive band at all. The rppd length had been written as
Rtune/260*0.5 with no unit, so each segment was metres long. The length is now given in microns.

Frequency pulled by the gate bias resistors
-------------------------------------------
With 31 kOhm gate bias resistors and 55 fF coupling capacitors, the tank frequency stopped falling
with Rtune above about 20 kOhm. The high-pass phase of the coupling network adds a reactive part to
the pair's admittance. The bias resistor and the coupling capacitor were both raised until the
phase at 0.33 GHz is a few degrees.

Range switch and triode devices on the gate node
------------------------------------------------
With the range switch across the segment at the gate end and 0.5 um triode devices, the gate-node
capacitance C_g was near 0.3 of C, and range B topped out at 0.8 GHz. The range-A segment now sits
at the vdd end, so the switch's source is on vdd and its capacitance does not load the gate in
range B, and the triode devices use the minimum length, which cuts their gate capacitance for the
same conductance by about 15.

Hard start from the triode nonlinearity
---------------------------------------
The oscillator jumped from nothing to about 850 mVpp as vctl crossed threshold, and the amplitude
loop fell into a relaxation cycle between a 1.3 Vpp overshoot and a dead tank. With an ideal
limiter across the outputs, the frequency fell from 1.61 to 1.45 GHz as the swing rose from 150 to
720 mVpp at vtune 1.0 V, and did not move at vtune 0.2 V. The triode PMOS devices carry nearly the
whole gate swing between drain and source, and their conductance falls as the swing grows, which
lowers the frequency and the tank loss with amplitude. Each triode gate is now biased through
100 kOhm and held at the midpoint of its channel by two 37 fF capacitors, which cancels the
square-law term. The same run now moves the frequency by 2% over that swing, and the tank holds a
stable amplitude from about 330 mVpp up.

Weak amplitude limiting in the pair
-----------------------------------
With 20 um pair devices in moderate inversion the pair hardly compressed below 1 Vpp. The pair is
now 60 um wide, close to weak inversion, and the coupling capacitors grew to 150 fF to keep k near
0.55. The follower current rose from 0.6 to 0.8 mA so the inductor current stays small against it.

Detector stuck high after enable
--------------------------------
While en is low the replica follower has no current, so the pair's gates start near vdd and settle
after en. The detector charged to that early level and then released at its slow release rate,
while the original reference had no hold at all, so the amplifier held vctl low for over 100 ns.
The reference follower is now an exact copy of the detector, with its own equal hold capacitor and
release current, so both move together while the bias settles.

Start-up still slow
-------------------
The amplitude loop settles in about 320 to 350 ns at tt, against the 150 ns of the start-up row.
The amplifier's input common mode starts high while the hold capacitors release, so vctl rises at
about 3 mV/ns, and a faster ramp tried with the gates pulled low during power-down overshot to
900 mVpp and restarted. The row stays in the pending list with its figure.

Follower current moves with the loop
------------------------------------
tune_a and tune_b print the follower current at each vtune point. At tt it moves from 0.45 to
0.74 mA, against 0.8 mA meant. The steering pair's degeneration raises its common source to about
1 V as vctl rises, so the steering current source leaves saturation and the steered total falls.
Not fixed yet.

Amplitude spread over mismatch
------------------------------
In the duty bench at tt, 25 of 32 mismatch samples settle with 201 to 482 mVpp, and 7 do not
oscillate in range B at vtune 1.0 V within 600 ns. The detector moves only about 5 mV per 100 mVpp
of core swing, so a few millivolts of offset in the detector, its reference or the amplifier
moves the amplitude target out of the window or below the start threshold. Not fixed yet.

Divider at slow_hot and 1.5 GHz
-------------------------------
In the buffer's own bench at slow_hot, the kit's flip-flop skips toggles at 1.5 GHz while clk is
clean, with a clk duty cycle of 56.7 %. At 1.0 and 1.4 GHz it divides correctly. Not fixed yet.

Amplitude against vctl
----------------------
With vctl forced and swept slowly at tt in range B (startup deck, schematic, ramp runs in both
directions), the oscillation starts near vctl 0.40 V at vtune 0.2 V and near 0.57 to 0.60 V at
vtune 1.0 V, and the swing then rises by 13 to 15 mVpp per mV of vctl, and by up to 55 mVpp per mV
just above the start. The 350 mVpp target therefore sits only 20 to 30 mV of vctl above the start
at each vtune, while the starts themselves lie 0.17 V apart. A start level that gives vtune 1.0 V
any growth drives vtune 0.2 V to 1.6 to 1.9 Vpp, and a loop fast enough to ramp vctl by 0.17 V
within the start budget has no phase margin at the steepest point. Not fixed, see the pending rows
of the startup figures.

Error amplifier far from its balance point
------------------------------------------
With an 80u/5u mirror the amplifier's balance sat at 0.22 V while vctl ran near 0.55 V, and the
mirror's output conductance left a 14 mV input error at which vctl stalled (startup deck, tt,
schematic). The mirror is 30u/10u.

Input pair capacitance on the hold nodes
----------------------------------------
A 640 um² input pair put about 4.5 pF on low and reference, and switching the amplifier's tail on
at the release kicked both up by 0.4 V. The pair stays at 160 um², its gate capacitance is counted
in the hold ratio of detector and reference, and its tail is never switched.

Starved amplifier tail
----------------------
A 2 uA tail taken from ibias, which only flows while en is high, charged the input pair's well and
gate capacitance for several hundred ns, and the amplifier gave no current at all in that time. The
tail now comes from the always-on release reference.

Fast clamp through the steering
-------------------------------
A comparator on small gate followers that pulled the loop filter down above 1.2 times the target
cut the swing too late and too far. The tail current follows vctl about 10 ns late through the
steering's 1 pF poles, so the filter overshot and the oscillation died at vtune 0.2 V (startup
deck, tt, schematic). The clamp was removed.

Oscillation in bursts at tt
---------------------------
At tt, function, tune_a and tune_b give no figure on the extracted core. The oscillation starts
100 to 180 ns after en, grows to 0.6 to 1.4 Vpp, dies out within 40 to 80 ns, and restarts 150 to
250 ns later, so no record settles within 600 ns. The schematic with the estimated wire loads
does the same (function at tt, before the new amplitude loop), so the drawing
is not the cause. Not fixed yet. The function rows stand in signoff/pending.

Extraction lowers the frequency by 14 to 16 %
---------------------------------------------
In function at tt the bursts run at 0.509 GHz in range A and 0.886 GHz in range B on the
extracted core, against 0.586 and 1.053 GHz on the schematic with estimated wire loads, both at
0.6 to 1.2 Vpp. The plan leaves 5 %. Each output carries about 43 fF of wiring (24 fF in ai_load,
19 fF in negm_pair, 9 fF of it to the tail) against the 8 fF estimated, each pair gate 19 fF
against 3 fF, the tail 31 fF against 10 fF, and each follower gate g_p or g_n 30 fF. In tune_b
at tt the bursts reach 1.029 GHz at vtune 1.0 V, against the 1.47 GHz that the plan asks at tt.
The schematic with no wire loads runs at 0.599 and 1.073 GHz, and with lumped loads of the
extracted size on the ports (43 fF on each output, 19 fF on each gate, 31 fF on the tail) at 0.542
and 0.958 GHz (function at tt, schematic, these loads in an uncommitted copy of
spice/wires/core.spice). So the wiring of the port nets costs 10 to 11 %, and the rest, 6 to 8 %,
comes from inside the cells, g_p and g_n among it, and from the drawn devices' own areas.
With the new amplitude loop and the re-centred ai_load the oscillation settled within 600 ns, and function at
tt gave 0.562 GHz in range A and 0.847 GHz in range B on the extracted core, against 0.645 and
1.029 GHz on the schematic with no wire loads, 13 and 18 % lower. In tune_b at tt the records of
the extracted core ended at 0.994 GHz at vtune 1.0 V, below range B's 1.00 GHz at tt already.
Not fixed yet. The ranges must be centred on the extracted core.

Follower current probe on the extracted core
--------------------------------------------
tune_a and tune_b read the follower current from M2p's own drain current, and the extracted
core's devices are renumbered, so every vtune point of both benches stopped with an error. They
now read it as out_p's bleed sink plus half the tail, both in tail_mirror. On the schematic the
two agree within 0.4 % over the record (0.6712 and 0.6688 mA, tune_b at tt, vtune 0.6 V) and
within 1.4 % over any 100 ns of it.

Unequal gate loads in negm_pair
-------------------------------
The extracted gate_n carried 23.0 fF and gate_p 19.4 fF, since gate_n's track ran beside the
substrate tie's track over the whole pair while gate_p's neighbour, vdd, stopped short of it.
The substrate strip of negm_pair is now tied at its left end only, and the bias tracks irep and
vb lie beyond out_n, so that neither output runs beside a bias net along the pair. The gates now
carry 19.1 and 19.5 fF and the outputs 18.7 and 19.8 fF.

Follower current read at one instant
------------------------------------
tune_a and tune_b saved the follower's drain current before their vtune loop, and the loop's
reset drops the save list. The [ids] vector then read as one value, the current at the last time
step, so ifollower_spread_pct compared five instants of the oscillation rather than five means
(0.54 to 0.90 mA in three points of tune_a at tt, schematic, before this resizing). The save now follows each reset,
and the post script refuses a follower current that does not move over the record.

Triode devices half on at vtune 0.2 V at the fast corners
---------------------------------------------------------
With the 4 um by 0.5 um converter MV, about 3 uA flowed at vtune 0.2 V at fast_hot, so MTB
already conducted 0.2 mS and the bottom of range B sat at 0.77 GHz in the small-signal resonance
of the whole circuit at its start threshold (schematic). MV is now 2 um by 1 um. The same run
gives 0.67 GHz.

Top of range B held down by the tank's loss at the fast corners
---------------------------------------------------------------
Whatever the sizing of RB, MTB and the converter, the top of range B at fast_hot is about 1.5 times
its value at slow_hot in the small-signal resonance of the whole circuit at its start threshold
(schematic), and the tail current needed to start rises steeply with frequency. Sized toward the
plan's tt end (MTB 12 um, RS 1.2 kOhm, RB 8.4 kOhm), the resonance reached 1.32 GHz at tt and 0.97
GHz at slow_hot, while fast_hot and fast_cold needed more tail current than the steering's I0/2 per
side, so range B would not start at vtune 1.0 V there. Smaller gate-boost capacitors Cx, a smaller
or larger replica MD and wider triode devices move along nearly the same line. The committed sizes
start the tops of fast_hot and fast_cold at 0.61 and 0.55 mA of tail per side, and the top of range
B is 0.84 GHz at slow_hot and 350 mVpp with vctl held. Not fixed. It needs a pair that sustains
about 1.6 GHz at the fast corners, or a tuning drive whose strength spreads less over process and
supply.

Amplitude loop in bursts in the tuning benches
----------------------------------------------
In tune_a and tune_b at tt with the new steering (schematic), the oscillation runs in bursts of
about 75 ns separated by 50 to 150 ns without swing, at 0.7 to 1.5 Vpp, so no vtune point settles
and the benches give no figure. The cause lies in the start and amplitude loop, under repair in
amp_loop and negm_pair. The range figures of ai_load's sizing therefore come from the whole circuit
with vctl held by a source a little above the start threshold, in place of amp_loop.

Tall Rtune units unbalance the sides of ai_load
-----------------------------------------------
With RA raised to 128u, each of its four interleaved units grew to 32 um and became the tallest
device of the row. The n-side leads rise over the tallest device to the upper channel, so g_n
carried 33.7 fF against 29.2 fF on g_p, out_n 27.2 fF against 24.4 fF, and ai_factor_of_two rose
from 0.87 % to 3.1 % (signoff/core.toml, extracted, worst corner). The drawing now doubles each
place of the Rtune pattern while a range-A unit would be taller than 25 um. In eight 16 um units
the sides match within 2 fF and the row reads up to 0.87 %.

First start try in bursts
-------------------------
The first start try for amp_loop (a timer, a kept replica, 16 um² detector followers, a 100 kOhm
zero resistor) came in bursts of up to 2 Vpp that died again, and no startup record settled at tt
(startup, tt, schematic). Three faults stacked. The zero resistor gave the error amplifier a
proportional gain of about 27 from detector volts to vctl, far above what the loop can carry. The
replica carries only RK's current while en is low, so the gates idled at 0.925 V against 0.767 V
running, and the outputs' step at en kicked them down to 0.48 V through Cc, which took 12 ns per e
with RG at 33 kOhm. And the pull-downs and the equalizing switch loaded the hold nodes unevenly, so
the amplifier drove vctl during the hold. RG is now 6 kOhm, the hold pulls detector and reference
down together through matched sinks while a switch holds them equal, and the zero resistor is
10 kOhm.

Kick at en
----------
The followers carry no current while en is low, so the outputs idle high and step down by about
1 V at en, and through Cc the gates fall from 0.925 V to 0.38 V within 3 ns. Any asymmetry turns
part of that step into a differential kick, and the tank stands at 1.5 to 1.8 Vpp within 4 ns of
en at every vtune point, before the tail current or any loop can act (startup, tt, schematic).
The first start therefore overshoots by 200 to 400 % at tt whatever the start level, while a
restart after 30 ns off, whose outputs have not risen all the way, overshoots less (5 % at
vtune 1.0 V at slow_cold). Fixed in tail_mirror, whose bleed keeps 30 uA per side while en is
low, so the outputs stay within 0.04 V of their running level from 10 ns after en (Tail collapse
with tail and bleed started together).

Slow settle read as ripple
--------------------------
The amploop ripple was the spread of the envelope about a straight line, so an envelope still
settling with a 30 to 100 ns time constant over the steady stretch read as 1.0 to 2.7 % of ripple
on synthetic records, against the 2 % row. The envelope is now also fitted with a constant plus an
exponential, which replaces the line where it leaves a quarter of its squared residual or less. A
slow settle then reads as drift with under 0.1 % of ripple, and a limit cycle is never read below
its own swing (tests/test_measure.py).

Range A in the duty samples
---------------------------
With the start level set for range B at vtune 1.0 V, range A at vtune 0.2 V starts at 1.3 to
1.5 Vpp, and the loop, slow enough to stay stable at its steepest point, needs 450 to 600 ns to
bring it back. In the 32 duty samples at tt (duty, schematic) range B settled in all 32, with 335 to
394 mVpp against 201 to 482 mVpp for the first cut, and range A settled in only 16. The start level
would have to follow the range and vtune. Not fixed.

Bottom of range A with the faster gate bias
-------------------------------------------
With RG at 6 kOhm, Cc at 180 fF and the 16 um² detector followers on the gates, the bottom of
range A rose from 0.386 to 0.4195 GHz at tt (tune_a, tt, schematic), above the 0.40 GHz row. The
lower gate resistance moves the coupling network's corner up, and its phase lead near 0.4 GHz
lifts the frequency, as in the earlier note on the gate bias resistors. Not fixed, since the 20 ns
gate settling and this row pull RG in opposite directions.

Amplitude against held vctl on the extracted core
-------------------------------------------------
With amp_loop replaced by a source stepping vctl every 40 ns (whole circuit, extracted core, range
B, a copy of the startup deck in the build folder), a running swing dies below these levels.

=========  ==============  ==============
corner     vtune 0.2 V     vtune 1.0 V
=========  ==============  ==============
tt         0.44 to 0.46 V  0.56 to 0.62 V
slow_cold  0.44 to 0.46 V  0.49 to 0.52 V
fast_hot   0.44 to 0.46 V  0.66 to 0.70 V
=========  ==============  ==============

Above these levels the swing rises steeply. At tt and vtune 0.2 V it holds about 100 mVpp at 0.44 V,
500 mVpp at 0.46 V and 700 mVpp at 0.50 V. At vtune 1.0 V the onset is hard. A running swing holds
640 mVpp at 0.62 V and falls from about 540 mVpp to nothing at 0.56 V, and with amp_loop in place a
tank at rest did not start while the loop raised vctl from 0.60 to 0.63 V over 120 ns (loop deck,
tt, extracted core). With vctl held and ramped from rest at 0.5 mV/ns, the swing appeared near 0.60
V, passed 1.1 Vpp at 0.63 V and then held 0.8 to 1.0 Vpp up to 0.71 V, its frequency falling from
1.01 to 0.85 GHz as it grew, and a step of vctl from 0.56 to 0.59 V kicked the tank into 700 to 840
mVpp. The 350 mVpp target therefore lies within about 10 mV of the collapse at vtune 0.2 V and on no
stable branch at vtune 1.0 V, and the levels for the two ends of vtune lie 0.05 to 0.25 V apart over
the corners. No fixed start level can set the amplitude, and no loop can hold 350 mVpp at vtune 1.0
V while the core's onset is hard there. Not fixed.

Tail current overshoot at en
----------------------------
With vctl at 0.54 to 0.62 V the core reaches 1.0 to 1.7 Vpp within 15 ns of en, at either end of
vtune (held vctl of 0.62 V and amp_loop's start levels, tt, extracted core). At en the tail and
bleed switches close in the sinks' sources, the outputs fall from 1.12 V to about 0.45 V, the
pair's gates follow them down to 0.38 V, and the tail node collapses to a few mV. tail_gate then
rises to 0.44 to 0.48 V against its settled 0.41 V for 10 to 30 ns, and the supply current reaches
2.8 mA against 1.8 mA settled. While en is low the tail node floats near 0.8 V and the sense
amplifier holds the tail diode's drain there, and at en it turns MX off while it slews, so tail_sum
winds up.

The changes below were tried in the held-vctl deck. The replica kept on while en is low, a
20 kOhm ramp on the switch gates, the sense amplifier's input tied to a fixed 0.21 V and 5 pF on
tail_gate and bleed_gate each left tail_gate at 0.44 to 0.48 V and the swing at 0.9 to 1.6 Vpp.
Switching the mirror's I0/64 feeds in place of the sinks delayed the same overshoot to 40 ns. With
MX as a cascode on cascode_gate in place of the sense amplifier, tail_gate dipped to 0.31 V from
the tail's channel charge and rose only to 0.43 V, and the swing at vtune 1.0 V peaked at 875 mVpp
against 1190 mVpp. 5 pF more on tail_gate and bleed_gate then removed the dip, but the steering's
loops rang, tail_gate reached 0.43 V at 20 to 30 ns, and the swing died at 45 ns. Not fixed, and
none of these is kept, since none was run in the startup bench. The steering's state while en is
low has to match its running state, and its loops need damping. Fixed later in tail_mirror (Kicks
on the steering loops at en and the notes after it).

Faster error amplifier
----------------------
A 13.5 uA amplifier tail with a 1 pF loop filter (loop deck, tt, extracted core) moved vctl at up
to 3.6 mV/ns. At vtune 0.2 V it took the swing from 1.4 Vpp to nothing by 130 ns, since the
detector's peak still read 24 mV above the reference at 280 mVpp, and at vtune 1.0 V the tank
restarted at 60 ns and overshot to 820 mVpp. Not kept.

Output swing clamp
------------------
A comparator on 2 um by 1 um followers on out_p and out_n, its hold referred to ground, sinking up
to 9 uA from vctl above 1.2 times the target, fired on the outputs' fall at en, since the hold
fell at only 10 mV/ns, and pulled vctl to 0.32 V. With the hold referred to the outputs' mean it
caught the swing at 25 ns but stayed on after the swing had collapsed, and vctl then rose at only
0.25 mV/ns with no swing to drive the amplifier (loop deck, tt, extracted core). Not kept.

Start level from vtune
----------------------
A start level raised with vtune through an NMOS converter and a PMOS mirror into amp_loop's start
network gave 0.465 V at vtune 0.2 V and 0.539 V at 1.0 V. Both starts died after the swing at en
(loop deck, tt, extracted core), since both levels lie at or below the collapse. Not kept.

Range B dead at the hot crossings at 1.08 V
-------------------------------------------
At the crossings fast_hot_low and slow_bcs (1.08 V, 85 C) range B dies after its first burst at
vtune 0.6 and 1.0 V in function and startup, while range A and vtune 0.2 V keep running (`make
crossings` on the design of commit cf98260, extracted core, doc/crossings.rst). The onset at the top of range B is hard on this
core (Amplitude against held vctl on the extracted core), so the swing dies wherever vctl falls
below its holding level. vctl was not read in these records. Not fixed, and the cause is taken to be
that of the start rows in signoff/pending.

Sustaining current over the corners
-----------------------------------
The extracted core alone, with an ideal tail current, ideal bleed sinks of (I0 - I_T)/2 and a small
kick, was run for 250 ns at fixed tail currents in range B (study deck in the build folder, extracted
core). The table gives the tail current at which a swing first holds.

=========  ===========  ===========  ===========
corner     vtune 0.2 V  vtune 0.6 V  vtune 1.0 V
=========  ===========  ===========  ===========
tt         0.38 mA      0.57 mA      0.74 mA
slow_cold  below 0.40   not run      0.52 mA
fast_hot   0.60 mA      0.90 mA      1.15 mA
=========  ===========  ===========  ===========

Above it the swing rises by 3 to 6 mVpp per uA and settles within 100 ns, so the 350 mVpp target
lies 5 to 20 % above the sustaining current, and the tail current at the target spans about 0.37 to
1.17 mA, a factor of 3.2, over vtune and corner. At fast_hot and vtune 1.0 V it is within 20 % of
I0. A start level that gives every case an excess gain of 1.3 or more leaves the low cases at 3 to 5
times the target swing, and a rise from below that reaches 1.2 mA within 100 ns passes the
sustaining current long before the swing grows out of the noise. Not fixed. The start rows in
signoff/pending carry this as their analysis.

CI over its 30 minutes
----------------------
With records of 300 ns the sign-off of the whole circuit took 38 min 19 s on 8 cores in CI, since
no record settles early and every run goes to its end: 270 CPU-minutes, of them 91 in the 32 duty
samples, and amploop started last, so its five corners ran alone for the last 9 minutes. With records
of 250 ns (startup 415 ns, the amploop step at 200 ns) and the longest benches listed first in
signoff/tunko.toml, the sign-off took 34 min 28 s and 257 CPU-minutes (CI of commit 32cb08a), only
5 % less simulation, since the start transient costs most of each run. The startup record then
went back to 455 ns, since a first-start window of 180 ns cannot hold a 150 ns start and its
20-cycle hold at 0.45 GHz. A coarser step was then tried on the extracted core alone with an ideal tail
(200 ns at tt, range B, study deck in the build folder, up to six runs sharing the machine). A 40 or
60 ps maximum step took 65 to 67 s against 38 s at 20 ps, and a 100 ps noise step with a 50 ps
maximum step took 39 s, with the same swing within 0.1 %. The step is held by the noise source's
breakpoints and the tank's own edges, so a coarser step saves nothing. Not fixed.

The model bench and its planted fault lengthened the sign-off of commit 6aac348 to 58 min 46 s on
8 cores (47 min of spec checks, 11 min 25 s of faults). signoff starts the benches in the order of
the locked rows that read them, not in the order of signoff/tunko.toml, so amploop and the model
started last, and the fault reruns the whole model bench at the five corners, four at a time. The
bench ran its two 400 ns transients one after the other, 5 min 32 s of wall time at tt. They now
run beside the block runs as two ngspice processes of one thread each, which takes 2 min 28 s at
tt with the same figures (`signoff sim signoff/tunko.toml model --corner tt`). The sign-off of
commit 8c03e35 then took 49 min 47 s (43 min 37 s of spec checks, 5 min 50 s of faults), with the
8 cores busy from the start of the spec checks to their end. Not fixed below the 30 minutes.

Kicks on the steering loops at en
---------------------------------
With the tail and bleed switches in the sinks' sources, each source floated up while en was low and
was pulled to ground at en, and the sinks' gate capacitance kicked tail_gate from 0.351 to 0.269 V
and bleed_gate from 0.389 to 0.289 V within 0.5 ns. The follower that drove MT's gate was also the
tail diode's, so MT's 1 pF sat inside the diode loop as a second pole close to its 1 pF dominant
one. tail_sum wound up to 0.73 V, and the tail current peaked at 1.9 times its final value and
took 60 ns to come within 3 % (held-vctl study deck, tt, vtune 0.6 V, vctl 0.505 V, extracted
core). Each diode loop now keeps its own follower, and a copy of that follower drives the sinks
through a pass switch, with the sinks' sources on vss and a pull-down on their gates while en is
low. A 5 mV vctl step then settles within 3 % in 11 ns against 30 ns (mirror alone, tail held at
0.234 V, tt), and CT and CB are 0.25 pF.

Copy followers switched at their supply
---------------------------------------
The copy followers were first switched off at their drain while en was low. At en their sources
rose from 0 to about 0.37 V, and their gate capacitance lifted bleed_sum and tail_sum by 20 to 25
mV, which the loops took 40 ns to remove (same deck). The copy followers now stay on, and a pass
switch joins each to its sinks' gates. The charge that the sinks' gates draw at en is returned to
the follower as its source comes back to its level, so the loop node keeps no net step.

Tail collapse with tail and bleed started together
--------------------------------------------------
With tail and bleed started at the same time, the outputs fell from 1.02 V to 0.23 V, the pair's
gates followed them to 0.31 V, and the tail node fell to a few mV while MT turned on. The sense
amplifier took the tail diode's drain down with it to 0.12 V, so tail_sum wound up by 45 mV and
the tail current peaked at 1.27 times its final value (same deck). The bleed now keeps 30 uA per
side while en is low, which holds the followers and their gate capacitors near their running bias,
and the tail's pass switch closes about 4 ns after the bleed's through an RC delay. The tail node
then stays above 0.19 V, the outputs' common mode stays within 0.04 V of its running level from
10 ns after en, and the peak is 1.01 times the final value at vtune 0.6 V.

Reference kicked by the bias outputs' drain switches
----------------------------------------------------
The drain switches of the replica's 100 uA source (160 um² of gate) and of the standby sinks moved
their devices between triode and saturation at en, and the channel charge moved the reference
node. pmos_gate fell by 10 mV and came back over 30 ns, MPO's current lifted the transconductor's
source, and the tail current sat 4 % below its final value at 30 ns (same deck). The switched
loads now hang on their own diode, MRB, fed by a PMOS copy of the reference, and pmos_gate stays
within 1 mV.

Tail in triode at slow_cold
---------------------------
At slow_cold the tail node runs at 0.03 to 0.08 V, with the outputs' common mode at 0.39 V against
0.48 V in the headroom budget, so MT and the tail diode work in triode (held-vctl study deck,
slow_cold, extracted core, both before and after the changes above). The diode loop's gain falls
with the drain voltage, and after en the tail current needs 45 to 80 ns to come within 3 % and
rises 13 to 26 % above its final value while the swing overshoots. The same mirror settles a
tail-voltage step within 1 % in 7 ns with the tail held at 0.2 V. Not fixed. The tail's level is
set by the pair's gate bias and the followers' drop, outside tail_mirror.

Tail headroom held by the pair's saturation at slow_cold
--------------------------------------------------------
The pair's gate bias cannot put the tail node at MT's Vdsat plus 50 mV at slow_cold while M1p and
M1n stay in saturation at 450 mVpp. MT's Vdsat there is 0.11 to 0.12 V at 0.4 to 0.6 mA (dc, the
model's saturation voltage), so the tail needs about 0.165 V. At the swing's worst point the drain
of M1 is at 0.27 to 0.28 V while its gate peaks, and M1's Vdsat at that current is 0.13 to 0.14 V,
which caps the tail at that instant at 0.13 to 0.15 V and its mean 7 to 15 mV lower (core alone
with an ideal tail and ideal bleed sinks, range B, vtune 0.2 and 1.0 V, schematic core). The gate
bias moves the tail and M1's margin against each other, about 1 mV of margin for each mV of tail.

=====================================  ==============  ===================  ===================
negm_pair (schematic core, 450 mVpp)   tail at         M1 margin at         M1 margin at
                                       slow_cold       slow_cold            fast_hot
=====================================  ==============  ===================  ===================
as drawn, divider share 0.31           0.057 V         51 mV                -17 mV
divider share 0.40                     0.110 V         -3 mV                -59 mV
divider share 0.50                     0.164 V         -57 mV               -97 mV
pair twice as wide, share 0.40         0.122 V         2 mV                 -51 mV
M2r at a quarter width, share 0.50     0.086 V         22 mV                -20 mV
=====================================  ==============  ===================  ===================

The tail is given at vtune 1.0 V, where it is lowest, and the margin at the worse of vtune 0.2 and
1.0 V. The wider pair also stopped oscillating at fast_hot and vtune 1.0 V with 1.5 mA. The denser
replica follows the corners more closely, but it lifts the tail by only 29 mV and takes slow_hot to
-13 mV and tt to 3 mV. The extracted core has 13 to 18 mV more margin than the schematic at each
corner, with its least at fast_hot and vtune 0.2 V (1 mV), so the extracted core has no margin to
give to slow_cold either. The budget's pair gate bias line allows 0.70 V at slow_cold with a Vth1
of 0.51 V, and M1 leaves saturation near 0.67 V in the schematic core and 0.69 V in the extracted
core. Not fixed, and negm_pair is unchanged. The outputs' common mode must reach about 0.43 to
0.44 V at slow_cold (follower Vgs of 0.65 V or less, 0.60 V in the budget) before the divider's
share can rise, and M2r must keep the followers' current density when they change.

Detector followers load the gates
---------------------------------
In a study deck with the extracted core, an ideal tail current taken from tail_mirror's vctl map
with a 3 ns lag, ideal bleed sinks of (I0 - I_T)/2 with I0 of 1.39 mA and amp_loop on the gates
(ideal-tail loop deck, tt, range B), the sustaining tail current is well above that of the core
alone. With vctl held at 0.47 V (0.49 mA) at vtune 0.2 V the core alone holds 471 mVpp and dies
with amp_loop on its gates. With the detector followers' gates moved off the pair's gates it holds
424 mVpp, and with only the gate-average resistors moved off it still dies. At vtune 1.0 V and
0.60 V (0.97 mA) the core alone holds 710 mVpp, with only the averaging resistors 686 mVpp, and
with the detector followers it dies. The hold capacitor keeps the followers' sources still, so
their gate capacitance is not bootstrapped and lowers k. The sustaining current in this deck is
therefore about 0.5 mA at vtune 0.2 V and 1.0 to 1.2 mA at vtune 1.0 V at tt. Not fixed in
amp_loop, since the followers' area is set by the offset budget.

Hard onset at vtune 1.0 V with the detector on the gates
--------------------------------------------------------
At vtune 1.0 V a tank at rest starts only once vctl reaches 0.66 to 0.69 V (1.2 to 1.3 mA), and
the swing then jumps to 1.1 Vpp. A running swing holds at lower vctl. With vctl held at 0.70 V and
stepped down at 50 ns it settles at 607 mVpp at 0.63 V and falls to about 308 mVpp at 0.615 V,
still falling slowly at 200 ns, and at 0.60 V it dies (ideal-tail loop deck, tt). The target
therefore lies within about 15 mV of vctl of the collapse, where the envelope takes 50 ns or more
to settle. A loop that lets vctl pass below the collapse loses the swing and must start it again
from rest, with the jump to 1.1 Vpp. Not fixed.

Search and clamp currents switched at full scale
------------------------------------------------
A search current into vctl while the detector reads less than about half the target, switched by a
comparator through inverters, a 9 uA clamp sinking from vctl above about 1.3 times the target, a
push-pull output on the search comparator and a constant sink against it all gave relaxation
cycles between 0.9 to 1.2 Vpp and a dead tank at tt (ideal-tail loop deck). The tail's lag, the
growth or decay of the envelope and the detector's release delay the response by 5 to 10 ns,
and a full-scale current moves vctl by about 45 mV at once through R4 and then by 4.5 mV/ns, so
each switching overshoots the holding level. Not kept.

Swing set by the search path
----------------------------
The kept amp_loop drives its 4.5 uA search current through a short PMOS switch from the search
comparator's output. The switch conducts a little while that output sits near 0.8 V, so near the
target the comparator, not the error amplifier, sets the swing. At balance the amplifier's input
stands about 11 mV off, and the swing settles at 540 to 560 mVpp at tt, 368 to 386 mVpp at
slow_cold and 827 to 841 mVpp at fast_hot against the 350 mVpp target (kept loop, ideal-tail loop
deck with the standby bleed, extracted core), and at 548 to 556 mVpp at tt with the merged
tail_mirror. A
switch of 0.3 um gave the same swing. One of 2 um let the swing from en die at vtune 1.0 V, and the
tank then started from rest with the jump to 1.1 Vpp. Moving the comparator's reference 8 to 13 mV down brought the swing at tt to 340 to 430 mVpp,
but the loop then cycled at vtune 1.0 V, close to the collapse above. Not fixed.

No start at vtune 1.0 V at fast_hot
-----------------------------------
At fast_hot and vtune 1.0 V the search takes vctl to 1.07 to 1.15 V, the ideal tail stops at I0
(1.39 mA), and no swing grows within 250 ns (ideal-tail loop deck, with tail_mirror's map at tt). The core
alone needs 1.15 mA there (Sustaining current over the corners), and the detector's load raises
that above I0. Not fixed.

Start overshoot after the search
--------------------------------
The search raises vctl at about 2.2 mV/ns from the start level once the hold releases, 12 ns after
en. The swing grows out of the noise only 10 to 20 ns after vctl passes the sustaining level, by
which time vctl lies 12 to 92 mV above the level where it settles, so the swing reaches 0.77 to
1.19 Vpp before the error amplifier brings vctl back at about 1 mV/ns (0.48 V start, ideal-tail
loop deck with the standby bleed and the tail 4 ns after the bleed, extracted core). The first
start then overshoots its final swing by 64 to 124 % at tt. With the kept 0.52 V start and 4.5 uA
amplifier it overshoots by 42 to 128 % at tt, 137 to 169 % at slow_cold and up to 43 % at
fast_hot in the same deck, and by 18 to 111 % at tt with the merged tail_mirror (whole-circuit
deck). A 9 uA search with a 5 kOhm zero resistor overshot by 87 to 140 % at tt, and a 15 kOhm
resistor, which drops vctl further as the search stops, settled faster but overshot by 194 % at
vtune 0.2 V. Not fixed.

Envelope ringing with the merged tail_mirror
--------------------------------------------
With the tail_mirror cut joined from tailstart, the loop with a 9 uA error amplifier, 2 pF and 10
kOhm left the envelope ringing by about 10 % with a period near 60 ns at vtune 0.2 and 0.6 V, and
no record settled within the startup bench's first-start window (startup, tt, extracted core). The
same loop settled in the ideal-tail deck, whose tail lags by 3 ns, so the merged mirror adds phase
at the crossover. A 3 pF loop filter damped vtune 0.2 V but not 0.6 V or range A. A 4.5 uA
amplifier tail, which halves the crossover, settles every case (whole-circuit deck from the startup
bench's netlist, one vtune per run, tt, extracted core). Fixed that way.

Late start at vtune 1.0 V with the merged tail_mirror
-----------------------------------------------------
With the merged mirror a tank at rest at vtune 1.0 V starts only near 0.72 to 0.75 V of vctl, and
from the 0.48 V start level the search took until 90 to 120 ns after en to get there (startup and
the whole-circuit deck, tt, extracted core). The start level is now near 0.52 V, still below the
onset at vtune 0.2 V, and the swing at vtune 1.0 V then grows from about 20 ns after en.

Start at slow_cold and fast_hot with the merged tail_mirror
-----------------------------------------------------------
With the kept loop and the merged tail_mirror, startup meets 135.4 ns at tt but gives no figure at
slow_cold or fast_hot (startup, extracted core). At slow_cold the first start at vtune 0.2 V
reaches 1.14 Vpp 37 ns after en and is still falling through 342 mVpp at the end of its window,
since vctl falls at only about 0.4 mV/ns, and at vtune 0.6 V the swing rings between 315 and 435
mVpp with a period near 100 ns. At fast_hot the swing at vtune 0.2 V settles near 870 mVpp, the
search reaches the onset at vtune 0.6 V only 150 ns after en, near 0.93 V of vctl, and at vtune 1.0
V no swing grows with vctl at 1.01 V. Not fixed.

Search start at the corners
---------------------------
With the search start in amp_loop the sign-off of commit 89294f9 settles at tt and at the fast
corners, but not at slow_cold and slow_hot in the 250 to 300 ns records of function, tune_a, tune_b
and amploop, nor in 3 of the 32 duty samples. The swing settles near 550 mVpp at tt, 660 mVpp at
fast_cold and 840 mVpp at fast_hot, since the search comparator's offset, not the error amplifier,
sets it (Swing set by the search path). After amploop's 50 mV vtune step vctl overshoots by 78.84 %
at tt and 126.5 % at fast_cold against 25 %, and the ripple is 2.5 to 3.0 % against 2 %, from the
poorly damped ring that a vtune step leaves. Not fixed. The amplitude must come back to the error
amplifier, with a search that turns fully off near half the target, before the corners can close.

Coupling ratio lowered by the detector
--------------------------------------
The detector followers of amp_loop add about 57 fF to each pair gate at tt, read from k, and the
coupling ratio k fell from 0.55 to 0.47 (0.52 to 0.43 at fast_hot). The start threshold below is the
tail current at which the net conductance across the outputs at their resonance crosses zero, in a
study deck of the whole circuit with amp_loop on the gates and its output left open, vctl held by a
source, and an ideal extra tail current beyond I0 whose half returns to each output (small-signal
study deck, extracted core). With the 60 um pair and 180 fF coupling capacitors the threshold at
fast_hot and vtune 1.0 V was 1.79 mA against the 1.39 mA of I0, and 1.34 mA without amp_loop. A
larger Cc alone lowers the threshold but loads the outputs through Cc in series with the gate node,
and 15 um capacitors cost 9 % of the top of range B at tt. A narrower pair sheds gate load, which
raises k and the frequency together. Screened on the extracted core with Cc resized and pair fingers
left out (the same deck, vtune 1.0 V):

=============================  ==================  ==================
pair width, Cc side            tt                  fast_hot
=============================  ==================  ==================
60 um, 11 um (as drawn)        1.13 mA, 1.03 GHz   1.79 mA, 1.15 GHz
60 um, 15 um                   0.73 mA, 0.94 GHz   1.09 mA, 1.02 GHz
40 um, 13 um                   0.83 mA, 1.04 GHz   1.24 mA, 1.15 GHz
32 um, 15 um                   0.73 mA, 1.04 GHz   1.07 mA, 1.14 GHz
24 um, 15 um                   0.77 mA, 1.07 GHz   1.13 mA, 1.18 GHz
16 um, 13 um                   0.99 mA, 1.16 GHz   1.44 mA, 1.29 GHz
=============================  ==================  ==================

The pair is now 32 um wide with 15 um (340 fF) coupling capacitors, and k is 0.73 at tt and 0.70 at
fast_hot. On the drawn and extracted core the same deck gives:

=========  ===========  ===========  ===========  ===========
corner     vtune 0.2 V  vtune 0.2 V  vtune 1.0 V  vtune 1.0 V
           before       after        before       after
=========  ===========  ===========  ===========  ===========
tt         0.575 mA     0.369 mA     1.130 mA     0.720 mA
fast_hot   0.932 mA     0.538 mA     1.792 mA     1.053 mA
slow_hot   0.484 mA     0.330 mA     0.947 mA     0.607 mA
=========  ===========  ===========  ===========  ===========

The resonance at the threshold, at vtune 1.0 V, moved from 1.031 to 1.055 GHz at tt, from 0.764 to
0.789 GHz at slow_hot and from 1.152 to 1.157 GHz at fast_hot. With vctl held for 1.15 times the
threshold (whole-circuit deck with amp_loop on the gates, 250 ns, extracted core) the top of range B
ran at 0.950 GHz and 764 mVpp before and 1.026 GHz and 469 mVpp after at tt, and at 0.721 GHz and
568 mVpp before and 0.758 GHz and 404 mVpp after at slow_hot. With amp_loop closed, range B now
starts at fast_hot and vtune 1.0 V, and its swing is 512 mVpp and still falling slowly at 300 ns
(the same deck with amp_loop driving vctl, extracted core). In tune_b at fast_hot range B now runs
from 0.6245 to 1.112 GHz at 500.9 to 517 mVpp, where before the tank did not start at vtune 0.8 and
1.0 V within 300 ns (tune_b, fast_hot, extracted core). Since the detector reads the gate swing, the
outputs settle about 0.65 times as large for the same target. At fast_cold and vtune 1.0 V the
threshold fell from 1.587 to 0.955 mA, at 1.248 GHz. In range A the threshold at vtune 0.2 V fell
from 0.546 to 0.349 mA at tt and from 0.878 to 0.505 mA at fast_hot, and the resonance there from
0.395 to 0.371 GHz at tt and from 0.490 to 0.460 GHz at fast_hot, while the top at vtune 1.0 V
moved from 0.688 to 0.694 GHz at tt (small-signal study deck, extracted core).

Tail headroom lost to the narrower pair
---------------------------------------
The 32 um pair needs more Vgs, so with the old divider the tail node at slow_cold and vtune 1.0 V
sat at 15 mV near 0.45 mA, against 45 mV with the 60 um pair, and the most tail current that MT gave
fell from 0.90 to 0.55 mA against a threshold of 0.49 mA (small-signal deck, slow_cold, extracted
core). RB is now 11.2 um, which lifts vb by about 19 mV and puts the share of Vgs at 0.34. The tail
then gives 0.68 mA at most against a threshold of 0.52 mA (the same deck, extracted core as
drawn). The tail still runs in triode at slow_cold (Tail in triode at
slow_cold).

Envelope ringing with the new pair
----------------------------------
In tune_b at tt the swing at vtune 0.2 and 0.4 V rings between 354 and 413 mVpp with a period near
50 ns to the end of the record, so no figure is given, while vtune 0.6 to 1.0 V settle slowly near
370 to 380 mVpp (tune_b, tt, extracted core). The same ring shows in a whole-circuit deck with
amp_loop driving vctl at vtune 0.2 V (extracted core), and with 13 um capacitors, k near 0.65, it
rang between 414 and 450 mVpp, so the cause is not k alone and is not pinned down. In that deck a 3
pF loop filter (C3 of 45 um) holds the swing within 1.3 % from 200 ns at vtune 0.2 and 0.4 V, and at
fast_hot and vtune 1.0 V it still starts. A 3.4 uA amplifier tail (MTA of 3 um) left 2 % of ring at
vtune 0.2 V (the same deck, before the change of RB). The first swing after en still reaches 1.1
Vpp, since the 0.52 V start level now lies well above the thresholds. Not fixed here, since amp_loop
is changed in its own branch. Without a figure of tune_b at tt, supply_current, met before, has
no figure either. tune_a at tt rings the same way, by 3 to 4 % at every vtune point, and gives no
figure (tune_a, tt, extracted core). function and startup, met at tt before, give no figure at tt
either (function, startup, tt, extracted core). With C3 at 3 pF in a copy of those decks' netlists,
range B in function holds 363 mVpp within 1 % from 150 ns, while range A still falls through 360
mVpp at the end of its 250 ns record after a 1 Vpp start, and startup still gives no figure (function
and startup decks with C3 changed, tt, extracted core). The loop filter and a lower start level
must come with this pair.
=======
Search latch armed through a slow comparator
--------------------------------------------
The first latch for the search had an arm latch, set once the comparator read a small swing after
the release, and a stop latch, set once it then read a large one, with a second comparator stage of
4 um by 2 um on big. That gate and the comparator's 2.25 uA per side made big slew at about 1 mV/ns,
so at vtune 1.0 V it took until about 95 ns after en to fall below the trip point, and the search
started only then (whole-circuit deck from the startup bench's netlist, one vtune per run, tt, extracted
core). MBZ now holds big low until the release, so the first reading after it is small and no arm
latch is needed, the second stage MKN is 1 um², and the comparator's tail is 9 uA. The stop then
follows half passing reference by 7 to 10 ns, against 16 ns with a 4 um² second stage and a
4.5 uA tail (same deck).

Error amplifier alone below the fold
------------------------------------
With the search stopped for good and nothing else changed, startup at tt gives no figure (startup,
tt, extracted core). At vtune 0.6 V the first start reaches 999 mVpp, the 45 mV drop through R4 as
the search stops and the amplifier then hold vctl near 0.565 V, below the level where the running
swing holds, and the swing dies by 130 ns. The amplifier alone moves vctl by only about 0.1 mV/ns
at the 7.6 mV error of a dead tank, since its transconductance is about 42 uS (dc bench of the
amplifier alone, tt), so the tank stayed dead to the end of the record. A 1.1 uA restart current
while the comparator reads a small swing brought the tank back, but then it died and restarted in
cycles of 100 to 150 ns, and no record settled (startup, tt, extracted core). The cause is the
target. While the swing decays at vtune 0.6 V the amplifier balances at about 270 to 310 mVpp,
which lies below the fold (Hard onset at vtune 1.0 V with the detector on the gates), so the loop
can only hold the swing where the tank cannot. With the target doubled to 15 mV of detector, the
amplifier settles vtune 0.6 V at 394 to 415 mVpp at tt without a collapse. The restart current is
kept against a collapse at the corners.

Search drop below the holding level at vtune 1.0 V
--------------------------------------------------
With the search current into vctl, its stop dropped vctl by 45 mV through R4. At vtune 1.0 V that
took vctl from 0.67 to 0.62 V, below the running swing's holding level, and the first start died
at 70 ns and started again from rest at 110 ns, 155.2 ns in all (startup, tt, extracted core). The
search now feeds the midpoint of R4, so its start lifts and its stop drops vctl by 22 mV, and the
same start settles in 131.5 ns. With the 32 um pair the search feeds vctl again, since
the 45 mV drop then shortens the start at fast_hot (Start level and loop filter with the 32 um pair).

Start overshoot at vtune 0.2 V with the latch
---------------------------------------------
Within 10 ns of the release vctl rises by about 80 mV. The search and the restart step it by 33 mV
through R4, the amplifier pulls it up by about 1.3 uA at a dead tank with the doubled target, and
the three together ramp it at about 3.4 mV/ns until the swing grows. At vtune 0.2 V the swing then reaches
1.37 Vpp, and the 9 uA amplifier takes about 150 ns to bring vctl from 0.63 to 0.50 V, so the first start
does not settle in its window at tt and slow_cold (startup, extracted core). The amplifier's tail
was doubled to 9 uA for this, which lowers vctl there at 0.7 against 0.5 mV/ns (whole-circuit
deck and startup, tt). A start level about
20 mV lower left vtune 0.2 V unchanged, since the swing there grows only after the release, and
held the start at vtune 1.0 V back to 60 ns, when vctl reached 0.71 V (whole-circuit deck, tt).
Not fixed.

Start level and loop filter with the 32 um pair
-----------------------------------------------
With the 32 um pair and the latched search joined, the 0.52 V start level lay above the sustaining
level at every vtune, so the tank swung 0.5 to 0.9 Vpp within 20 ns of en and 1.0 to 1.3 Vpp by
40 ns, and the 9 uA amplifier then took 150 ns to bring the swing down. At vtune 0.2 V the swing
fell through the fold, died and started again, and no record of startup, tune_b or function settled
at tt (each at tt, extracted core). The start level is now near 0.46 V (RSU 3.3 kOhm), so the tank
swings only 7 to 13 mVpp in the first 20 ns, and C3 is 3 pF. With the 9 uA amplifier, start levels
of 0.45 and 0.46 V still gave no startup figure at tt, the last record holding 19 of the 20 cycles
it needs. An 18 uA amplifier tail let tune_b, tune_a and function meet every row at tt and startup
take 128.5 ns there, and a 36 uA tail brought startup to 101.2 ns at tt and 162.9 ns at fast_hot,
and amploop at tt to 13.83 % of overshoot and 0.053 % of ripple. With the search then fed into
vctl rather than the midpoint of R4, its stop drops vctl by 45 mV at once, and startup takes
124.6 ns at tt, 143.6 ns at fast_hot and 158.1 ns at fast_cold, with 12.15 % of overshoot and
0.14 % of ripple in amploop at tt (each run on the extracted core, R4 as two 5 kOhm halves). That
cut is kept, with R4 whole again. Not fixed: the search still carries the swing to 1.0 to 1.2 Vpp
before the latch stops it, so the start overshoots by 150 to 400 %, and at slow_cold and slow_hot
the startup records do not settle (startup, slow_cold and slow_hot, extracted core).

Corners after the 32 um pair
----------------------------
In the sign-off of commit 93262d7 (CI, extracted core) the records settle at tt and fast_hot and in
every duty sample, but not at the other corners. At slow_cold the swing after the search falls
below the fold near 100 ns, dies and starts again near 120 ns, so the restarted swing has not
settled at the end of the records (tune_b and startup, slow_cold). At slow_hot the swing comes down
from the start overshoot so slowly that the records hold 18 or 19 of the 20 settled cycles they
need. At fast_cold the 0.46 V start level lies above the sustaining level, so the tank swings 0.1
to 0.8 Vpp within 20 ns of en and 1.0 to 1.6 Vpp by 40 ns, dies at 60 to 100 ns in range B and
starts again, and from 200 ns it holds 305 to 322 mVpp. At vtune 0.2 V, however, the frequency
still rises, in range B from 0.503 GHz at 140 ns to 0.535 GHz at 300 ns, faster toward the end, so
tune_a and tune_b find no settled cycle there, while the other vtune points settle in 158 to 192 ns
(records of tune_a and tune_b at fast_cold read with tunko.measure). The drifting node is vp,
ai_load's triode gate drive. At vtune 0.2 V the converter MV still passes about 0.44 uA at
fast_cold (4.4 mV across RS), which the replica diode MD can carry only in deep weak inversion, so
vp falls from 1.29 V at 20 ns to 1.03 V at 300 ns at about 1 mV/ns, still falling, and the triode
devices turn on by degrees (tune_b's netlist at fast_cold rerun at vtune 0.2 V alone with vp, the
triode gates and sv saved, extracted core). vctl, the tail and the gates hold within a few mV from
120 ns. Not fixed. vp needs a defined level at vtune 0.2 V, for example a converter that is off
there at every corner or a bleed at MD that swamps MV's current (Triode devices half on at vtune
0.2 V at the fast corners).

Model bench without a figure at slow_cold
-----------------------------------------
With a 250 ns transient of the whole circuit, the model bench gave no error figure at slow_cold in
either range, since the swing dies once after the search and grows again, and no stretch of 20
cycles held its frequency within 0.1 % before the end of the record. With no clean figure there,
model_a could not catch the planted fault of the swapped core pins, which signoff runs only against
a row that passes without it. The transient is now 400 ns, which gives 3.46 % in range A and 3.87 %
in range B at slow_cold (`signoff sim signoff/tunko.toml model --corner slow_cold`, extracted core).

Active inductor read at one frequency
-------------------------------------
ai_ac reads gm and R at 10 MHz and C and C_g at the range's frequency. R is no lumped resistor: the
gate node sees rppd segments with their body capacitance and triode devices whose gates are coupled
to their channels, so in range A at vtune 0.6 V its resistance falls from 5.59 kOhm at 0.1 GHz to
4.24 kOhm at 0.9 GHz, and at vtune 0.2 V from 31.1 to 14.4 kOhm (model bench, tt, extracted
ai_load). The single reading puts the full form 40 % off in range A at tt. The model fits gm, gmb,
C, C_g and R together over a window around its own frequency, from three runs of each half (the
output, the output with the gate at ac ground, the gate with the output at ac ground), and its
largest error on the output admittance within the window is 1.8 % in range A and 3.0 % in range B
at vtune 0.6 V. ai_ac keeps its single reading, which serves the drawn core's own row.

Coupling between the sides in the compact ai_load
-------------------------------------------------
The first compact ai_load, with out_p and out_n 1.0 um apart below the follower row, g_p and g_n
1.2 um apart above it and the drains joined on Metal2 over the sources, missed ai_factor_of_two
with 5.77 % at tt (ai_ac, tt, extracted core). It carried 2.1 fF from out_p to out_n and 1.6 fF
from g_p to g_n, which a differential drive doubles and a half-circuit drive does not see. Each
side's straps now lie 2.2 um from the other side's, the drains rise straight to Metal3, and the
Rtune links of the two sides run 1.4 um apart, which gives 0.80 and 0.66 fF and 3.54 % (same run).

Wiring of the compact core above 10 fF a net
--------------------------------------------
The compact core puts 13.6 to 14.2 fF on each output and 14.1 to 14.7 fF on each follower gate in
ai_load, and 10.5 to 10.6 fF on each output and 11.2 to 11.7 fF on each pair gate in negm_pair
(commit abe2044, `signoff extract signoff/core.toml`, then layout/wiring.py). The first compact
drawing gave 13.7 to 14.3 and 19.4 to 20.0 fF in ai_load, and moving MTB and CB2 beside the gate
straps took each follower gate down by 5 fF. Much of what is left comes with the devices: in
negm_pair 3.8 fF from each output to the tail is the pair's own finger metal, and about 3.4 fF on
each gate is the bottom plate of its coupling capacitor, since Ccp and Ccn have their top plates on
the outputs. In ai_load each output carries 6.0 fF to vdd from the follower's drains beside its
sources and the well ring's ties, and each follower gate strap runs 29.5 um to the far half of its
follower, which the A B B A order needs. Not fixed.

Untied well walls in ai_load
----------------------------
Leaving the inner walls of the follower wells untied took 0.4 to 0.7 fF off each output's wiring
to vdd, but raised out_p to out_n from 0.80 to 0.96 fF, since the wall ties also screen one side's
pocket from the other's, and a differential drive doubles that coupling. The walls keep their ties.

Extraction shift of the compact core
------------------------------------
The compact core alone, with a 0.9 mA ideal tail, ideal bleed sinks and a 100 uA replica sink,
range B, vtune 1.0 V, oscillates 16.3 % lower than its schematic at tt (1.3156 against 1.5723 GHz,
study deck in the build folder, commit abe2044). The first compact drawing gave 18.0 % at vtune
0.2 V and 17.2 % at 1.0 V. The junctions that Magic measures raise the frequency by 0.75 %, the RF
nets' wiring costs 14.3 % and the wiring of mid, tb and ta 2.0 %, so the shift is wiring. The plan
leaves 5 %. Not fixed (signoff/pending, core_wiring).

Spurious operating points of core_hold's ideal tail
---------------------------------------------------
The ideal tail sets its diode unit's gate by an F-source integrator, which in dc has more than one
solution. At some tail levels the operating point landed with the gate at kilovolts and about 5 mA
in the tail, at 0.75 and 0.8 mA at tt and at most levels at slow_cold, so the first runs of the
sustaining search read 0.85 and 2.83 mA at fast_cold (core_hold, fast_cold, drawn core). Diodes now
hold the gate between 0 V and vdd as the real mirror's is, and the search uses only the levels
below the first one whose tail lies more than 1 % off its request, failing where the core does not
sustain below it.

Pair too lightly compressed at the target
-----------------------------------------
The drawn core's tail at 350 mVpp is only 1.15 to 1.21 times its sustaining tail at tt, with
slopes d ln(swing)/d ln(tail) of 2.9 to 4.1 (core_hold, drawn core, doc/operating_point.rst). At
fast_hot and vtune 1.0 V each pair device sits at an overdrive near 0.18 V while its gates swing
about 142 mV differential peak at the target, so the large-signal transconductance falls only about
5 %. Wider followers and coupling capacitors (attempt 1) gave 1.12 at fast_hot and 1.17 at tt, and
a 64 um pair (attempt 2) 1.14 and 1.21, at 19 % of frequency. Not fixed (signoff/pending,
core_operating_point).

Short bleed cascode beside long replicas
----------------------------------------
With the bleed cascodes MCBp and MCBn cut from 64/0.5 um to 16/0.13 um for the output load, their
Vgs rose by about 0.2 V against the 0.5 um units and replica, so the bleed drains fell to 0.127 V,
MBp left saturation and the bleed fell from 0.296 to 0.238 mA (tail_mirror, tt). The units MCD and
MCW and the replica MVC now have the cascode's length. At slow_cold the old cascode ran in triode
and loaded each output with 88 to 105 fF, the new one with 25 to 27 fF. A 12 um cascode would save
3 fF more but leaves MBp 24 mV of margin at slow_cold, so 16 um stays.

Detector load against its offset budget
---------------------------------------
The detector followers MDp and MDn put 44.7 fF on each pair gate, since their common source is an
ac ground for the differential signal and their whole gate capacitance loads the gate. That lowers
k and costs 6.1 to 7.3 % of frequency and 134 uA of sustaining tail at the top of range B (core_hold
load series, tt). The plan's offset arithmetic (not simulated) already sums to about 0.89 mV against
0.8 mV with 16 um2 followers, and the loading at a given offset in mVpp is the same at any node the
detector reads, so the detector keeps its size and the whole circuit keeps 0.858 of the extracted
core's frequency against 0.90. Not fixed (signoff/pending, core_loads).

Duty sample that does not settle on the corrected core
------------------------------------------------------
In the sign-off of commit 375c67d by .ci/run on a clean clone, sample 27 of the 32 duty samples at
tt gives no figure, since its record does not settle (no cycle within tolerance of the last 20),
while the drawn core met the duty rows over all 32 samples. The corrected core's swing at tt sits
near 265 mVpp against about 310 mVpp before, and tune_b, tune_a and function at fast_cold and
slow_cold do not settle either in the same run. A copy of the sample's deck with amp_loop's
nodes saved (range B, tt, seed 27) shows a relaxation cycle of about 60 ns. The loop comes to
rest with half 6.3 to 6.9 mV above the reference (the 7.6 mV across RTb less the amplifier's
offset), and this sample's search comparator reads less than half the target below about 6.4 mV.
So the restart current fires while the loop holds the swing, lifts vctl from 0.501 to 0.518 V and
the swing from 250 to 380 mVpp, and the loop pulls it down again. The comparator's pair of 4/1 um leaves its offset within a few millivolts of the margin
that RTa gives, on any core. Not fixed, since this issue leaves amp_loop as it is and the next
one removes the search comparator (signoff/pending, the duty rows).

Layout runs side by side
------------------------
The sign-off of commit 3b06294 by the project's CI ended SIGNOFF FAIL in core.toml, since the
build of the planted fault gate_boost_on_wrong_output failed. On two cores the two fault builds
draw the layout at the same time, and the kit's PCell library writes a preprocessed module to a
fixed name in the temp folder and deletes it after loading, so one run found the other's file
gone. It was reproduced with `signoff run signoff/core.toml --only faults` under `taskset -c 0,1`,
where one or the other build failed in two of four runs. layout/core.py now gives the kit a temp
folder of its own, and five runs in a row passed with both faults caught.

Range B at slow_cold with the wider triode devices
--------------------------------------------------
With MTBp and MTBn at 12 um (commit c4dca01), tune_b at slow_cold gives no figure in the sign-off
of that commit by .ci/run, where the 9 um devices had given 0.43 to 1.081 GHz. At vtune 0.6 and
0.8 V the swing starts 100 to 200 ns late and rings between 208 and 465 mVpp, and at vtune 1.0 V
it still creeps from 243 to 254 mVpp at the end of the 300 ns record. The swing hunts near the
level where the duty sample above restarted its search, but amp_loop's nodes were not saved in
this run, so the search comparator is the likely cause and not a confirmed one. The wider devices lift range B's top at slow_hot from 1.009 to 1.074 GHz and at fast_hot
from 1.337 to 1.403 GHz in the same run, so they stay, and the loop's restarts are left to the
rebuilt loop of the next issue (signoff/pending, the range B rows).

In the sign-off of commit fcaa00d, whose only circuit change is the buffer's self-bias resistors,
tune_b at slow_cold settles at every vtune point (0.427 to 1.153 GHz at 251.4 to 255.4 mVpp). With
the old buffer clk_div2 stopped at vtune 1.0 V (Buffer stops at slow_cold near the top of range B),
which alone leaves tune_b without a figure, but the hunting at vtune 0.6 and 0.8 V was read in the
records themselves. How the buffer's change bears on that hunting was not examined.

First cuts of the start and the loop, not merged
-------------------------------------------------
The notes below come from first cuts of the next issue in the branches plain-loop (commit
df179f6) and start-level (commit e2b63d2), which main does not hold. Their figures come from
`signoff sim` runs and study decks on the extracted core of commit c4dca01.

A pair-gate step does not ring the tank. A switch that pulls gate_p 50 to 65 mV low while the tail
arrives left 10 to 60 mVpp one cycle after its release, against the 200 to 400 mVpp that the start
budget wants, since the gate returns through RG(Cc + Cg) in about 2.8 ns and the tank sees only a
small part of the step. The step's current also comes through vb's 4.7 kOhm source, so a 130 mV
step held both gates 0.18 V low and the gate error at 20 ns reached 155.7 mV at tt. A follower-gate
step, which relaxes on the tank's own time constant of about 0.34 ns, needs a switch and a port in
ai_load. As a study on main's circuit of commit c4dca01 (startup's deck at tt with an ideal switch
that holds g_p 0.3 V below vdd until 12 ns after en), it gives 460 mVpp in the first cycle after the
release at vtune 0.2 V, and 113 then 477 mVpp in the first two cycles at vtune 1.0 V, against 7 and
4 mVpp without it. The swing then bursts to 1.1 Vpp within 10 ns either way, from the start
transient below, and at vtune 1.0 V the tank died from 50 to 100 ns with the step.

The first starts at vtune 0.6 and 1.0 V burst to 760 to 1100 mVpp at tt with the plain loop, with
the step switched off too. At en the outputs fall 0.25 V in 1 ns, the gates follow through Cc, the
tail node drops to 0.11 to 0.19 V and the tail device runs in triode, so tail_mirror's tail loop
raises its gate, and the tail reaches 0.7 to 0.8 mA against 0.6 mA once the gates recover. At
slow_cold the tail node sits at 10 to 20 mV, the tail never arrives, and the tank never starts.
Both are the tail headroom of the operating-point table (doc/operating_point.rst).

The start level's target is not defined by the plan. With the other blocks joined, the loop's final
tail in range B is 0.400, 0.610 and 0.776 mA at vtune 0.2, 0.6 and 1.0 V at tt, against core_hold's
0.396, 0.552 and 0.686 mA for the core alone, and up to 1.089 mA at fast_hot (study bench of the
whole circuit at 253 to 290 mVpp). A start level fitted within 7.1 % of core_hold's tails misses
the joined circuit's by 10.5 to 16 %. The plan has to say which final tail the start level follows.

vstart forms in 18 to 22 ns unloaded but in 82 to 119 ns with 3 pF on it, as amp_loop's filter puts,
too slow for a restart after 30 ns off. A vstart buffer, or a smaller capacitor held at vstart, is
needed.

With the tail node at core_hold's 49 mV at slow_cold, tail_mirror's steered total spreads by 33 %
over the vctl range against 5 %, since its sense amplifier holds the tail diode's drain at 29 mV and
the tail device in triode carries more than its share. The spread is 1.9 % with the tail node at
0.2 V. This is the present tail_mirror's, and it is mended only by the headroom of J5.

core_hold's runs at vtune 0.6 and 0.2 V print figure names with a dot in them (v0.6_ratio), which
`signoff sim` does not read as figures. The json record holds them, and `make core_hold`'s table
reads the json, so only the printed figures are lost. Not mended.

Buffer stops at slow_cold near the top of range B
-------------------------------------------------
At slow_cold, in range B at vtune 1.0 V, the core ran at 1.154 GHz but clk stayed 41 % of vdd from
a rail with clk unloaded and 48 % with one sg13g2_inv_1 on it, and clk_div2 stopped with either
load (clock bench, extracted core). The other benches never looked there: function runs at
mid-vtune, tune_b's records at slow_cold do not settle, and duty runs at tt.

Each amplifying node of the buffer carried one end of a 52 kOhm self-bias resistor drawn in rppd,
0.5 by 100 um, whose body puts about 5 fF on each end, more than the small inverters' own drain
capacitance. At ss, 1.08 V and 0 C the self-biased inverters run at a third of their current at
tt, and with that load the small-signal gain at 1.17 GHz from the input to clk fell to 1.2 (78 at
tt): 1.31 in the input inverters, 1.92 in the pair, 0.43 in the restoring inverter and 1.25 in the
driver (ac run of the buffer with the divider and one sg13g2_inv_1, study bench). R3, R4 and R5
are now rhigh of 0.5 by 19 um, about 1 fF an end. The same run gives 5.1 at slow_cold, with 1.95 in
the input inverters and 0.90 in the restoring inverter. Driven alone by 252 mVpp at the core's
slow_cold common mode through 200 Ohm a side, clk's lowest and highest values over the last
10 ns of a 40 ns run lie at or beyond its rails, and clk_div2 swings rail to rail, at every corner
up to 1.5 GHz, with clk unloaded and with one sg13g2_inv_1 on it. At 1.7 GHz and slow_cold clk's
lowest value is 16 % of vdd with the inverter on it (study bench of the buffer and the divider).
The quiescent current is unchanged.

No start for about a microsecond when en rises soon after power-up
------------------------------------------------------------------
Every bench started from an operating point with en low, so none looked at power-up. With vdd, iref,
range and vtune ramped from 0 in 1 ns and en raised soon after, the start in range B at vtune 0.6 V
came late. With en raised 400 ns after the ramp it took 139.2 ns at tt against 92.88 ns from a
settled bias, and with 500 ns 176.7 ns at slow_hot against 134.3 ns (``make powerup_hold`` on the
bench of commit 97800e2, extracted core).

At power-up, amp_loop's detector capacitor and its reference capacitor charge with vdd through their
followers, and drain only through the sinks, whose bias comes up with the reference over several
hundred nanoseconds (study deck at tt, every node at 300 and 600 ns against the operating point).
Until they are down, the detector reads above its reference, 36.55 mV at tt and 57.29 mV at slow_hot
with 400 ns against -2.535 and -4.2 mV settled, and at en the loop takes vctl and the tail down.
Once they are down, the start level held on vctl still stands high, 0.5107 V at tt with 500 ns
against 0.4658 V, and the start overshoots its final swing by 428.9 % and comes late. Both are gone
within 1 us at tt and slow_hot, where vctl lies within 4 mV and the detector within 0.2 mV of their
settled levels.

The circuit is unchanged. The datasheet asks for en held low while vdd comes up and for 1 us after,
and the project row powerup_start bounds the start after that hold at 110 % of the start from a
settled bias at every corner. It stands open at fast_hot, outside the sweep, with 125.8 % in the
sign-off of commit 578688e, and has no figure at slow_cold, where neither start settles. A longer
hold does not bring the two together. The triode drive's replica node floats while en is low and
charges towards vdd only by the replica's subthreshold current, the one node still apart from the
operating point after 2 us in a study deck of the same circuit at tt. After any hold of the sweep
the start at tt stays 9 to 11 ns faster than from a settled bias and at slow_hot 8 to 11 ns slower
(81.8 to 83.53 ns against 92.88 to 93.22 ns, and 142.6 to 144.8 ns against 133.1 to 134.3 ns, with
800 ns to 2 us at tt and 1 to 2 us at slow_hot).
