# Tunko

Tunko is an inductor-free, two-range voltage-controlled oscillator on IHP SG13G2 for the sub-GHz
radio of a sensor patch. Range A covers 0.40 to 0.50 GHz (433 MHz) and range B 0.80 to 1.00 GHz
(868 and 915 MHz) over vtune 0.2 to 1.0 V, from a 1.08 to 1.32 V supply at 0 to 85 C. The radio
wakes the oscillator for bursts, so it must start within 150 ns of enable. Each side of the
differential tank is a gyrator active inductor, an NMOS source follower whose gate returns to vdd
through Rtune. A capacitively cross-coupled NMOS pair cancels the tank loss, an amplitude loop sets
the pair's current, and a differential-to-CMOS buffer drives a divide-by-two flip-flop.

```
        vdd ──┬──────────────────────────────────────┐
              │ ai_load: followers M2p/M2n, Rtune     │
   vtune ────►│ segments, range switch, triode PMOS   │
   range ────►│ with a vdd-referenced gate drive      │
              └──────┬─────────────────────┬─────────┘
                  out_p                 out_n ──────► buffer ─► clk ─► sg13g2_dfrbp_1 ─► clk_div2
                     │      negm_pair      │                                ▲ en (RESET_B)
              gate_p └────┬───────────┬────┘ gate_n ──► amp_loop ─► vctl
                        tail        irep                 (detector, error amplifier)
                          │  bleed_p/n │                        │
   iref, en ───────────► tail_mirror (steering, bleed sinks, bias) ◄┘
```

## Results

The whole sign-offs of commits cf98260 (records of 300 ns) and 32cb08a (250 ns), each run by CI on
a clean clone (`signoff run signoff/tunko.toml`, the core extracted from its layout, the other
blocks as schematics), give no figure for any row. No record settles: at en the outputs step down and the tank swings to 1.2 to
1.9 Vpp within a few nanoseconds, and the amplitude loop then lets the swing run in bursts or die.
The swing rises by 13 to 55 mVpp per mV of vctl and the start thresholds lie 0.17 V of vctl apart
over vtune, and at vtune 1.0 V the onset is hard, so neither one start level nor a loop stable at
the steepest point holds the amplitude (doc/failures.rst). Every row therefore stands in
signoff/pending, with the figures of earlier runs and each attempt. The drawn core itself passes
its own sign-off (signoff/core.toml, SIGNOFF PASS).

| row | limit | sign-off of 32cb08a | best figure of an earlier run | run of that figure |
|---|---|---|---|---|
| function_typical, function_corners | at most 0.5 % | no figure | 0.0034 % at tt, 0.562 GHz in range A and 0.847 GHz in range B | function, tt, extracted core, 600 ns records |
| range_a_low | at most 0.40 GHz | no figure | 0.275 GHz at tt, 0.381 GHz at fast_hot, vctl held by a source | whole circuit, schematic, held vctl |
| range_a_high | at least 0.50 GHz | no figure | 0.730 GHz at tt, 0.53 GHz at slow_hot, vctl held | whole circuit, schematic, held vctl |
| range_b_low | at most 0.80 GHz | no figure | 0.437 GHz at tt, 0.669 GHz at fast_hot, vctl held | whole circuit, schematic, held vctl |
| range_b_high | at least 1.00 GHz | no figure | 1.163 GHz at tt, 0.83 GHz at slow_hot, vctl held (missed); 0.994 GHz at tt on the extracted core, unsettled | whole circuit, schematic, held vctl; tune_b, tt, extracted |
| amplitude rows | 250 to 450 mVpp | no figure | 369 to 427 mVpp over vtune at tt in both ranges | tune_a and tune_b, tt, schematic |
| startup | at most 150 ns | no figure | 214 ns at tt (vtune 1.0 V), the first start at vtune 0.2 V unsettled | startup, tt, schematic |
| supply_current | at most 2.2 mA | no figure | 1.88 mA at tt | tune_b, tt, schematic |
| duty_min, duty_max | 45 to 55 % in 32 samples | no figure | 48.65 to 50.69 % where settled, range A settled in 16 of 32 samples | duty, tt, 32 samples, schematic |
| loop_overshoot | at most 25 % | no figure | 19.32 % at tt | amploop, tt, schematic |
| loop_ripple | at most 2 % | no figure | 0.059 % with 2.2 to 2.7 % of drift at tt | amploop, tt, schematic |
| model_a, model_b, phase_noise | | not built | | |
| logic rows | | not built | | |
| startup_overshoot, startup_gate_bias (project rows) | at most 30 %, 5 mV | no figure | 203 to 400 % and 0.7 to 10.7 mV at tt, read case by case | startup, tt, schematic |
| ratio_a, ratio_b (project rows) | at most 0.5 % | no figure | clk_div2 at half the core at 1.391 GHz in a burst at fast_cold | tune_b, fast_cold, schematic |
| follower_spread_a, follower_spread_b (project rows) | at most 10 % | no figure | 0.2 to 2.8 % over vtune in unsettled records | tune_a and tune_b, five corners, schematic |
| duty_amplitude_min, duty_amplitude_max (project rows) | 250 to 450 mVpp in 32 samples | no figure | 335 to 437 mVpp where settled | duty, tt, 32 samples, schematic |
| function_amplitude_min, function_amplitude_max (project rows) | 250 to 450 mVpp | no figure | 403 and 416 mVpp at tt | function, tt, extracted core, 600 ns records |
| ai_factor_of_two (signoff/core.toml) | at most 5 % | 0.87 % at slow_cold, met at every corner | | ai_ac, extracted ai_load |

The earlier figures come from runs on the way to this design, named in the last column and in
signoff/pending, and do not all belong to the committed sizes. A figure that the benches did not
print but that was read from an unsettled record says so. The ai_ac bench also prints the closed
forms: at vtune 0.6 V with each follower at 0.69 mA, the closed form L = Rtune/w_T reads 71 % high
in range B and 135 % high in range A, and the full form with the gate-node capacitance is within
13 % and 21 % (ai_ac, tt, schematic).

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | high runs the oscillator, low powers it down and holds the divider in reset |
| range | input | low selects range A, high selects range B |
| vtune | input | 0.2 to 1.0 V, a high-impedance gate input |
| iref | input | 20 uA reference current sourced into the pin |
| clk | output | buffered oscillator output, full CMOS swing, in antiphase with out_p |
| clk_div2 | output | clk divided by two |

## Blocks

| block | file | content |
|---|---|---|
| ai_load | xschem/ai_load.sch | followers with their bulk on their source, gate-source capacitors, Rtune in a range-A and a range-B rppd segment, a range switch on the vdd end, triode PMOS devices held at their channel midpoint, the vdd-referenced gate drive |
| negm_pair | xschem/negm_pair.sch | pair M1p/M1n, coupling capacitors, 6 kOhm gate bias resistors and a bias from a replica follower that stays on while en is low |
| tail_mirror | xschem/tail_mirror.sch | reference diode kept on while en is low, a ground-referenced NMOS transconductor that turns vctl into the tail current, clipped at I0/64 per unit, the bleed formed as I0 less the tail by subtraction at a mirror, copies of the diode loops' followers that drive the sinks through pass switches, the tail started about 4 ns after the bleed, 30 uA per bleed side while en is low, bias outputs switched by en on their own diode |
| amp_loop | xschem/amp_loop.sch | follower peak detector on the pair's gates, a matched reference on their average, a PMOS-input five-transistor amplifier driving vctl, a start level held on vctl while en is low, a timer that holds detector and reference equal until the gate bias has settled |
| buffer | xschem/buffer.sch | ac-coupled self-biased inverters, a differential pair, a restoring inverter and the clock driver |
| core | spice/core.spice | ai_load and negm_pair, simulated from their extracted layout |
| tunko | spice/tunko.spice | the top level, with the kit's sg13g2_dfrbp_1 as the divider |

The five schematics are written by xschem/place.py from its device tables, which hold each device's
size and the reason for it. The estimated wire loads of the three blocks not yet drawn are in
spice/wires/.

## Layout

The core's two leaves are drawn by layout/core.py with the kit's KLayout PCells, and `make layout`
writes build/layout/ai_load.gds and build/layout/negm_pair.gds. Each leaf is one row of devices with
channels of Metal4 tracks, one track for each net. Every device terminal runs straight on Metal3 to
its track, and every capacitor plate straight on Metal5. Ports are labelled on their tracks. The
drawing takes every device's size and nets from the schematic's netlist (build/netlist/CELL.spice),
and stops with a message where the netlist holds a device that it does not place, lacks one that it
does, gives the two halves of a matched pair different sizes, or gives a split device an odd finger
count.

The followers M2p and M2n are split in halves, A B on one side of the Rtune block and B A on the
other, and each half sits with a dummy on either side in its own isolated p-well (nBuLay under an
NWell ring tied to vdd, a p+ tie on the source). The replica M2r in negm_pair has its bulk on its
source too, so it has such a well of its own. The pair M1p and M1n is drawn A B B A between two
dummies. The range-A units of Rtune are interleaved and the range-B units sit at the ends and the
centre of one block, and the capacitors of the two sides are mirrored about the centre line. In
ai_load the p-side nets run in a channel below the row and the n-side nets in one above it, so no
lead of one side crosses a track of the other. A substrate strip runs under each row, within LU.b's
20 um of every n+ area outside a well. The resistors are drawn as serial segments of 50 um or less,
so the extracted netlist holds one pair of end resistances per segment, about 1 % more than the
schematic's resistance.

| cell | size | area | drc | lvs | wiring (pex) |
|---|---|---|---|---|---|
| ai_load | 228.9 x 80.4 um | 18393 um² | clean | matched | 432.1 fF |
| negm_pair | 94.4 x 43.2 um | 4079 um² | clean | matched | 103.7 fF |

These come from the CI run of commit cf98260 (`make netlist layout`, then `signoff run
signoff/core.toml`, which ends in SIGNOFF PASS with drc, lvs, pex, both planted faults and
ai_factor_of_two). On the extracted ai_load the differential inductance is within 0.20 to 0.87 % of
twice the half-circuit inductance over the five corners (worst at slow_cold), against at most 5 %.
ai_ac probes the follower's gate as xload.g_p, and the extracted netlist keeps that name.

The extracted loads are much larger than the wire loads estimated before the core was drawn: about
43 fF on each output against 8 fF, 19 fF on each pair gate against 3 fF, 31 fF on the tail against
10 fF, and about 30 fF on each follower gate. At tt the extracted core oscillates 13 % lower in
range A and 18 % lower in range B than the schematic with no wire loads (function at tt, an earlier
commit, records of 600 ns that settled), against the 5 % that the plan
leaves. Lumped loads of the extracted size on the schematic's ports account for 10 to 11 % of it.

layout/test/iso_nmos.py draws the one-device cell that tried the isolated p-well first, with its
schematic in layout/test/iso_nmos.spice. Magic extracts its NMOS with the bulk on the source and no
diode, and reports the well only as capacitance (0.43 fF from source to vdd, 0.80 fF from vdd to
vss). `make pictures` writes doc/ai_load.png and doc/negm_pair.png.

## Checks

| check | how | where |
|---|---|---|
| DRC, LVS and extraction of ai_load and negm_pair | the kit's KLayout deck, Magic and Netgen, run by signoff | signoff/core.toml |
| LU.b (substrate tie within 20 um) and the wide-line spacing rules | the kit's DRC deck, run by signoff's drc check | signoff/core.toml |
| differential against half-circuit inductance (ai_factor_of_two) | ai_ac on the extracted ai_load at every corner | signoff/core.toml |
| every row of the specification's table and the project's own rows | the benches in benches/ on the whole circuit, with the extracted core | signoff/tunko.toml |
| measurement code | pytest with known answers, both orders of a worst and garbled input | tests/ |
| planted faults | a missing substrate tie (drc) and a gate-boost capacitor on the wrong output (ai_factor_of_two) | signoff/core.toml, tests/faults/ |

The specification asks for a script of the project's own that measures LU.b and the wide-line
spacing. signoff's drc check already runs both rules from the kit's deck, and the project writes no
check that signoff makes, so no such script exists here. These two rules are checked only by the
kit's deck.

## Use

`signoff` is a tool that the project needs. It judges the benches against the specification's
table in signoff/tunko.limits.toml and the drawn core against signoff/core.limits.toml, and only a
last line of SIGNOFF PASS is signed off. signoff/core.toml ends in SIGNOFF PASS. signoff/tunko.toml
ends in SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built.

On a fresh machine with the kit, ngspice, xschem, KLayout's Python module and signoff installed,
two commands do everything:

    make sim      # netlists the schematics, draws the core and runs the function bench at tt
    make test     # installs the Python packages and runs the tests

`make sim BENCH=tune_b CORNER=slow_hot` runs another bench at another corner, `make signoff` runs
the whole sign-off, and `make crossings` runs ai_ac, function and startup at the four crossings of
the specification's ranges (doc/crossings.rst). .ci/run runs both configurations whole and prints
the sign-off's wall time. For commit 32cb08a the whole of .ci/run took 34 min 39 s on 8 cores from a
clean clone, over the 30 minutes that the specification aims at (signoff/pending, ci_time).

| folder | content |
|---|---|
| xschem | leaf schematics and their generator |
| spice | the hand-written levels above the leaves and the wire loads |
| benches | ngspice decks, one per bench of the specification's table, and ai_ac |
| benches/blocks | characterisation benches of amp_loop, tail_mirror and buffer alone, run by hand beside their netlists and not part of the sign-off |
| tunko | measurement code (measure.py) and the benches' post scripts (post.py) |
| tests | pytest cases, with their inputs in tests/cases (the three ngspice tables there are written by make_tables.cir beside them) |
| signoff | the configuration, the locked limits and the pending list |
| layout | the drawing script of the core's leaves, the picture script and the isolated-well test cell |
| doc | the design review, the design failures, the crossings and the pictures of the drawn leaves |
