Tank model
==========

The model predicts each range's tuning curve from small-signal runs of the blocks, and the
model bench compares it with a transient of the whole circuit at vtune 0.6 V. The model lives in
model/tunko_model.py, the bench that runs it in model/bench.py, and the tank less ai_load in
model/rest_of_tank.spice. Every run goes through the header and the netlist that signoff gives
the bench, so ai_load and negm_pair are their extracted layouts.

Equations
---------

Each half of the active inductor is a follower of transconductance gm whose gate returns to vdd
through R. C is the follower's gate-source capacitance with the gate-boost capacitor, C_g the
capacitance from the gate node to ac ground, and gmb a conductance from the output to ac ground.

.. math::

   Y_{half} = \frac{(g_m + sC)(1 + sRC_g)}{1 + sR(C + C_g)} + g_{mb}

The specification's closed form is the limit for C_g = 0, gmb = 0 and gm R much above one.

.. math::

   L_{half} = R/\omega_T, \qquad L_{diff} = 2R/\omega_T, \qquad \omega_T = g_m/C

The rest of the tank adds Y_rest per half, which depends on the tail current that vctl sets. The
oscillation sits where the susceptance turns from inductive to capacitive, and it is sustained at
the tail current where the conductance there falls to zero.

.. math::

   \operatorname{Im}\left(Y_{half} + Y_{rest}\right) = 0, \qquad
   \operatorname{Re}\left(Y_{half} + Y_{rest}\right) = 0

The closed form printed beside it is f = 1/(2 pi sqrt(L_diff C_tank)), with C_tank the
differential capacitance of the rest of the tank at the full form's frequency.

Inputs
------

Every half-circuit admittance is 2/Z_d, with Z_d the differential impedance seen by a pair of
opposite ac currents.

=====================  ==========================================================================
run                    content
=====================  ==========================================================================
bias                   operating points of I0, as tail_mirror's tail plus both bleed sinks at each
                       vctl level with the outputs held, of ai_load's output level with each
                       follower at I0/2 from an ideal sink, and of vctl's start level with en low
                       and vctl free, in two passes that each take the other half's last result
inductor               ai_load alone at I0/2 in both ranges at five vtune points, with three ac
                       runs each, at the outputs, at the outputs with the gates at ac ground, and
                       at the gates with the outputs at ac ground
rest                   the rest of the tank with ai_load left out, the outputs held at ai_load's
                       level through 1 H, and vctl held at 0.35 to 0.70 V in steps of 0.05 V and
                       at its start level
rppd                   .noise of one rppd over 4kT Re(Z) at 100 MHz
tank                   ac and .noise of ai_load joined with the rest of the tank in range B at the
                       vtune point nearest 1 GHz, with vctl held for 0.9 times the sustaining tail
transient              the whole circuit as in the function bench at vtune 0.6 V in both ranges,
                       400 ns each
=====================  ==========================================================================

The oscillator's own frequency is never an input. The bench writes both tuning curves, full and
closed form, to model_curve.txt in its run folder for the datasheet's plots. The rest of the tank does not depend on range or
vtune, so one set of its runs serves both tuning curves.

The fit
-------

The output admittance alone is a ratio of a second-order numerator to a first-order denominator,
which fixes four coefficients and leaves one of the five parameters free. The fit therefore takes
the three inductor runs together, each model being Y_half, gm + gmb + sC and 1/R + s(C + C_g), and
weighs each run's error by its own magnitude.

R is no lumped resistor. The gate node sees the rppd segments with their body capacitance and the
triode devices, whose gates are coupled to their channels, so the gate run's resistance falls with
frequency. In range A at vtune 0.6 V it reads 5.59 kOhm at 0.1 GHz, 5.03 kOhm at 0.45 GHz and
4.24 kOhm at 0.9 GHz, and at vtune 0.2 V 31.1, 17.3 and 14.4 kOhm (inductor run, tt, extracted
ai_load). In range B it moves by 1.5 % up to 0.9 GHz. This is what limits a fit over the whole
sweep and what misleads a single reading at low frequency. The fit is therefore taken over a
window, first from half the low end to twice the high end of the range's specified span, then
twice over 1/1.5 to 1.5 times the model's own frequency. At tt its largest error on the output
admittance within the window is 1.8 % in range A and 3.0 % in range B at vtune 0.6 V.

gmb fits at 0.27 to 0.46 mS at vtune 0.6 V, not zero. The followers have their bulk on their
source, so it is the follower's output conductance and the loss of the gate network that the form
has no other place for.

Start and noise estimates
-------------------------

The start estimate takes the tank at vctl's start level, before the search raises it. Where the
conductance at the phase frequency is negative, the envelope grows at -G/(dB/dw), and the estimate
is the time to grow from the thermal floor sqrt(2kT/C_d) to the 175 mV differential peak of the
350 mVpp target, with C_d a quarter of dB/dw of the half circuit. Where the start level lies below
the sustaining tail, no estimate is printed for that vtune point.

ngspice has no periodic noise analysis, so phase noise is estimated from .noise of the tank held
just below its sustaining tail. The differential noise current density at the carrier is
S_i = S_v |Y_d|^2, with S_v and Y_d from the same deck, and

.. math::

   \mathcal{L}(\Delta f) = \frac{S_i}{4 C_d^2 (2\pi\Delta f)^2 V_0^2}

with V_0 the 175 mV differential peak, Delta f = 1 MHz and C_d half the slope dB_d/dw, which is
the capacitance for an LC tank. The result is scaled by the square of 1 GHz over the carrier. No
figure is printed where an rppd gives less than 0.9 or more than 1.1 of 4kTR in .noise.

Results
-------

The figures below come from the model bench in the whole sign-off of commit 8c03e35 on a clean
clone (`signoff run signoff/tunko.toml`, ai_load and negm_pair extracted, the other blocks as
schematics, 400 ns transients). The model's full form lies within 1.19 to 3.46 % of the
transistors in range A and 1.87 to 3.87 % in range B at every corner, against 5 %.

============  =========  =========  =========  =========  ========  ========  ============
corner        model A    circuit A  model B    circuit B  error A   error B   phase noise
============  =========  =========  =========  =========  ========  ========  ============
tt            0.5674     0.5608     0.8899     0.8736     1.19 %    1.87 %    -85.19
slow_cold     0.4663     0.4507     0.7282     0.7010     3.46 %    3.87 %    -85.48
slow_hot      0.4429     0.4315     0.6848     0.6643     2.62 %    3.08 %    -84.09
fast_cold     0.6766     0.6675     1.067      1.043      1.37 %    2.28 %    -85.78
fast_hot      0.6458     0.6376     1.007      0.985      1.29 %    2.23 %    -84.44
============  =========  =========  =========  =========  ========  ========  ============

Frequencies are in GHz at vtune 0.6 V, the model's from its full form and the circuit's from the
transient, and phase noise is in dBc/Hz at 1 MHz from 1 GHz. The model reads high at every
corner, most at the slow corners. The closed form
f = 1/(2 pi sqrt(L_diff C_tank)) reads 0.8372 GHz in range A and 1.354 GHz in range B at tt, 49 and
55 % above the transistors, since it leaves out C_g and gmb.

At tt the model's sustaining tail is 0.427 mA in range A and 0.549 mA in range B at vtune 0.6 V,
and its curves span 0.368 to 0.693 GHz in range A and 0.473 to 1.052 GHz in range B over vtune
0.2 to 1.0 V. The phase-noise estimate at tt takes a noise current of 14.3 pA/sqrt(Hz) across the
tank at 0.981 GHz, and every corner's rppd gives 1.00 of 4kTR in .noise. The start level gives
0.477 mA of tail at tt, 1.30 times the sustaining tail in range B at vtune 0.2 V and 0.87 times at
0.6 V, so the tank grows from the start level alone only at vtune 0.2 and 0.4 V (9.2 and 34.5 ns
from the thermal floor), and the search of amp_loop carries the rest.

Each corner of the bench takes about 5.5 CPU-minutes, most of it the two transients, which run
beside the block runs as two ngspice processes of one thread each (2 min 28 s of wall time at tt
with `signoff sim`).
