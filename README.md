# Tunko

Tunko is an inductor-free, two-range voltage-controlled oscillator on IHP SG13G2 for the sub-GHz
radio of a sensor patch. Range A covers 0.40 to 0.50 GHz (433 MHz) and range B 0.80 to 1.00 GHz
(868 and 915 MHz) over vtune 0.2 to 1.0 V, from a 1.08 to 1.32 V supply at 0 to 85 C. The radio
wakes the oscillator for bursts, so it must start within 150 ns of enable. Each side of the
differential tank is a gyrator active inductor, an NMOS source follower whose gate returns to vdd
through Rtune. A capacitively cross-coupled NMOS pair cancels the tank loss, an amplitude loop sets
the pair's current, and a differential-to-CMOS buffer drives a divide-by-two flip-flop.

The [datasheet](doc/datasheet.rst) describes the IP for a designer who uses it.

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

The figures below come from the whole sign-off of commit fcaa00d by .ci/run on a clean clone with
an empty HOME (`signoff run signoff/tunko.toml`, the core extracted from its layout, the other
blocks as schematics, SIGNOFF OPEN). The sign-off of commit 578688e in the same way, which adds the
power-up bench and changes no circuit, gave the same figure in every cell of the table below, and
gave powerup_start's. The sign-offs of commits c496fbf and bba9bc4, which change documents and what
CI prints alone, gave the same figures again. The core has followers of 36 um, coupling capacitors of 22 um
sides, the 32 um pair, I0 of 1.55 mA, lighter bleed cascodes, range-B triode devices of 12 um and
the compact layout. amp_loop and tail_mirror are those of the drawn core's last start attempt, and
the buffer's self-bias resistors are rhigh. The tuning model meets model_a and model_b at every
corner, the divider's logic meets its five rows, clk_div2 runs at half the core frequency with clk
at its rails at the top of range B at every corner with either clk load, and the planted faults of
both configurations are caught. function_typical and supply_current are met. Range B now gives a
figure at slow_cold as well (0.427 to 1.153 GHz at 251.4 to 255.4 mVpp), so range_b_low,
range_b_high and the range-B swing are met at every corner but fast_cold, whose tune_b records do
not settle. The swing lies at 251 to 288 mVpp, since the detector reads the pair's gates, which
carry a larger share of the swing with the larger coupling capacitors. The loop sits close to where
its search comparator trips, so duty sample 27 runs a relaxation cycle and gives no figure, and
slow_cold settles in none of tune_a, function, startup and amploop. The start still overshoots by
225 to 425 %. Every row not met stands in signoff/pending, with its figures and each attempt. The
core passes its own sign-off (signoff/core.toml, SIGNOFF PASS).

| row | limit | sign-off of fcaa00d, extracted core | corners without a figure |
|---|---|---|---|
| function_typical | at most 0.5 % | 0.0011 % at tt, met | |
| function_corners | at most 0.5 % | 0.0051 % worst, at slow_hot | slow_cold |
| range_a_low | at most 0.40 GHz | 0.3685 GHz at tt, 0.4906 GHz at fast_hot, missed | slow_cold, slow_hot, fast_cold |
| range_a_high | at least 0.50 GHz | 0.7821 GHz at tt, 0.8566 GHz at fast_hot | slow_cold, slow_hot, fast_cold |
| range_b_low | at most 0.80 GHz | 0.4746 GHz at tt, 0.427 GHz at slow_cold, 0.4113 GHz at slow_hot, 0.7433 GHz at fast_hot | fast_cold |
| range_b_high | at least 1.00 GHz | 1.300 GHz at tt, 1.153 GHz at slow_cold, 1.072 GHz at slow_hot, 1.398 GHz at fast_hot | fast_cold |
| amplitude_a_min, amplitude_a_max | 250 to 450 mVpp | 265.3 to 266.9 mVpp at tt, 281.8 to 287.7 mVpp at fast_hot | slow_cold, slow_hot, fast_cold |
| amplitude_b_min, amplitude_b_max | 250 to 450 mVpp | 260.4 to 267.7 mVpp at tt, 251.4 to 255.4 at slow_cold, 268.2 to 273.0 at slow_hot, 277.5 to 287.6 at fast_hot | fast_cold |
| startup | at most 150 ns | 115.6 ns at tt, 150.6 ns at slow_hot, 165.1 ns at fast_cold and 152.5 ns at fast_hot, missed | slow_cold |
| supply_current | at most 2.2 mA | 2.146 mA at tt, met | |
| duty_min, duty_max | 45 to 55 % in 32 samples | 48.93 to 50.85 % over 31 samples | sample 27 of 32 |
| loop_overshoot | at most 25 % | 17.13 % at tt, 4.144 % at slow_hot, 17.13 % at fast_cold, 4.782 % at fast_hot | slow_cold |
| loop_ripple | at most 2 % | 3.617 % at tt and 3.134 % at fast_cold, missed, 0.0278 % at slow_hot, 0.7822 % at fast_hot | slow_cold |
| model_a, model_b | at most 5 % | 1.165 to 1.531 % in range A (worst at slow_cold) and 1.566 to 2.338 % in range B (worst at fast_hot), met (model against the extracted core) | |
| phase_noise (stretch) | at most -80 dBc/Hz | -83.91 dBc/Hz at tt, -85.30 at fast_cold, estimate from .noise (model) | |
| tuning_gain_a, tuning_gain_b (stretch) | at most 3 | 2.316 and 5.865 at tt, 1.832 and 4.968 at fast_hot, range B 4.676 at slow_cold and 6.422 at slow_hot | as the range rows |
| logic_bench | no failure | 0 failures in 192 checks, met (Icarus, RTL) | |
| logic_period, logic_slack_slow, logic_slack_fast, logic_route | at most 0.65 ns, slack of 0 or more, no violation | 0.57 ns, 0.0305 ns at slow (setup), 0.1507 ns at fast (hold), 0 violations, met (stock flow, routed) | |
| powerup_start (project row) | at most 110 % | 87.75 % at tt, 107.9 % at slow_hot, 59.15 % at fast_cold, 125.8 % at fast_hot (66.81 ns against 53.11 ns from a settled bias), missed (sign-off of 578688e, extracted core) | slow_cold |
| startup_overshoot, startup_gate_bias (project rows) | at most 30 %, 5 mV | 380.7 % and 26.82 mV at tt, 224.6 % and 12.46 mV at slow_hot, 424.5 % and 22.51 mV at fast_cold, 364.7 % and 30.03 mV at fast_hot | slow_cold |
| ratio_a, ratio_b (project rows) | at most 0.5 % | 0.0025 % at fast_hot in range A, 0.0063 % at slow_cold in range B | as the range rows |
| clock_ratio_b, clock_swing_b (project rows) | at most 0.5 %, 10 % of vdd | 0.0142 % at slow_cold, clk at its rails at every corner with clk unloaded and with one sg13g2_inv_1 on it, met | |
| follower_spread_a, follower_spread_b (project rows) | at most 10 % | 0.31 % at fast_hot in range A, 2.52 % at slow_cold in range B | as the range rows |
| duty_amplitude_min, duty_amplitude_max (project rows) | 250 to 450 mVpp in 32 samples | 253.0 to 278.9 mVpp over 31 samples | sample 27 of 32 |
| function_amplitude_min, function_amplitude_max (project rows) | 250 to 450 mVpp | 261.0 to 281.8 mVpp | slow_cold |
| ai_factor_of_two (signoff/core.toml) | at most 5 % | 4.013 % at slow_hot, met at every corner (core sign-off of fcaa00d by .ci/run, extracted ai_load) | |

supply_current is the mean current into vdd over the settled part of each tune_b record in range B
at tt, the highest of its five points from vtune 0.2 to 1.0 V. It counts every block and the
sg13g2_inv_1 on clk_div2, with clk carrying the divider alone. The 20 uA into iref is not counted,
and with it the figure would be 2.166 mA. A load on clk beyond the divider adds its own current,
which no bench reports, and no bench reports the current drawn while en is low.

At fast_cold tune_a and tune_b give no figure, since their records do not settle, and at slow_hot
tune_a holds 19 of the 20 cycles it needs. Against the sign-off of commit c4dca01, whose buffer lost
clk_div2 at slow_cold near the top of range B, the only circuit change is the buffer's resistors,
and the figures at the other corners moved by 0.4 % or less in frequency, 1.0 % or less in startup and
12 percentage points in loop_overshoot at tt (5.12 to 17.13 %). The corrected core's operating
point, its loads and the tt ends are recorded in doc/operating_point.rst.

Figures of earlier runs on the way to this design stand in signoff/pending beside each row. The ai_ac bench also prints the closed
forms: at vtune 0.6 V with each follower at 0.69 mA, the closed form L = Rtune/w_T reads 71 % high
in range B and 135 % high in range A, and the full form with the gate-node capacitance is within
13 % and 21 % (ai_ac, tt, schematic).

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | high runs the oscillator, low stops it and holds the divider in reset while the reference, the pair's replica bias, the standby bleed of each side and vctl's start level stay on |
| range | input | low selects range A, high selects range B |
| vtune | input | 0.2 to 1.0 V, a high-impedance gate input |
| iref | input | 20 uA reference current sourced into the pin |
| clk | output | buffered oscillator output, full CMOS swing, in antiphase with out_p |
| clk_div2 | output | clk divided by two |

## Blocks

| block | file | content |
|---|---|---|
| ai_load | xschem/ai_load.sch | followers with their bulk on their source, gate-source capacitors, Rtune in a range-A and a range-B rppd segment, a range switch on the vdd end, triode PMOS devices held at their channel midpoint, the vdd-referenced gate drive |
| negm_pair | xschem/negm_pair.sch | pair M1p/M1n of 32 um, 730 fF coupling capacitors (22 um sides), 6 kOhm gate bias resistors and a bias from a replica follower that stays on while en is low |
| tail_mirror | xschem/tail_mirror.sch | reference diode kept on while en is low, a ground-referenced NMOS transconductor that turns vctl into the tail current, clipped at I0/64 per unit, the bleed formed as I0 less the tail by subtraction at a mirror, copies of the diode loops' followers that drive the sinks through pass switches, the tail started about 4 ns after the bleed, 30 uA per bleed side while en is low, bias outputs switched by en on their own diode |
| amp_loop | xschem/amp_loop.sch | follower peak detector on the pair's gates, a matched reference on their average, a PMOS-input five-transistor amplifier driving vctl, a start level near 0.46 V held on vctl while en is low, a two-stage search comparator whose 4.5 uA search current stops for good, through a latch, once the swing first reads half its target after the release, a 1.1 uA restart current while the swing reads below half, a timer that holds detector and reference equal until the gate bias has settled |
| buffer | xschem/buffer.sch | ac-coupled self-biased inverters, a differential pair, a restoring inverter and the clock driver |
| core | spice/core.spice | ai_load and negm_pair, simulated from their extracted layout |
| tunko | spice/tunko.spice | the top level, with the kit's sg13g2_dfrbp_1 as the divider |
| divider | rtl/divider.sv | the divide-by-two in SystemVerilog, with en as its active-low clear, taken through the kit's stock flow |
| model | model/tunko_model.py | the tuning model of the tank, fitted to block runs at each corner |

The five schematics are written by xschem/place.py from its device tables, which hold each device's
size and the reason for it. The estimated wire loads of the three blocks not yet drawn are in
spice/wires/.

## Layout

The core's two leaves are drawn by layout/core.py with the kit's KLayout PCells, and `make layout`
writes build/layout/ai_load.gds and build/layout/negm_pair.gds. Each device sits at coordinates
chosen for this core, placed from its PCell's own extent, and the RF nets are drawn as straps chosen
by hand. The script takes only the sizes from the schematic's netlist (build/netlist/CELL.spice), so
a wider pair, larger capacitors or wider followers move the devices around them. It stops with a
message where the two halves of a matched set differ in size, where the followers have an odd finger
count or the pair a finger count that is no multiple of 4, or where tank capacitors do not come as a
pair from out_p and out_n to vss. TUNKO_NETLIST and TUNKO_LAYOUT name other folders for a trial.

In ai_load the followers M2p and M2n are split in halves, drawn A B B A in four isolated p-wells
(nBuLay under one NWell ring tied to vdd, a p+ tie on the source in each well), each half between two
dummies, with the drains on a Metal3 vdd strap at mid height. out_p and out_n run on Metal3 below the
row and g_p and g_n above it, 2.2 um apart, each from its gate-source capacitor Cxp or Cxn beside the
row to the far half of its follower, so the two sides are mirror images about the centre line. The
range-B units of Rtune stand just above the gate straps and the range-A units above them, each block
p n n p p n n p, so both blocks are common-centroid. Each side's range-B triode device MTB and its
capacitor CB2 sit just above the gate straps, between the well ring and the Rtune units, with the
drain and the top plate dropped to the gate strap on Metal4. The other tuning devices, the bias,
their capacitors and the long bias resistors sit beside them on either side, their nets on one
channel of Metal4 tracks above Cxp and Cxn. In negm_pair the pair M1p and M1n is one row of two-finger units, A B B A
repeated, between two dummies over a substrate tie. Its drains meet out_p and out_n on Metal3 over
the row, its gates meet gate_p and gate_n on Metal2 just above it, and Ccn and Ccp sit at the two
ends, with optional tank capacitors beyond them. The gate resistors stand over the dummies, and the
bias divider and the replica M2r, in its own isolated well, form a row above.

| cell | size | drc | lvs | out_p | out_n | gate net p | gate net n |
|---|---|---|---|---|---|---|---|
| ai_load (g_p, g_n) | 159.0 x 53.0 um | clean | matched | 16.70 fF | 17.45 fF | 16.39 fF | 17.18 fF |
| negm_pair (gate_p, gate_n) | 71.4 x 41.6 um | clean | matched | 11.72 fF | 11.65 fF | 14.25 fF | 14.61 fF |

The wiring figures come from the extracted layout of commit c4dca01 (`signoff extract
signoff/core.toml`, then `python3 layout/wiring.py`), the parasitic capacitance that the layout adds
to each net, and the sizes from `make layout`. drc and lvs come from `signoff run signoff/core.toml`
on the same layout. The compact drawing of commit abe2044, with followers of 24 um and coupling
capacitors of 15 um sides, gave 13.63 to 14.65 fF in ai_load and 10.50 to 11.65 fF in negm_pair.
The corrected core's followers of 36 um, coupling capacitors of 22 um sides and triode devices of
12 um bring 2 to 3 fF more to each net. The 10 fF a net of the plan is not met.

| net, extracted layout of c4dca01 | largest parts of its wiring |
|---|---|
| out_p in ai_load | 8.18 fF to vdd, 3.74 fF to g_p, 3.56 fF to vss, 0.88 fF to out_n |
| g_p in ai_load | 5.10 fF to vss, 3.74 fF to out_p, 3.21 fF to vdd, 1.93 fF to mid_p, 1.10 fF to tb_p, 0.88 fF to g_n |
| out_p in negm_pair | 4.22 fF to vss, 3.81 fF to tail, 1.94 fF to gate_n, 0.92 fF to gate_p, 0.81 fF to out_n |
| gate_p in negm_pair | 9.20 fF to vss, 1.97 fF to out_n, 1.61 fF to gate_n, 0.92 fF to out_p, 0.46 fF to tail |

What is left is mostly the devices' own metal. On each output of ai_load, the follower's drain
fingers lie beside its source fingers over their whole height, and the well ring's ties run 0.9 um
from the dummies, which together give the 8 fF to vdd. Untied walls between the pockets took 0.4
to 0.7 fF off it but raised out_p to out_n from 0.80 to 0.96 fF, since the ties also screen one
side's pocket from the other's, so the walls keep their ties. Cxp's bottom plate over the substrate
gives most of the 3.6 fF to vss. Each follower gate strap runs 29.5 um from its capacitor to the far
half of its follower, which the A B B A order needs. In negm_pair the pair's finger metal carries
3.8 fF from each output to the tail, and the bottom plate of each coupling capacitor lies on a pair
gate.

| core alone, tt, range B, vtune 1.0 V | frequency | against the schematic |
|---|---|---|
| schematic | 1.5723 GHz | |
| extracted devices, no C elements | 1.5841 GHz | +0.75 % |
| schematic with the RF nets' wiring | 1.3474 GHz | -14.3 % |
| schematic with every C element | 1.3156 GHz | -16.3 % |
| extracted | 1.3156 GHz | -16.3 % |

These runs take the extracted netlists of commit abe2044 (followers of 24 um, coupling capacitors of
15 um sides) and the deck of the first pass, a 0.9 mA
ideal tail, ideal bleed sinks and a 100 uA replica sink, the last 10 cycles of 150 ns (ngspice on
study decks in the build folder, with the models and options that `signoff sim` writes for tt). The
schematic with the RF nets' wiring is the schematic with every extracted capacitor that touches
out_p, out_n, g_p, g_n, gate_p or gate_n put back between the same nets, a net that only the layout
has taken as vss, so it holds the figures of the table above. The schematic with every C element
puts back the capacitors of all other nets as well, chiefly the Rtune and triode nodes mid, tb and
ta. The extracted devices alone take Magic's netlist without its C elements, so they differ from the
schematic only in the junction areas and perimeters that Magic measures. Magic's rules for the kit
compute no well junction capacitance, so the isolated p-wells of the followers load out_p and out_n
in neither netlist.

The extraction shift is therefore all wiring capacitance. The device parasitics raise the frequency
by 0.75 %, since the drawn junctions are smaller than the kit model's default estimate, and the RF
nets' wiring costs 14.3 % and the wiring of the other nets 2.0 % more. The schematic with the RF
nets' wiring put back is not an estimate made before the drawing, so it only shows that the other
nets' wiring and the junctions cost 2.4 % together. Against the bare schematic the shift is
16.3 %, against 17.2 % on the first pass, which misses the plan's 5 % (signoff/pending, core_wiring),
and it stays over 5 % for as long as each output carries about 24 fF of wiring over both cells and
each follower gate 14 fF. ai_factor_of_two reads 2.95 to 4.08 % over the five
corners, worst at slow_hot, on this layout with the followers at 0.775 mA (`signoff sim
signoff/core.toml ai_ac` at the five corners on commit 0aaf0b1). ai_ac probes the follower's gate as
xload.g_p, and the extracted netlist keeps that name.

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
| model against the transistors (model_a, model_b) and the phase-noise estimate | the model bench at every corner | signoff/tunko.toml, model/ |
| divider logic (logic_bench) | a self-checking Icarus bench against a separate reference model, with a reset test | signoff/tunko.toml, benches/divider_tb.sv |
| divider timing and routing (logic_period, logic_slack_slow, logic_slack_fast, logic_route) | the kit's stock OpenROAD flow at 0.57 ns, slow and fast corners with a 5 % derate | signoff/tunko.toml, flow/ |
| planted faults | a missing substrate tie (drc), a gate-boost capacitor on the wrong output (ai_factor_of_two), the core's vtune and range pins swapped at the top level (model_a) and the divider's clear inverted (logic_bench) | signoff/core.toml, signoff/tunko.toml, tests/faults/ |

The specification asks for a script of the project's own that measures LU.b and the wide-line
spacing. signoff's drc check already runs both rules from the kit's deck, and the project writes no
check that signoff makes, so no such script exists here. These two rules are checked only by the
kit's deck.

## Use

`signoff` is a tool that the project needs. It judges the benches against the specification's
table in signoff/tunko.limits.toml and the drawn core against signoff/core.limits.toml, and only a
last line of SIGNOFF PASS is signed off. signoff/core.toml ends in SIGNOFF PASS. signoff/tunko.toml
ends in SIGNOFF OPEN, because the rows and parts in signoff/pending are not met or not built.
.ci/run prints that list after the sign-off.

On a fresh machine with the kit, ngspice, xschem, KLayout's Python module and signoff installed,
two commands do everything:

    make sim      # netlists the schematics, draws the core and runs the function bench at tt
    make test     # installs the Python packages and runs the tests

`make sim BENCH=tune_b CORNER=slow_hot` runs another bench at another corner, `make signoff` runs
the whole sign-off, `make plots` draws the datasheet's plots from the sign-off's records
(build/signoff/tunko, or `make plots RUN=FOLDER`), `make rtl` and `make flow` run the divider's
Icarus bench and its stock flow as the sign-off does, and `make crossings` runs ai_ac, function and startup at the four crossings of
the specification's ranges (doc/crossings.rst). `make core_hold` runs the core alone with its tail held at the five corners, outside CI, and
prints the operating-point table of doc/operating_point.rst. `make powerup_hold` runs the power-up bench over en's low time after
the ramp at tt and the slow corners, outside CI, for the datasheet's operating conditions. .ci/run runs both configurations whole and prints
the sign-off's wall time. For commit bba9bc4 the sign-off took 96 min 25 s
of wall time on 8 cores from a clean clone with nothing else running (86 min 37 s of spec checks
and 9 min 16 s of planted faults in signoff/tunko.toml), over the 30 minutes that the
specification aims at (signoff/pending, ci_time). The same benches took 138 min 43 s for commit
c496fbf and 88 min 28 s for commit 578688e, so the time varies from run to run on this machine. In the sign-off of commit fcaa00d the spec
checks kept the 8 cores busy from start to end, and the 32 duty samples ran for 51 minutes of it
beside the other benches. The whole-circuit benches run at reltol 1e-3, which moved tune_b's figures
at tt by 0.1 % or less against 1e-4.

| folder | content |
|---|---|
| xschem | leaf schematics and their generator |
| spice | the hand-written levels above the leaves and the wire loads |
| benches | ngspice decks, one per bench of the specification's table, the clock bench of range B's top with both clk loads, the power-up bench, ai_ac, the configuration of core_hold, and the divider's Icarus bench with its reference model |
| benches/blocks | characterisation benches of amp_loop, tail_mirror and buffer alone, run by hand beside their netlists and not part of the sign-off |
| tunko | measurement code (measure.py), the benches' post scripts (post.py), the core with its tail held (core_hold.py), the divider's bench and flow runner (logic.py) and the datasheet's plots (plots.py) |
| model | the tuning model, its command bench and the rest of the tank that it simulates without ai_load |
| rtl | the divider's SystemVerilog |
| flow | the divider's stock-flow configuration, constraints and timing script |
| tests | pytest cases, with their inputs in tests/cases (the ngspice tables there are written by make_tables.cir and make_model_tables.cir beside them), and the planted faults in tests/faults |
| signoff | the configuration, the locked limits and the pending list |
| layout | the drawing script of the core's leaves, the picture script and the isolated-well test cell |
| doc | the datasheet and its plots, the model's description, the core's operating point, the design review, the design failures, the crossings and the pictures of the drawn leaves |
