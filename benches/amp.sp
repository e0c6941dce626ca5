amplifier offset, gain, input pair handover and supply current, A1 and A2/A3 sizes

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

* sparse solver: under klu the operating point at ff_hot, 27 C failed
.control
set num_threads=1

* offset and supply current at the macro's common mode
op
let shift_low = 0.45 - v(cm)
let shift_high = 0.9 - v(cm)
set shift_low = "$&shift_low"
set shift_high = "$&shift_high"
let offset_a1 = (v(inp1) - v(inn1)) * 1e3
let offset_a23 = (v(inp2) - v(inn2)) * 1e3
let idd_a1 = i(vsupply1) * 1e6
let idd_a23 = i(vsupply2) * 1e6
echo "offset_a1_mv = $&offset_a1"
echo "offset_a23_mv = $&offset_a23"
echo "idd_a1_ua = $&idd_a1"
echo "idd_a23_ua = $&idd_a23"

* open-loop gain, each instance in turn
ac dec 5 1m 10meg
let gain_a1 = db(abs(v(out1)[0]))
meas ac ugf_a1_hz when vdb(out1)=0
echo "gain_a1_db = $&gain_a1"
alter @vac1[acmag] = 0
alter @vac2[acmag] = 1
ac dec 5 1m 10meg
let gain_a23 = db(abs(v(out2)[0]))
meas ac ugf_a23_hz when vdb(out2)=0
echo "gain_a23_db = $&gain_a23"

* share of the start-up pfet pair in the input gm over the working common mode
save @m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xa1.xm15.msky130_fd_pr__pfet_01v8[gm] @m.xa1.xm16.msky130_fd_pr__pfet_01v8[gm]
save @m.xa23.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xa23.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xa23.xm15.msky130_fd_pr__pfet_01v8[gm] @m.xa23.xm16.msky130_fd_pr__pfet_01v8[gm]
dc vcm $shift_low $shift_high 0.015
let lvt_a1 = @m.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let pfet_a1 = @m.xa1.xm15.msky130_fd_pr__pfet_01v8[gm] + @m.xa1.xm16.msky130_fd_pr__pfet_01v8[gm]
let lvt_a23 = @m.xa23.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xa23.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let pfet_a23 = @m.xa23.xm15.msky130_fd_pr__pfet_01v8[gm] + @m.xa23.xm16.msky130_fd_pr__pfet_01v8[gm]
let share = 100 * vecmax(pfet_a1 / (pfet_a1 + lvt_a1))
let share_a23 = 100 * vecmax(pfet_a23 / (pfet_a23 + lvt_a23))
if share_a23 > share
  let share = share_a23
end
echo "pfet_share_max_pct = $&share"
.endc

.end
