# gwaith-bandgap

A trimmed 0.6 V voltage-reference hard macro in SKY130 for an automotive sensor-interface chip.
Its output sets the full scale of the measurement ADC. It is a current-mode bandgap with matched
nonlinear correction: three loops set a PTAT current IP and two Vbe/R currents, I1 = Vbe1/R1 and
I2 = Vbe2/R2, whose difference loses the T ln T term of Vbe. A scaled copy of IP removes the
linear term, and n (I1 - I2 + m IP) flows into a resistor string whose tap is VREF. One production
trim at 27 C sets a 6-bit slope code on R2 and a 6-bit magnitude code on the string.

The macro is built as first-cut transistors and runs at every corner. Several rows of the
specification are not met yet; each stands in `signoff/pending` with its best figure and reason.
Only bandgap_core is drawn (`layout/bandgap_core.tcl`, picture `doc/bandgap_core.png`), and the
benches now simulate its extraction. The results table below still comes from the schematic.

## Block diagram

                 EN
                 |
          +------v-------+   vbn vbp vcn vcp enb   +-------------------+
          | bandgap_bias |------------------------>| bandgap_amp x 3   |
          +------+-------+                         | A1 A2 A3          |
           kick  |                                 +--+------------^---+
                 v                         gp g1 g2   |            | ve1 vn r1 ve2 sense
          +------------------------------------------v------------+---+
          | bandgap_core: Q0 x32, Q1 x4, Q2 x4, R0 R1 R2base, mirrors  |--> VBE (ve1)
          +-------+----------------------------------+----------------+
       r2_drive   | r2_base                     iout |
          +-------v----------------------------------v----------------+
          | bandgap_trim: R2 tap region, slope tree -> sense           |<-- SLOPE[5:0]
          |               string tap region, magnitude tree -> VREF    |<-- MAG[5:0]
          +----------------------------------+-------------+-----------+
                                  string_top |             +--> VREF
                              +--------------v--+
                              | bandgap_string  |--> VSS
                              +-----------------+

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one domain |
| EN | input | 0 or VDD | high enables; low leaves VREF at 0 and ve1 discharged |
| SLOPE[5:0], MAG[5:0] | input | 0 or VDD | static binary codes, 32 is nominal |
| VREF | output | 0.6 V after trim | up to 10 pF, no DC load |
| VBE | test output | 0.45 to 0.9 V | emitter of Q1, read at trim with at least 1 GOhm |

## Results

Every figure comes from the schematic, in the `signoff run signoff/bandgap.toml` of `.ci/run` on a
clean clone of an earlier commit, before bandgap_core was drawn. The rows now simulate the core's
extracted layout, and this table waits for the next clean run. The figures are the worst over the
corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 125 C, low R
and C), and over the mismatch samples that each row asks for (10 for the trim rows, 20 for the
amplifier offset).

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| function_tt, VREF at codes 32 | 0.594 to 0.606 V | 0.5999 V | tt | met |
| function, VREF at codes 32 | 0.570 to 0.630 V | 0.5989 to 0.6033 V | all corners | met |
| drift, after trim, box | at most 35 ppm/C | 114.3 ppm/C (medians 26.7, 37.6, 22.9) | ss_cold sample 1 | pending |
| drift_insert_low, trim at 26.5 C | at most 35 ppm/C | 118.9 ppm/C | ss_cold sample 1 | pending |
| drift_insert_high, trim at 27.5 C | at most 35 ppm/C | 109.6 ppm/C | ss_cold sample 1 | pending |
| drift_stretch | at most 15 ppm/C | 114.3 ppm/C | ss_cold sample 1 | stretch |
| vref_trimmed, at 27 C | 0.5985 to 0.6015 V | 0.5994 to 0.6005 V | all samples | met |
| spread_untrimmed, sigma over mean | printed | 2.94 to 3.18% by corner | all corners | stretch |
| drift_untrimmed | printed | 201.8 ppm/C | ff_hot | stretch |
| line, 1.62 to 1.98 V | at most 2 mV | 0.049 mV | ss_cold | met |
| psrr at 1 kHz, 10 pF | at least 45 dB | 39.8 dB | ss_cold | pending |
| idd | at most 70 uA | 34.8 uA | tt | met |
| settle, after a 10 us ramp | at most 50 us | 166.3 us | ss_cold, -40 C | pending |
| settle_enable, after EN | at most 50 us | 76.5 us | ss_cold, -40 C | pending |
| pm_ptat | at least 50 deg | 54.0 deg | ff_hot, -40 C | met |
| pm_ctat1 | at least 50 deg | 68.8 deg | ff_hot, -40 C | met |
| pm_ctat2 | at least 50 deg | 64.8 deg | ff_hot, -40 C | met |
| offset_a1, sigma of 20 | at most 0.2 mV | 1.31 mV (0.79 at best) | ss_cold, 27 C | pending |
| offset_a23, sigma of 20 | at most 0.35 mV | 1.18 mV (0.84 at best) | ss_cold, 27 C | pending |
| amp_pfet_share | at most 0.5% | 0.42% | ss_cold, -40 C | met |
| amp_gain, amp_gain_a1 | at least 76 dB | 128.7 dB | ss_cold | met |
| amp_idd, one amplifier | at most 7 uA | 2.6 uA | tt | met |
| noise, 10 Hz to 100 kHz | printed | 791 uV rms | tt | stretch |
| noise_1k | printed | 4.55 uV/rtHz | ss_cold | stretch |
| model_agreement | at most 1 mV | no model yet | | pending |

Rows drift_insert_low and drift_insert_high and the amplifier rows belong to the project's own
configuration. The trimmed drift is set by the amplifiers' offset, about 1 mV sigma against the 0.2
and 0.35 mV of the budget, which the trim procedure reads as an I2 error, and by the bare weakly
inverted copy groups. The core alone with ideal amplifiers leaves 6.0 to 23.5 ppm/C after the best
straight line over 10 samples at tt (row core_bow, median 10.2). The full list of what is open is
`signoff/pending`; `doc/design_review.rst` and `doc/failures.rst` give the reasons, and
`doc/crossings.rst` the runs at the crossings of the supply, temperature and process ranges.

`.ci/run` on a clean clone with an empty HOME ended SIGNOFF OPEN in 16 min 56 s of wall time and
1.78 CPU-hours of user and system time (`/usr/bin/time -v`), on 8 cores that other simulations
shared at the time. The same run on 4 cores took 25 min 48 s and 1.70 CPU-hours, so a 2-core
machine stays well inside CI's limit. The temperature sweeps run as chains of short decks, each
started from the last solution, because under ngbehavior=hsa every point of a `dc temp` sweep
starts cold and fell back to gmin stepping (see the failure notes).

## Building and checking

The project needs the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Magic and `signoff`, the
team's sign-off command. `signoff` judges the rows of the specification; only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails is on the pending list.

    make typical    # the whole macro at typical, bench by bench, printing each row
    make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
    make layout     # bandgap_core drawn by Magic into build/layout
    make plot       # doc/bandgap_core.png from that layout, with KLayout's Python module
    make test       # unit tests, then signoff run on the core's layout and on the macro

Both make their own Python environment in `build/venv` (numpy, pytest) and build the netlists
from the xschem schematics first. `.ci/run` installs what is missing and calls `make test`.

| Folder | Holds |
|---|---|
| xschem/ | the five leaf schematics; `trim_string.py` writes the two trim cells |
| spice/ | the hand-written top level, wiring only |
| benches/ | ngspice decks, the command benches (trim, core), the sweep chains and the measurement code; `crossings.toml` adds the crossing corners |
| model/ | the trim procedure and its design values, fitted at typical by `fit_trim.py` |
| layout/ | the Magic script that draws bandgap_core and the script of its picture |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits and the pending list |
| tests/ | unit tests, their inputs (`cases/`) and the planted faults (`faults/`) |
| doc/ | the design review table, the failure notes and the crossings |
