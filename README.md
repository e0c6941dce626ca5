# gwaith-bandgap

A trimmed 0.6 V voltage-reference hard macro in SKY130 for an automotive sensor-interface chip.
Its output sets the full scale of the measurement ADC. It is a current-mode bandgap with matched
nonlinear correction: three loops set a PTAT current IP and two Vbe/R currents, I1 = Vbe1/R1 and
I2 = Vbe2/R2, whose difference loses the T ln T term of Vbe. A scaled copy of IP removes the
linear term, and n (I1 - I2 + m IP) flows into a resistor string whose tap is VREF. One production
trim at 27 C sets a 6-bit slope code on R2 and a 6-bit magnitude code on the string.

The macro runs on transistors at every corner. Only bandgap_core is drawn
(`layout/bandgap_core.tcl`, picture `doc/bandgap_core.png`): its pnp array is an 8 x 8 common
centroid, and every copy group is a row of degenerated units with dummies at both ends. It passes
Magic DRC and netgen LVS, and every bench of the macro simulates its extraction with the other
cells as schematics. Several rows of the specification are not met yet; each stands in
`signoff/pending` with its best figure and reason.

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

"CI" below is the `signoff run signoff/bandgap.toml` of `.ci/run` on a clean clone of commit
1a6a2fa, with an empty HOME, which ended SIGNOFF OPEN (exit 0): every row that fails is on the
pending list. The clean run of commit 5868ee6, the same circuit before four benches were moved
to two passes, gave the same rows to the digits shown. Every bench simulates the extracted
bandgap_core with the other cells as schematics. "Draws" is `make draws` on commit 5868ee6,
and its bias runs on commit a8e0819, the same circuit (`doc/draws.rst`, and the failure notes for
the bias at ss_cold), with mismatch draws that CI never runs.

| Row | Limit | Figure | Where | Run | State |
|---|---|---|---|---|---|
| function_tt, VREF at codes 32 | 0.594 to 0.606 V | 0.6020 V | tt | CI | met |
| function, VREF at codes 32 | 0.570 to 0.630 V | 0.6020 to 0.6026 V | all corners | CI | met |
| drift, after trim, box | at most 35 ppm/C | 21.2 ppm/C | ff_hot sample 6 | CI | met |
| drift_insert_low, trim at 26.5 C | at most 35 ppm/C | 24.1 ppm/C | ss_cold sample 8 | CI | met |
| drift_insert_high, trim at 27.5 C | at most 35 ppm/C | 27.6 ppm/C | ff_hot sample 6 | CI | met |
| drift_stretch | at most 15 ppm/C | 21.2 ppm/C | ff_hot sample 6 | CI | stretch |
| vref_trimmed, at 27 C | 0.5985 to 0.6015 V | 0.5994 to 0.6006 V | all samples | CI | met |
| spread_untrimmed, sigma over mean | printed | 0.43% | all corners | CI | stretch |
| line, 1.62 to 1.98 V at dc | at most 2 mV | 0.05 mV | every corner | CI | met |
| psrr at 1 kHz, 10 pF | at least 45 dB | 55.3 dB | ss_cold | CI | met |
| psrr at the crossings | at least 45 dB | 54.3 dB | ss, 1.62 V, -40 C, low R and C | crossing configuration | met |
| idd | at most 70 uA | 42.6 uA | tt | CI | met |
| settle, after a 10 us ramp with EN tied to VDD | at most 50 us | 153.2 to 244.3 us | ss_cold, -40 C | CI | pending |
| settle_enable, after EN returns from a 10 us low pulse | at most 50 us | 65.5 to 111.9 us | ss_cold, -40 C | CI | pending |
| pm_ptat, pm_ctat1, pm_ctat2 | at least 50 deg | 59.07 deg (PTAT) | ff_hot, -40 C | CI | met |
| pm_ctat2 at the slow cold crossing with low R and C | at least 50 deg | 62.5 deg | ss_cold_low_rc | crossing configuration | met |
| noise, 10 Hz to 100 kHz, estimate from .noise | printed | 375 to 400 uV rms | all corners | CI | stretch |
| offset_a1, sigma of 20 | at most 0.2 mV | 0.097 to 0.099 mV | ss_cold | CI | met |
| offset_a23, sigma of 20 | at most 0.35 mV | 0.219 to 0.231 mV | ss_cold | CI | met |
| offset_a23, sigma of 200 | at most 0.35 mV with its confidence factor | 0.219 to 0.228 mV, 0.249 mV bound | tt and ss_cold | Draws | met |
| rest_offset_a1, rest_offset_a23, offset the aids add at rest | at most 0.02 and 0.035 mV | 16 and 53 nV | ss_cold, 125 C | CI | met |
| kick_rest, startup_rest, start-up currents at rest | at most 2 and 5 nA | 2.3 and 12 pA | ff_hot, 125 C | CI | met |
| bias_margin, least saturation margin of the bias | at least 0 V | 50 mV | ff_hot, -40 C | CI | met |
| amp_pfet_share | at most 0.5% | 0.11% | ss_cold, -40 C | CI | met |
| amp_idd, A1's size | at most 7 uA | 6.12 uA | tt | CI | met |
| headroom, gate nets at codes 0 and 63 | at least 0.25 V | 0.301 V (g1) | ss_cold, -40 C | CI | met |
| headroom, r2_drive at code 0 | at most 0.91 V | 0.848 V | ss_cold, -40 C | CI | met |
| core_dvbe, core alone | 71.1 to 74.1 mV | 72.56 to 72.66 mV | all corners | `signoff run signoff/bandgap_core.toml` | met |
| model_agreement | at most 1 mV | no model yet | | | pending |

Raising EN after a long disable, or after a power-up with EN low, settles several times more
slowly and fails row settle_enable, and VREF rises well above 0.6 V before it settles.

The crossing configuration (`signoff run signoff/bandgap_crossing.toml`) holds the crossings of
the supply, temperature and process ranges where a row once missed: supply rejection at ff, 1.98 V,
-40 C with high resistors and capacitors, and at ss, 1.62 V with low ones at both temperature ends,
and the second CTAT loop's margin at ss, 1.62 V, -40 C with low ones. The full list of what is
open is `signoff/pending`; `doc/design_review.rst` and `doc/failures.rst` give the reasons,
`doc/crossings.rst` the runs at the crossings and `doc/draws.rst` the runs on draws that CI never
runs.

The clean CI run of commit baa05e4 (the circuit and benches of commit 1a6a2fa, documents
changed) took 24 min 11 s of wall time and 2.47 CPU-hours of user and system time
(`/usr/bin/time -v bash .ci/run`, 8 cores), within the aim of 30 minutes but over that of 2
CPU-hours, so run_time stands on the pending list. The failure notes (CI's CPU time after the
at-rest rows) give the earlier runs and what changed between them.

## Building and checking

The project needs the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Magic and `signoff`, the
team's sign-off command. `signoff` judges the rows of the specification; only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails is on the pending list.

    make typical    # the whole macro at typical, bench by bench, printing each row
    make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
    make draws      # draws that CI never runs (amplifier, bias at rest, trimmed parts), into doc/draws.rst
    make layout     # bandgap_core drawn by Magic into build/layout
    make plot       # doc/bandgap_core.png from that layout, with KLayout's Python module
    make test       # unit tests, then signoff run on the core's layout, the crossings and the macro

Both make their own Python environment in `build/venv` (numpy, pytest) and build the netlists
from the xschem schematics first. `.ci/run` installs what is missing and calls `make test`.

| Folder | Holds |
|---|---|
| xschem/ | the five leaf schematics; `trim_string.py` writes the two trim cells |
| spice/ | the hand-written top level, wiring only |
| benches/ | ngspice decks, the command benches (trim, core, amp_rest, loops), the two-pass runner of the decks whose analyses each solve an operating point, the sweep chains, the measurement code and the record of `make draws`; `crossings.toml` adds the crossing corners and `draws.toml` the bias's rows over draws for `make draws` |
| model/ | the trim procedure and its design values, fitted at typical by `fit_trim.py` |
| layout/ | the Magic script that draws bandgap_core and the script of its picture |
| signoff/ | the configurations of the macro, of its crossings and of the drawn core, the locked limits and the pending list |
| tests/ | unit tests, their inputs (`cases/`) and the planted faults (`faults/`) |
| doc/ | the design review table, the failure notes and the crossings |
