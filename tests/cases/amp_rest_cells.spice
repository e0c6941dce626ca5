* a bias cell and a small amplifier with the aids of bandgap_amp
.subckt bandgap_bias VDD VSS vbn vbp
XM1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 mult=1 m=1
XM15 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 mult=1 m=1
.ends
.subckt bandgap_amp VDD VSS inp inn out vbn vbp wpair=40 lpair=4 wcap=20 scale=1
XM1 fold_a inn tail_n VSS sky130_fd_pr__nfet_01v8_lvt L={lpair} W={wpair} nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 fold_b inp tail_n VSS sky130_fd_pr__nfet_01v8_lvt L={lpair} W={wpair} nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMT0 tail_n vbn VSS VSS sky130_fd_pr__nfet_01v8 L=20 W={2*scale} nf=1 mult=1 m=1
XMFA0 fold_a fold_gate VDD VDD sky130_fd_pr__pfet_01v8 L=20 W={5*scale} nf=1 mult=1 m=1
XMFB0 fold_b fold_gate VDD VDD sky130_fd_pr__pfet_01v8 L=20 W={5*scale} nf=1 mult=1 m=1
XMFS fold_sense fold_gate VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMFP VSS fold_sense fold_gate VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XMPT0 tail_p vbp mpt_1 VDD sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 mult=1 m=1
XMPT1 mpt_1 vbp VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XM15 fold_a inn tail_p VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XM16 fold_b inp tail_p VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XM17 VSS steer tail_p VDD sky130_fd_pr__pfet_01v8 L=1 W=200 nf=1 mult=1 m=1
XM18 steer vbp VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 mult=1 m=1
XM19 steer steer VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=200 nf=1 mult=1 m=1
XM150 out fold_b VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XM21 out vbn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 mult=1 m=1
XC1 out comp sky130_fd_pr__cap_mim_m3_1 W={wcap} L={wcap} MF=1 m=1
XR1 comp fold_b VSS sky130_fd_pr__res_high_po W=1.41 L=42 mult=1 m=1
C2 fold_b VSS 10f m=1
.ends
