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

RESULTS_TEXT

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
| tail_mirror | xschem/tail_mirror.sch | reference diode kept on while en is low, a ground-referenced NMOS transconductor that turns vctl into the tail current, clipped at I0/64 per unit, the bleed formed as I0 less the tail by subtraction at a mirror, bias outputs switched by en |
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
commit with the same core, read from settling records of 600 ns), against the 5 % that the plan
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
the sign-off's wall time.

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
