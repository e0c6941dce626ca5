* 0.6 V trimmed reference, top level: wiring of the leaf cells only

.subckt bandgap VDD VSS EN SLOPE[5] SLOPE[4] SLOPE[3] SLOPE[2] SLOPE[1] SLOPE[0]
+ MAG[5] MAG[4] MAG[3] MAG[2] MAG[1] MAG[0] VREF VBE

* vcp and vcn bias the amplifiers, vcp_core and vcn_core the core's cascodes from their own replica
xbias VDD VSS EN vbn vbp vcn vcp enb vcp_core vcn_core gp g1 g2 VBE bandgap_bias

* ptat loop: vn follows the emitter of Q1
xa1 VDD VSS vn VBE gp_amp vbn vbp vcn vcp enb bandgap_amp wpair=1000 lpair=8 wcap=80 scale=4

* first ctat loop: Vbe1 across R1
* pair 400 x 4 (1600 um2): 0.193 of the 0.243 to 0.245 mV itemized offset sigma (0.273 at 800 um2)
* scale 1.5: folding sources 0.08 and mirror 0.13 mV, against 0.10 and 0.19 at scale 1, with gm
*   over pair area as at 800 um2 and scale 1
* wcap 120 (about 29 pF) for the 1.5 times larger gm, nulling zero under the crossover: pm_ctat1
*   68 deg or more at -40 C
xa2 VDD VSS r1 VBE g1_amp vbn vbp vcn vcp enb bandgap_amp wpair=400 lpair=4 wcap=120 scale=1.5

* second ctat loop: Vbe2 across R2, sensed through the slope tree
* A2's pair and scale, one offset row for both; wcap 130 (about 34 pF): the pair lowers the pole
*   at sense to 58 kHz at ss, -40 C, and the larger Miller capacitor puts the nulling zero under
*   the crossover: pm_ctat2 61 deg at ss, low R and C, -40 C (42 deg at wcap 104)
xa3 VDD VSS sense ve2 g2_amp vbn vbp vcn vcp enb bandgap_amp wpair=400 lpair=4 wcap=130 scale=1.5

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
