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

All figures come from the schematic at the tt corner (1.2 V, 27 C), with estimated wire loads, from
`signoff sim signoff/tunko.toml BENCH --corner tt` (the bench is named in each row). Corners,
extraction and the model are not run yet. Unmet figures are printed as they are and stand in
signoff/pending.

| row | limit | tt figure | bench | status |
|---|---|---|---|---|
| function_typical | at most 0.5 % | 0.0004 % (0.640 GHz in range A, 1.122 GHz in range B, at vtune 0.6 V) | function | met |
| range_a_low | at most 0.40 GHz | 0.386 GHz | tune_a | met |
| range_a_high | at least 0.50 GHz | 0.775 GHz | tune_a | met |
| range_b_low | at most 0.80 GHz | 0.577 GHz | tune_b | met |
| range_b_high | at least 1.00 GHz | 1.260 GHz | tune_b | met |
| amplitude_a_min, amplitude_a_max | 250 to 450 mVpp | 371 to 409 mVpp | tune_a | met |
| amplitude_b_min, amplitude_b_max | 250 to 450 mVpp | 274 to 402 mVpp | tune_b | met |
| supply_current | at most 2.2 mA | 1.72 mA | tune_b | met |
| startup | at most 150 ns | 363 ns (first start at vtune 1.0 V; restarts 109 to 187 ns) | startup | unmet |
| duty_min, duty_max | 45 to 55 % in 32 samples | 49.2 to 51.3 % in 25 samples, 7 samples with no settled oscillation in range B | duty | unmet |
| loop_overshoot | at most 25 % | 6.4 % | amploop | met |
| loop_ripple | at most 2 % | 1.999 % | amploop | met |
| tuning_gain_a (stretch) | at most 3 | 2.57 | tune_a | met |
| tuning_gain_b (stretch) | at most 3 | 7.97 | tune_b | unmet |
| ratio_a, ratio_b (project rows) | at most 0.5 % | below 0.01 % at every vtune point | tune_a, tune_b | met |
| duty_amplitude_min, duty_amplitude_max (project rows) | 250 to 450 mVpp in 32 samples | 201 to 482 mVpp in 25 samples | duty | unmet |
| model_a, model_b | at most 5 % | not built | model | pending |
| phase_noise (stretch) | at most -80 dBc/Hz | not built | model | pending |
| logic rows | see the limits file | not built | divider_rtl, divider_flow | pending |

One whole `signoff run` at all five corners, on the schematic, met function_corners (at most
0.0023 % at slow_cold), range_a_high, amplitude_a_min, loop_overshoot (at most 19.4 % at
fast_cold) and ratio_a at every corner. It missed range_a_low at the fast corners (0.526 GHz at
fast_hot), range_b_high at the slow corners (0.811 GHz at slow_cold), amplitude_a_max at fast_hot
(480 mVpp), amplitude_b_min at slow_cold (205 mVpp) and loop_ripple away from tt (2.78 % at
fast_cold), and tune_b and startup did not settle at fast_hot. The corners are not tuned yet, and
each of these rows stands in signoff/pending with its figures.

The tuning gain is positive: the frequency rises with vtune. Range A runs from 0.386 to 0.775 GHz
and range B from 0.577 to 1.260 GHz at tt.

The ai_ac bench compares one active inductor with the closed form L = Rtune/w_T per half circuit
(2Rtune/w_T across the outputs) and with the full form that includes the gate-node capacitance.
At vtune 0.6 V, with each follower at 0.8 mA, it reads a differential-to-half ratio of 2.00 in
both ranges. The closed form reads 57 % high in range B and 129 % high in range A, because the
gate-source capacitor and C_g are far from negligible here, and the full form is within 11 % and
20 %. These are figures of the ai_ac run at tt, schematic. The sign-off does not run ai_ac,
since no row uses it yet, and `make sim BENCH=ai_ac` runs it.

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
| tail_mirror | xschem/tail_mirror.sch | reference diode, a steering pair that splits a fixed current between the tail and the two bleed sinks, bias outputs switched by en |
| amp_loop | xschem/amp_loop.sch | follower peak detector on the pair's gates, a matched reference on their average, a PMOS-input five-transistor amplifier driving vctl, a start level held on vctl while en is low, a timer that holds detector and reference equal until the gate bias has settled |
| buffer | xschem/buffer.sch | ac-coupled self-biased inverters, a differential pair, a restoring inverter and the clock driver |
| core | spice/core.spice | ai_load and negm_pair with the core's wire loads |
| tunko | spice/tunko.spice | the top level, with the kit's sg13g2_dfrbp_1 as the divider |

The five schematics are written by xschem/place.py from its device tables, which hold each device's
size and the reason for it. The estimated wire loads of each block are in spice/wires/ and go when
the block is drawn.

## Layout

The core's two leaves are drawn by layout/core.py with the kit's KLayout PCells, and `make layout`
writes build/layout/ai_load.gds and build/layout/negm_pair.gds. Each leaf is one row of devices with
a channel of Metal4 tracks, one track for each net. Every device terminal runs straight on Metal3 to
its track, and every capacitor plate straight on Metal5. Ports are labelled on their tracks.

| cell | size | drc | lvs | wiring (pex) |
|---|---|---|---|---|
| ai_load | 205.3 x 80.4 um | clean | matched | 380.5 fF |
| negm_pair | 97.2 x 51.2 um | clean | matched | 137.5 fF |

These come from `make netlist layout` and `signoff run signoff/core.toml --only drc,lvs,pex`.

In ai_load the p-side nets run in a channel below the row and the n-side nets in one above it, with
the p-side capacitors below the lower channel and the n-side ones, their mirror image, above the
upper one. No lead of one side then crosses a track of the other. With one channel for both sides,
the extracted active inductor read a differential-to-half ratio of 1.86 in range A (ai_ac, tt),
against 2.00 on the schematic, from 3 fF between the sides, mostly where leads crossed tracks. With
two channels the sides share 0.4 fF and the ratio is 1.984 to 1.995 at the five corners.

The followers M2p and M2n are split in halves, A B on one side of the Rtune block and B A on the
other, and each half sits with a dummy on either side in its own isolated p-well (nBuLay under an
NWell ring tied to vdd, a p+ tie on the source). The replica M2r in negm_pair has its bulk on its
source too, so it has such a well of its own. The pair M1p and M1n is drawn A B B A between two
dummies. The range-A units of Rtune are interleaved and the range-B units sit at the ends and the
centre of one block. The tracks of out_p and out_n, and of the gate nets, have one span, so that
their wire loads match within 2 fF.

| quantity at tt, ai_ac | schematic | extracted |
|---|---|---|
| half-circuit inductance, range A | 94.3 nH | 62.5 nH |
| half-circuit inductance, range B | 34.9 nH | 28.9 nH |
| C, read at the output with the gate held | 276 fF | 300 fF |
| C_g/C, range A | 0.155 | 0.169 |
| differential-to-half ratio, range A and B | 2.003, 2.000 | 1.988, 1.993 |

Device sizes are in the table SIZES at the top of layout/core.py, one entry for each matched pair,
with the same names as in xschem/place.py. Change an entry there together with the schematic, then
run `make netlist layout` and the check above. A split device needs an even finger count, and the
drawing stops with a message where two leads would meet. The resistors are drawn as serial segments
of 50 um or less, so their extracted netlist holds one pair of end resistances per segment, about 1%
more than the schematic's resistance. `make pictures` writes doc/ai_load.png and doc/negm_pair.png.

layout/test/iso_nmos.py draws the one-device cell that tried the isolated p-well first, with its
schematic in layout/test/iso_nmos.spice. Magic extracts its NMOS with the bulk on the source and no
diode, and reports the well only as capacitance (0.43 fF from source to vdd, 0.80 fF from vdd to
vss).

## Use

`signoff` is a tool that the project needs. It judges the benches against the specification's
table in signoff/tunko.limits.toml, and only a last line of SIGNOFF PASS is signed off. Its present
verdict is SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built.

On a fresh machine with the kit, ngspice, xschem and signoff installed, two commands do everything:

    make sim      # netlists the schematics and runs the function bench at tt
    make test     # installs the Python packages and runs the tests

`make sim BENCH=tune_b CORNER=slow_hot` runs another bench at another corner, and `make signoff`
runs the whole sign-off, which takes about 40 minutes on 8 cores.

| folder | content |
|---|---|
| xschem | leaf schematics and their generator |
| spice | the hand-written levels above the leaves and the wire loads |
| benches | ngspice decks, one per bench of the specification's table, and ai_ac |
| benches/blocks | characterisation benches of amp_loop and buffer alone, run by hand beside their netlists and not part of the sign-off |
| tunko | measurement code (measure.py) and the benches' post scripts (post.py) |
| tests | pytest cases, with their inputs in tests/cases (the three ngspice tables there are written by make_tables.cir beside them) |
| signoff | the configuration, the locked limits and the pending list |
| layout | the drawing script of the core's leaves, the picture script and the isolated-well test cell |
| doc | the design review, the design failures and the pictures of the drawn leaves |
