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

All figures in the table come from the schematic at the tt corner (1.2 V, 27 C), with estimated
wire loads, from `signoff sim signoff/tunko.toml BENCH --corner tt` (the bench is named in each
row), before the steering stage was replaced and before the core was drawn. The benches now
simulate the extracted core, on which function, tune_a and tune_b give no figure at tt (see
Layout). The model is not built yet. Unmet figures are printed as they are and stand in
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
At vtune 0.6 V, with each follower at 0.69 mA (I0/2 of the steering at tt), it reads a
differential-to-half ratio of 2.00 in both ranges. The closed form reads 71 % high in range B and
135 % high in range A, because the gate-source capacitor and C_g are far from negligible here, and
the full form is within 13 % and 21 %. These are figures of the ai_ac run at tt, schematic (`signoff
sim signoff/core.toml ai_ac --corner tt --schematic`). signoff/core.toml runs ai_ac on the extracted
core for its one row.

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
| negm_pair | xschem/negm_pair.sch | pair M1p/M1n, coupling capacitors, gate bias resistors and a bias from a replica follower |
| tail_mirror | xschem/tail_mirror.sch | reference diode, a steering pair that splits a fixed current between the tail and the two bleed sinks, bias outputs switched by en |
| amp_loop | xschem/amp_loop.sch | follower peak detector on the pair's gates, an identical reference on their average, a PMOS-input five-transistor amplifier driving vctl |
| buffer | xschem/buffer.sch | ac-coupled self-biased inverters, a differential pair, a restoring inverter and the clock driver |
| core | spice/core.spice | ai_load and negm_pair, simulated from their extracted layout |
| tunko | spice/tunko.spice | the top level, with the kit's sg13g2_dfrbp_1 as the divider |

The five schematics are written by xschem/place.py from its device tables, which hold each device's
size and the reason for it. The estimated wire loads of the blocks not yet drawn are in
spice/wires/.

## Layout

The core's two leaves are drawn by layout/core.py with the kit's KLayout PCells, and `make layout`
writes build/layout/ai_load.gds and build/layout/negm_pair.gds. Each leaf is one row of devices with
a channel of Metal4 tracks, one track for each net. Every device terminal runs straight on Metal3 to
its track, and every capacitor plate straight on Metal5. Ports are labelled on their tracks.

The drawing takes every device's size and nets from the schematic's netlist, build/netlist/CELL.spice
as `make netlist` writes it, so a size changed in xschem/place.py reaches the layout with
`make netlist layout`. The script places the devices by name and stops with a message where the
netlist holds a device that it does not place, lacks one that it does, gives the two halves of a
matched pair different sizes, or gives a split device an odd finger count. In negm_pair the bias
resistors other than RGp and RGn are drawn in the netlist's order left of the replica, and any
capacitor other than Ccp and Ccn beside Ccp, so a bias device added or removed there needs no
change to the script.

| cell | device list | size | drc | lvs | wiring (pex) |
|---|---|---|---|---|---|
| ai_load | this branch | 205.3 x 80.4 um | clean | matched | 380.5 fF |
| negm_pair | this branch (CB, no RK) | 97.2 x 51.2 um | clean | matched | 128.4 fF |
| negm_pair | the loop branch (RK, no CB, Cc 11u, RG 23u, RA 22u, RB 9.7u) | 94.4 x 43.2 um | clean | matched | 106.6 fF |

The first two rows come from `make netlist layout` and `signoff run signoff/core.toml`, which ends
in SIGNOFF PASS with drc, lvs, pex, the planted missing-substrate-tie fault and ai_factor_of_two.
The third comes from the same commands on this branch with the loop branch's xschem/place.py and
schematics, which also end in SIGNOFF PASS. As a check that other sizes still draw, ai_load was drawn with RA 77.77u, RB 23.3u,
RS 51u, RTA 205u and MTA 3.3u in two fingers, and negm_pair with RB 51.3u and RK 33u. Both passed
drc, lvs and pex, and the extracted segment lengths of each resistor add up to the netlist's length
within 0.02 %. LVS does not compare resistor bodies, so that sum was read from the extracted
netlists.

In ai_load the p-side nets run in a channel below the row and the n-side nets in one above it, with
the p-side capacitors below the lower channel and the n-side ones, their mirror image, above the
upper one. No lead of one side then crosses a track of the other. With one channel for both sides,
the extracted active inductor read a differential-to-half ratio of 1.86 in range A (ai_ac, tt),
against 2.00 on the schematic, from 3 fF between the sides, mostly where leads crossed tracks. With
two channels the sides share 0.4 fF and the ratio is 1.983 to 1.995 at the five corners (ai_ac,
extracted, followers at 0.69 mA).

The followers M2p and M2n are split in halves, A B on one side of the Rtune block and B A on the
other, and each half sits with a dummy on either side in its own isolated p-well (nBuLay under an
NWell ring tied to vdd, a p+ tie on the source). The replica M2r in negm_pair has its bulk on its
source too, so it has such a well of its own. The pair M1p and M1n is drawn A B B A between two
dummies. The range-A units of Rtune are interleaved and the range-B units sit at the ends and the
centre of one block. A substrate strip runs under each row, within LU.b's 20 um of every n+ area
outside a well. The tracks of out_p and out_n, and of the gate nets, have one span. In negm_pair the
substrate strip is tied to its track at the left end only and the bias tracks lie beyond out_n, so
that no output or gate runs beside a supply or bias track along the pair. The extracted loads then
match within 2 fF.

| extracted net load at tt | p side | n side |
|---|---|---|
| out_p, out_n in ai_load | 24.4 fF | 25.8 fF |
| out_p, out_n in negm_pair (9.2 and 9.3 fF of it to the tail) | 18.7 fF | 19.8 fF |
| g_p, g_n in ai_load | 29.2 fF | 30.9 fF |
| gate_p, gate_n in negm_pair | 19.1 fF | 19.5 fF |
| tail | 31.3 fF | |

These sums of the extracted capacitances are from the netlists that `signoff run
signoff/core.toml` wrote in build/signoff/core/netlists, with this branch's device lists. The wire
loads estimated before the core was drawn were 8 fF on each output, 3 fF on each gate and 10 fF on
the tail.

| quantity at tt, ai_ac, followers at 0.69 mA | schematic | extracted |
|---|---|---|
| half-circuit inductance, range A | 101.3 nH | 66.3 nH |
| half-circuit inductance, range B | 37.0 nH | 30.1 nH |
| C, read at the output with the gate held | 276 fF | 300 fF |
| C_g/C, range A | 0.154 | 0.169 |
| differential-to-half ratio, range A and B | 2.003, 2.000 | 1.987, 1.992 |
| ai_factor_of_two | 0.13 % | 0.63 % |

On the extracted netlist ai_factor_of_two is 0.47 to 0.87 % over the five corners (signoff/core.toml,
worst at slow_hot), against at most 5 %. ai_ac probes the follower's gate as xload.g_p, and the
extracted netlist keeps that name.

signoff/tunko.toml gives both leaves their layout, so every whole-circuit bench simulates the
extracted core, and spice/core.spice no longer adds wire loads. At tt on the extracted core
function, tune_a and tune_b give no figure, since the oscillation comes in bursts and never settles
within the record, as it does on the schematic. The bursts run lower than on the schematic by 14 %
in range A and 16 % in range B (function at tt, 0.509 against 0.586 GHz and 0.886 against
1.053 GHz), where the plan leaves 5 %. Over vtune the bursts span 0.312 to 0.612 GHz in range A and
0.446 to 1.029 GHz in range B (tune_a and tune_b at tt, extracted). These frequencies are read from
the bursts of the records, not figures of the benches. The tune benches take the follower current
as out_p's bleed sink plus half the tail, since the extracted core's devices are renumbered.

`make pictures` writes doc/ai_load.png and doc/negm_pair.png. The picture of negm_pair shows the
loop branch's device list. The resistors are drawn as serial segments of 50 um or less, so their
extracted netlist holds one pair of end resistances per segment, about 1% more than the schematic's
resistance.

layout/test/iso_nmos.py draws the one-device cell that tried the isolated p-well first, with its
schematic in layout/test/iso_nmos.spice. Magic extracts its NMOS with the bulk on the source and no
diode, and reports the well only as capacitance (0.43 fF from source to vdd, 0.80 fF from vdd to
vss).

## Use

`signoff` is a tool that the project needs. It judges the benches against the specification's
table in signoff/tunko.limits.toml, and only a last line of SIGNOFF PASS is signed off. Its present
verdict is SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built.

On a fresh machine with the kit, ngspice, xschem, KLayout's Python module and signoff installed,
two commands do everything:

    make sim      # netlists the schematics, draws the core and runs the function bench at tt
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
