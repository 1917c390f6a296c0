Operating point of the core
===========================

The core's operating point is held to the plan's operating-point table (architecture, Operating
point and start). `make core_hold` measures it on the extracted core alone, in range B at vtune
0.2, 0.6 and 1.0 V, at the five corners, and prints the table below. It runs outside CI, since
one pass takes about 40 minutes on 6 cores, and its results are recorded here on each core.

How core_hold measures
----------------------

Each corner is one run of the command bench core_hold (tunko/core_hold.py) through `signoff sim`,
so the corner's models, supply and temperature and the extracted core come from the sign-off's
own set-up. The core sees an ideal replica sink of 100 uA and ideal bleed sinks of (I0 - I_T)/2 on
each output. The tail is the product's tail device MT, whose gate a diode unit of the mirror sets
so that the unit carries I_T over the mirror ratio with its drain held at the tail node's
low-passed level. The tail's mean current therefore equals I_T while the tail device stays in
saturation, and departs from it when the device runs in triode, which is what the mean-tail line
reads. A copy of MT with its gate at the level for I0 and its drain at the tail node gives the
largest current that the tail device can give at that node.

1. The sustaining tail current comes from small-signal runs. At each tail current from 0.05 to
   2.4 mA in steps of 50 uA, an ac run of the differential output admittance finds the frequency
   where its susceptance turns from inductive to capacitive, and the conductance there. The
   sustaining current is where that conductance falls through zero, and its frequency is the
   onset frequency.
2. One transient per case holds the tail at 1.05 to 2.0 times the sustaining current upward, then
   at 1.75 to 1.05 times and at 0.9 times downward, 180 ns a level, with the benches' seeded
   noise current on the outputs. The last 60 ns of each level give its swing, frequency, output
   common mode, tail node and mean tail current.
3. The tail at 350 mVpp and the slope d ln(swing)/d ln(tail) there come from the two levels that
   bracket the target, with the swing's square taken as linear in the tail between them, the
   square-root onset of K1. A jump is a rise of the swing's square between two upward levels of
   more than three times the straight line's. Hysteresis is the largest difference between the
   downward and upward swing at one level, over the upward swing.
4. At tt, the same small-signal search runs on the schematic core alone, on the extracted core,
   and with tail_mirror (vctl held, on a grid of 0.30 to 0.90 V), amp_loop's detector and the
   buffer with the divider joined one at a time, at both ends of vtune.

`python3 -m tunko.core_hold table build/core_hold` prints the table from the run's records. The
factor column is each case's tail at the target over tt's at the same vtune, the factor that the
start level must follow. The measurement functions have tests with known answers in
tests/test_core_hold.py.

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Line of the plan's table, range B, three vtune points, five corners
     - Limit
   * - tail current at 350 mVpp over the sustaining tail current
     - 1.25 or more
   * - d ln(swing) / d ln(tail current) at the target
     - 2.5 or less
   * - swing from the sustaining current upward and downward
     - no jump or hysteresis
   * - mean tail current against its dc value up to 450 mVpp
     - within 5 %
   * - frequency change from 150 to 600 mVpp
     - 3 % or less
   * - sustaining tail current at fast_hot and vtune 1.0 V, top of range B raised
     - 0.95 mA or less
   * - largest tail current at the target
     - I0/1.3 or less
   * - largest current of the tail device at slow_cold
     - 1.3 times the target tail or more
   * - output common mode at slow_cold
     - 0.48 V or more

The drawn core
--------------

The drawn core of commit 353778a, with I0 of 1.38 mA, gives the table below (extracted core).
slow_cold, slow_hot, fast_cold and fast_hot come from `signoff sim benches/core_hold.toml core_hold`
on that core with core_hold of commit 429949e. tt comes from the first run of core_hold, commit
57e314d, whose levels were read again by the table code of commit 429949e, since that first run
read the frequency change linearly in the swing and so gave none where the lowest level already
swung above 150 mVpp. Its small-signal grid had spurious operating points above 0.7 mA only, above
every sustaining current, so its sustaining figures stand.

=========  =====  ========  =========  ========  =====  =====  =====  ======  ====  ======  ======  =====  ======  ==========
corner     vtune  I_sus mA  f_sus GHz  I_350 mA  ratio  slope  jump   hyst %  df %  mean %  factor  CM V   tail V  largest mA
=========  =====  ========  =========  ========  =====  =====  =====  ======  ====  ======  ======  =====  ======  ==========
tt         0.2    0.291     0.592      0.351     1.21   2.95   False  0.0     1.8   0.0     1.00    0.568  0.256   1.207     
tt         0.6    0.407     1.132      0.472     1.16   3.69   False  0.0     3.8   0.0     1.00    0.567  0.238   1.185     
tt         1      0.511     1.351      0.585     1.15   4.10   False  0.0     3.7   0.0     1.00    0.569  0.224   1.168     
slow_cold  0.2    0.227     0.508      0.294     1.29   2.23   False  0.0     4.9   0.2     0.84    0.385  0.062   0.762     
slow_cold  0.6    0.297     0.999      0.368     1.24   2.68   False  0.0     4.4   0.1     0.78    0.382  0.050   0.673     
slow_cold  1      0.365     1.215      0.444     1.22   2.97   False  0.0     4.2   0.1     0.76    0.383  0.039   0.577     
slow_hot   0.2    0.261     0.523      0.317     1.21   2.89   False  0.0     2.2   0.0     0.90    0.418  0.117   0.970     
slow_hot   0.6    0.343     0.951      0.402     1.17   3.43   False  0.0     3.7   0.0     0.85    0.417  0.102   0.925     
slow_hot   1      0.411     1.124      0.476     1.16   3.74   False  0.0     3.4   0.0     0.81    0.418  0.091   0.885     
fast_cold  0.2    0.329     0.696      0.392     1.19   3.12   False  0.0     1.3   0.0     1.12    0.730  0.418   1.430     
fast_cold  0.6    0.493     1.321      0.564     1.14   4.12   False  0.0     4.2   0.0     1.19    0.731  0.396   1.405     
fast_cold  1      0.636     1.556      0.718     1.13   4.63   False  0.0     4.6   0.0     1.23    0.732  0.379   1.388     
fast_hot   0.2    0.391     0.771      0.444     1.14   4.12   False  0.0     2.1   0.0     1.27    0.768  0.471   1.533     
fast_hot   0.6    0.558     1.244      0.617     1.11   5.27   False  0.0     3.8   0.0     1.31    0.770  0.449   1.510     
fast_hot   1      0.701     1.437      0.770     1.10   5.78   False  0.0     4.1   0.0     1.32    0.772  0.433   1.493     
=========  =====  ========  =========  ========  =====  =====  =====  ======  ====  ======  ======  =====  ======  ==========

The drawn core (32 um pair, coupling capacitors of 15 um sides, followers of 24 um) meets the
ratio and the slope only at slow_cold and vtune 0.2 V (1.29 and 2.23), and the ratio falls to
1.10 with a slope of 5.78 at fast_hot and vtune 1.0 V. The frequency change from 150 to 600 mVpp
stays within 3 % only at vtune 0.2 V at tt, slow_hot, fast_cold and fast_hot. At slow_cold the
outputs sit at 0.38 V against 0.48 V and the tail node at 0.04 to 0.06 V, so the tail device gives
at most 0.577 mA at vtune 1.0 V, 1.30 times the target tail there, at the line. The swing grows
without a jump or hysteresis at every case, the mean tail current holds its dc value within 0.2 %
up to 450 mVpp, the sustaining tail at fast_hot and vtune 1.0 V is 0.70 mA with range B's top not
yet raised, and the largest tail at the target, 0.77 mA, lies under I0/1.3 (1.06 mA). The mean
tail line holds here because core_hold's diode loop resets the tail device's gate as the tail node
moves, so it reads only the curvature of the device's current over the node's swing. K5's rise at
slow_cold came with the gate held by the real tail_mirror at a fixed vctl, which core_hold does not
run.

Compression and headroom
------------------------

The pair hardly compresses at the target because its gates swing too little against its
overdrive. At fast_hot and vtune 1.0 V with I0 of 1.55 mA the core sustains at 0.74 mA, and each
pair device sits at Vgs 0.53 V with gm/Id of about 11 /V, an overdrive 2 Id/gm near 0.18 V. The
gates swing about 0.81 of the output, so at 350 mVpp the differential gate peak is about 142 mV,
0.55 of the pair's linear range of 1.41 times the overdrive, and the pair's large-signal
transconductance falls only about 5 % there. The tail node's capacitance, mostly the drain of the
256 um tail device, holds the common source still at twice the frequency, which removes a further
part of the square-law compression. At vtune 0.2 V the sustaining current and the overdrive are
lower, so the same swing compresses more. The frequency falls as the swing grows partly because the
follower's gate-source voltage swings 129 mVpp at 678 mVpp and modulates its current by about
50 %. Raising the follower current by 42 % cut the droop from 343 to 733 mVpp only from 6.1 to
4.8 %, so the rest, the triode devices' own swing and the harmonic currents in a tank of Q near 2,
was not separated.

Each attempt below is a run of core_hold on the extracted core at vtune 1.0 V (`python3 -m
tunko.core_hold --vtune 1.0` through `signoff sim`), with I0 of 1.55 mA and the layout script of
its commit.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 10 10 10 14

   * - Attempt, corner
     - I_sus mA
     - f GHz
     - ratio
     - slope
     - df %
     - CM V
     - largest mA
   * - drawn sizes, fast_hot
     - 0.740
     - 1.506
     - 1.10
     - 5.77
     - 3.5 from 246 mVpp
     - 0.758
     - 1.655
   * - attempt 1, fast_hot
     - 0.742
     - 1.459
     - 1.12
     - 4.96
     - 4.7 from 225 mVpp
     - 0.802
     - 1.659
   * - attempt 1, tt
     - 0.558
     - 1.376
     - 1.17
     - 3.62
     - 4.4
     - 0.598
     - 1.307
   * - attempt 2, fast_hot
     - 0.721
     - 1.180
     - 1.14
     - 4.23
     - none
     - 0.803
     - 1.713
   * - attempt 2, tt
     - 0.528
     - 1.121
     - 1.21
     - 2.98
     - 5.8
     - 0.598
     - 1.365

Attempt 1 widened the followers from 24 to 36 um and the coupling capacitors from 15 to 22 um
sides (about 730 fF), with the pair at 32 um. It lifted the output common mode by 44 mV at fast_hot
and 30 mV at tt and raised the ratio by 0.02 at both, at 3 to 4 % of frequency in the drawn
layout. Attempt 2 added a 64 um pair of 32 fingers to attempt 1. It raised the ratio to 1.21 at tt
and 1.14 at fast_hot and took the slope at tt to 2.98, at 19 % of frequency at tt, which only a
lower Rtune could return, at about 1.7 times the loss. Before attempt 2, screening runs on a
mixed netlist (the extracted ai_load with its follower fingers widened, a sized schematic
negm_pair carrying the extracted negm_pair's wiring, 1 % from the full run on the drawn sizes)
gave at fast_hot 1.126 with 32 um, 1.145 with 48 um and 1.155 with 64 um. The figures of
attempts 1 and 2 at fast_hot and tt come from runs in the pair study's worktree on the old layout
script (build/pair_1 and build/pair_2 there), and attempt 1 at slow_cold did not finish in that
study.

The ratio line is out of reach with the pair's width and coupling ratio at fast_hot and the top of
range B: 64 um gives 1.14 against 1.25, and the plan's own study found 1.27 there only at 128 um,
at about 47 % of frequency. negm_pair holds no fixed tank capacitance that a wider
pair's gate could replace, so its gate load adds straight to the output. The core keeps attempt 1,
whose sizes stand in the schematics, and the line stays open in signoff/pending
(core_operating_point) with these figures.

The corrected core
------------------

`make core_hold` on commit 69b3247 gave tt, slow_cold, slow_hot and fast_cold, and a run of the
same command bench on the same commit gave fast_hot (extracted core, I0 of 1.55 mA).

=========  =====  ========  =========  ========  =====  =====  =====  ======  ====  ======  ======  =====  ======  ==========
corner     vtune  I_sus mA  f_sus GHz  I_350 mA  ratio  slope  jump   hyst %  df %  mean %  factor  CM V   tail V  largest mA
=========  =====  ========  =========  ========  =====  =====  =====  ======  ====  ======  ======  =====  ======  ==========
tt         0.2    0.311     0.613      0.386     1.24   2.60   False  0.0     3.4   0.0     1.00    0.597  0.255   1.353     
tt         0.6    0.424     1.238      0.506     1.19   3.15   False  0.0     4.1   0.0     1.00    0.596  0.238   1.331     
tt         1      0.522     1.493      0.614     1.18   3.46   False  0.0     4.0   0.0     1.00    0.598  0.225   1.313     
slow_cold  0.2    0.247     0.526      0.330     1.34   2.09   False  0.0     7.1   0.2     0.85    0.413  0.060   0.836     
slow_cold  0.6    0.318     1.096      0.406     1.28   2.38   False  0.1     5.0   0.1     0.80    0.410  0.048   0.735     
slow_cold  1      0.383     1.345      0.480     1.25   2.60   False  0.2     4.7   0.0     0.78    0.411  0.038   0.630     
slow_hot   0.2    0.285     0.545      0.354     1.24   2.62   False  0.0     3.6   0.0     0.92    0.449  0.114   1.080     
slow_hot   0.6    0.367     1.043      0.440     1.20   3.10   False  0.0     4.0   0.0     0.87    0.448  0.101   1.030     
slow_hot   1      0.433     1.243      0.513     1.19   3.28   False  0.0     3.7   0.1     0.84    0.449  0.091   0.986     
fast_cold  0.2    0.344     0.723      0.425     1.24   2.68   False  0.0     2.7   0.0     1.10    0.758  0.418   1.595     
fast_cold  0.6    0.499     1.447      0.590     1.18   3.38   False  0.0     4.6   0.0     1.17    0.759  0.397   1.570     
fast_cold  1      0.632     1.724      0.735     1.16   3.74   False  0.0     5.0   0.0     1.20    0.760  0.382   1.552     
fast_hot   0.2    0.408     0.811      0.475     1.17   3.53   False  0.0     2.7   0.0     1.23    0.799  0.472   1.704     
fast_hot   0.6    0.565     1.359      0.640     1.13   4.39   False  0.0     4.1   0.0     1.27    0.800  0.451   1.681     
fast_hot   1      0.698     1.589      0.783     1.12   4.85   False  0.0     4.4   0.0     1.28    0.802  0.436   1.664     
=========  =====  ========  =========  ========  =====  =====  =====  ======  ====  ======  ======  =====  ======  ==========

The corrected core is the compact layout of commit abe2044 with attempt 1's sizes (followers of
36 um, coupling capacitors of 22 um sides, the 32 um pair), I0 of 1.55 mA from tail_mirror, and
the lighter loads below. It is attempt 3 of the table's lines.

Against the drawn core, the ratio rose by 0.02 to 0.05 and the slope fell by 0.3 to 0.9 at every
case. slow_cold now meets the ratio at all three vtune points (1.34, 1.28 and 1.25) and the slope
at 0.2 and 0.6 V, and tt meets neither by 0.01 to 0.07 in ratio. fast_hot stays the worst case,
1.12 and 4.85 at vtune 1.0 V. The output common mode at slow_cold rose from 0.38 to 0.41 V against
0.48 V, and the tail device gives 0.630 mA there at vtune 1.0 V, 1.31 times the target tail. The
frequency change from 150 to 600 mVpp grew to 2.7 to 7.1 %, worst at slow_cold and vtune 0.2 V,
and is within 3 % only at vtune 0.2 V at fast_cold and fast_hot. The sustaining tail at fast_hot
and vtune 1.0 V is 0.70 mA, under 0.95 mA, with range B's top not yet at the plan's 1.40 GHz at tt.
The largest tail at the target, 0.78 mA, lies under I0/1.3 (1.19 mA). No case shows a jump or
hysteresis, and the mean tail current holds within 0.2 %. Every line missed stands in
signoff/pending (core_operating_point) with these figures.

The whole circuit on the corrected core (`signoff sim signoff/tunko.toml tune_b tune_a --corner
tt,slow_hot` on commit 0aaf0b1, extracted core) tunes range B from 0.4782 to 1.233 GHz at tt and from 0.4142 to
1.009 GHz at slow_hot, so range_b_high is met at slow_hot for the first time (0.7751 GHz in the
sign-off of commit 8c03e35). Range A runs from 0.3708 to 0.7805 GHz at tt, and its record at
slow_hot does not settle (19 of the 20 cycles). The swing at tt is 262.7 to 268.1 mVpp in range B
and 266.3 to 267.3 mVpp in range A, lower than the drawn core's 307 to 317 mVpp, since the
detector reads the pair's gates, whose share of the output swing rose with the larger coupling
capacitors. The supply current at tt is 2.146 mA at most. Against the plan's tt ends, range B's
low end of 0.53 GHz or less and range A's high end of 0.73 GHz or more are met, and range B's
high end of 1.40 GHz or more (1.233) and range A's low end of 0.30 GHz or less (0.3708) are not
(signoff/pending, tt_ends). The triode devices' change that followed is under Range B's top.

Loads on the tank
-----------------

core_hold's load series at tt, range B, gives each joined block's cost as the frequency and the
sustaining tail current at the small-signal onset. The drawn core's series is from `make core_hold`
on commit 57e314d and the corrected core's from `make core_hold` on commit 69b3247, both on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Step
     - drawn, 0.2 V
     - drawn, 1.0 V
     - corrected, 0.2 V
     - corrected, 1.0 V
   * - schematic core alone
     - 0.7761 GHz, 0.192 mA
     - 1.8272 GHz, 0.379 mA
     - 0.7650 GHz, 0.237 mA
     - 1.9009 GHz, 0.415 mA
   * - extracted core alone
     - 0.5915 GHz, 0.291 mA
     - 1.3511 GHz, 0.511 mA
     - 0.6127 GHz, 0.311 mA
     - 1.4928 GHz, 0.522 mA
   * - with tail_mirror, vctl held
     - 0.5163 GHz, 0.298 mA
     - 1.1641 GHz, 0.555 mA
     - 0.5888 GHz, 0.322 mA
     - 1.4268 GHz, 0.543 mA
   * - with amp_loop's detector
     - 0.4890 GHz, 0.361 mA
     - 1.0889 GHz, 0.694 mA
     - 0.5427 GHz, 0.357 mA
     - 1.2953 GHz, 0.625 mA
   * - with the buffer and divider
     - 0.4737 GHz, 0.369 mA
     - 1.0545 GHz, 0.718 mA
     - 0.5260 GHz, 0.364 mA
     - 1.2593 GHz, 0.645 mA
   * - extracted over schematic
     - 0.762
     - 0.739
     - 0.801
     - 0.785
   * - whole over extracted
     - 0.801
     - 0.780
     - 0.858
     - 0.844

Each block's line of the 10 % that the whole may cost at the top of range B:

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 44

   * - Block
     - Line
     - Corrected, 1.0 V (0.2 V)
     - Change
   * - tail_mirror's bleed sinks
     - 4 %
     - 4.4 % (3.9 %)
     - bleed cascodes MCBp and MCBn from 64/0.5 um to 16/0.13 um, their units and replica at the
       same length, 51 to 17 fF on each output
   * - amp_loop's detector
     - 3 %
     - 9.2 % (7.8 %)
     - gate averaging resistors RMp and RMn in rhigh, the followers MDp and MDn kept at 16/1 um
   * - buffer and divider
     - 3 %
     - 2.8 % (3.1 %)
     - input resistors R1 and R2 in rhigh, C1 and C2 kept at 54 fF

The bleed sinks and the buffer come within a point of their lines. The detector misses by three
times: its followers put their whole gate capacitance, 44.7 fF, on each pair gate, since their
common source is an ac ground for the differential signal, and with the coupling capacitors now
at 730 fF more of the output swing reaches that load. The plan's offset line (0.8 mV combined,
detector followers about 14 um2 each) keeps their area, and by the plan's own arithmetic the
combined offset is already near 0.89 mV, so the detector cannot shrink. The plan counts 30 fF on
each output for the detector, about 7 % at the top of range B, which leaves the bleed sinks and
the buffer about 3 % together, so the 10 % split and the offset line conflict. The whole circuit
keeps 0.844 of the extracted core's frequency against 0.90 (signoff/pending, core_loads).

Two smaller detectors were run as studies, each with the reference units MR1 to MR4 at the
followers' size, in the load series at tt and vtune 1.0 V on the extracted core of commit 5af2f3f.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Detector followers
     - Detector's cost
     - Whole over extracted
     - Offset area against the plan
   * - 16/1 um, as built
     - 9.2 %
     - 0.844
     - as planned
   * - 8/1 um
     - 6.5 %
     - 0.868
     - half
   * - 4/1 um
     - 4.4 %
     - 0.886
     - a quarter

The cost falls more slowly than the area, so about 2.3 % of it does not come from the followers'
gates, and even a quarter of the area leaves the whole circuit under 0.90. Neither study is kept.

Range B's top
-------------

The plan's tt end of range B is 1.40 GHz, 1.36 times the 1.031 GHz of the sign-off of commit
8c03e35. The small-signal onsets at tt and vtune 1.0 V give the raise item by item.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Item
     - Drawn
     - Corrected
     - Gain, and what it costs
   * - schematic core alone
     - 1.8272 GHz
     - 1.9009 GHz
     - 1.040, I0 of 1.55 mA against the wider followers' and coupling capacitors' load, the
       supply's 0.17 mA
   * - extraction
     - 0.739
     - 0.785
     - 1.062, none (compact layout)
   * - the other blocks' loads
     - 0.780
     - 0.844
     - 1.082, none
   * - whole circuit
     - 1.0545 GHz
     - 1.2593 GHz
     - 1.194 of the 1.36 needed

The rest, 1.14, would come from the extraction held to the plan's 5 % (1.21 alone) or the loads to
10 % (1.07), neither reached, or from a lower Rtune, which raises the loss: the sustaining tail of
the whole circuit at tt and vtune 1.0 V is 0.645 mA, and at fast_hot core_hold's line of 0.95 mA
with the top raised is checked in the table above. The triode drive's corner ratio was not changed.
Rtune and the triode devices were then tried one at a time against the plan's tt ends, each with
tune_a and tune_b at tt on the extracted core (`signoff sim` in a study worktree, except the first,
which lengthened the range-A units in the extracted netlist of the sign-off of commit 375c67d and
ran its tune_a deck by ngspice).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change
     - Range A at tt
     - Range B at tt
     - Kept
   * - none (commit 0aaf0b1)
     - 0.3708 to 0.7805 GHz
     - 0.4782 to 1.233 GHz
     -
   * - RA from 128 to 256 um
     - 0.3703 to 0.7789 GHz
     - not run
     - no
   * - RB from 20 to 14 um
     - 0.3916 to 0.783 GHz
     - 0.5457 to 1.244 GHz
     - no
   * - MTB from 9 to 15 um, 5 fingers
     - 0.3681 to 0.7863 GHz
     - 0.4744 to 1.352 GHz
     - no, not DRC clean
   * - MTB from 9 to 12 um, 3 fingers
     - 0.3695 to 0.7852 GHz
     - 0.476 to 1.304 GHz
     - yes, commit c4dca01

Range B's top follows the triode device MTB and hardly RB, and its bottom follows RB. Range A's
bottom hardly moves with RA. By the follower's admittance, once the gate resistance is large the
gate follows the output through Cgs over Cgs and the gate node's capacitance, so the inductance
stops growing with the resistance, and range A's bottom wants more tank capacitance in range A
rather than a longer RA. MTB of 12 um also lifts range B's top at slow_hot from 1.009 to 1.074 GHz
(same benches). Wider MTB breaks the SalBlock spacing at the centre line in the present drawing.

With MTB of 12 um, core_hold at fast_hot and vtune 1.0 V (`python3 -m tunko.core_hold --vtune 1.0`
through `signoff sim`, extracted core) gives a sustaining tail of 0.794 mA against the 0.95 mA
line, at 1.677 GHz, a ratio of 1.115, a slope of 5.03 and a frequency change of 5.1 %, against
0.698 mA, 1.12, 4.85 and 4.4 % before. The other cases of the table above were not run again with
it. Range B's top stays 7 % under the plan's tt end and range A's bottom 23 % over it
(signoff/pending, tt_ends).
