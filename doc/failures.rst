Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that was made.
Every figure comes from the schematic unless the entry names the drawn core, and each entry names
the run that gave it.

Bias start-up shorted vbp to vbn at ss, -40 C
---------------------------------------------

The first start-up device of the beta multiplier pulled vbp down into vbn. At ss, -40 C and 1.62 V
the pfet diode needs vbp near 0.36 V while vbn sits near 0.69 V, so the start-up device conducted
backwards and held both nets together at 0.54 V with 12 nA in the multiplier. The start-up device
now drains from VDD into vbn, which has no such crossing.

Start-up pull-down too weak
---------------------------

With the pull-down of the start-up node at W=2 L=1 on vbn, the node stayed at 1.24 V at tt and the
start-up device fed the multiplier for ever. The pull-down is W=8 L=1, and the pull-up pfet is a
weak W=0.42 L=8 device.

Model check failure of a long pfet at ss, -40 C
-----------------------------------------------

A pfet_01v8 of W=0.42 L=20 stopped the simulation at ss, -40 C with a BSIM4 parameter check
error. L=8 is used instead. The runs of these three entries were operating points of bandgap_bias
alone in plain ngspice at tt, ss (-40 C, 1.62 V) and ff (125 C, 1.98 V).

Core optimised for flat current instead of flat output
------------------------------------------------------

The first sweep of R1 and R2 with ideal amplifiers minimised the drift of the output current and
gave R2 / R1 near 1.4 with 55 ppm/C left over. VREF is that current times a resistor of the same
kind, so its temperature coefficient cancels. With the string included the optimum moved to
R2 / R1 near 1.2 and the residual to 2 ppm/C (plain ngspice temperature sweeps of the kit's pnp
and resistors with ideal current sources, typical).

Tree leakage at 125 C
---------------------

With pass gates of W=5 each 64-way tree drew about 14 nA from its tap region at 125 C (plain
ngspice sweeps of the trim cells, ff, 1.98 V) through the
junctions of its devices. In the slope region this current adds to I2 and is multiplied by n at
the output, so VREF fell by 1.8% between 80 and 120 C (the core bench deck with ideal amplifiers
in plain ngspice, typical, and so for the rest of this entry and the next two). With
the slope tree at W=0.42 and the magnitude tree at W=1 the drop was still 2.7 mV at 125 C, 1.7 mV
of it from the slope tree (found by zeroing the junction areas of one tree at a time). The core now
carries 126 off devices of the slope tree's size on r1, which add the same leakage to I1, and the
magnitude tree is W=0.42 too; the nominal VREF then stays within 1.2 mV from -40 to 125 C.

Fractional mirror devices
-------------------------

A quarter-width pfet and nfet were meant to make n = 41/12 in both the n I1 source and the n I2
sink. Narrow devices carry less than their share, so n I2 and n I1 differed and the slope at code 32
moved by 200 uV/C. The narrow sink device was resized by simulation (W=2.9) against the n I1
side, together with the m IP device, for 0.600 V and near zero slope at code 32.

One mismatch sample taken for the nominal design
------------------------------------------------

The core was first tuned on the header of one mismatch sample, whose output at code 32 lies 30 mV
from that of the nominal design (0.601 V against 0.631 V). It was tuned again with mismatch off. The spread itself is reported by the trim bench as the untrimmed figures.

Loops unstable with the first amplifier
---------------------------------------

The first amplifier (0.5 uA tail, Miller capacitor of 40 um side) closed the PTAT loop at 220 kHz
with 10 degrees of margin and both CTAT loops near 0.7 MHz with negative margin
(``signoff sim signoff/bandgap.toml loops --corner tt``), because the CTAT
loop gain (the core's pfet transconductance times R1) is about ten times that of the PTAT loop and
the R-node poles sit near 100 kHz. The first stage was scaled down to a 25 nA tail and the CTAT
amplifiers got Miller capacitors of about 15 pF with a nulling resistor; every loop now has at least
54 degrees at every corner and temperature (``signoff run``). The cost is offset and slew, listed in the pending list.

Noise analysis aborted
----------------------

The noise bench aborted in its operating point with the default KLU solver
(``signoff sim signoff/bandgap.toml noise --corner tt``). The deck selects the
sparse solver before the analysis.

Settling after start-up and enable
----------------------------------

The rows settle and settle_enable are not met. Three attempts are recorded here.

#. Presets of gp, g1 and g2 from replica diodes were tried with ideal switches held to 20 us
   (plain ngspice, tt, 27 C, startup bench). The gate nets already reach within 0.25 V of their
   final values in about 12 us without them; what is slow is the charge of each Miller capacitor
   through its 25 nA tail. Held outputs let node_b of each amplifier drift to 0.23 V, and on release
   the outputs jumped to 1.3 V, so VREF was still at 0.29 V at 190 us. The presets were not built.
#. The bias kick released when the unit current was only about 1/16 of its final value, so the
   amplifier tails ran at 16% for tens of microseconds (plain ngspice, tt, 27 C). The start-up sense device (W=10 L=4) now
   holds the kick until most of the unit current flows, and a second device pulls vbp down during
   the kick. Start-up settling at tt fell from 159.5 us to 127.3 us (-40 C) and enable settling
   from 80.8 us to 57.3 us (``signoff sim`` of the startup and enable benches at tt).
#. A slew boost in the amplifier (an extra lvt pair with its own tail whose excess current, past
   about 25 mV of input, is mirrored into the first-stage output) settled A2 and A3 in 30 to 40 us,
   and the macro in 62.8 us at -40 C and 109.7 us at 125 C (``signoff sim`` of the
   startup bench at tt on a copy with the boost). A1's folding nodes
   still recharge through a few tens of nanoamperes after power-up. The boost was not taken into the
   design, because it still misses the row and was not checked at ss_cold and ff_hot.

Degenerated core 3% low at zero slope
-------------------------------------

With every copy group degenerated and each ratio a count of units, the core kept n = 24/7 near the
old 41/12 and came out at 0.582 V where its slope is zero, against 0.600 V before. The narrow
fractional devices of the old mirrors (W=3 and W=2.9) had carried copy errors that moved with
temperature, and the tuning to 0.600 V had absorbed them. The ratio is now n = 18/5 in both n I1
and n I2, Q2 takes 11 of the 14 units of IP so that IP + I1 falls about 130 ppm/K and the T ln T
balance of R2 / R1 = 1.21 holds, and R0 is 5.75 units for zero slope with m n = 6/14. The runs
were temperature sweeps of the core bench's circuit with ideal amplifiers and ideal 0.5 uA
cascode replicas in plain ngspice, typical, mismatch off.

Sink mirrors in triode at -40 C
-------------------------------

The first cascode replica of the sink took the bias block's 0.5 uA unit, which falls to 0.39 uA at
-40 C while the sink's degeneration rises to 0.2 V, so the sink's mirrors kept 70 mV of Vds and VREF
rose 0.8 mV over the last 15 C (nominal bow 10.2 ppm/C, ``signoff sim signoff/bandgap.toml core
--corner tt --samples 0``). The replica now carries I2/2 from five core g2 units over the sink's own
drop, so its drop follows the sink's at every temperature, and the mirrors keep 0.19 V at -40 C.
The nominal bow fell to 4.2 ppm/C (same command).

Leakage at 125 C with the degenerated core
------------------------------------------

With the larger devices of the degenerated core, VREF fell 0.28 mV between 110 and 125 C at tt and
0.21 mV at ff (temperature sweeps of the core bench's circuit in plain ngspice, mismatch off). Thirty
more devices in the leakage replica on r1 (156 against the slope tree's 126) leave VREF flat there
at both corners, and the nominal bow fell from 4.2 to 1.3 ppm/C (``signoff sim
signoff/bandgap.toml core --corner tt --samples 10``, nominal run of each sample).

Start-up slower with the degenerated core
-----------------------------------------

The degenerated legs need about 0.1 V more swing of their gate between no current and full current,
and A2 slews g1 at about 1.3 mV/us with its 25 nA first stage. At tt VREF reaches its final 0.602 V
only about 165 us after the supply ramp starts, so the function bench, which reads VREF from 140 to
150 us, reads 0.5918 V (``signoff sim signoff/bandgap.toml function --corner tt``, and the same deck
run to 600 us). The core is not changed for it; the amplifier's slew boost is the fix.

Design-value sweep off by millivolts
------------------------------------

The first temperature sweep that model/fit_trim.py ran to find the nominal die's flattest slope code
drove EN and the code pins straight from voltage sources. With the degenerated core its points
scattered by up to 5 mV (``make trim-values``, plain ngspice with the kit's compatibility mode), and
one operating point per temperature landed on a second solution 3.5 mV low below -25 C. Driven
through 10 kohm, as the trim bench and the tester drive them, the same sweep is smooth and agrees
with the trim bench's own sweep at tt to the microvolt, and the fit finds +1.10 codes. The old core
gave a smooth sweep with straight sources, so the cause of the scatter was not found.

Amplifier offset bounded by the first-stage mirror
--------------------------------------------------

The amplifier bench over 20 samples gives 1.19 mV (A1 size) and 1.07 mV (A2/A3 size) at tt,
27 C (``signoff sim signoff/bandgap.toml amp_offset --corner tt --samples 20``). By Pelgrom
arithmetic the pairs give 0.17 and 0.32 mV; the nfet mirror (W=1 L=20, two in series, 22 nA,
gm/Id 16) gives about 0.67 mV and the folding pfets (W=4 L=20, four in series, 34 nA, gm/Id 11)
about 0.43 mV. Three larger first stages were tried on a copy of the amplifier in plain ngspice
runs of the macro, typical and both extremes; none was taken into the schematic.

#. Long strongly inverted loads (L up to 480 um) with the mirror gate driven by an lvt follower.
   The loads' transit frequency is a few kilohertz, so the follower loop rang at 100 kHz
   (node_a 23 dB above its low-frequency level) and the PTAT loop fell to 24 degrees at tt.
#. Pairs of L=20, folding pfets of W=40 (A1) and W=4.4 (A2, A3), L=160, from vbp, an A1 first
   stage six times larger with a 15.5 pF Miller capacitor, mirror W=4 (A1) and W=1 (A2, A3),
   L=40. With a 4000 um2 pair A1 reached 0.141 mV at tt, 27 C and 0.186 mV at ff, 125 C over 20
   samples, with the PTAT loop at 65 to 69 degrees; A2 and A3 stayed at 0.44 mV with 600 um2
   pairs, and 0.31 mV with 1000 um2 pairs and a first stage a quarter larger cost pm_ctat2 40
   to 55 degrees. The folding gates add about eight times the present
   capacitance to vbp, whose settling then starves the folding nodes: neither the startup nor
   the enable record settled within its length at tt.
#. The same with the tail mirrored from a vbp-biased reference so that the folding current
   tracks it: the operating point at ss, -40 C fell into a state with VREF at 1.12 V.

At the A2 and A3 transconductance that the CTAT loops allow (about 0.4 uS), a mirror whose
pole lies above the loop crossover carries at least 0.1 to 0.2 mV of offset whatever its size,
because its own gate capacitance sets both its speed and its area. Meeting 0.35 mV needs the
conversion to a single output at microampere currents (a fully differential first stage with
common-mode feedback) or a faster vbp with tracking bias for large folding sources.

Four more first stages were tried with stiff loads: the folding pfets and the nfet sinks as series
stacks of L=20 units on diodes local to the amplifier, with the pfet cascode gate on the folding
gate and the nfet cascode gate on the sink gate. The runs were plain ngspice runs of the
amp_offset, loops and startup decks on a copy of the amplifier, with the kit headers and the
start-up file that signoff writes; on the present amplifier they give the same figures as signoff
(pm_ptat 54.02 degrees at ff, -40 C, settle 166.3 us at ss, -40 C). Offsets are over 20 samples at
tt, 27 C only, margins at ff, -40 C. None was taken into the schematic.

4. A fully differential first stage: a dummy output stage on node_a with its own Miller
   capacitor, and a common-mode feedback from out and the dummy output to the tail. The loops held
   but the offset did not (first row of the table). Wherever the feedback's tail range did not
   cover twice the difference of the folding and sink currents, the operating point latched with
   node_a at a rail.
5. An active mirror: the dummy stage removed, and the feedback compares node_a with vbp and drives
   the tail through a W=1 L=2 diode. The A2-size amplifier is then a plain integrator up to
   100 kHz (-90.9 degrees at 31.6 kHz, tt, 27 C), so the mirror pole leaves the loops without any
   offset cost. With 24 and 30-unit stacks the offset and the margins held (third row), with the
   PTAT loop crossing at only 8.4 kHz, but the startup deck did not settle within its record at
   tt, 27 C.
6. A larger A1 pair at the same current, on the active mirror of attempt 5. The model's drain
   charge of the pair (40/60 partition) acts as a gate-to-drain transcapacitance of roughly 3 pF
   for 4000 um2, which puts a right-half-plane zero near 30 to 40 kHz at 15 nA per side: with a
   4000 um2 pair the A1-size amplifier reached -168 degrees at 31.6 kHz (tt, 27 C), and with
   3000 um2 pm_ptat fell to 30 degrees (second row of the table). The zero scales with the
   pair's gm over its area, so a larger A1 pair needs a proportionally larger A1 current and
   Miller capacitor. Scaling the loads with wpair through W or L expressions did not keep the
   current ratios (a copy five times wider carried 2.3 to 6.8 times the current, through
   narrow-width, bin and length effects).
7. Shorter stacks for start-up, with 900 um2 A2 and A3 pairs (fourth row). A 24-unit pfet stack
   (W=2) that settles at 17 nA reaches its current only about 100 us after its gate is released
   at ss, -40 C (the stack alone in plain ngspice), because its inner nodes charge from VDD through the partly-on units
   above them; in the startup deck the folding nodes stayed collapsed until about 90 us. A
   pull-down of the folding gate during the supply ramp (a capacitor from VDD, discharged from
   vbn once the bias runs) brought the stacks up within 10 to 25 us, but the output then slews
   at 0.5 to 1 mV/us: node_b's current is bounded by the sink current below and the folding
   current above, and a folding node collapses while the input is far from balance.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pairs (um2)
     - Stacks (pfet, nfet units)
     - Offset A1, A2/A3 (mV)
     - Phase margin ptat, ctat1, ctat2 (deg)
     - Gain margin (dB)
     - Startup deck
   * - 4
     - 2000, 600
     - 24, 30
     - 0.217, 0.345
     - 57.3, 64.9, 58.3
     - 7.8, 8.8, 9.6
     - not settled at ss, -40 C
   * - 6
     - 3000, 600
     - 16, 20
     - 0.182, 0.355
     - 29.8, 63.4, 55.6
     - 4.1, 6.0, 8.4
     - not settled at tt
   * - 5
     - 3000, 600
     - 24, 30
     - 0.186, 0.279
     - 70.7, 74.1, 67.9
     - 14.6, 9.3, 11.2
     - not settled at tt
   * - 7
     - 4000, 900
     - 12, 15
     - not run
     - 39.7, 56.2, 49.1
     - 6.4, 8.6, 10.0
     - not settled at tt

With mismatch on one device group at a time (attempt 6, 16 and 20-unit stacks), the pair gave
0.163 and 0.328 mV, the pfet stacks 0.079 and 0.114 mV, the nfet stacks 0.055 mV and all other
devices 0.010 and 0.013 mV. Over the 20 draws the 600 um2 pair alone gave 0.30 to 0.33 mV,
depending on the netlist's draw order, which leaves at most about 0.1 mV for the loads of A2 and
A3. At the transconductance the CTAT loops allow, the load share falls only with the square root
of the first-stage current at a given stack length, and a longer stack starts more slowly.
A core whose gate-to-node gain is three times lower would let the CTAT amplifiers run at about
three times the transconductance (some 1.2 uS) with the same Miller capacitors, which lowers the
load share by the square root of three and allows pairs about three times larger for the same
ratio of the pair's zero to the crossover.

Gain margin of the CTAT loops
-----------------------------

The loops bench now prints each loop's gain margin. With the present amplifier the first CTAT
loop has 3.0 dB and the second 5.8 dB at ff, -40 C, where the phase reaches -180 degrees near
350 kHz (``signoff sim signoff/bandgap.toml loops --corner ff_hot --at temp=-40``). The 20-unit
nulling resistor puts a zero near 40 to 50 kHz that holds the loop gain flat above the
crossover. A slew boost whose describing-function gain stays below these margins may add at
most about 0.4 times the first-stage transconductance, a few nanoamperes, so no boost was built.
With 12 units on the present amplifier the CTAT margins rose to 7.6 and 9.5 dB at ff, -40 C and
pm_ptat fell to 52.6 degrees; with 10 units on the larger first stage above they reached 10.7 dB
but pm_ctat2 fell to 46 degrees (plain ngspice runs of the loops deck on a copy of the amplifier).

Every point of the temperature sweeps fell back to gmin stepping
----------------------------------------------------------------

Under ``ngbehavior=hsa``, which signoff sets, ngspice solves every point of a ``dc temp`` sweep as a
new operating point from the initial junction voltages and the nodesets, not from the point before.
From that cold start Newton fails on this macro: the three loops drive their amplifier outputs from
rail to rail on successive iterations, so each point took dynamic and then true gmin stepping, about
4 s a point. The trim bench at tt took 5 min 0 s and the core bench 7 min 0 s
(``taskset -c 4,5 signoff sim signoff/bandgap.toml trim --corner tt --samples 0``, and ``core``),
and ``dc temp 27 27.3 0.1`` on the core bench deck still took gmin stepping at all four points.

Each sweep now runs as a chain of short decks (``benches/sweep.py``). The first deck starts from the
27 C point and each later one from the last solution of the deck before it, through a ``.nodeset``
on every net of the bench and the leaf cells. No point lies more than 25 C from the solution it
starts from. A deck whose codes may differ from those of its start sets no nodeset on the nets at a
rail, because a code change flips them. With them set, the point after the slope code took gmin
stepping at ss_cold. Only the first operating point of each bench run still takes gmin stepping.
The trim bench at tt takes 1 min 18 s and the core bench 53 s. No sweep point of the trim bench
takes gmin stepping at tt, ss_cold or ff_hot or in mismatch samples 1 and 2 at tt, and none of the
core bench at tt or in those two samples.

Started close to the solution, Newton meets the default tolerance (reltol 1e-3) while VREF is still
up to 0.49 mV away from it, because the loops pull every node along by less than 0.6 mV per
iteration near the end. The benches' decks therefore run at reltol and vntol 1e-7. The chained
sweeps then agree with the gmin-stepped ones within 0.15 uV in VREF for the trim bench and 0.12 uV
for the core bench at tt, and within 0.19 uV for the trim bench in mismatch samples 1 and 2 at tt
(schematic).

Sweeps six times slower with the degenerated core
-------------------------------------------------

With the degenerated core the trim bench took 600 s of CPU time per sample at tt (``signoff sim
signoff/bandgap.toml trim --corner tt --samples 2 --schematic``, 1201 s of user time), which would
put the trim rows alone over the CI budget. Profiling one chain deck under ``ngbehavior=hsa``
showed that the cost was neither the larger netlist nor the iteration count: with all 1283 net
voltages of the last solution as nodesets, each Newton iteration took 330 ms, against 1.35 ms with
none, because ngspice treats every nodeset node on every iteration until the point converges. Most
of those nets were the inner nodes of unit chains (the core's res_high_po networks, the nulling
resistors) and of the tap regions, which are linear and follow from the rest. The decks now set
nodesets only on the other nets, about 120 on the macro, and the same 20-point sweep took 14 s
against 85 s. The sweeps of several code sets also share one chain of decks. A reach of 100 C
upward, which point-by-point runs of the trim deck at tt allowed, put the trim_high bench at
ss_cold on false solutions from 65 C up after gmin stepping (``make crossings``), so every segment
still starts within 25 C of its solution. With the unit chains and the tap regions left out (the
amplifiers' nulling-resistor nodes still set), the same command took 242 s per sample and gave the
same drift within 0.001 ppm/C. With those nodes left out too, the core bench takes 112 s per sample
on the extracted core (``signoff sim signoff/bandgap.toml core --corner tt --samples 2``).

Supply rejection through the PTAT amplifier
-------------------------------------------

Row psrr is 39.8 dB at ss_cold against 45. Ac runs of the psrr deck at ss_cold (plain ngspice with
signoff's header) put the ripple at iout and string_top (-39.3 and -40.3 dB) while the emitters
stay quiet (VBE -60.8 dB). The source-to-gate ripple of the PTAT mirrors, VDD minus gp, is
-50.1 dB, against -70.4 and -66.9 dB for g1 and g2, and A1's input error is -52.0 dB: A1's output
does not follow VDD at 1 kHz, so IP is modulated and reaches VREF through the m IP copy. With A1
replaced by a behavioural amplifier whose output follows VDD the row reads 54.5 dB, and with one
whose output follows ground 30.2 dB. A Miller capacitor of wcap 90 (about 16 pF) on A1, whose
second stage is a pfet, gives 53.1 dB at ss_cold and 70.2 dB at tt, but moves the PTAT crossover
from 17 to 31 kHz down to 2.7 to 4.9 kHz. It is not taken in, because settling is already too slow;
it comes back with the slew boost.

Degenerated copy groups held back by the start-up
-------------------------------------------------

A core with every copy group degenerated by res_high_po units was drawn up on a branch: pfet copy
units of W=30 or 48, L=10 with source networks of nine units to VDD, NMOS sink units of W=12 L=12
with their own networks, n = 18/5 in both n I1 and n I2, the core's cascodes on replicas of their
own, and the start-up sense built like a core leg. With ideal amplifiers its nominal bow fell to
1.3 ppm/C (core bench at tt). With the real amplifiers the degenerated legs need about 0.1 V more
gate swing, and A2 slews g1 at about 1.3 mV/us, so VREF reached its final value only about 165 us
after the supply ramp at tt. The function bench then read 0.5919 V at tt and 0.2558 V at ss_cold
at 140 to 150 us (``signoff sim signoff/bandgap.toml function`` at each corner), and the branch was
held back. Once the function bench read VREF settled, at 290 to 300 us (next note), the same core
read 0.6020 V at tt and 0.6026 V at ss_cold, and it was merged with its core bench running the
one-insertion procedure through the sweep chains. Its slow start-up stays under rows settle and
settle_enable.

Function bench read VREF before it settled
------------------------------------------

The function bench averaged VREF from 140 to 150 us after the supply ramp, while settling at
ss_cold takes 166 us, so it read 0.5968 V at ss_cold where the operating point gives 0.6033 V
(``signoff run`` and the psrr bench's operating point). The bench now runs to 300 us and reads from
290 to 300 us, because rows function and function_tt judge the settled output; rows settle and
settle_enable judge the time.

Cascode stubs on their own gates
--------------------------------

The first extraction of the drawn core shorted vcp to the drains of the gp copies and vcn to iout
(``signoff extract signoff/bandgap_core.toml bandgap_core``). The layout script halved the channel
length of the L=1 cascodes in integer arithmetic, so the stub of each cascode's source landed on
its gate stub. The script now halves in floating point, and the extraction matches the schematic.

Latch-up distance in the tall copy units
----------------------------------------

The first DRC of the drawn core found 428 places of pfet diffusion and 330 of nfet diffusion more
than 15 um from a tap (Magic's LU.2 and LU.3, ``signoff run signoff/bandgap_core.toml --only
drc,lvs``), because the W=48 and W=24 units had a tap strip above them only. Each copy and cascode
row now has a tap finger between every two units, at a unit pitch of 13 um for the pfet rows and
15 um for the sink. The same run found metal2 narrower than via2, metal4 covering half of the
via3 at each falling stub and spines under the least metal4 area. Each via now has pads of its
own.

Amplifier offset with the degenerated core
------------------------------------------

With the degenerated core the loops bench gave crossovers of 5 to 12 kHz (PTAT) and 8 to 28 kHz
(CTAT), phase margins of at least 72 degrees and gain margins of 12.4 to 18.6 dB at tt, ss_cold
and ff_hot (``signoff sim signoff/bandgap.toml loops --corner tt``, ``ss_cold``, ``ff_hot``), so
the first stage was doubled. Before each run the offset was itemized by device group: the
input-referred change for 1 mV on the gate of each device, from an operating point of the
amplifier bench, times that device's Pelgrom sigma (plain ngspice with signoff's header, typical,
27 C). The old stage gave 0.90 and 0.85 mV this way (mirror 0.70, folding sources 0.47, pair 0.32
and 0.17 mV), against 1.18 and 1.00 mV over 20 samples.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pairs (um2)
     - Folding sources, mirror (each side)
     - Pelgrom sigma A1, A2/A3 (mV)
     - Result
   * - 8
     - 4000, 800
     - 4 units W=8 from vbp, 8 units W=0.5
     - 0.30, 0.39 (folding 0.25, mirror 0.11)
     - taken in, see below
   * - 9
     - 4000, 800
     - 16 units W=4 from a local diode, 8 units W=0.5
     - 0.19, 0.31 (folding 0.08, mirror 0.11)
     - VREF stuck at 0.08 V at tt, 125 C

In attempt 9 the local diode's net carries about 20 pF of gate and follows VDD up during the
supply ramp. Its 56 nA reference pulls it down at about 3 mV/us, so the folding sources were
still starved 120 us after the ramp and the loops latched (startup deck at tt, 125 C, plain
ngspice on the signoff run's deck). A strongly inverted folding source needs a start-up
pull-down of its gate net before it can be used.

Attempt 8 is in the schematic: a 56 nA tail, folding sources of 58 nA from vbp, a mirror of
W/L 1/320 at 30 nA, pairs of 4000 um2 (A1) and 800 um2 (A2, A3), and a Miller capacitor of
wcap 60 on A1. Over 20 samples it gives 0.34 to 0.40 mV (A1) and 0.34 to 0.38 mV (A2/A3) at
-40, 27 and 125 C of tt, ss_cold and ff_hot (``signoff sim signoff/bandgap.toml amp_offset
--corner tt --samples 20``, and the other two corners). Both rows are still missed. The folding
sources from vbp run at gm/Id near 10, which leaves them the largest share.

Supply rejection with a larger A1 Miller capacitor
--------------------------------------------------

With wcap 60 on A1 (about 7 pF) and the doubled first stage, row psrr reads 58.9 dB at tt and
63.0 dB at ss_cold (``signoff sim signoff/bandgap.toml psrr --corner tt``, ``ss_cold``). The PTAT
loop then crosses at 5.9 to 6.7 kHz at tt, below the 30 to 80 kHz of the loop budget.

Slew boost limited by the gain margin
-------------------------------------

A boost was built into each amplifier: a W=10 L=1 lvt pair with a 0.25 uA tail, whose drain
currents are copied against a threshold of 0.7 of the tail (about 25 mV of input) and whose
excess, at most about 76 nA, pulls node_b down or pushes it up. Its describing-function gain
is at most about 2 x 76 nA / (pi x 25 mV), 1.9 uS, against about 0.9 uS of first-stage
transconductance and a CTAT gain margin of 12.9 dB (4.4 times) at tt, -40 C. The startup bench
settles in 161.8 us at -40 C and 201.2 us at 125 C at tt, against 179.6 and more than 220 us
without the boost and 198.5 and 173.2 us with the old first stage (``signoff sim
signoff/bandgap.toml startup --corner tt``). A boost that the gain margin allows adds less
current than the 56 nA tail, so the CTAT Miller capacitors of about 16 pF still slew at a few
millivolts per microsecond. Settling needs either smaller Miller capacitors with a faster second
stage (the phase crossing near 150 to 220 kHz is the second-stage pole on the core's gate nets)
or a boost that is switched off once the loops are near balance.

Leakage replica booked twice on the extraction
----------------------------------------------

The first extraction of the drawn core read VREF 1.6 mV high at 125 C at tt (0.60404 V against
0.60250 V on the schematic, ``signoff sim signoff/bandgap.toml function --corner tt --at
temp=125``). Each of the 156 devices of the leakage replica had its drain and source on r1, and
Magic gave every drain its own 0.12 um2 while it also gave the first device's source the whole
diffusion of r1, drains included (57 um2 against 38 um2). The replica's sources now sit on a net of
their own, lk, which floats as the inner nodes of the slope tree do, so the off channel carries the
source junctions' leakage to r1 as before. The extraction now books 0.1218 um2 on each side of each
device, and the same command reads 0.60215 V on the extraction and on the schematic (with the
present amplifier).

With its sources floating, each replica device carries less than two junctions' leakage, and the
core bench's nominal bow rose from 1.24 to 3.63 ppm/C at tt (``signoff sim signoff/bandgap.toml
core --corner tt --schematic --samples 0``). The same command gave 6.56, 1.55 and 12.18 ppm/C with
126, 192 and 312 devices, so the replica is now 192 devices, and ff_hot gives 1.84 ppm/C.

Folding sources on a local diode with a start-up pull-down
----------------------------------------------------------

Attempt 10 takes up attempt 9 with a gate net that can neither stay high nor be slow. Each
amplifier's folding sources are 16-unit stacks of W=4 L=20 (W/L 1/80, strongly inverted) on a
local net, fold_gate. A short diode of two such units, eight times a folding source's W/L, sets
the net from a 0.6 uA copy of the bias (W=2.4 L=4 on vbn), so the folding sources carry about
75 nA and the net's 23 pF of gate has a time constant of a few microseconds. After the supply
ramp the net sits near VDD; a pfet (W=1 L=0.5) pulls it down until a sense device on the same
gate (W=0.5 L=20, twice a folding source) carries the 150 nA of its threshold (W=1.2 L=8 on
vbn), and then turns off. The diode's own mismatch is common to both sides. By Pelgrom
arithmetic A1 gets 0.19 mV (pair 0.12, folding sources 0.09, mirror 0.11) and A2 and A3
0.31 mV (pair 0.28).

Over 20 samples (``signoff sim signoff/bandgap.toml amp_offset --corner tt --samples 20``, and
``ss_cold`` and ``ff_hot``):

.. list-table::
   :header-rows: 1

   * - Corner
     - A1 at -40, 27, 125 C (mV)
     - A2/A3 at -40, 27, 125 C (mV)
   * - tt
     - 0.231, 0.243, 0.204
     - 0.274, 0.287, 0.291
   * - ss_cold
     - 0.233, 0.247, 0.197
     - 0.272, 0.290, 0.293
   * - ff_hot
     - 0.225, 0.234, 0.206
     - 0.270, 0.280, 0.287

Row offset_a23 is met at every corner; offset_a1 is still missed by up to 24%. The macro now
starts at tt, 125 C, where attempt 9 latched, but it settles later: the startup bench reads
188.1 us at tt, -40 C and has not settled when its 220 us record ends at 125 C (VREF 0.6055 V
against about 0.604 V; ``signoff sim signoff/bandgap.toml startup --corner tt``). At ss_cold
it has not settled when the record ends at either temperature, and at ff_hot it reads 139.5 and
170.1 us (``--corner ss_cold``, ``ff_hot``). At 125 C the
inputs sit at about 0.45 V and the tail node at about 0.28 V. While fold_gate comes down, the
folding nodes fall to the tail node, so the 4000 um2 pair works in triode and its channel
capacitance, tens of picofarads, loads fold_a and fold_b. They then rise at about 2 mV/us and
reach their operating point only about 130 us after the ramp (plain ngspice on a copy of the
startup deck at tt, 125 C with the amplifier's nodes saved). Moving the sense threshold from
about 60 to 150 nA did not change the startup bench's figures, and a sense device stacked like
the folding sources gave 192.7 us at -40 C and no settling at 125 C.

Settling traced to the gate nets and the PTAT loop
--------------------------------------------------

A copy of the startup deck at tt, -40 C, run in plain ngspice on the signoff run's deck with the
gate nets, the emitters, the R-nodes and each amplifier's node_b saved, shows three delays. The
gate nets follow VDD up during the ramp, and each amplifier's 2 uA output sink pulls its net
(about 38 pF of core gates) down at about 50 mV/us, so the core conducts only at 31.6 us. The
kick into ve1 then holds VBE ahead of vn, A1 drives gp to 0.445 V against its final 0.526 V,
and the PTAT loop, which crosses at 5 to 9 kHz, brings it back at 1 to 2 mV/us with 10 to 25 mV
at A1's input, below the boost's threshold. Meanwhile A2 and A3 slew g1 and g2 at about
5 mV/us, and r1 follows at about 25 mV/us. Each attempt below changed a copy of the netlists and
ran the same way with a record of 150 us. VREF's error is read against the settled 0.60191 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change against the merged design
     - Core conducts (us)
     - Lowest gp after 35 us (V)
     - VREF error at 100 and 130 us (mV)
   * - merged
     - none (record of 220 us, settles at 162.9 us)
     - 31.6
     - 0.445
     - +59.1, +8.3
   * - 11
     - gate nets pulled down by 4 uA each while the start-up sense sees no core current
     - 23.8
     - 0.465
     - +46.1, +6.5
   * - 12
     - A1 Miller capacitor wcap 30 instead of 60
     - 31.0
     - 0.251
     - -11.7, -6.1
   * - 13
     - 11, with the boost's output four times larger (about 300 nA past 25 mV)
     - 23.8
     - 0.434
     - +24.7, +3.0
   * - 14
     - 11, with the boost's output eight times larger (about 600 nA past 25 mV)
     - 23.9
     - 0.368
     - limit cycle
   * - 15
     - 11, with the boost's threshold at 0.9 of its tail and twelve output copies
     - 23.9
     - 0.425
     - +46.5, +8.3
   * - 16
     - 15, with A1 at wcap 40
     - 23.8
     - 0.225
     - -11.7, +4.6
   * - 17
     - 15, with every output sink at 0.5 uA
     - 24.8
     - 0.346
     - +402, +66
   * - 18
     - 15, with only A1's output sink at 0.5 uA
     - 23.9
     - 0.349
     - +190, +20.9
   * - 19
     - 11, without the kick into ve1
     - 23.9
     - 0.488
     - +18.4, +2.2
   * - 20
     - 19, with attempt 15's boost
     - 23.9
     - 0.481
     - +26.9, +6.1
   * - 21
     - 19, with A1 at wcap 30
     - 23.9
     - 0.344
     - +14.2, +1.0 (rings with a period of about 40 us)
   * - 22
     - 21, with attempt 15's boost
     - 23.8
     - 0.150
     - +30.8, +9.9

In attempt 14 g1 and g2 swing 64 mV peak to peak with a period of 3.3 us, and VREF 158 mV. This
is the limit cycle that the design review foresaw for a boost above the gain margin: 600 nA past
25 mV bounds the describing-function gain at about 15 uS, against about 0.9 uS of first stage and
a CTAT gain margin of 4.4 times.
Attempt 13 (about 7.7 uS by the same bound) did not oscillate at tt, -40 C, but it breaks the
budget's rule and was not taken. A larger boost settles the CTAT loops by about 45 us but leaves
the PTAT tail, whose input error stays below any threshold the rule allows. A smaller A1 Miller
capacitor speeds the PTAT loop but lets gp wind far below its operating point: A1's node_b
overshoots and turns the output pfet off, and gp then falls at the sink's rate. Weaker output
sinks make that windup worse.

Attempt 19 came closest, but without the kick into ve1 the macro latched after the EN pulse, with
VREF at 0.146 V at tt, -40 C and 0.097 V at ff, -40 C (``signoff sim signoff/bandgap.toml enable
--corner tt``, ``ff_hot``). With both kicks (attempt 11 in bandgap_bias) the startup bench read
159.8 and 200.6 us at tt, -40 and 125 C, against 162.9 and 201.3 us without the gate-net kick
(``signoff sim signoff/bandgap.toml startup --corner tt``), and the enable bench 113.3 us at tt,
-40 C against 109.8 us (``enable --corner tt``, and the same deck in plain ngspice with the
merged bias cell). The gate-net kick was therefore not taken in. Rows settle and settle_enable
need a PTAT loop that neither winds up nor crawls: a crossover inside the budget's 30 to 80 kHz
with an output stage that cannot cut off during the slew, and the CTAT amplifiers' slewing is
only the second term.

Folding nodes starved during start-up
-------------------------------------

The same kind of run (plain ngspice on the signoff run's startup deck at tt, -40 C, with A1's
internal nodes saved) shows that the PTAT loop is held back inside A1's first stage. Until the core
conducts, VBE leads vn by up to 0.7 V, so A1's pair steers its whole 56 nA tail into fold_a while
the folding sources, whose gate net is still settling, supply less. fold_a falls onto the tail
node, the 4000 um2 device works in triode, and its channel (about 17 pF) loads fold_a, which then
rises at about 1 mV/us and passes 1.4 V only at 91 us. Until then the cascode M6 and the mirror
are off (node_a at 0.33 V against 0.89 V), and node_b is held only by the boost. node_b itself
stayed within about 0.1 V of its operating level, so the output pfet was not cut off by node_b:
gp wound past its operating point because A1 could not turn round while its mirror was starved,
and a clamp on node_b alone would not have changed that.

Attempt 23 clamped both folding nodes of every amplifier with an lvt nfet diode (W=1 L=4) from VDD.
The clamp holds each node at VDD less the lvt threshold with its body effect, about 1.13 V at tt,
-40 C. That is above the pair's triode edge (the tail node reaches about 0.47 V) and 0.37 V below
the node's operating level of 1.50 V, where the clamp is off. In the plain run fold_a passes 1.4 V
at 50 us and node_a 0.8 V at 65 us, against 91 and 103 us without the clamp. On the amplifier bench
at tt the clamp moves the systematic offset at 125 C by 12 uV (A1) and 30 uV (A2/A3), lowers the
gain at 125 C from 125.0 to 111.1 dB (A1) and from 113.2 to 107.4 dB (A2/A3), and adds 8 nA of
supply current (``signoff sim signoff/bandgap.toml amp --corner tt`` with and without the clamp).

At ff, 125 C and 1.62 V, however, that clamp conducts at the operating point: the line bench read
VREF 0.60399 V at 1.62 V against 0.60215 V without the clamp, and row line 2.56 mV at ff_hot
(``signoff sim signoff/bandgap.toml line --corner ff_hot``; 0.08 mV in the CI run of commit
aca0bf7). The clamp's source sits lower at the low supply, so its body effect is smaller, and the
lvt threshold is lowest at ff and 125 C. Attempt 32 makes the clamp five times weaker (W=0.42 L=8),
which leaves 0.60264 V at 1.62 V (plain runs of the line deck at ff_hot) and is in the schematic.
With it the amplifier bench meets its rows at tt and ff_hot, and at tt, 125 C it moves the
systematic offset by 5 uV (A1) and 6 uV (A2/A3) and the gain to 119.0 and 111.4 dB (``signoff sim
signoff/bandgap.toml amp --corner tt``, ``ff_hot``); row psrr reads 54.7 dB at ss_cold and row idd
40.2 uA at tt, as before, and the loops bench at ff_hot gives pm_ptat, pm_ctat1 and pm_ctat2 of at
least 71.1, 59.9 and 51.2 degrees (``psrr --corner ss_cold``, ``supply --corner tt``, ``loops
--corner ff_hot``). The trim, noise and offset benches have not been run with either clamp; row
function reads 0.6019 V at ff_hot (``function --corner ff_hot``), and the same bench at tt had not
finished after 20 minutes when it was stopped, so it gave no figure.

Attempts 24 to 31 were plain ngspice runs of the same deck on copies of the netlists with attempt
23's clamp, each with a record of 150 us (120 us for attempt 24 and for attempt 26 at -40 C), and
their settling times are read against the final VREF of the signoff run at the same temperature
(0.60204 V at -40 C, 0.60256 V at 125 C) with the same 0.1% band.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Settle at tt, -40 and 125 C (us)
     - Other corners (us)
     - Run
   * - 23
     - lvt diode clamps on both folding nodes of each amplifier
     - 148.6, 144.7 (188.1 and not settled before)
     - ss_cold 185.5, 164.3; ff_hot 111.6, 122.2; enable tt 119.7, 122.0; enable ss_cold
       159.6, 149.5; enable ff_hot 80.7, 92.3
     - ``signoff sim signoff/bandgap.toml startup --corner tt``, ``ss_cold``, ``ff_hot``, and
       ``enable`` at each corner
   * - 24
     - 23, with the tail held off by a series nfet until fold_sense releases
     - not settled (+4.3 mV at 120 us, against +4.7 mV with 23 alone), not run
     - not run
     - plain
   * - 25
     - 23, with A1 at wcap 40
     - 131.0, 140.6
     - loops bench: pm_ptat 48.4 degrees at ff_hot, -40 C
     - plain; ``signoff sim signoff/bandgap.toml loops --corner tt``, ``ff_hot``
   * - 26
     - 23, with A1 at wcap 30
     - not settled (-3.5 mV at 120 us, ringing with a period of about 40 us), 149.4
     - not run
     - plain
   * - 27
     - 25, with a pull-down on each gate net (nfet W=0.42 L=16, about 5 uA) until a sense
       replica of that net's core units carries a threshold set by a bias unit
     - 136.1, 141.1
     - not run
     - plain
   * - 28
     - 27, with the CTAT senses' thresholds set by resistors (9 units of res_high_po W=0.35
       L=100) into ratioed inverters
     - 136.3, 141.2
     - not run
     - plain
   * - 29
     - 28, with node_b of each amplifier held on a replica of its output pfet (W=2 L=1 at
       0.2 uA) through an lvt switch until the release
     - 135.6, not run
     - not run
     - plain
   * - 30
     - 29, without the kick into ve1
     - 130.5, not run
     - not run
     - plain
   * - 31
     - 23, with fold_gate pulled down by an nfet (W=0.42 L=4) from an inverter on fold_sense and
       the sense threshold doubled (MFT W=2.4)
     - not settled (fold_gate in a relaxation oscillation for the whole record, VREF +3.8 mV at
       150 us), not run
     - not run
     - plain
   * - 32
     - 23, with the clamps five times weaker (W=0.42 L=8)
     - 150.6, 154.2
     - ss_cold 188.3, 187.1; ff_hot 112.4, 121.9; enable tt 119.6, 99.5; enable ss_cold
       159.4, 124.1; enable ff_hot 80.6, 71.9
     - ``signoff sim signoff/bandgap.toml startup --corner tt``, ``ss_cold``, ``ff_hot``, and
       ``enable`` at each corner

Either clamp shortens start-up at every corner and lets the startup bench settle inside its record
at tt, 125 C and at ss_cold. Attempt 23's clamp lengthened enable settling at tt, 125 C from 108.5
to 122.0 us and at ff_hot from 79.8 and 88.8 to 80.7 and 92.3 us: after the EN pulse VREF
approached from below with a time constant of about 20 us (plain runs of the enable deck at tt,
125 C: 116.1 us after the edge with that clamp, 107.0 us without and 97.2 us with attempt 32's).

What still holds the loops back, from the saved nodes of these runs:

- The folding current itself. fold_gate approaches its final 0.332 V only slowly at tt, -40 C
  (0.38 V at 30 us, 0.355 V at 45 us), because below about 1 V only the 0.6 uA reference of its
  diode pulls the 23 pF down; the pull-down pfet, a source follower, stops about a threshold above
  fold_sense. Until about 45 us the folding current is below the tail current, so with attempts 29
  and 30 both folding nodes of A1 sit on the clamp (about 1.17 V), M6 and M7 stay off and the
  mirror stays off. A stronger pull-down released by the same sense (attempt 31) oscillates,
  because the sense does not reach a doubled threshold at the settled gate voltage.
- The PTAT loop's phase crosses -180 degrees at 45 to 67 kHz (loops bench at tt and ff_hot), so
  no A1 Miller capacitor puts its crossover in the 30 to 80 kHz of the loop budget with 50 degrees
  of margin: wcap 40 gives 12.5 to 18.6 kHz and misses row pm_ptat at ff_hot, -40 C.
- The Miller capacitors' own charge. Pulling the gate nets down quickly (attempts 27 and 28) brings
  all three to 0.65 V by 15 us against 1.49 V, but it drags each amplifier's node_b down through
  its Miller capacitor (A2's to 0.62 V against 0.673 V), so the output pfet then pushes against the
  pull-down. The capacitor's voltage still has to move by its whole start-up swing: for A2 at tt,
  -40 C about 0.24 V on 16 pF, 3.9 pC, which a first stage and boost of at most about 132 nA
  deliver in no less than 30 us. With node_b held on its replica (attempt 29) g1 and g2 reach their
  operating points at 45 to 50 us instead of 55 to 60 us, and the PTAT loop is then the slow term.
- A threshold from the bias unit cannot release the CTAT nets near their operating points. Per core
  unit, I1 is 0.545 uA at -40 C and 0.301 uA at 125 C and I2 0.229 and 0.126 uA (tt), while the
  bias unit rises with temperature, so a threshold at half the sensed current at 125 C is under a
  fifth of it at -40 C and releases g1 about 0.15 V above its operating point. The resistor
  thresholds of attempt 28 follow the CTAT currents better but released g1 at 0.58 V against
  0.485 V.

Attempt 32 was merged with A1's scaled first stage (offset attempt 16 below) and ran in the clean
CI run of commit f7fbcac. Start-up then settled in 95.8 to 124.6 us and enable in 60.9 to 105.5 us
over the three corners, but the clamps broke met rows at ff_hot: row offset_a23 read 0.558 mV at
125 C against 0.249 mV without them (``signoff sim signoff/bandgap.toml amp_offset --corner
ff_hot``), row drift 36.7 ppm/C and drift_insert_high 43.3 ppm/C on sample 5, and row line
1.42 mV. At ff and 125 C the lvt diode conducts at the operating point, and its mismatch enters
the folding current. The clamps were taken out again.

Row line read before the start-up settled
-----------------------------------------

With the folding sources on their local diode, the line bench gave 6.0 mV at ss_cold against
2 mV (1.39 mV at tt, 0.08 mV at ff_hot; line bench of the CI run of commit aca0bf7). The bench
reads VREF at 1.62 V from 190 to 200 us after the supply ramp, and at ss_cold, -40 C VREF was still
0.6086 V there against 0.6026 V at 1.98 V, because the macro had not settled. The row is a static
figure, and the slow start-up is already judged by row settle, so the bench now sweeps the supply
at dc (1.62, 1.80 and 1.98 V) and fails when VREF is below 0.5 V anywhere on the sweep. It reads
0.47 mV at tt and 0.26 mV at ss_cold and ff_hot (``signoff sim signoff/bandgap.toml line --corner
C``, schematic amplifiers and bias, extracted core). A 20 mV step was tried first, but every point of a supply sweep starts cold under hsa and
took about 11 s of gmin stepping, so the sweep has three points.

CI over its time after the sweep repairs
----------------------------------------

The clean CI run of commit aca0bf7 took 5.68 CPU-hours, 3.75 of them in the trim bench (about 7.5
min per sample under the load of eight parallel runs). Every point of a temperature sweep under
hsa is a cold operating point from the nodesets, 17 to 23 Newton iterations at about 30 ms each,
against about 7 ms per iteration in a transient of the same netlist: in the nodeset phase ngspice
clears the row of each of the 111 nodeset nodes against every node of the matrix on every
iteration. The nodesets cannot be thinned further, since each of four smaller sets (57 to 87 nets)
sent some points back to gmin stepping. These changes were made and measured with ``signoff sim
signoff/bandgap.toml BENCH --corner tt``:

#. KLU in place of the sparse solver halves the cost of an iteration's solve. The trim bench fell
   from 339 s to 170 s of user time per sample, with the same figures to 0.0001 ppm/C, the loops
   bench from 173 s per run (the CI run, under load) to 80 s, and the transient benches by a third, with the same
   waveforms. The amplifier offset bench stays on the sparse solver, because under KLU 2 of its 20
   operating points at tt, -40 C settled on the servo's rail (599.8 mV). So does the amplifier
   bench, whose operating point at ff_hot, 27 C failed under KLU in a clean CI run of commit
   4d03711, and the noise bench (Noise analysis aborted, above).
#. The sweeps step 10 C and end at 125 C (18 points instead of 34). Over the 120 sweeps of the CI
   run of aca0bf7, the 10 C grid read at most 0.12 ppm/C less drift than the 5 C grid (0.37 ppm/C
   for a 15 C grid). The trim bench fell to 141 s per sample. The core bench stayed at 111 s,
   because most of its time is spent reading its 31 decks per sample.
#. A reach of 30 C gave the same trim_high sweep at ss_cold to 20 nV with six decks instead of
   eight, but no less time, since the points then start further from their solution. The reach
   stays at 25 C. Going straight to true gmin stepping for the trim bench's first solution
   (``gminsteps=10``, with and without ``noopiter``) made it eight times slower.

The clean CI run of commit 1588388 then took 22 min 44 s and 2.38 CPU-hours on 8 cores
(``/usr/bin/time -v``), against 45 min 42 s and 5.68 CPU-hours for commit aca0bf7, so the wall
time is met and the CPU time is not. In that run KLU left the trim_high bench at ss_cold on false
solutions at 60 and 70 C (VREF 0 and 1.085 V after gmin stepping), where the sparse solver
converged on the same deck without gmin stepping. The trim bench now runs a deck again on the
sparse solver whenever one of its VREF or VBE readings leaves its window. In the clean CI run of
commit 90e84fc that happened once, to the same trim_high deck, and every row read as in the run
before; that run took 25 min 19 s and 2.76 CPU-hours.

0.6086 V there against 0.6026 V at 1.98 V, because the macro had not settled. The cause is the slow
start-up of row settle; the row is listed as unmet until the start-up is mended.

A1 offset with a scaled first stage
-----------------------------------

After attempt 10, A1 read 0.182 to 0.229 mV at ss_cold over the bench's 20 samples
(``signoff sim signoff/bandgap.toml amp_offset --corner ss_cold``). The offset was itemized as
before, with the input-referred change for 1 mV on each device's threshold from the bench's
operating point without mismatch, times that device's Pelgrom sigma (the bench's deck with the
mismatch switch off, run in ngspice with signoff's start-up file). At ss_cold, 27 C this gave
0.202 mV: pair 0.123, mirror 0.116, folding sources 0.096, pfet cascodes 0.039 and nfet cascodes
0.037. The kit's mismatch moves only the threshold, so this sum is exact to first order.

In strong inversion a load's share of the input-referred offset goes as the square root of its
current over its length, and the pair's weakly inverted gm grows with its current. The mirror's pole
goes as its overdrive over the square of its length, whatever its current. A first stage whose
currents and load widths all grow by one factor therefore keeps its overdrives, its current
ratios and its mirror pole, and cuts the loads' share by the square root of that factor. The
amplifier has an instance parameter scale for this, which multiplies the widths of the tail, the
folding sources and their diode, the folding reference and the cascodes. A2 and A3 keep scale 1.
The offset attempts continue from attempt 10.

.. list-table::
   :header-rows: 1

   * - Attempt
     - A1 pair (um)
     - scale, wcap
     - Itemized at ss_cold, 27 C (mV)
     - A1 over 20 samples at ss_cold (mV)
     - pm_ptat at tt (deg)
   * - 11
     - 1000 x 4
     - 2, 60
     - 0.171
     - 0.230 to 0.244
     - 64.8 to 66.2
   * - 12
     - 1500 x 4
     - 3, 60
     - no model
     - no model
     - not run
   * - 13
     - 1000 x 4
     - 3, 60, cascodes four times wider
     - 0.155
     - 0.210 to 0.216
     - 60.3 to 62.8
   * - 14
     - 1000 x 8
     - 4, 60, cascodes four times wider
     - 0.120
     - 0.161 to 0.167
     - 40.7 to 46.1
   * - 15
     - 1000 x 8
     - 4, 80, cascodes four times wider
     - 0.120
     - 0.161 to 0.167
     - 63.9 to 66.4

In attempt 11 the cascodes' share grew (pfet cascodes 0.046 mV), because the folding stacks'
top units sit at the edge of saturation and their output conductance grew with the current. Over
60 samples the same design read 0.180 to 0.189 mV at ss_cold (``--samples 60``), near the
itemized figure, so the bench's 20 samples read high. Attempt 12 stopped because the lvt models end at a width
of 1010 um. In attempt 13 every amplifier's cascodes are four times wider, which lowers their Vsg
and Vgs by 40 to 50 mV and their mismatch by half. Their share fell to 0.007 and 0.003 mV, and the
CTAT margins rose a little. The 20 samples still read 0.216 mV. Taking each device's threshold
draw from each sample and weighting it by the itemized sensitivity gives 0.212 mV over the same
20 samples: pair 0.135, mirror 0.092, folding sources 0.058, and the three groups happen to
correlate in this draw. Only a smaller pair and smaller loads together bring it down.

Attempt 14 lengthens the A1 pair to 1000 x 8 um (the widest device of the lvt bin) and takes
scale 4. The PTAT loop then crossed at 21.6 to 27.6 kHz at tt with its phase crossing at 61 kHz,
where the longer pair's drain charge and the mirror's pole and zero sit. Attempt 15 keeps it with
A1's Miller capacitor at wcap 80 (about 12.5 pF, under the 20 pF of the budget). A1 draws 6.58 uA at tt against the 7 uA of its budget, most of the increase in the
folding reference (0.6 uA times scale) (``signoff sim signoff/bandgap.toml amp --corner tt``).
Itemized, attempt 15 gives 0.120 mV at ss_cold, 27 C (pair 0.087, mirror 0.068, folding sources
0.047) and 0.117 mV at -40 C. Over the bench's 20 samples attempt 15 gives
(``signoff sim signoff/bandgap.toml amp_offset --corner ss_cold``, and ``tt`` and ``ff_hot``):

.. list-table::
   :header-rows: 1

   * - Corner
     - A1 at -40, 27, 125 C (mV)
     - A2/A3 at -40, 27, 125 C (mV)
   * - tt
     - 0.164, 0.167, 0.163
     - 0.249, 0.257, 0.254
   * - ss_cold
     - 0.161, 0.167, 0.166
     - 0.249, 0.260, 0.259
   * - ff_hot
     - 0.158, 0.159, 0.155
     - 0.245, 0.249, 0.244

For attempt 15 the loops bench (``signoff sim signoff/bandgap.toml loops --corner tt``, and
``ss_cold`` and ``ff_hot``) gives, over -40, 27 and 125 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT crossover (kHz)
     - pm_ptat (deg)
     - pm_ctat1 (deg)
     - pm_ctat2 (deg)
     - Least gain margin (dB)
   * - tt
     - 13.4 to 17.1
     - 63.9 to 66.4
     - 68.0 to 72.7
     - 58.4 to 64.8
     - 13.3
   * - ss_cold
     - 11.1 to 14.2
     - 67.8 to 70.4
     - 71.9 to 76.6
     - 59.6 to 68.6
     - 13.5
   * - ff_hot
     - 16.5 to 21.3
     - 58.9 to 61.6
     - 63.2 to 68.0
     - 54.0 to 60.1
     - 13.0

Over 60 samples at ss_cold, -40 C, attempt 11 also gave one A2/A3 sample at 3.66 mV (sample 41,
``--samples 60``), where the others stay within 0.72 mV. In that sample the boost's push-up
device (MBPO) carries 3.4 nA into node_b at balance, against 0.4 pA in sample 40 (the same deck
in ngspice with signoff's start-up file). The likely cause is the boost's threshold of 0.7 of its
tail, which leaves its small devices (4 um2) little margin against their own mismatch at -40 C;
which device tips it was not traced. The bench's 20 samples hold no such draw, and attempt 15
did not change the boost.

With attempt 15, row psrr read 45.1 dB at ss_cold against 45, and 59.3 and 58.9 dB at tt and
ff_hot (``signoff sim signoff/bandgap.toml psrr --corner ss_cold``, and ``tt`` and ``ff_hot``).
With A1 back at scale 1 and the wider cascodes kept, the same command gave 66.6 dB, with the pair
at 1000 x 4 and scale 4 45.1 dB, and with wcap 90 44.7 dB, so the loss comes with the scale. The
scaled tail and folding reference carry 5.1 times A2's current rather than 4, since the W=2 and
W=2.4 references lose more to their narrow width. At ss, 1.62 V, -40 C the folding diode then
needs 46 mV more, and the folding reference MFR keeps 0.114 V of drain voltage against 0.168 V
at scale 1 (operating point of the psrr deck in ngspice with signoff's start-up file). Attempt 16
widens every folding stack and its diode from 4 to 5 um times scale, which lowers their Vsg.
It is in the schematic. Its figures come from the same commands as above:

.. list-table::
   :header-rows: 1

   * - Corner
     - A1 at -40, 27, 125 C (mV)
     - A2/A3 at -40, 27, 125 C (mV)
     - pm_ptat, pm_ctat1, pm_ctat2 (deg)
     - PTAT crossover (kHz)
     - psrr (dB)
   * - tt
     - 0.163, 0.166, 0.163
     - 0.250, 0.257, 0.254
     - 64.4, 68.5, 58.9 or more
     - 13.5 to 17.2
     - 60.3
   * - ss_cold
     - 0.164, 0.170, 0.168
     - 0.250, 0.261, 0.259
     - 68.3, 72.3, 60.0 or more
     - 11.2 to 14.2
     - 50.2
   * - ff_hot
     - 0.157, 0.158, 0.155
     - 0.245, 0.249, 0.244
     - 59.5, 64.0, 54.7 or more
     - 16.6 to 21.5
     - 59.7

The least gain margin is 12.9 dB (A2 and A3, ff_hot, -40 C). Row function reads 0.6021 V at tt
and ff_hot and 0.6027 V at ss_cold (``signoff sim signoff/bandgap.toml function --corner tt``,
and the other two), A1 draws 6.59 uA at tt, and its gain is 121.9 dB (``amp --corner tt``).

Supply rejection at the fast cold crossing
------------------------------------------

Row psrr read 31.6 dB at 1 kHz at ff, 1.98 V, -40 C with high resistors and capacitors
(``signoff sim benches/crossings.toml psrr --corner ff_cold_high_rc``, extracted core). The
operating point of that deck, read in ngspice with signoff's start-up file, shows the start-up
node su of bandgap_bias at 0.53 V instead of near VSS. The weak pull-up MSU1 (W=0.42 L=8) carried
2.38 uA there, while the five-unit pull-down MSU2 could sink only about six times the unit current,
which high resistors bring down to 0.39 uA. Both were saturated, so su sat at their balance, a
node of high impedance that followed VDD. MSU5, whose gate is su, drew 27 nA out of vbp in weak
inversion, and its current followed VDD. The pull-up's current grows with VDD and with the fast
cold process while the unit current falls with high resistors, so over the corners and crossings
their ratio spread from 1.2 to 6.0 (bandgap_bias alone in plain ngspice, no mismatch).

The pull-up is now two W=0.42 L=20 pfets in series, the longest that the kit bins at that width.
It carries 0.15 to 0.48 uA over the same corners, at most a quarter of what the pull-down sinks,
and su rests within 11 mV of VSS. The pull-down keeps its five units, so the start-up releases
once the unit carries 4 to 25% of its final current, from where the multiplier's own loop carries
it. The long pfet's model check error of an earlier entry did not occur in any of the runs below,
ss at -40 C included.

.. list-table::
   :header-rows: 1

   * - Figure at ff_cold_high_rc
     - Before
     - After
   * - psrr at 1 kHz (dB)
     - 31.6
     - 60.0
   * - su (V)
     - 0.53
     - 0.01
   * - current of MSU5 out of vbp at rest (nA)
     - 27
     - below 0.001 (bandgap_bias alone)

Row psrr before and after the change, at 1 kHz, extracted core (``signoff sim
benches/crossings.toml psrr --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dB)
     - After (dB)
   * - tt
     - 60.2
     - 60.2
   * - ss_cold
     - 50.2
     - 50.2
   * - ff_hot
     - 59.7
     - 59.8
   * - ff_hot_low_supply
     - 46.0
     - 46.0
   * - ss_cold_low_rc
     - 41.0
     - 41.0
   * - ss_hot_low_rc
     - 38.9
     - 38.9
   * - ff_cold_high_rc
     - 31.6
     - 60.0
   * - ff_hot_high_rc
     - 63.1
     - 63.5

The two slow crossings with low resistors and capacitors still miss, and their cause is not in the
bias. There vbn, vcn, vcp and vcp_core follow VDD as they do at tt (within 3 dB, schematic core,
``--schematic``), while r1, vn and ve1 follow it 17 to 26 dB more than at tt. At ss_hot_low_rc
the amplifiers' pfet cascodes M6 and M7 sit in triode with 25 mV of Vds against 61 mV of Vdsat.
Their drain node_a sits at 1.08 V, the gate voltage of the strongly inverted mirror stack, and
their source leaves the bottom folding source MFA0 38 mV of margin, so at 1.62 V no cascode gate
voltage from the bias keeps both saturated. At ss_cold_low_rc every device that is saturated
at tt stays saturated, A1's folding reference MFR closest with 16 mV, and the rejection falls from
57 dB at 10 Hz, so the PTAT loop's gain at 1 kHz is what is short there. Both belong to the
amplifier.

The bias bench reads the rest state at 250 us after a supply ramp and an enable, on the whole
macro with the extracted core (``signoff sim benches/crossings.toml bias --corner CORNER``, which
runs the rows' three temperatures at each corner). Its figures at the runs that finished are below.
No start-up or kick conducts at rest, and every device that must stay saturated keeps at least
50 mV. MRN, the sink cascode's replica, is printed apart, since its Vds is the difference of two
gate voltages and sits at the edge of saturation by design. The run at ss_cold, 125 C had not
finished after 12 minutes, against about 80 s for the others, and was stopped together with the
rest of that command, so ff_hot_low_supply at 125 C and the other crossings were not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - kick_rest (nA)
     - startup_rest (nA)
     - least margin (mV)
     - MRN margin (mV)
   * - ff_hot_low_supply
     - -40
     - 1.2e-11
     - 1.3e-07
     - 52 (MRP)
     - 8.3
   * - ff_hot_low_supply
     - 27
     - 3.1e-07
     - 5.4e-05
     - 62 (MRP)
     - 3.0
   * - ff_hot
     - -40
     - 1.5e-11
     - 1.7e-07
     - 50 (MRP)
     - 8.1
   * - ff_hot
     - 125
     - 2.3e-03
     - 1.2e-02
     - 62 (MRP)
     - 11.2
   * - ff_hot
     - 27
     - 3.6e-07
     - 6.8e-05
     - 60 (MRP)
     - 2.8
   * - ss_cold
     - -40
     - 3.1e-12
     - 2.3e-08
     - 56 (MRP)
     - 15.8
   * - ss_cold
     - 27
     - 9.8e-08
     - 1.4e-05
     - 67 (MRP)
     - 12.8
   * - tt
     - -40
     - 6.7e-12
     - 6.1e-08
     - 54 (MRP)
     - 12.3
   * - tt
     - 125
     - 1.3e-03
     - 6.7e-03
     - 67 (MRP)
     - 18.7
   * - tt
     - 27
     - 1.8e-07
     - 3.1e-05
     - 64 (MRP)
     - 8.3

After the change the macro still starts at ss_cold. VREF ends at 0.6027 V at -40 C and 0.6031 V
at 125 C, and row settle reads 193.2 and 149.9 us (``signoff sim signoff/bandgap.toml startup
--corner ss_cold``, extracted core). The settling figure of the same commit without the change was
not run, so whether the weaker pull-up moved it from the 137.3 us of the pending list is not known.

The bias bench above took about 80 s a run and hung once, so its reads of the rest state were
moved to the end of the start-up bench's record, which CI already runs at each corner; rows
kick_rest, startup_rest and bias_margin take their figures from there at -40, 27 and 125 C, and
``benches/bias.sp`` was removed. In the clean CI run of commit 5868ee6 the start-up bench took 86 s
at ss_cold, 125 C.

The slew boost taken out
------------------------

Design review DR27: the boost's detector compared a copy of half its tail against a sink of 0.7 of
it, through devices of 2 to 4 um2 carrying tens of nanoamperes. At -40 C that threshold lay only a
few sigma of the devices' own mismatch from the rest state, so about one amplifier in forty turned
its boost on at rest (the A2/A3 draw at 3.66 mV above). A boost that conducts at rest adds a
current into node_b that moves with temperature, an offset that no trim at one temperature
reaches. The boost was removed from the amplifier (commit 008198b); the settling plan replaces it
with class-AB sinks and preset Miller plates, and rows settle and settle_enable stay pending until
then.

Without the boost, with the amplifier of the next section (``signoff sim signoff/bandgap.toml
startup enable --corner C -j 2`` at each corner, schematic amplifiers and bias, extracted core),
against the boost-era figures of the clean CI runs of commits 1588388 and 90e84fc:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle at -40, 125 C (us)
     - settle_enable at -40, 125 C (us)
   * - tt
     - 163.5, 146.8
     - 89.4, 66.8
   * - ss_cold
     - 188.3, 150.6
     - 93.8, 89.5
   * - ff_hot
     - 133.4, 125.6
     - 85.8, 73.8
   * - with the boost, all three
     - 99.9 to 144.4
     - 69.4 to 105.5

With the old A2 and A3 (200 x 4, scale 1, wcap 90 and 85) and no boost, ss_cold gave 193.2 and
149.4 us for settle and 101.0 and 85.9 us for settle_enable (same command), so the slower start-up
comes with the boost's removal and not with the new sizes. The startup record ends 220 us after the
ramp starts, so ss_cold, -40 C settles with about 30 us of record to spare.

A2 and A3 offset over 200 draws
-------------------------------

Design review DR29: row offset_a23 read 0.244 to 0.261 mV over CI's 20 draws (seed 0), but 0.364
to 0.379 mV over forty other draws at ss_cold and 0.323 to 0.386 mV over forty at tt, against
0.35 mV; a sigma of 20 draws carries about 16% of sampling error. The sizes are now chosen so that
the sigma of 200 draws times its upper confidence factor (1.08; the chi-square factor for 95% one
sided is 1.09) stays under 0.35 mV, with about 0.29 mV or less by design.

The offset was itemized as in the A1 section above, now by ``model/amp_offset_items.py``: a zero
volt source in series with the gate of every amplifier device, each set in turn to 1 mV from the
amp_offset bench's operating point without mismatch (kit header of a signoff run, reltol 1e-6),
the change of the input-referred offset times that device's threshold sigma from the kit
(5.456, 3.356 and 5.856 mV um for the lvt nfet, nfet and pfet; the plain nfet's draw sits inside
its geometry factor, so the mirror's W=0.5 units draw 1.45 times their Pelgrom value and W=0.75
units 1.29 times), added in quadrature. Each run takes about 45 s
(``python3 model/amp_offset_items.py --corner C --temp T``, with ``--wpair``, ``--lpair``,
``--scale`` for other sizes). In mV:

.. list-table::
   :header-rows: 1

   * - Group
     - 200 x 4, scale 1: ss_cold -40, 125 C
     - 400 x 4, scale 1.5: ss_cold -40, 125 C
     - 400 x 4, scale 1.5: tt -40, 125 C
   * - lvt pair
     - 0.273, 0.273
     - 0.193, 0.193
     - 0.193, 0.193
   * - folding sources (MFA, MFB)
     - 0.090, 0.103
     - 0.072, 0.080
     - 0.070, 0.079
   * - mirror (MMA, MMB)
     - 0.179, 0.187
     - 0.131, 0.128
     - 0.130, 0.124
   * - cascodes (M6 to M9)
     - 0.008, 0.011
     - 0.007, 0.010
     - 0.008, 0.012
   * - folding diode and reference
     - 0.005, 0.005
     - 0.004, 0.004
     - 0.003, 0.002
   * - pfet start-up pair and steering
     - 0.000, 0.000
     - 0.000, 0.000
     - 0.000, 0.000
   * - tail, output stage, disable
     - 0.001, 0.001
     - 0.001, 0.001
     - 0.001, 0.001
   * - total
     - 0.338, 0.346
     - 0.244, 0.245
     - 0.243, 0.243

The old size itemizes to 0.338 to 0.346 mV (0.338 and 0.343 at tt), and over the 200 draws of
seed 7 at ss_cold it reads 0.345, 0.357 and 0.359 mV at -40, 27 and 125 C (the command below on a
copy with the old bench line), so the forty-draw readings were right and CI's 20 draws read low. The pair gives 0.273 mV alone; of the loads the mirror,
whose narrow units the kit draws with 1.45 times their Pelgrom sigma, gives twice the folding
sources. The pfet start-up pair is off at the working common mode and gives nothing. The levers:

* Pair area: the pair's share goes as one over the root of its area, but the pair is most of the
  capacitance at sense (the sense pole fell from 101.6 to 59.5 kHz at ss_cold, -40 C with 1600
  um2), and at the same current its gm over its area, which sets the zero of its drain charge,
  halves.
* scale: the loads' share falls as the root of scale and, for the mirror, with its narrow-width
  factor; gm grows with scale, so the Miller capacitors grow with it, and gm over pair area is
  kept when scale grows with the pair.
* Load lengths: the unit counts are common to A1, whose PTAT loop already has its phase crossing
  at 78 to 94 kHz, and a longer mirror lowers its pole as the 1.5th power of its length; not used.

Itemized at ss_cold, 125 C: 400 x 4 at scale 1 0.275 mV, at scale 1.5 0.245, at scale 2 0.231,
and 300 x 4 at scale 2 0.257 mV. A2 and A3 take 400 x 4 (1600 um2) at scale 1.5, 0.243 to 0.245
mV at ss_cold and tt, -40 and 125 C. A2's Miller capacitor is wcap 120 (about 29 pF) and A3's
wcap 130 (about 34 pF), against 90 and 85 before; the instance lines in spice/bandgap.spice give
the reasons, and benches/amp.sp and benches/amp_offset.sp carry A2's size.

Over 200 draws (``signoff sim signoff/bandgap.toml amp_offset --corner C --samples 200 --seed 7
-j 2 --out build/signoff/amp-offset-C``; seed 7 is not CI's), in mV, sigma and sigma times 1.08:

.. list-table::
   :header-rows: 1

   * - Corner
     - A2/A3 at -40, 27, 125 C
     - times 1.08
     - A1 at -40, 27, 125 C
     - times 1.08
   * - tt
     - 0.249, 0.255, 0.254
     - 0.269, 0.276, 0.275
     - 0.119, 0.122, 0.121
     - 0.129, 0.132, 0.131
   * - ss_cold
     - 0.250, 0.258, 0.256
     - 0.270, 0.278, 0.276
     - 0.120, 0.124, 0.123
     - 0.129, 0.134, 0.133
   * - ff_hot
     - 0.246, 0.250, 0.251
     - 0.266, 0.270, 0.271
     - 0.116, 0.118, 0.118
     - 0.126, 0.127, 0.127

The largest bound is 0.278 mV (0.281 with 1.09) against 0.35, and A1's 0.134 mV against 0.2. The
200 draws have a kurtosis of 2.8 at every corner and temperature and no outlier beyond 3.4
sigma (sample 70116 is the largest, at every corner). Over CI's own 20 draws the rows read 0.192
to 0.205 mV (offset_a23) and 0.156 to 0.170 mV (offset_a1) over the three corners (``signoff sim
signoff/bandgap.toml amp_offset --corner C -j 2``). Each 200-draw run took 455 to 477 s of
wall time and 808 to 834 s of user time on two cores (``/usr/bin/time``, with other runs sharing
the eight-core machine).

Loops with the larger A2 and A3 pairs, and the second CTAT loop at the crossing
-------------------------------------------------------------------------------

The 1600 um2 pair is most of the capacitance at r1 and at sense, and the crossing of ss with low
resistors and capacitors, 1.62 V, -40 C already held pm_ctat2 at 49.28 degrees with the old sizes
and no boost (49.05 with the boost; row crossing_pm_ctat2). Each attempt below changed only the
A2 and A3 instance lines, on a copy of the work tree, and ran ``signoff sim benches/crossings.toml
loops --corner ss_cold_low_rc --at temp=-40`` and ``signoff sim signoff/bandgap.toml loops
--corner ss_cold --at temp=-40`` and ``--corner ff_hot --at temp=-40``. Phase margins in degrees:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pair, scale
     - wcap A2, A3
     - pm_ctat2 at the crossing
     - pm_ctat1 at the crossing
     - pm_ctat2, pm_ctat1 at ss_cold, -40 C
     - pm_ctat2, pm_ctat1 at ff_hot, -40 C
   * - 0
     - 200 x 4, 1
     - 90, 85
     - 49.28
     - 63.23
     - 60.18, 72.40
     - not run
   * - 1
     - 400 x 4, 1
     - 90, 85
     - 31.35
     - 49.56
     - 44.35, 60.02
     - 38.71, 49.73
   * - 2
     - 400 x 4, 1.5
     - 110, 104
     - 42.18
     - 61.62
     - 54.50, 70.82
     - 50.65, 61.89
   * - 3
     - 400 x 4, 2
     - 127, 120
     - 47.75
     - 66.01
     - 57.32, 70.72
     - 56.06, 66.13
   * - 4
     - 300 x 4, 2
     - 127, 135
     - 63.31
     - 72.99
     - 71.21, 77.54
     - 71.00, 73.11
   * - 5
     - 400 x 4, 1.5
     - 110, 130
     - 61.25
     - 61.62
     - 73.36, 70.82
     - 69.40, 61.89
   * - 6
     - 400 x 4, 1.5
     - 120, 130
     - 61.25
     - 68.43
     - 73.36, 77.47
     - 69.40, 68.83

Attempt 0 is the full crossing command on the old sizes. With the pair doubled at scale 1
(attempt 1) the pole at sense fell from 101.6 to 59.5 kHz at ss_cold, -40 C and the pair's gm over
its area halved, and both CTAT loops lost 12 to 18 degrees. Scale 1.5 restores gm over area
(attempt 2). What brings the margin back is the Miller capacitor: the 20-unit nulling resistor
(about 200 kOhm) puts its zero at 1 / (2 pi Rz Cc), about 55 kHz with the old 14.5 pF of A3 and
about 23 kHz with 34 pF, so with wcap 130 the zero's phase lead sits under the crossover and
outweighs the lower sense pole. The cost is gain margin: above the zero the loop gain stays flat
at gm times Rz times the core's gain, so the CTAT gain margins fall from 12.9 dB to 9.9 dB at
worst. Attempt 6 is in the schematic. Its full runs (``signoff sim signoff/bandgap.toml loops
--corner C -j 2``, and ``signoff sim benches/crossings.toml loops --corner ss_cold_low_rc -j 2``)
give, at -40, 27 and 125 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_ptat (deg)
     - pm_ctat1 (deg)
     - pm_ctat2 (deg)
     - CTAT crossovers (kHz)
     - sense pole (kHz)
     - least gain margin (dB)
   * - tt
     - 64.4, 66.3, 66.9
     - 73.5, 78.7, 81.4
     - 73.4, 78.5, 81.3
     - 19.2 to 42.9
     - 78.6 to 83.0
     - 9.95 (ctat1, -40 C)
   * - ss_cold
     - 68.3, 70.2, 70.8
     - 77.5, 83.3, 86.0
     - 73.4, 81.9, 85.2
     - 16.1 to 36.5
     - 58.4 to 67.3
     - 10.02 (ctat1, -40 C)
   * - ff_hot
     - 59.6, 61.4, 62.1
     - 68.8, 73.3, 76.1
     - 69.4, 73.7, 76.3
     - 23.4 to 51.4
     - 94.4 to 102.1
     - 9.92 (ctat1, -40 C)
   * - ss_cold_low_rc
     - 58.1, 60.3, 61.0
     - 68.4, 72.8, 75.7
     - 61.3, 69.9, 73.9
     - 21.5 to 49.9
     - 71.1 to 86.3
     - 9.94 (ctat1, -40 C)

Every margin is met, pm_ctat2 at the crossing reads 61.25 degrees against 50, and the CTAT loops
keep at least 61 degrees everywhere; the two PTAT figures under 60 (59.6 at ff_hot and 58.1 at the
crossing, both -40 C) belong to A1, which is unchanged. At the other crossings of
benches/crossings.toml (``signoff sim benches/crossings.toml loops --corner C -j 2``) the CTAT
loops' least phase margins are 66.4 degrees (pm_ctat2, ff_hot_low_supply, -40 C) and 77.2 degrees (pm_ctat2,
ff with high resistors and capacitors, -40 C), and the least gain margin of all the runs is 9.31 dB
(first CTAT loop, ff with high resistors and capacitors, -40 C); pm_ptat reads 59.5 degrees at
ff_hot_low_supply and 69.4 degrees at ff with high resistors and capacitors.

With attempt 6 the other rows read (``signoff sim signoff/bandgap.toml BENCH --corner C -j 2``):
amp_gain 121.6 dB at tt and 127.5 dB at ss_cold (A2/A3 size, lowest of -40, 27 and 125 C: 120.4
and 120.5 dB), amp_gain_a1 121.9 dB at tt, amp_pfet_share 0.068% at tt and 0.105% at ss_cold (both
-40 C), amp_idd 6.09 uA at tt (A1; the A2/A3 size draws 3.83 uA), psrr 63.8 dB at tt and 51.6 dB at
ss_cold, idd 42.2 uA at tt, and function_tt 0.60214 V. Over two samples the trim bench gives drift
1.7 and 9.5 ppm/C at tt and 12.1 and 12.4 ppm/C at ss_cold (``signoff sim signoff/bandgap.toml trim
--corner C --samples 2 -j 2``), and ``make trim-values`` moves vref_nom by 0.5 uV, so the design
values were not refitted.

Supply rejection at the slow crossings with low passives
--------------------------------------------------------

With the bias repaired and A2 and A3 resized, row psrr still read 39.0 dB at ss, 1.62 V, 125 C with
low resistors and capacitors and 41.0 dB at the same crossing at -40 C (``signoff sim
benches/crossings.toml psrr --corner ss_hot_low_rc``, and ss_cold_low_rc, extracted core). The
operating point at ss_hot_low_rc, read in ngspice with signoff's start-up file, put the pfet
cascode M6 of every amplifier in triode, with 16 to 25 mV of Vsd against 61 mV of Vdsat. Its drain
node_a is the gate of the strongly inverted mirror (W/L of scale/320 per side), which sat at 1.09 V,
while its source fold_a sat at 1.11 V, vcp (0.33 V) plus M6's Vsg. The first stage then lost the
output resistance at node_a, and the loops their gain at 1 kHz.

The first attempt doubled the folding sources alone (W = 10 times scale, and MFS with them, so
that fold_sense keeps its ratio). Rejection rose to 56.4 dB at ss_cold_low_rc, 58.2 dB at ss_cold
and 54.8 dB at ff_hot_low_supply, but fell to 35.8 dB at ss_hot_low_rc, where node_a had not moved.
The second attempt also doubled the mirror units (W = scale). In strong inversion a load's
input-referred share, its threshold sigma times gm over the pair's gm, goes as one over the square
root of its length and does not depend on its width, so both changes keep the offset: the
itemization (``python3 model/amp_offset_items.py --corner ss_cold --temp T``) gives 0.237 and
0.243 mV at -40 and 125 C for A2 and A3, against 0.244 and 0.245 mV before. node_a now sits at
0.89 V at ss_hot_low_rc and M6 has 0.19 to 0.20 V of Vsd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dB)
     - Folding sources doubled (dB)
     - Mirror doubled too (dB)
   * - tt
     - 63.8
     -
     - 64.2
   * - ss_cold
     - 51.6
     - 58.2
     - 55.3
   * - ff_hot_low_supply
     - 46.5
     - 54.8
     - 58.5
   * - ss_cold_low_rc
     - 41.0
     - 56.4
     - 54.3
   * - ss_hot_low_rc
     - 39.0
     - 35.8
     - 57.1
   * - ff_cold_high_rc
     - 64.9
     -
     - 61.6
   * - ff_hot_high_rc
     - 71.5
     -
     - 66.0

The phase margins stay met with the wider loads: at ff_hot pm_ptat is 59.1 degrees at -40 C
(59.6 before) and the CTAT loops keep 70.8 degrees or more, and at ss_cold_low_rc, -40 C pm_ctat2
reads 62.5 degrees (``signoff sim signoff/bandgap.toml loops --corner ff_hot`` and
``signoff sim benches/crossings.toml loops --corner ss_cold_low_rc``). The least gain margin is
9.8 dB (first CTAT loop, ss_cold_low_rc, -40 C). The larger capacitances of the wider loads slowed
the start-up at ss_cold, -40 C past the end of the 220 us record of the start-up bench, which
therefore runs to 300 us; row settle stays on the pending list.

CI's CPU time after the at-rest rows
------------------------------------

The clean CI run of commit 5868ee6 took 21 min 11 s and 2.15 CPU-hours on 8 cores (``/usr/bin/time
-v bash .ci/run``), against the aim of 2 CPU-hours, with the at-rest rows, the start-up bench at
27 C and the crossing configuration added. Its run folders showed where the time went, and these
changes were made, each checked against the figures it replaced:

#. Each group of a temperature sweep after the first now starts from the straight line through the
   last two solutions, taken to its middle, so a group can span 40 C with no point more than 20 C
   from its start. A sweep takes four decks instead of eight, and 27 C is solved inside it. The
   trim bench at ss_cold fell from 233 to 182 s of CPU time for two samples and the core bench at
   tt from 216 to 134 s, with the same figures to 0.001 ppm/C (``signoff sim
   signoff/bandgap.toml trim --corner ss_cold --samples 2``, and core at tt, old and new code run
   side by side).
#. The trim bench's first state is solved at 27 C. From a solution at the corner's 125 C each
   reading at 27 C took gmin stepping again, 130 s of run 1 at ff_hot; two samples at ff_hot now
   take 171 s with the same figures.
#. Every ac analysis solved its operating point again under hsa, with gmin stepping, seven times
   a run in the loops bench. The loops, psrr, noise, line and amplifier benches now run in two
   passes, the operating point once and then their analyses from it through nodesets
   (``benches/twopass.py``). The loops bench at ss_cold fell from 307 to 83 s for its three
   temperatures, and line, psrr and noise at tt from 167 to 136 s, with the same figures.
#. The function bench at ff_hot took about ten minutes: while the disabled macro followed the
   supply ramp, the trapezoidal steps collapsed to 2,379 points between 6.5 and 7.5 us with no
   oscillation in any node. With gear integration the same deck reaches 7.6 us in 220 points and
   40 s, and VREF at codes 32 reads the same to 10 uV at tt, ss_cold and ff_hot.

The clean CI run of commit 9acf9d0 then took 17 min 29 s and 1.80 CPU-hours, with every row as
in the run of commit 5868ee6 to the digits that the README gives, that of commit c2ba222 16 min
25 s and 1.69 CPU-hours, and that of commit 1a6a2fa, with the bias runs of make draws sharing the
machine at low priority, 18 min 54 s and 1.87 CPU-hours, both with the same rows. The trim bench's 30 samples take
about 2,600 s of it, the core bench 670 s, the start-up and enable benches 1,040 s and the
amp_rest bench 590 s (run folders of that run).

The same circuit and benches, with only documents changed, later took 46 min 9 s and 5.23
CPU-hours (commit 35109f3, on a machine where the loops bench at ss_cold alone took 210 s of CPU
time against the 83 s above), 23 min 3 s and 2.40 CPU-hours (commit 2f64d08) and 24 min 11 s and
2.47 CPU-hours (commit baa05e4), with the same rows, so run_time is open again. No further change
to the benches was tried for it.

A trimmed part over the drift limit in make draws
-------------------------------------------------

Of the thirty draws of ``make draws`` (seed 1, draws 10001 to 10030) one part misses: draw 10027
reads 30.7 ppm/C at tt and 34.3 ppm/C at ss_cold with the insertion at 27 C, and 37.0 and
40.5 ppm/C with the insertion at 26.5 C (``doc/draws.rst``). Its untrimmed VREF is a straight line
that falls 2.4 mV from -40 to 125 C at tt (24 ppm/C) with almost no bow, while its VREF at 27 C
lies only 1.4 mV from the design value and its VBE 0.09 mV from it. The procedure therefore
chose slope code 33, the nominal die's own, and the trimmed curve kept the slope: it falls 3.1 mV
from -40 to 125 C at tt.

The untrimmed sweep of that draw was run again with the pnp mismatch switched off
(``sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is`` and ``_bf`` at 0 in copies of its chain decks,
signoff's start-up file, the draw's own header). VREF then moved 0.50 mV from -40 to 125 C
against 2.43 mV, while its value at 27 C changed by only 0.13 mV; with the resistor mismatch
switched off instead it still moved 1.21 mV. The cause is the pnp draw: in the kit's model one draw moves both IS and XTI of a
unit, and an XTI error bends Vbe by (k/q) dXTI T ln(T / 300 K), which is zero at 27 C and nearly
linear across the range (design review DR1). No reading at 27 C sees it, and the budget's 2 ppm/C
sigma for it is too small for this draw. It is not mended here. The remedies are more pnp units in
Q1 and Q2 (the array is drawn as an 8 x 8 square), the model's error budget, which states the pnp
share from the kit's coefficients (design review DR28), and the second insertion at 125 C that the
specification plans for later work.

The bias at rest over draws, and start-ups past the record
----------------------------------------------------------

``make draws`` runs rows kick_rest, startup_rest and bias_margin over 40 draws at tt and ss_cold,
at -40 and 125 C (``benches/draws.toml``, ``signoff sim benches/draws.toml startup --corner C
--samples 40 --seed 1``, commit a8e0819, extracted core). At tt every draw gave its figures, and
``doc/draws.rst`` gives them: the kick carries at most 1.9 pA and the multiplier's start-up 7.9 pA
at rest, and the least bias margin is 49 mV. At ss_cold, -40 C five draws (10018, 10019, 10028,
10030 and 10038) settled too late for the 300 us record of the start-up bench, whose settling
script then fails, so signoff kept no figure of that run and ``doc/draws.rst`` has no ss_cold
rows. The figures that each run printed were read from its log (``run.log`` in the run folders)
for all 80 runs at ss_cold:

.. list-table::
   :header-rows: 1

   * - Figure at ss_cold, 40 draws
     - -40 C: mean, sigma, worst
     - 125 C: mean, sigma, worst
     - Mean and 6 sigma against the limit
   * - kick into ve1 at rest (pA)
     - 3e-9, 1e-9, 6e-9
     - 0.79, 0.15, 1.13
     - 1.7 pA against 2 nA
   * - multiplier start-up at rest (pA)
     - 2.3e-5, 4e-6, 3.0e-5
     - 3.7, 0.39, 4.4
     - 6.0 pA against 5 nA
   * - least bias margin (mV)
     - 56.5, 2.6, 52.1
     - 70.3, 2.2, 66.2
     - 41 mV against 0

No start-up or aid conducts at rest in any of the 160 draws. The five late start-ups at ss_cold,
-40 C settled in up to about 280 us, against 244.3 us on CI's nominal draw, so the start-up
bench's record leaves no margin for settling over draws there; row settle is on the pending list,
and the settling redesign is expected to bring it far inside the record.
