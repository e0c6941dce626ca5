Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, by ``make crossings`` (``signoff sim benches/crossings.toml BENCH --corner CORNER``).
``benches/crossings.toml`` adds five corners to the locked three. The tables below are from runs on
commits 569c6cc to c2ba222, which share one circuit, that of the clean CI run, with the core drawn
and extracted and the other cells as schematics. The benches were started per corner rather than
through the make target, to share the machine's cores.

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
     - 0.6026 V
     - 244.3 / 205.8 us
     - 66.9 deg (PTAT, -40 C)
     - 0.11%
     - 0.5252 / 0.6835 V
   * - ff_hot_low_supply
     - 0.6022 V
     - 193.4 / 162.8 us
     - 58.6 deg (PTAT, -40 C)
     - 0.04%
     - 0.5242 / 0.6820 V
   * - ss_cold_low_rc
     - 0.6019 V
     - 177.8 / 152.0 us
     - 57.8 deg (PTAT, -40 C)
     - 0.15%
     - 0.5247 / 0.6828 V
   * - ss_hot_low_rc
     - 0.6024 V
     - 177.8 / 152.0 us
     - 57.8 deg (PTAT, -40 C)
     - 0.15%
     - 0.5247 / 0.6828 V
   * - ff_cold_high_rc
     - 0.6019 V
     - 243.6 / 204.6 us
     - 68.0 deg (PTAT, -40 C)
     - 0.03%
     - 0.5247 / 0.6827 V
   * - ff_hot_high_rc
     - 0.6028 V
     - 243.6 / 204.6 us
     - 68.0 deg (PTAT, -40 C)
     - 0.03%
     - 0.5247 / 0.6827 V

Every block works at every crossing: the macro starts, VREF at codes 32 lies within row function,
every loop keeps at least 57.8 degrees (the second CTAT loop 62.5 degrees at ss_cold_low_rc, -40 C),
the pfet start-up pair holds at most 0.15% of the input gm, and the trim cell reaches both ends of
its codes. Rows that carry their own temperatures (the amplifier rows, settle and the phase
margins) run at -40 and 125 C, or at -40, 27 and 125 C, at every corner, so the cold and hot
variants of one process and passive pair give the same figures there, and so do the trim benches,
which insert at 27 C.

- Row settle misses at every crossing, as at the locked corners, for the cause listed in the
  pending list.
- The headroom rows read the gate nets at -40 C, which the trim benches print only at a cold
  corner; at the hot crossings they read no value, as intended.
- Row amp_idd, a typical-corner budget of 7 uA, reads 8.07 uA for A1's size at
  ff_hot_low_supply, where the beta multiplier's unit current is highest; the macro's supply row
  is judged at typical only (42.6 uA).

Earlier runs at the crossings, on the first-cut and the scaled amplifiers, found the pfet pair's
share at 0.60% and the second CTAT loop at 49.05 degrees at ss_cold_low_rc; both were mended (the
failure notes give the attempts), and the second is row pm_ctat2_ss_cold_low_rc of the crossing
configuration.

Supply rejection and the bias at rest
-------------------------------------

Row psrr was added to ``make crossings`` after it read 31.6 dB at ff_cold_high_rc (design review
DR30). The bias's start-up pull-up and then the amplifier's mirror and folding sources were mended
(failure notes, supply rejection at the fast cold crossing and at the slow crossings with low
passives). The start-up bench now also prints the start-up currents at rest and the least
saturation margin of the bias devices at the end of its record. The table gives both
(``signoff sim benches/crossings.toml psrr --corner C`` and ``startup``).

.. list-table::
   :header-rows: 1

   * - Corner
     - psrr at 1 kHz
     - kick into ve1 at rest, worst of -40, 27, 125 C
     - multiplier start-up at rest
     - least bias margin
   * - ss_cold
     - 55.3 dB
     - 0.79 pA
     - 3.7 pA
     - 56 mV
   * - ff_hot_low_supply
     - 58.5 dB
     - 2.0 pA
     - 10.2 pA
     - 52 mV
   * - ss_cold_low_rc
     - 54.3 dB
     - 0.88 pA
     - 3.6 pA
     - 47 mV
   * - ss_hot_low_rc
     - 57.1 dB
     - 0.88 pA
     - 3.6 pA
     - 47 mV
   * - ff_cold_high_rc
     - 61.6 dB
     - 2.1 pA
     - 12.7 pA
     - 59 mV
   * - ff_hot_high_rc
     - 66.0 dB
     - 2.1 pA
     - 12.7 pA
     - 59 mV

Row psrr holds at least 54.3 dB at every crossing against 45, no start-up or aid conducts more than
13 pA at rest, and every bias device keeps at least 47 mV of saturation margin. The rows on the
rest state carry their own temperatures, so the cold and hot variants of one process and passive
pair read the same there. Row settle reads 152 to 244 us at the crossings, as at the locked
corners (pending list). The three crossings where psrr or the second CTAT loop once missed are
rows of ``signoff/bandgap_crossing.toml``, which CI runs.
