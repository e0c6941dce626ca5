Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, by ``make crossings`` (``signoff sim benches/crossings.toml BENCH --corner CORNER``).
``benches/crossings.toml`` adds five corners to the locked three. The table below comes from the
run started on commit 97b02e3, with the degenerated core drawn and extracted (its leakage replica
then of 156 devices), the doubled amplifier first stage with its slew boost, and the function bench
reading VREF from 290 to 300 us; the trim bench's code took the next commits' fixes while it ran. The folding
sources on a local diode came into the amplifier after this run; of the crossing benches only the
amp bench at ss_cold_low_rc was run again with them (last paragraph). At ss_cold the trim_low and
trim_high benches of that run ended on false solutions of a sweep segment that reached 100 C
(failure notes); their figures here are from ``signoff sim signoff/bandgap.toml trim_low --corner
ss_cold`` (and trim_high) after the fix, on the same amplifier. The run stopped before trim_low and
trim_high at ff_hot_high_rc.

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
     - 203.4 us / not settled in the record
     - 59.3 deg (second CTAT, -40 C)
     - 0.17%
     - 0.5253 / 0.6836 V
   * - ff_hot_low_supply
     - 0.6018 V
     - 124.3 / 154.7 us
     - 52.7 deg (second CTAT, -40 C)
     - 0.005%
     - 0.5242 / 0.6822 V
   * - ss_cold_low_rc
     - 0.6019 V
     - 121.4 / 149.3 us
     - 50.0 deg (second CTAT, -40 C)
     - 0.25%
     - 0.5250 / 0.6831 V
   * - ss_hot_low_rc
     - 0.6022 V
     - 121.4 / 149.3 us
     - 50.0 deg (second CTAT, -40 C)
     - 0.25%
     - 0.5250 / 0.6831 V
   * - ff_cold_high_rc
     - 0.6018 V
     - 176.0 us / not settled in the record
     - 64.4 deg (second CTAT, -40 C)
     - 0.05%
     - 0.5246 / 0.6827 V
   * - ff_hot_high_rc
     - 0.6025 V
     - 176.0 us / not settled in the record
     - 64.4 deg (second CTAT, -40 C)
     - 0.05%
     - not run

Every block works at every crossing that was run: the macro starts, VREF at codes 32 lies within
row function, every loop keeps at least 50.0 degrees, and the trim cell reaches both ends of its
codes. The amplifier rows carry their own temperatures, so the cold and hot variants of one
process and passive pair give the same figures there.

- Row settle misses at every crossing, as at the locked corners, for the cause listed in the
  pending list. At ss_cold and at ff with high resistors and capacitors, VREF at 125 C had not
  settled within the 220 us record, so the row reads no value there.
- The second CTAT loop keeps 50.0 degrees at ss with low resistors and capacitors, -40 C, at the
  row's limit.
- The pfet start-up pair holds 0.25% of the input gm at ss with low resistors and capacitors,
  -40 C, against 0.5%. With the folding sources on their local diode it holds 0.25% there too
  (``signoff sim benches/crossings.toml amp --corner ss_cold_low_rc``, schematic), met; it held
  0.60% with the first-cut amplifier.

A1's first stage was scaled four times and every amplifier's cascodes widened after this run (offset
attempts 11 to 16 in the failure notes). The loops bench at ss_cold_low_rc then read 49.05 degrees
for the second CTAT loop at -40 C, against the row's 50. With A2 and A3 resized for offset
(failure notes, loops with the larger A2 and A3 pairs) it reads 61.25 degrees there, and 62.5
degrees with the wider loads below; the case is row pm_ctat2_ss_cold_low_rc of the crossing
configuration.

Supply rejection and the bias at rest
-------------------------------------

Row psrr was added to ``make crossings`` after it read 31.6 dB at ff_cold_high_rc (design review
DR30). The bias's start-up pull-up and then the amplifier's mirror and folding sources were mended
(failure notes, supply rejection at the fast cold crossing and at the slow crossings with low
passives). The start-up bench now also prints the start-up currents at rest and the least
saturation margin of the bias devices at the end of its record. The table gives both on commit
5868ee6, the design of the clean CI run (``signoff sim benches/crossings.toml psrr --corner C`` and
``startup``, extracted core; the psrr figures were taken on commit 569c6cc, whose circuit is the
same).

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
corners (pending list). The three crossings
where psrr or the second CTAT loop once missed are rows of ``signoff/bandgap_crossing.toml``, which
CI runs. The other benches of ``make crossings`` (amp, function, loops and the trim benches at
both code ends) were not run again at every crossing on this design. A ``make crossings`` started
on it finished the amp, function and startup benches at ss_cold (all rows met there) and was
stopped for time during the loops bench; the loops bench ran at ss_cold_low_rc alone (62.5
degrees or more), the other crossings' loop margins in the failure notes are from A2 and A3
before their loads were widened, and the figures in the first table are from the earlier run.
