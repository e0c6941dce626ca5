Design review
=============

The architecture was reviewed before any simulation, and nine findings (DR1 to DR9) were kept.
A second review of the plan added two cases on the trim (TR1 and TR2), a review after the
first transistor run added DR10 to DR21, and a review after the core was drawn added DR22 to DR30,
the last four from runs on mismatch draws and crossings that CI never runs. This table gives
each failing case, its severity, the fix in the design, the test or run that covers it, and its
state today. Runs are named by their ``signoff sim`` or ``signoff run`` command. bandgap_core is
the only drawn cell. Figures from a CI run named by its commit, from ``make draws`` and from the
crossing runs simulate its extraction with the other cells as schematics; a figure from before the
core was drawn says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - DR1
     - serious
     - One mismatch draw of the pnp model moves both IS and XTI, so a single device bends Vbe by
       tens of microvolts at the ends of the range while hardly moving it at 27 C. No 27 C trim
       sees it: about 14 ppm/C per sigma for a single device.
     - Q1 and Q2 of 4 units, Q0 of 32, Q0 at half the current of Q1 (delta Vbe = VT ln 16).
       In the layout the 40 units and 24 dummies form one 8 × 8 array in a single orientation,
       with Q1 at the centre, Q0 in the 6 × 6 around it and Q2 at the middle of each outer side,
       so that a linear gradient moves none of the three centroids.
     - ``core`` bench over 10 samples at tt (rows core_bow, core_drift and core_drift_mos,
       printed only): the core with ideal amplifiers, the drift left after the best straight line
       (bow_ppm), and the drift after the one-insertion trim with all mismatch and with the
       transistor draws alone. State: with the degenerated core the bow is 1.14 to 1.47 ppm/C, and
       the trimmed drift is 5.1 to 20.6 ppm/C with all mismatch against 0.97 to 10.4 ppm/C with
       the transistor draws alone (``signoff sim signoff/bandgap.toml core --corner tt --samples
       10``, schematic), so the pnp and resistor draws that the trim reads through the VBE pin
       now carry about half of the core's trimmed drift. On the extracted layout, row
       core_dvbe of ``signoff run signoff/bandgap_core.toml`` reads delta Vbe at 27 C as 72.56 to
       72.66 mV at tt, ss_cold and ff_hot against 71.1 to 74.1 mV, and its planted fault (one Q1
       unit on Q0's emitter) reads 80.89 to 80.99 mV and is caught.
   * - DR2
     - serious
     - With the resistor TC ignored, IP + I1 is not flat, Q2's current falls over the range and
       R2 / R1 no longer cancels the logarithmic term.
     - R1 and R2 were chosen by simulation with the resistor TC and the string included
       (R0 6, R1 30, R2 36.4 units).
     - ``core`` bench prints d ln(IP + I1)/dT at 27 C (dln_q2_ppm) and the exponents x1 and x2
       fitted to Vbe1 and Vbe2. State: d ln(IP + I1)/dT is -118 ppm/K (d ln IP/dT 2824,
       d ln I1/dT -3334), so Q2's current still falls about 2% over the range; x1 = 0.75 and
       x2 = -0.14 (medians of 10 samples, ``signoff run``). R1 near 33 units would flatten
       IP + I1, but R2 is held by the slope region; the ideal-amplifier bow above is the
       price.
   * - DR3
     - serious
     - The three loops differ about ten times in gain, so one compensation cannot serve them all;
       the CTAT loops cross above their R-node poles.
     - The Miller capacitor, the pair size and a first-stage scale are instance parameters: A1
       wcap=80 with its first stage scaled four times, A2 and A3 with pairs of 400 x 4 at scale 1.5
       and wcap 120 and 130, with a nulling resistor in the amplifier.
     - rows pm_ptat, pm_ctat1 and pm_ctat2 at -40, 27 and 125 C, ``loops`` bench, which also prints
       each crossover and R-node pole (table below). State: met at every corner and temperature;
       the least margin is 59.07 degrees (PTAT loop, ff_hot, -40 C) and the CTAT loops keep 70.8
       degrees or more (CI run of commit 5868ee6).
   * - DR4
     - serious
     - Complementary pass gates do not conduct at Vbe2 near 0.87 V at ss, -40 C, 1.62 V, which puts
       megohms in the A3 loop.
     - Single nfet_01v8_lvt pass devices. The slope tree is W=0.42 to keep its junction leakage
       out of I2 at 125 C (see the failure notes), so its path is near 1 Mohm at ss, -40 C; it only
       loads the A3 input, and the sense pole stays above 170 kHz at tt.
     - row pm_ctat2 at ss_cold; ``trim_low`` and ``trim_high`` benches (both codes at 0, and both at
       63) at ss_cold. State: pm_ctat2 at ss_cold is 72.3 degrees or more; at codes 0 and 63 the
       macro runs at ss_cold with VREF 0.5265 V and 0.681 V at 27 C
       (``signoff sim signoff/bandgap.toml trim_low --corner ss_cold``, and ``trim_high``).
   * - DR5
     - serious
     - After EN rises the amplifiers must slew their gate nets from VDD; the slew and a start-up
       that senses ve1 make settling too slow, or miss a short EN-low pulse.
     - ve1 is discharged while EN is low; the start-up senses a mirrored core current (a gp
       replica); the bias kick holds until the unit current is mostly present. The presets of gp,
       g1 and g2 were tried with ideal switches and made start-up slower, because the slow part is
       charging the Miller capacitors through the 25 nA tails; a slew boost inside the amplifier
       is still needed.
     - rows settle and settle_enable, ``startup`` and ``enable`` benches (EN low for 10 us, then the
       measured edge). State: not met, 244.3 and 111.9 us at worst (ss_cold, -40 C, CI run of
       commit 1a6a2fa); pending, with the attempts in the failure notes. The 10 us pulse is the
       short case: an enable after a long disable settles several times more slowly.
   * - DR6
     - serious
     - The pfet input pair, conducting in the working common mode range, makes the offset move
       with temperature and supply.
     - The pfet pair's tail is steered away once the common mode passes a set level.
     - ``amp`` bench prints the pfet pair's share of gm from 0.45 to 0.9 V (0.94% at tt); one run
       of ``signoff sim signoff/bandgap.toml line --samples 10``: 0.0092 to 0.196 mV over 10 samples at tt against the 2 mV of row line, met; the pfet share is 0.62% at ss_cold, 0.052% at tt and 0.0069% at ff_hot (``signoff sim signoff/bandgap.toml amp`` at each corner)
   * - DR7
     - minor
     - r2_drive sits above the sense tap by the slope region and eats headroom at ss, -40 C.
     - r2_drive at most 1.051 Vbe2 at code 0, about 0.91 V at ss, -40 C.
     - rows headroom_r2_drive_code0 and headroom_r2_drive_code63 (``trim_low`` and ``trim_high``
       benches at ss_cold, at most 0.91 V at -40 C) and row function. State: r2_drive is 0.848 V at
       code 0 and 0.807 V at code 63 at ss_cold, -40 C (``signoff sim signoff/bandgap.toml trim_low
       --corner ss_cold``, and trim_high), met.
   * - DR8
     - minor
     - One VREF reading leaves half a magnitude step plus the model error against the 1.5 mV window.
     - VREF is read again after SLOPE is applied, and MAG is taken from that reading, with the tap
       table of the magnitude region.
     - row vref_trimmed over 10 samples. State: met at every corner, 0.5994 to 0.6005 V
       (``signoff run``).
   * - DR9
     - minor
     - A model off by 0.9 mV at the ends passes model_agreement yet leaves 18 ppm/C after trim.
     - The model's tests hold its predicted trimmed slope to the transistors' within 0.3 mV end to end.
     - model tests and row model_agreement. State: not built yet; the model is on the pending list.
   * - TR1
     - serious
     - Trim coefficients fitted at the corner under test already contain that corner's errors, so
       the drift row can pass while production parts, trimmed with one set, miss it.
     - One set of design values (model/trim_values.toml), fitted once at typical by
       model/fit_trim.py, serves every corner and sample of the trim bench.
     - ``trim`` bench at tt, ss_cold and ff_hot. State: in place; the drift row is not met for other
       reasons (see the pending list).
   * - TR2
     - serious
     - A die temperature error at the trim insertion reads as Vbe spread and as an I2 error; 1 C
       costs about 11 ppm/C.
     - The die temperature at insertion is known to +-0.5 C. The procedure corrects VBE to 27 C
       from the reported temperature (model/trim.py), and the trim bench runs the insertion at
       26.5 C and 27.5 C while the procedure is told 27 C.
     - rows drift_insert_low and drift_insert_high of the project's configuration, ``trim`` bench,
       10 samples at every corner. State: worst 37.4 and 28.7 ppm/C against 35 (trim bench of the
       CI run of commit aca0bf7, extracted core); drift_insert_high is met and drift_insert_low
       misses on ss_cold sample 2, whose drift with the insertion at 27 C is 31.2 ppm/C.
   * - DR10
     - serious
     - The buffered enable in bandgap_bias was a net named en, which SPICE folds into the EN pin,
       so two inverters latched the pin.
     - The net is en_buf. Every bench drives EN through 10 or 20 kohm with 20 ns edges and each
       code pin through 10 kohm.
     - row function_tt, whose bench drives EN from a 20 ns step through 20 kohm 2 us after the
       supply ramp; ``tests/test_net_case.py`` checks every netlist for nets equal but for case
       and holds a planted clash in ``tests/cases``. State: function_tt met, 0.5998 V
       (``signoff run``); with the old net name the function bench at tt had not finished after
       12 minutes and was stopped.
   * - DR11
     - serious
     - Amplifier offset of about 1.3 mV sigma against 0.2 and 0.35 mV, most of it from the
       first-stage loads.
     - Loads sized for the remainder of the offset line, itemized by device group.
     - rows offset_a1 and offset_a23 (``amp_offset`` bench, sigma of 20 samples at tt, ss_cold and
       ff_hot, at -40, 27 and 125 C) and amp_pfet_share. State: offset_a1 met, 0.155 to 0.170 mV,
       and offset_a23 met, 0.244 to 0.261 mV (``signoff sim signoff/bandgap.toml amp_offset
       --corner ss_cold``, and ``tt`` and ``ff_hot``). The folding sources are strongly inverted
       stacks on a local diode with a start-up pull-down (failure notes, attempt 10). A1's first
       stage carries four times the current of A2's, with all load widths four times wider
       (instance parameter scale), a 1000 x 8 um pair and wcap 80 (failure notes, offset
       attempts 11 to 16); every amplifier's cascodes are four times wider, and its folding stacks
       are 5 um wide times scale, for the headroom of the folding reference at ss, -40 C. The pfet pair's share is
       at most 0.17% (``amp`` bench at the three corners), met.
   * - DR12
     - serious
     - Weakly inverted copy errors scale as 1/T, so about 30% of their 27 C error survives the
       trim at the ends; the bare NMOS sink alone costs about 24 ppm/C per sigma.
     - Copy groups at most 0.1% sigma at 27 C, the NMOS sink degenerated by about 0.2 V.
       In the layout each copy group is one row of units in a single orientation, interleaved
       with mirror symmetry about the row's middle (a copy of odd size has its odd unit there)
       and a dummy at each end, with each unit's cascode in the same column of the neighbouring
       row. Its degeneration networks are an interleaved array of res_high_po units in the row
       beside it, with two dummies at each end.
     - ``signoff sim signoff/bandgap.toml core --corner tt --samples 10`` (rows core_drift,
       core_drift_mos and core_bow_nominal, printed only): the core with ideal amplifiers runs the
       one-insertion procedure. State: every copy group is degenerated with res_high_po networks
       and sized for 0.06 to 0.09% sigma per copy (the schematic's notes). The trimmed drift is 5.1
       to 20.6 ppm/C with all mismatch (median 8.1), 0.97 to 10.4 ppm/C with the transistor draws
       alone (median 3.3), and the nominal bow is 1.24 ppm/C.
       In CI the core bench runs on the extracted core (``signoff run``).
   * - DR13
     - serious
     - pfet degeneration that follows Vbe pushes the gate nets below 0.25 V at ss, 1.62 V, -40 C.
     - Gate nets at least 0.25 V at ss_cold, code 0; the core's cascodes on their own replica.
     - rows headroom_gp_code0, headroom_g1_code0 and headroom_g2_code0, and the same at code 63
       (``trim_low`` and ``trim_high`` benches at ss_cold, at least 0.25 V at -40 C). State: gp, g1
       and g2 are 0.341, 0.301 and 0.317 V at code 0 and 0.341, 0.301 and 0.327 V at code 63, met;
       the core's cascodes take vcp_core and vcn_core from their own replicas in bandgap_bias.
   * - DR14
     - serious
     - With the crossover fixed, a Miller stage's slew rate is set by gm/Id, and the VREF pole
       takes 6.9 time constants to 0.1%.
     - A first-stage current boost on large inputs; release and loops budgeted.
     - rows settle and settle_enable at both temperature ends of every corner. State: not met. With
       A1's first stage scaled four times (offset attempt 16) the startup bench reads 121.7 and
       140.7 us at tt, 137.3 and 144.4 us at ss_cold and 99.9 and 120.9 us at ff_hot, at -40 and
       125 C, and the enable bench 69.4 to 105.5 us (clean CI run of commit 1588388), against
       188.1 us or no settling within the record before. Weak lvt diode clamps on the amplifiers'
       folding nodes (settling attempt 32) gave 95.8 to 124.6 us, but at ff_hot, 125 C they
       conduct and raised A2 and A3's offset to 0.558 mV, so they were taken out. What is left:
       A1's pair pulls its folding nodes into triode during start-up and starves its mirror while
       fold_gate settles; the PTAT loop's phase crosses -180 degrees at 78 to 94 kHz, so its
       crossover cannot reach the budget with its margin; and each Miller capacitor's start-up
       charge, about 3.9 pC for A2 at tt, -40 C, passes through a first stage of at most about
       132 nA (failure notes, settling attempts 23 to 32).
   * - DR15
     - serious
     - A boost whose describing-function gain exceeds a loop's gain margin makes a limit cycle that
       the ac bench cannot see.
     - Boost gain below each loop's gain margin; gain margins in the loop table.
     - ``loops`` bench prints gm_ptat_db, gm_ctat1_db and gm_ctat2_db; the startup record runs 300
       us and the enable record 210 us past the edge. State: the boost was taken out (DR27), so no
       large-signal gain is left to bound. With A2 and A3 resized the gain margins are 9.99 to 19.3
       dB over tt, ss_cold and ff_hot (table below, CI run of commit 5868ee6), the least in the first
       CTAT loop at ff_hot, -40 C, and 9.8 dB at the crossing ss_cold_low_rc. Earlier: a boost of
       600 nA made a limit cycle of 3.3 us period in the startup deck, and with A1 at wcap 40 the
       PTAT gain margin fell to 10.8 dB and pm_ptat to 48.4 degrees at ff_hot, -40 C (settling
       attempts 13 to 15, 25 and 26 of the failure notes).
   * - DR16
     - serious
     - Supply rejection 39.8 dB at 1 kHz at ss_cold, path unknown.
     - The path is found by an ac run and closed at its cause.
     - row psrr. State: the path was A1's output gp, which did not follow VDD at 1 kHz (VDD minus
       gp -50.1 dB against -70.4 and -66.9 dB for g1 and g2, plain ngspice ac runs at ss_cold). A1
       now has a 60 pF Miller capacitor (wcap 60) beside its doubled first stage, and row psrr is
       58.9, 63.0 and 65.2 dB at tt, ss_cold and ff_hot, met (``signoff sim signoff/bandgap.toml
       psrr`` at each corner, schematic). The PTAT crossover fell to 4.6 to 9.0 kHz
       (loop_crossover_budget). Today row psrr reads 55.3 dB at worst (ss_cold, CI run of commit
       5868ee6), and the crossings are covered under DR30.
   * - DR17
     - serious
     - Untrimmed sigma of 2.9 to 3.2% leaves about one part in twenty outside the magnitude range.
     - sigma at most 1.25%, or wider ranges.
     - row spread_untrimmed and the trim bench's chosen codes. State: 0.42% at tt and at ss_cold
       and 0.43% at ff_hot over 10 samples each (CI run of commit aca0bf7, extracted core),
       against 1.25%, met; the chosen slope codes lie from 30 to 37 and the magnitude codes from 27 to
       29.
   * - DR18
     - serious
     - The drift budget did not close on paper.
     - Budget rewritten with copy-group and insertion lines, closing near 34 ppm/C.
     - row drift over 10 samples at every corner. State: 31.2 ppm/C worst (ss_cold sample 2),
       medians 9.7, 17.7 and 8.0 ppm/C at tt, ss_cold and ff_hot, met (trim bench of the CI run of
       commit aca0bf7, extracted core).
   * - DR19
     - serious
     - Every dc point of the temperature sweeps fell back to gmin stepping, about 6 s a point.
     - Under ngbehavior=hsa each point of a dc sweep starts cold. The sweeps run as chains of
       short decks, each started from the last solution, at reltol 1e-7, and the decks set
       nodesets only on the nonlinear nets, because every nodeset costs time in each Newton
       iteration (failure notes). The sweeps and the long benches use KLU, and the sweeps step
       10 C.
     - the time of ``.ci/run`` on a clean clone, in the README. State: with the old core the trim
       bench at tt went from 5 min 0 s to 1 min 18 s. With the degenerated core it took 600 s of
       CPU time per sample at tt with a nodeset on every net, about 240 s with the nonlinear
       nets alone, and 141 s with KLU and the 10 C grid; only the first operating point of a run
       takes gmin stepping. The clean CI run of commit 17dd7aa took 26 min 21 s and 2.79
       CPU-hours on 8 cores. Since then each later sweep group starts from the line through the
       last two solutions, so a sweep takes four decks; the trim bench's first state is solved at
       27 C; the decks whose analyses each solved an operating point run in two passes; and the
       function bench integrates with gear (failure notes, CI's CPU time after the at-rest rows).
       The clean CI run of commit baa05e4 took 24 min 11 s and 2.47 CPU-hours, over the aim of
       2 CPU-hours, so run_time is open on the pending list (failure notes, CI's CPU time after
       the at-rest rows, for the earlier runs).
   * - DR20
     - minor
     - The narrow slope tree is about 1 Mohm at ss_cold, against a 100 kohm rule.
     - The narrow trees stay; the path is counted in the A3 loop.
     - row pm_ctat2 at ss_cold and the loop table. State: pm_ctat2 at least 72.3 degrees at ss_cold,
       met.
   * - DR21
     - minor
     - The start-up sense replica is a bare copy of gp and releases the kick early once the core is
       degenerated.
     - The replica built like the core's units.
     - rows settle and settle_enable. State: the replica is seven core gp units over the 12 units
       of R of the core's Q0 leg, so it carries IP/2 as that leg does. A kick on the gate nets,
       held by the same sense, brought the core's first current from 31.6 to 23.8 us at tt, -40 C
       but did not shorten settling, and without the kick into ve1 the macro latched after the EN
       pulse; it was not taken in (failure notes). Replicas of the CTAT nets' core units with a
       pull-down on each gate net (settling attempts 27 to 30, plain ngspice at tt) brought all
       three nets near 0.65 V by 15 us, but g1 and g2 were released about 0.1 to 0.15 V above their
       operating points at -40 C, because a threshold from the bias unit rises with temperature
       while I1 and I2 fall, and the Miller capacitors still had to be recharged through the first
       stages; settling stayed at 130 to 136 us at -40 C. None was taken in. The rows are listed
       under DR14.
   * - DR22
     - serious
     - VREF is n (I1 - I2 + m IP), so its 0.1% takes about 8.1 time constants of a CTAT loop and 6.2
       of the PTAT loop; with crossovers of 11 to 19 kHz at ss_cold, 125 C the linear part alone
       takes 72 to 88 us.
     - Crossovers set from settling, about 33 kHz for the PTAT loop and 43 kHz for the CTAT loops
       at the slowest case, with N_tau / (2 pi fc) in the loop table.
     - ``loops`` bench; rows settle and settle_enable. State: open, for the settling redesign. The
       PTAT loop crosses at 11.1 to 21.1 kHz and the CTAT loops at 15.9 to 48.0 kHz (CI run of
       commit 5868ee6); loop_crossover_budget, settle and settle_enable are on the pending list.
   * - DR23
     - serious
     - The crossovers spread 1.9 times (PTAT) and 2.6 times (CTAT) over corners and temperature,
       because the first stages take their tails from the beta multiplier.
     - First stages biased from the core current of their loop, so that each crossover spreads at
       most 1.3 times.
     - ``loops`` bench at every corner and temperature. State: open; with A2 and A3 resized the
       spreads are 1.9 and 3.0 times (same run).
   * - DR24
     - serious
     - The three loops rise one after another and VREF swings between 0.25 and 0.75 V before it
       settles; each gate net is released through a class-A sink.
     - Class-AB output sinks, preset Miller plates released by the core-current sense, and A2 and A3
       with matched dynamics.
     - startup and enable records of at least 200 us past the edge. State: open; the records run
       300 and 210 us past the edge, and no class-AB sink or preset is built.
   * - DR25
     - serious
     - A1's phase crosses -180 degrees at 78 to 94 kHz, so a PTAT crossover of 33 kHz leaves no
       margin at the fastest case.
     - A shorter first-stage mirror at more current, output stages near 5 us.
     - ``loops`` bench (phase crossing printed); rows offset_a1, pm_ptat and idd. State: open. The
       mirror units were widened for headroom (DR30 and the failure notes), which leaves the
       offset share and lowers the mirror pole by about the square root of two; A1's phase now
       crosses at 85 to 102 kHz.
   * - DR26
     - minor
     - The fold_sense pull-down and M6's source-drain voltage at ss_cold, -40 C are not printed.
     - Both printed by the amplifier bench at ss_cold, -40 C.
     - amplifier bench. State: not printed yet. The sense device MFS was widened with the folding
       sources and stays at 1.6 times a folding source at scale 1; M6 keeps 0.19 to 0.20 V of Vsd
       at ss_hot_low_rc, the tightest case found (failure notes, supply rejection at the slow
       crossings).
   * - DR27
     - serious
     - The slew boost of A2 was on at rest in about one draw in forty when cold: its detector's
       threshold was a few sigma of its own mismatch, and the boost's current into node_b became
       an offset that grew towards -40 C. One trimmed part read 113.6 ppm/C at ss_cold, and no
       slope code brought it under 55 ppm/C.
     - The boost is taken out (failure notes, the slew boost taken out); the settling redesign
       replaces it. The aids that are left, the start-up pfet pair and the folding-gate pull-down,
       and the bias's kick and start-up are held off at rest.
     - ``amp_rest`` bench: the offset of each amplifier size against a bench copy with the aids'
       gates tied off, rows rest_offset_a1 and rest_offset_a23 over CI's 20 draws at three corners
       and three temperatures; rows kick_rest, startup_rest and bias_margin at the end of the
       start-up record; ``make draws`` over 200 draws at tt and ss_cold and 30 trimmed parts per
       corner (``doc/draws.rst``). State: with the boost put back in a scratch copy, the bench read
       1.33 mV on one A2-sized draw and 0.50 and 0.13 mV on two A1-sized draws of 100 at tt,
       -40 C (seed 5), and about 1 uV on the others. Without it the largest at-rest offset is
       82 nV over the 200 draws of ``make draws`` against 20 and 35 uV; the kick carries at most
       2.3 pA and the start-up 12 pA at rest (CI run of commit 5868ee6), and at most 1.9 and 7.9 pA
       over 40 draws at tt and 1.1 and 4.4 pA over 40 at ss_cold, where five late start-ups at -40 C
       were read from their logs (failure notes, the bias at rest over draws).
   * - DR28
     - minor
     - The procedure gives the whole VREF residue at 27 C to I2, whose value-to-slope ratio is about
       -358 K, so it adds slope to PTAT-shaped and constant errors instead of removing it.
     - The model's error budget and a minimum-variance slope estimate.
     - model tests and its Monte Carlo. State: not covered until the model is built (pending list);
       the trimmed parts of ``make draws`` show how far the present procedure goes.
   * - DR29
     - serious
     - The A2 and A3 offset read 0.364 to 0.386 mV sigma over forty draws that CI never runs, against
       0.35 mV; CI's twenty draws sat low.
     - A2 and A3 with pairs of 400 x 4 (1600 um2) at first-stage scale 1.5, itemized by device
       group (failure notes, A2 and A3 offset over 200 draws): pair 0.193, mirror 0.120 to 0.128,
       folding sources 0.067 to 0.076 mV at ss_cold, 0.237 to 0.243 mV in all.
     - row offset_a23; ``make draws`` over 200 draws at tt and ss_cold. State: 0.219 to 0.228 mV
       sigma over 200 draws at -40, 27 and 125 C, 0.249 mV with the 95% confidence factor of 1.09,
       against 0.35 (``doc/draws.rst``); A1 reads 0.105 to 0.109 mV there. With the measured
       sigma the A2 and A3 lines of the drift budget fall from 4.2 and 3.2 ppm/C to 2.7 and 2.1
       ppm/C (12 and 9 ppm/C per mV).
   * - DR30
     - serious
     - Row psrr read 31.6 dB at ff, 1.98 V, -40 C with high resistors and capacitors: the bias's
       start-up node su sat at 0.53 V and a start-up device drew a current that followed VDD.
     - A weaker start-up pull-up in the bias (failure notes, supply rejection at the fast cold
       crossing). ``make crossings`` then found 39.0 and 41.0 dB at ss, 1.62 V with low resistors
       and capacitors at 125 and -40 C, where the amplifiers' pfet cascodes sat in triode; the
       mirror and folding sources were widened (failure notes, supply rejection at the slow
       crossings).
     - psrr in ``make crossings`` (``doc/crossings.rst``); rows psrr_ff_cold_high_rc and
       psrr_slow_low_rc of ``signoff run signoff/bandgap_crossing.toml``; rows kick_rest,
       startup_rest and bias_margin. State: psrr is 54.3 dB or more at every crossing (runs in
       ``doc/crossings.rst``) and 55.3 dB or more at the three corners (CI run of commit 5868ee6);
       at every crossing the start-up currents at rest stay under 13 pA and the bias keeps at least
       47 mV of saturation margin.

Loop crossovers and R-node poles
--------------------------------

From the loops bench of the clean CI run of commit 5868ee6 at tt (schematic amplifiers and bias
with the extracted core). The R-node pole is the corner of the gate-to-node transfer in the
voltage-injection run of each CTAT loop.

.. list-table::
   :header-rows: 1

   * - Loop
     - -40 C: crossover, margin, R-node pole
     - 27 C
     - 125 C
   * - PTAT (A1)
     - 16.9 kHz, 63.3 deg
     - 14.8 kHz, 65.8 deg
     - 13.4 kHz, 66.7 deg
   * - first CTAT (A2, node r1)
     - 39.5 kHz, 75.2 deg, 139 kHz
     - 30.6 kHz, 79.3 deg, 137 kHz
     - 22.4 kHz, 81.8 deg, 129 kHz
   * - second CTAT (A3, node sense)
     - 32.5 kHz, 74.2 deg, 83 kHz
     - 25.3 kHz, 78.8 deg, 83 kHz
     - 19.0 kHz, 81.5 deg, 79 kHz

Every R-node pole stays above twice its crossover at tt, ss_cold and ff_hot; the closest is the
sense node at ss_cold, -40 C (58.4 kHz against 26.4 kHz), which the larger A3 pair lowered from
101.6 kHz. Over the three corners the PTAT loop crosses at 11.1 to 21.1 kHz and the CTAT loops at
15.9 to 48.0 kHz. The lowest phase margin is 59.07 degrees (PTAT loop, ff_hot, -40 C).

Gain margins
------------

From the loops bench of the same CI run at each corner, in dB, at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - PTAT (A1)
     - 16.7, 17.9, 18.8
     - 17.3, 18.5, 19.3
     - 15.8, 17.1, 18.1
   * - first CTAT (A2)
     - 10.1, 11.8, 13.8
     - 10.2, 11.8, 13.8
     - 10.0, 11.7, 13.8
   * - second CTAT (A3)
     - 11.9, 13.5, 15.2
     - 12.9, 13.9, 15.4
     - 11.6, 13.2, 15.0

The CTAT loops have the least margin when cold, 9.99 dB (3.2 times) at the worst, against 12.9 dB
with the smaller A2 and A3: above the nulling zero of the larger Miller capacitors their loop gain
stays flat to the phase crossing. No large-signal aid is left whose gain these margins must bound.


Layout of bandgap_core
----------------------

``layout/bandgap_core.tcl`` places the kit's device generators in rows and joins them through
channels of metal3 tracks, with metal4 spines for the ports and for nets that reach more than one
channel (``make layout``, picture ``doc/bandgap_core.png`` from ``make plot``). From the top, the
rows are the degeneration array, copy row and cascode row of gp, then of g1 and of g2, the sink's
cascode and copy rows with their degeneration array, the R0, R1 and R2base array, the 156 leakage
replicas and the pnp array. The matching that DR1 and DR12 ask for is described in their rows.
The figures below are from the extracted layout unless a line says schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Figure
     - Run
   * - DRC (Magic and KLayout), LVS
     - no error, match
     - ``signoff run signoff/bandgap_core.toml``
   * - area
     - 546 × 721 um, 0.394 mm2
     - same run
   * - core_dvbe at 27 C
     - 72.56 to 72.66 mV, against 71.1 to 74.1
     - same run, tt, ss_cold and ff_hot
   * - planted fault, one Q1 unit on Q0's emitter
     - 80.89 to 80.99 mV, caught
     - same run
   * - wall time of that run
     - 1 min 36 s, 2 min 32 s of CPU
     - same run on two cores
   * - function_tt
     - 0.60204 V, schematic 0.60204 V
     - ``signoff sim signoff/bandgap.toml function --corner tt``
   * - settle, at -40 and 125 C
     - 198.2 and 173.9 us, schematic 198.6 and 173.2 us
     - ``signoff sim signoff/bandgap.toml startup --corner tt``
   * - VREF at the end of the startup record, at -40 and 125 C
     - 0.60181 and 0.60408 V, schematic 0.60181 and 0.60250 V
     - same bench

The extracted wire capacitance to ground is 0.56 pF on gp, 0.52 pF on g1, 0.36 pF on g2, 0.23 pF
on ve1, 0.32 pF on ve2 and 0.46 pF on iout, against the 20 to 30 fF that the schematic estimated
(``signoff extract signoff/bandgap_core.toml bandgap_core``). Magic books the junction of r1 in
the leakage replica twice, once at each device's drain and once as the whole node at one source,
so the extraction carries 57 um2 and 664 um of r1 junction against the schematic's 38 um2 and
443 um. The function bench at tt and 125 C reads 0.60404 V on the extraction and 0.60272 V on a
scratch copy whose extraction had the double count removed by hand (``signoff sim
signoff/bandgap.toml function --corner tt --at temp=125``), so most of the higher VREF at 125 C
comes from that booking and not from the drawn replica. No mismatch run has been made on the
extraction.
