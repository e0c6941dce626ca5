v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=vcn}
C {devices/ipin.sym} -400 -680 0 0 {name=p9 lab=vcp}
C {devices/ipin.sym} -400 -640 0 0 {name=p10 lab=enb}
T {lvt input pair} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1000 0 0 {name=M1
W=\{wpair\}
L=4
model=nfet_01v8_lvt
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=fold_a}
C {devices/lab_pin.sym} -20 -1000 2 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {wpair=1000 gives A1 4000 um2, 0.12 mV sigma} 50 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -880 0 0 {name=M2
W=\{wpair\}
L=4
model=nfet_01v8_lvt
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 20 -910 0 0 {name=l5 sig_type=std_logic lab=fold_b}
C {devices/lab_pin.sym} -20 -880 2 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l7 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 20 -880 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matched to M1} 50 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -760 0 0 {name=MT0
W=2
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 20 -790 0 0 {name=l9 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} -20 -760 2 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l11 sig_type=std_logic lab=mt_1}
C {devices/lab_pin.sym} 20 -760 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {about 56 nA, twice the old tail} 50 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -640 0 0 {name=MT1
W=2
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l13 sig_type=std_logic lab=mt_1}
C {devices/lab_pin.sym} -20 -640 2 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -640 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {folding sources} 700 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MFA0
W=8
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l17 sig_type=std_logic lab=mfa_1}
C {devices/lab_pin.sym} 680 -1000 2 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l19 sig_type=std_logic lab=fold_a}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {about 58 nA, 640 um2 for 0.25 mV at the input} 750 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -880 0 0 {name=MFA1
W=8
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -910 0 0 {name=l21 sig_type=std_logic lab=mfa_2}
C {devices/lab_pin.sym} 680 -880 2 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -850 0 0 {name=l23 sig_type=std_logic lab=mfa_1}
C {devices/lab_pin.sym} 720 -880 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=MFA2
W=8
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -790 0 0 {name=l25 sig_type=std_logic lab=mfa_3}
C {devices/lab_pin.sym} 680 -760 2 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -730 0 0 {name=l27 sig_type=std_logic lab=mfa_2}
C {devices/lab_pin.sym} 720 -760 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -640 0 0 {name=MFA3
W=8
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -640 2 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -610 0 0 {name=l31 sig_type=std_logic lab=mfa_3}
C {devices/lab_pin.sym} 720 -640 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -520 0 0 {name=MFB0
W=8
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -550 0 0 {name=l33 sig_type=std_logic lab=mfb_1}
C {devices/lab_pin.sym} 680 -520 2 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -490 0 0 {name=l35 sig_type=std_logic lab=fold_b}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {matched to MFA} 750 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MFB1
W=8
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l37 sig_type=std_logic lab=mfb_2}
C {devices/lab_pin.sym} 680 -400 2 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l39 sig_type=std_logic lab=mfb_1}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MFB2
W=8
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l41 sig_type=std_logic lab=mfb_3}
C {devices/lab_pin.sym} 680 -280 2 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l43 sig_type=std_logic lab=mfb_2}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MFB3
W=8
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -160 2 0 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l47 sig_type=std_logic lab=mfb_3}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -40 0 0 {name=M6
W=8
L=1
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l49 sig_type=std_logic lab=fold_a}
C {devices/lab_pin.sym} 680 -40 2 0 {name=l50 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l51 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {cascode, low Vsg} 750 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=M7
W=8
L=1
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l53 sig_type=std_logic lab=fold_b}
C {devices/lab_pin.sym} 680 80 2 0 {name=l54 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 720 110 0 0 {name=l55 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 720 80 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {matched to M6} 750 100 0 0 0.2 0.2 {}
T {cascoded mirror load} 1400 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1000 0 0 {name=M8
W=16
L=1
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1030 0 0 {name=l57 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1380 -1000 2 0 {name=l58 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 -970 0 0 {name=l59 sig_type=std_logic lab=sink_a}
C {devices/lab_pin.sym} 1420 -1000 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wide so the mirror keeps its Vds} 1450 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -880 0 0 {name=M9
W=16
L=1
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -910 0 0 {name=l61 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 1380 -880 2 0 {name=l62 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 -850 0 0 {name=l63 sig_type=std_logic lab=sink_b}
C {devices/lab_pin.sym} 1420 -880 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {matched to M8} 1450 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -760 0 0 {name=MMA0
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -790 0 0 {name=l65 sig_type=std_logic lab=sink_a}
C {devices/lab_pin.sym} 1380 -760 2 0 {name=l66 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l67 sig_type=std_logic lab=mma_1}
C {devices/lab_pin.sym} 1420 -760 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {W/L 1/320, strongly inverted, pole above 30 kHz} 1450 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -640 0 0 {name=MMA1
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l69 sig_type=std_logic lab=mma_1}
C {devices/lab_pin.sym} 1380 -640 2 0 {name=l70 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 -610 0 0 {name=l71 sig_type=std_logic lab=mma_2}
C {devices/lab_pin.sym} 1420 -640 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -520 0 0 {name=MMA2
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -550 0 0 {name=l73 sig_type=std_logic lab=mma_2}
C {devices/lab_pin.sym} 1380 -520 2 0 {name=l74 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 -490 0 0 {name=l75 sig_type=std_logic lab=mma_3}
C {devices/lab_pin.sym} 1420 -520 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MMA3
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l77 sig_type=std_logic lab=mma_3}
C {devices/lab_pin.sym} 1380 -400 2 0 {name=l78 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l79 sig_type=std_logic lab=mma_4}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=MMA4
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -310 0 0 {name=l81 sig_type=std_logic lab=mma_4}
C {devices/lab_pin.sym} 1380 -280 2 0 {name=l82 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l83 sig_type=std_logic lab=mma_5}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=MMA5
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=l85 sig_type=std_logic lab=mma_5}
C {devices/lab_pin.sym} 1380 -160 2 0 {name=l86 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l87 sig_type=std_logic lab=mma_6}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MMA6
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l89 sig_type=std_logic lab=mma_6}
C {devices/lab_pin.sym} 1380 -40 2 0 {name=l90 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=l91 sig_type=std_logic lab=mma_7}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MMA7
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l93 sig_type=std_logic lab=mma_7}
C {devices/lab_pin.sym} 1380 80 2 0 {name=l94 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MMB0
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l97 sig_type=std_logic lab=sink_b}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l98 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l99 sig_type=std_logic lab=mmb_1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {matched to MMA} 1450 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MMB1
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l101 sig_type=std_logic lab=mmb_1}
C {devices/lab_pin.sym} 1380 320 2 0 {name=l102 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l103 sig_type=std_logic lab=mmb_2}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MMB2
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l105 sig_type=std_logic lab=mmb_2}
C {devices/lab_pin.sym} 1380 440 2 0 {name=l106 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l107 sig_type=std_logic lab=mmb_3}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MMB3
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l109 sig_type=std_logic lab=mmb_3}
C {devices/lab_pin.sym} 1380 560 2 0 {name=l110 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 590 0 0 {name=l111 sig_type=std_logic lab=mmb_4}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 680 0 0 {name=MMB4
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l113 sig_type=std_logic lab=mmb_4}
C {devices/lab_pin.sym} 1380 680 2 0 {name=l114 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 710 0 0 {name=l115 sig_type=std_logic lab=mmb_5}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MMB5
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l117 sig_type=std_logic lab=mmb_5}
C {devices/lab_pin.sym} 1380 800 2 0 {name=l118 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l119 sig_type=std_logic lab=mmb_6}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 920 0 0 {name=MMB6
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 890 0 0 {name=l121 sig_type=std_logic lab=mmb_6}
C {devices/lab_pin.sym} 1380 920 2 0 {name=l122 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l123 sig_type=std_logic lab=mmb_7}
C {devices/lab_pin.sym} 1420 920 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=MMB7
W=0.5
L=20
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l125 sig_type=std_logic lab=mmb_7}
C {devices/lab_pin.sym} 1380 1040 2 0 {name=l126 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {start-up pfet pair and steering} 2100 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=MPT0
W=1
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l129 sig_type=std_logic lab=mpt_1}
C {devices/lab_pin.sym} 2080 -1000 2 0 {name=l130 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l131 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {tail, off above 0.4 V} 2150 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -880 0 0 {name=MPT1
W=1
L=20
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -910 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -880 2 0 {name=l134 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 -850 0 0 {name=l135 sig_type=std_logic lab=mpt_1}
C {devices/lab_pin.sym} 2120 -880 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -760 0 0 {name=M15
W=10
L=1
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -790 0 0 {name=l137 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 2080 -760 2 0 {name=l138 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2120 -730 0 0 {name=l139 sig_type=std_logic lab=sink_a}
C {devices/lab_pin.sym} 2120 -760 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {start-up only, small} 2150 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -640 0 0 {name=M16
W=10
L=1
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -670 0 0 {name=l141 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 2080 -640 2 0 {name=l142 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2120 -610 0 0 {name=l143 sig_type=std_logic lab=sink_b}
C {devices/lab_pin.sym} 2120 -640 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {matched to M15} 2150 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -520 0 0 {name=M17
W=200
L=1
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -550 0 0 {name=l145 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 2080 -520 2 0 {name=l146 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 2120 -490 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -520 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {takes the tail above 0.4 V} 2150 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=M18
W=1
L=8
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -400 2 0 {name=l150 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l151 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {about 0.17 uA into the diode} 2150 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -280 0 0 {name=M19
W=200
L=2
model=nfet_01v8_lvt
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -310 0 0 {name=l153 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 2080 -280 2 0 {name=l154 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 2120 -250 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {wide lvt diode sets the handover} 2150 -260 0 0 0.2 0.2 {}
T {slew boost} 2800 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -1000 0 0 {name=MB1
W=10
L=1
model=nfet_01v8_lvt
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1030 0 0 {name=l157 sig_type=std_logic lab=boost_up}
C {devices/lab_pin.sym} 2780 -1000 2 0 {name=l158 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2820 -970 0 0 {name=l159 sig_type=std_logic lab=boost_tail}
C {devices/lab_pin.sym} 2820 -1000 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {small sensing pair} 2850 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -880 0 0 {name=MB2
W=10
L=1
model=nfet_01v8_lvt
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -910 0 0 {name=l161 sig_type=std_logic lab=boost_down}
C {devices/lab_pin.sym} 2780 -880 2 0 {name=l162 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2820 -850 0 0 {name=l163 sig_type=std_logic lab=boost_tail}
C {devices/lab_pin.sym} 2820 -880 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {matched to MB1} 2850 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -760 0 0 {name=MBT
W=1.2
L=4
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -790 0 0 {name=l165 sig_type=std_logic lab=boost_tail}
C {devices/lab_pin.sym} 2780 -760 2 0 {name=l166 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2820 -730 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -760 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {about 0.25 uA} 2850 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -640 0 0 {name=MBP1
W=2
L=2
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -670 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -640 2 0 {name=l170 sig_type=std_logic lab=boost_up}
C {devices/lab_pin.sym} 2820 -610 0 0 {name=l171 sig_type=std_logic lab=boost_up}
C {devices/lab_pin.sym} 2820 -640 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {diode of the inn side} 2850 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -520 0 0 {name=MBP2
W=2
L=2
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -550 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -520 2 0 {name=l174 sig_type=std_logic lab=boost_down}
C {devices/lab_pin.sym} 2820 -490 0 0 {name=l175 sig_type=std_logic lab=boost_down}
C {devices/lab_pin.sym} 2820 -520 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {diode of the inp side} 2850 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MBC1
W=2
L=2
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -400 2 0 {name=l178 sig_type=std_logic lab=boost_up}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=l179 sig_type=std_logic lab=excess_up}
C {devices/lab_pin.sym} 2820 -400 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {copy of MBP1} 2850 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -280 0 0 {name=MBC2
W=2
L=2
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -310 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -280 2 0 {name=l182 sig_type=std_logic lab=boost_down}
C {devices/lab_pin.sym} 2820 -250 0 0 {name=l183 sig_type=std_logic lab=excess_down}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {copy of MBP2} 2850 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -160 0 0 {name=MBS1
W=0.84
L=4
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -190 0 0 {name=l185 sig_type=std_logic lab=excess_up}
C {devices/lab_pin.sym} 2780 -160 2 0 {name=l186 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -160 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {threshold, 0.7 of the tail, 25 mV} 2850 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -40 0 0 {name=MBS2
W=0.84
L=4
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l189 sig_type=std_logic lab=excess_down}
C {devices/lab_pin.sym} 2780 -40 2 0 {name=l190 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2820 -10 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -40 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {matched to MBS1} 2850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 80 0 0 {name=MBD1
W=1
L=2
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l193 sig_type=std_logic lab=excess_up}
C {devices/lab_pin.sym} 2780 80 2 0 {name=l194 sig_type=std_logic lab=excess_up}
C {devices/lab_pin.sym} 2820 110 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {takes the excess only} 2850 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MBD2
W=1
L=2
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l197 sig_type=std_logic lab=excess_down}
C {devices/lab_pin.sym} 2780 200 2 0 {name=l198 sig_type=std_logic lab=excess_down}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {takes the excess only} 2850 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MBO2
W=1
L=2
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l201 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 2780 320 2 0 {name=l202 sig_type=std_logic lab=excess_down}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 320 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {pulls node_b down, at most 76 nA} 2850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 440 0 0 {name=MBO1
W=1
L=2
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 410 0 0 {name=l205 sig_type=std_logic lab=boost_push}
C {devices/lab_pin.sym} 2780 440 2 0 {name=l206 sig_type=std_logic lab=excess_up}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 440 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {copy of the inn excess} 2850 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 560 0 0 {name=MBPU
W=2
L=2
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 560 2 0 {name=l210 sig_type=std_logic lab=boost_push}
C {devices/lab_pin.sym} 2820 590 0 0 {name=l211 sig_type=std_logic lab=boost_push}
C {devices/lab_pin.sym} 2820 560 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {turns the excess round} 2850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 680 0 0 {name=MBPO
W=2
L=2
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 2820 650 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 680 2 0 {name=l214 sig_type=std_logic lab=boost_push}
C {devices/lab_pin.sym} 2820 710 0 0 {name=l215 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 2820 680 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {pushes node_b up} 2850 700 0 0 0.2 0.2 {}
T {common-source output stage} 3500 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1000 0 0 {name=M20
W=20
L=1
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 3520 -1030 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3480 -1000 2 0 {name=l218 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 3520 -970 0 0 {name=l219 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3520 -1000 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {2 uA, wide to keep node_b mid-rail} 3550 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -880 0 0 {name=M21
W=8
L=4
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 3520 -910 0 0 {name=l221 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3480 -880 2 0 {name=l222 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3520 -850 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 -880 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {2 uA sink} 3550 -860 0 0 0.2 0.2 {}
T {disable} 4200 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -1000 0 0 {name=M22
W=1
L=0.5
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 4220 -1030 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -1000 2 0 {name=l226 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4220 -970 0 0 {name=l227 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 4220 -1000 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {local inverter} 4250 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -880 0 0 {name=M23
W=0.42
L=0.5
model=nfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 4220 -910 0 0 {name=l229 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 4180 -880 2 0 {name=l230 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4220 -850 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 -880 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {no static current} 4250 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -760 0 0 {name=M24
W=2
L=0.5
model=pfet_01v8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
spiceprefix=X}
C {devices/lab_pin.sym} 4220 -790 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -760 2 0 {name=l234 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 4220 -730 0 0 {name=l235 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4220 -760 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {pulls out to VDD when disabled} 4250 -740 0 0 0.2 0.2 {}
T {miller compensation} 4900 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=\{wcap\} L=\{wcap\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -1030 0 0 {name=l237 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4900 -970 0 0 {name=l238 sig_type=std_logic lab=comp}
T {wcap x wcap, set per instance} 4950 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -880 0 0 {name=R1
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -910 0 0 {name=l239 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 4900 -850 0 0 {name=l240 sig_type=std_logic lab=zero_1}
C {devices/lab_pin.sym} 4880 -880 2 0 {name=l241 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -780 0 0 {name=R2
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -810 0 0 {name=l242 sig_type=std_logic lab=zero_1}
C {devices/lab_pin.sym} 4900 -750 0 0 {name=l243 sig_type=std_logic lab=zero_2}
C {devices/lab_pin.sym} 4880 -780 2 0 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -680 0 0 {name=R3
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -710 0 0 {name=l245 sig_type=std_logic lab=zero_2}
C {devices/lab_pin.sym} 4900 -650 0 0 {name=l246 sig_type=std_logic lab=zero_3}
C {devices/lab_pin.sym} 4880 -680 2 0 {name=l247 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -580 0 0 {name=R4
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -610 0 0 {name=l248 sig_type=std_logic lab=zero_3}
C {devices/lab_pin.sym} 4900 -550 0 0 {name=l249 sig_type=std_logic lab=zero_4}
C {devices/lab_pin.sym} 4880 -580 2 0 {name=l250 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -480 0 0 {name=R5
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -510 0 0 {name=l251 sig_type=std_logic lab=zero_4}
C {devices/lab_pin.sym} 4900 -450 0 0 {name=l252 sig_type=std_logic lab=zero_5}
C {devices/lab_pin.sym} 4880 -480 2 0 {name=l253 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -380 0 0 {name=R6
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -410 0 0 {name=l254 sig_type=std_logic lab=zero_5}
C {devices/lab_pin.sym} 4900 -350 0 0 {name=l255 sig_type=std_logic lab=zero_6}
C {devices/lab_pin.sym} 4880 -380 2 0 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -280 0 0 {name=R7
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -310 0 0 {name=l257 sig_type=std_logic lab=zero_6}
C {devices/lab_pin.sym} 4900 -250 0 0 {name=l258 sig_type=std_logic lab=zero_7}
C {devices/lab_pin.sym} 4880 -280 2 0 {name=l259 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -180 0 0 {name=R8
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -210 0 0 {name=l260 sig_type=std_logic lab=zero_7}
C {devices/lab_pin.sym} 4900 -150 0 0 {name=l261 sig_type=std_logic lab=zero_8}
C {devices/lab_pin.sym} 4880 -180 2 0 {name=l262 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -80 0 0 {name=R9
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -110 0 0 {name=l263 sig_type=std_logic lab=zero_8}
C {devices/lab_pin.sym} 4900 -50 0 0 {name=l264 sig_type=std_logic lab=zero_9}
C {devices/lab_pin.sym} 4880 -80 2 0 {name=l265 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 20 0 0 {name=R10
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -10 0 0 {name=l266 sig_type=std_logic lab=zero_9}
C {devices/lab_pin.sym} 4900 50 0 0 {name=l267 sig_type=std_logic lab=zero_10}
C {devices/lab_pin.sym} 4880 20 2 0 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 120 0 0 {name=R11
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 90 0 0 {name=l269 sig_type=std_logic lab=zero_10}
C {devices/lab_pin.sym} 4900 150 0 0 {name=l270 sig_type=std_logic lab=zero_11}
C {devices/lab_pin.sym} 4880 120 2 0 {name=l271 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 220 0 0 {name=R12
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 190 0 0 {name=l272 sig_type=std_logic lab=zero_11}
C {devices/lab_pin.sym} 4900 250 0 0 {name=l273 sig_type=std_logic lab=zero_12}
C {devices/lab_pin.sym} 4880 220 2 0 {name=l274 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 320 0 0 {name=R13
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 290 0 0 {name=l275 sig_type=std_logic lab=zero_12}
C {devices/lab_pin.sym} 4900 350 0 0 {name=l276 sig_type=std_logic lab=zero_13}
C {devices/lab_pin.sym} 4880 320 2 0 {name=l277 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 420 0 0 {name=R14
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 390 0 0 {name=l278 sig_type=std_logic lab=zero_13}
C {devices/lab_pin.sym} 4900 450 0 0 {name=l279 sig_type=std_logic lab=zero_14}
C {devices/lab_pin.sym} 4880 420 2 0 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 520 0 0 {name=R15
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 490 0 0 {name=l281 sig_type=std_logic lab=zero_14}
C {devices/lab_pin.sym} 4900 550 0 0 {name=l282 sig_type=std_logic lab=zero_15}
C {devices/lab_pin.sym} 4880 520 2 0 {name=l283 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 620 0 0 {name=R16
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 590 0 0 {name=l284 sig_type=std_logic lab=zero_15}
C {devices/lab_pin.sym} 4900 650 0 0 {name=l285 sig_type=std_logic lab=zero_16}
C {devices/lab_pin.sym} 4880 620 2 0 {name=l286 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 720 0 0 {name=R17
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 690 0 0 {name=l287 sig_type=std_logic lab=zero_16}
C {devices/lab_pin.sym} 4900 750 0 0 {name=l288 sig_type=std_logic lab=zero_17}
C {devices/lab_pin.sym} 4880 720 2 0 {name=l289 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 820 0 0 {name=R18
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 790 0 0 {name=l290 sig_type=std_logic lab=zero_17}
C {devices/lab_pin.sym} 4900 850 0 0 {name=l291 sig_type=std_logic lab=zero_18}
C {devices/lab_pin.sym} 4880 820 2 0 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 920 0 0 {name=R19
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 890 0 0 {name=l293 sig_type=std_logic lab=zero_18}
C {devices/lab_pin.sym} 4900 950 0 0 {name=l294 sig_type=std_logic lab=zero_19}
C {devices/lab_pin.sym} 4880 920 2 0 {name=l295 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 1020 0 0 {name=R20
W=1.41
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 990 0 0 {name=l296 sig_type=std_logic lab=zero_19}
C {devices/lab_pin.sym} 4900 1050 0 0 {name=l297 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 4880 1020 2 0 {name=l298 sig_type=std_logic lab=VSS}
T {20 units, about 200 kOhm, lhp zero near the crossover} 4950 -860 0 0 0.2 0.2 {}
T {estimated wire load} 5600 -1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 -1000 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 -1030 0 0 {name=l299 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 5600 -970 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5600 -800 0 0 {name=C3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 -830 0 0 {name=l301 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 5600 -770 0 0 {name=l302 sig_type=std_logic lab=VSS}
