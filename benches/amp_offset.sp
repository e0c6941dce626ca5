amplifier input offset, A1 and A2/A3 sizes, one value per mismatch sample

* bias from the macro's own bias cell, enabled by logic through its source resistance
vsupply vdd 0 {vdd}
ren vdd en 20k
xbias vdd 0 en vbn vbp vcn vcp enb vcp_core vcn_core gate gate gate ve1 bandgap_bias
* the bias senses the core through gp; the gate nets sit near their operating level
vgate gate 0 {vdd - 1.2}
rve1 ve1 0 1meg

* input common mode follows Vbe1 of the core, output the core's gate nets
vcm cm_shift 0 0
bcm cm cm_shift v = 0.667 - 0.0015 * (temper - 27)
vtarget target 0 {vdd - 1.2}

* A1 size, the PTAT loop
vsupply1 vdd vdd1 0
xa1 vdd1 0 inp1 inn1 out1 vbn vbp vcn vcp enb bandgap_amp wpair=1000 lpair=8 wcap=80 scale=4
cload1 out1 0 9p
vinn1 inn1 cm 0
* The servo holds out at the target through a 1e15 s low-pass, so every
* analysis above a nanohertz sees the open loop.
rservo1 out1 lowpass1 1e12
cservo1 lowpass1 0 1e3
eservo1 drive1 cm target lowpass1 1
vac1 inp1 drive1 dc 0 ac 1

* A2 and A3 size, the CTAT loops (A2's Miller capacitor; A3's is wcap=130)
vsupply2 vdd vdd2 0
xa23 vdd2 0 inp2 inn2 out2 vbn vbp vcn vcp enb bandgap_amp wpair=400 lpair=4 wcap=120 scale=1.5
cload2 out2 0 9p
vinn2 inn2 cm 0
rservo2 out2 lowpass2 1e12
cservo2 lowpass2 0 1e3
eservo2 drive2 cm target lowpass2 1
vac2 inp2 drive2 dc 0 ac 0

* sparse solver: under klu 2 of 20 operating points at tt, -40 C settled on the servo's rail

.control
set num_threads=1
op
let offset_a1 = (v(inp1) - v(inn1)) * 1e3
let offset_a23 = (v(inp2) - v(inn2)) * 1e3
echo "offset_a1_mv = $&offset_a1"
echo "offset_a23_mv = $&offset_a23"
.endc

.end
