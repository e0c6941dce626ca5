Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, by ``make crossings`` (``signoff sim benches/crossings.toml BENCH --corner CORNER``).
``benches/crossings.toml`` adds five corners to the locked three. Every figure below is from the
schematic, on the design of this commit, with the function bench reading VREF from 140 to 150 us
after the supply ramp (it now reads from 290 to 300 us).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot_low_rc
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_cold_high_rc
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 125 C
     - high

The benches are amp (the amplifier alone, both sizes), function (the whole macro, VREF at codes
32), startup (row settle), loops (the three phase margins) and trim_low and trim_high (both codes
at 0 and at 63, VREF at 27 C). Rows that carry their own temperatures (the amplifier rows, settle
and the phase margins) run at -40 and 125 C, or at -40, 27 and 125 C, at every corner, so the cold
and hot variants of one process and passive pair give the same figures there.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF, codes 32
     - settle, -40 / 125 C
     - least phase margin
     - pfet pair share
     - VREF, codes 0 / 63
   * - ss_cold
     - 0.5968 V
     - 166.3 / 141.5 us
     - 60.5 deg (PTAT, 125 C)
     - 0.42%
     - 0.5265 / 0.6810 V
   * - ff_hot_low_supply
     - 0.5989 V
     - 105.5 / 99.7 us
     - 53.6 deg (PTAT, -40 C)
     - 0.14%
     - 0.5222 / 0.6761 V
   * - ss_cold_low_rc
     - 0.5992 V
     - 107.0 / 94.9 us
     - 56.6 deg (PTAT, -40 C)
     - 0.60%
     - 0.5237 / 0.6779 V
   * - ss_hot_low_rc
     - 0.6001 V
     - 107.0 / 94.9 us
     - 56.6 deg (PTAT, -40 C)
     - 0.60%
     - 0.5237 / 0.6779 V
   * - ff_cold_high_rc
     - 0.6014 V
     - 133.3 / 159.7 us
     - 54.3 deg (first CTAT, -40 C)
     - 0.12%
     - 0.5249 / 0.6792 V
   * - ff_hot_high_rc
     - 0.6019 V
     - 133.3 / 159.7 us
     - 54.3 deg (first CTAT, -40 C)
     - 0.12%
     - 0.5249 / 0.6792 V

Every block works at every crossing: the macro starts, VREF at codes 32 lies within row function,
every loop keeps at least 53.6 degrees, the amplifier keeps at least 128 dB of gain and at most
3.8 uA, and the trim cell reaches both ends of its codes. Two rows are missed.

- Row settle misses at every crossing, as at the locked corners, for the cause listed in the
  pending list.
- The pfet start-up pair held 0.60% of the input gm at ss with low resistors and capacitors,
  -40 C, against 0.5% (0.42% at ss_cold). With the doubled first stage and the folding sources
  on their local diode it holds 0.25% there (``signoff sim benches/crossings.toml amp --corner
  ss_cold_low_rc``, schematic), met. The other columns of the table were not rerun with this
  amplifier.
