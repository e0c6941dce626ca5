Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that was made.
Every figure comes from the schematic; each entry names the run that gave it.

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
