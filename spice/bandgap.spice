* 0.6 V trimmed reference, top level: wiring of the leaf cells only

.subckt bandgap VDD VSS EN SLOPE[5] SLOPE[4] SLOPE[3] SLOPE[2] SLOPE[1] SLOPE[0]
+ MAG[5] MAG[4] MAG[3] MAG[2] MAG[1] MAG[0] VREF VBE

* vcp and vcn bias the amplifiers, vcp_core and vcn_core the core's cascodes from their own replica
xbias VDD VSS EN vbn vbp vcn vcp enb vcp_core vcn_core gp g1 g2 VBE bandgap_bias

* ptat loop: vn follows the emitter of Q1
xa1 VDD VSS vn VBE gp_amp vbn vbp vcn vcp enb bandgap_amp wpair=1000 lpair=8 wcap=80 scale=4

* first ctat loop: Vbe1 across R1
xa2 VDD VSS r1 VBE g1_amp vbn vbp vcn vcp enb bandgap_amp wpair=200 lpair=4 wcap=90 scale=1

* second ctat loop: Vbe2 across R2, sensed through the slope tree
xa3 VDD VSS sense ve2 g2_amp vbn vbp vcn vcp enb bandgap_amp wpair=200 lpair=4 wcap=85 scale=1

* loop probes: zero volts and zero amps in normal operation, set by the loops bench for ac
vloop_ptat gp_amp gp 0
iloop_ptat VSS gp_amp 0
vloop_ctat1 g1_amp g1 0
iloop_ctat1 VSS g1_amp 0
vloop_ctat2 g2_amp g2 0
iloop_ctat2 VSS g2_amp 0

xcore VDD VSS gp g1 g2 vcp_core vcn_core VBE vn r1 ve2 r2_drive r2_base iout bandgap_core

xtrim VDD VSS SLOPE[5] SLOPE[4] SLOPE[3] SLOPE[2] SLOPE[1] SLOPE[0]
+ MAG[5] MAG[4] MAG[3] MAG[2] MAG[1] MAG[0]
+ r2_drive r2_base sense iout string_top VREF bandgap_trim

xstring string_top VSS bandgap_string

.ends
