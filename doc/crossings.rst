Crossings
=========

The specification's ranges allow corners beyond the five of the sign-off. `make crossings` runs the
shortest bench of each block once at four of them, outside CI, with the extracted core and the
other blocks as schematics. The corners are defined in benches/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - 0 C
     - wcs
   * - slow_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs

Results
-------

The figures below come from one run of `make crossings` on the design of commit cf98260, with
records of 300 ns (function) and 455 ns (startup). Every analog block has changed since, and `make
crossings` has not been run on the present design, so the table describes that earlier design alone.
ai_ac measures ai_load alone. function and startup give no figure at any crossing, since no record
settles, as in that design's sign-off. The swing and frequency given for them were read from the
records (the last 50 ns of function, 150 to 200 ns after en in startup's first start), not printed
by the benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - ai_factor_of_two
     - function, range A at vtune 0.6 V
     - function, range B at vtune 0.6 V
     - startup, range B, first start
   * - slow_cold_high
     - 0.83 %
     - no figure, 354 mVpp at 0.503 GHz after a 1.42 Vpp start
     - no figure, 339 mVpp at 0.768 GHz after a 1.86 Vpp start
     - no figure, 570 to 850 mVpp after a 1.8 to 1.9 Vpp start
   * - fast_hot_low
     - 0.21 %
     - no figure, 105 mVpp at 0.641 GHz and still growing
     - no figure, the swing dies after a 610 mVpp burst
     - no figure, 600 mVpp at vtune 0.2 V, dead at 0.6 and 1.0 V
   * - fast_wcs
     - 0.32 %
     - no figure, 401 mVpp at 0.574 GHz after a 1.25 Vpp start
     - no figure, 186 mVpp at 0.899 GHz after a 1.51 Vpp start
     - no figure, 411 to 889 mVpp after a 1.5 Vpp start
   * - slow_bcs
     - 0.45 %
     - no figure, 625 mVpp at 0.515 GHz
     - no figure, 723 mVpp at 0.730 GHz
     - no figure, 850 mVpp at vtune 0.2 V, dead at 0.6 and 1.0 V

On that design ai_load holds its factor of two at every crossing (at most 5 %), and the whole
circuit does not work at any of them. The start overshoots to 1.2 to 1.9 Vpp, and at fast_hot_low
and slow_bcs, the two crossings at 1.08 V and 85 C, range B dies at vtune 0.6 and 1.0 V. Range B at
vtune 0.6 V runs at 0.73 to 0.90 GHz, inside its band, but the top of the band is not measured here.
The causes were taken to be those of the start and range rows in signoff/pending, and no crossing
has a row of its own yet.
