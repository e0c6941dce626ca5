v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every output follows the 0.5 uA unit of the bias convention} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -380 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 -340 0 0 {name=p5 lab=vbp}
C {opin.sym} -300 -300 0 0 {name=p6 lab=vcn}
C {opin.sym} -300 -260 0 0 {name=p7 lab=vcp}
C {opin.sym} -300 -220 0 0 {name=p8 lab=enb}
C {opin.sym} -300 -20 0 0 {name=p13 lab=vcp_core}
C {opin.sym} -300 20 0 0 {name=p14 lab=vcn_core}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=gp}
C {iopin.sym} -400 -140 0 0 {name=p10 lab=g1}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=g2}
C {iopin.sym} -400 -60 0 0 {name=p12 lab=ve1}

T {beta multiplier: K = 4, RS sets the 0.5 uA unit; W=2 L=4 is the convention's unit, so the diodes here are vbp and vbn themselves} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPB1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l4 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNB1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 20 -530 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 20 -500 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -470 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPB2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 220 -630 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -600 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -570 0 1 {name=l12 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MNB2[3:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 220 -530 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 220 -500 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -470 0 1 {name=l16 lab=nrs}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=RS[11:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l17 lab=nrs,rsn[10:0]}
C {lab_pin.sym} 200 -370 0 1 {name=l18 lab=rsn[10:0],VSS}
C {lab_pin.sym} 180 -400 0 0 {name=l19 lab=VSS}

T {start-up of the multiplier: su is pulled high until vbn carries current; W=1 L=1 feeds vbn from VDD meanwhile, W=1 L=0.5 clears su when disabled} 400 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MSU1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 420 -630 0 1 {name=l21 lab=su_pullup}
C {lab_pin.sym} 420 -600 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 420 -570 0 1 {name=l23 lab=su}
T {weak pull-up, two W=0.42 L=20 in series (the kit bins no longer pfet): 0.15 to 0.48 uA over the corners and crossings,} 440 -640 0 0 0.2 0.2 {}
T {at most a quarter of what the five-unit pull-down sinks, so su rests within about 10 mV of VSS} 440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MSU6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 420 -830 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 420 -800 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 420 -770 0 1 {name=l113 lab=su_pullup}
T {upper half of the pull-up} 440 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MSU2 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 420 -530 0 1 {name=l25 lab=su}
C {lab_pin.sym} 420 -500 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 420 -470 0 1 {name=l27 lab=VSS}
T {five units, about six by current (2 to 4.3 uA): they hold su low against the pull-up at every corner, and release the kick} 440 -450 0 0 0.2 0.2 {}
T {once the unit carries 4 to 25 % of its final current, from where the multiplier's own loop gain of four carries it} 440 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MSU5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l106 lab=su}
C {lab_pin.sym} 1020 -530 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 1020 -500 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1020 -470 0 1 {name=l109 lab=VSS}
T {pulls vbp down with su, because the tail and steering sources of the three amplifiers load vbp} 1040 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MSU3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l28 lab=su}
C {lab_pin.sym} 620 -530 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 620 -500 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 620 -470 0 1 {name=l31 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=MSU4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 820 -530 0 1 {name=l33 lab=su}
C {lab_pin.sym} 820 -500 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 820 -470 0 1 {name=l35 lab=VSS}

T {vcn: nfet diode W=1 L=8 at 0.5 uA} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPB3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 20 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l39 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNC W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l40 lab=vcn}
C {lab_pin.sym} 20 -130 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 20 -100 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l43 lab=VSS}

T {vcp: pfet diode W=1 L=8 at 0.5 uA} 200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPC W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l44 lab=vcp}
C {lab_pin.sym} 220 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l47 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNB5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 220 -130 0 1 {name=l49 lab=vcp}
C {lab_pin.sym} 220 -100 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l51 lab=VSS}

T {enable: enb = not EN, en = not enb; minimum inverters, EN is static} 400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 420 -230 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l55 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 420 -130 0 1 {name=l57 lab=enb}
C {lab_pin.sym} 420 -100 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 420 -70 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 620 -230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l63 lab=en_buf}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 620 -130 0 1 {name=l65 lab=en_buf}
C {lab_pin.sym} 620 -100 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 620 -70 0 1 {name=l67 lab=VSS}

T {disabled: pfet gates to VDD, nfet gates and ve1 to VSS; W=1 L=0.5 switches, off and little leakage while enabled} 800 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MD1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l68 lab=en_buf}
C {lab_pin.sym} 820 -230 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 820 -170 0 1 {name=l71 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MD2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l72 lab=en_buf}
C {lab_pin.sym} 1020 -230 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1020 -170 0 1 {name=l75 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MD3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 820 -130 0 1 {name=l77 lab=vbn}
C {lab_pin.sym} 820 -100 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 820 -70 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MD4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 1020 -130 0 1 {name=l81 lab=vcn}
C {lab_pin.sym} 1020 -100 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1020 -70 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MD5 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 1220 -130 0 1 {name=l85 lab=ve1}
C {lab_pin.sym} 1220 -100 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1220 -70 0 1 {name=l87 lab=VSS}

T {start-up of the PTAT loop: a gp replica senses core current, the kick (one 0.5 uA unit through a W=1 L=0.5 switch) feeds Q1 until it does} 0 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MS1[6:0] W=30 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {seven core gp units over the 12 units of R of the core's Q0 leg: the Q0 leg's current, IP/2, about 1.3 uA when running} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l88 lab=gp}
C {lab_pin.sym} 20 170 0 1 {name=l89 lab=ssen}
C {lab_pin.sym} 20 200 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l91 lab=sen}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 uA threshold} 40 320 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=l93 lab=sen}
C {lab_pin.sym} 20 300 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MK1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l96 lab=vbp}
C {lab_pin.sym} 320 170 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 320 200 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 320 230 0 1 {name=l99 lab=nk}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MK2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l100 lab=sen}
C {lab_pin.sym} 320 270 0 1 {name=l101 lab=nk}
C {lab_pin.sym} 320 300 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 320 330 0 1 {name=l103 lab=ve1}

C {capa.sym} 600 250 0 0 {name=C1 value=10f m=1}
T {estimated wire load} 620 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 220 0 1 {name=l104 lab=sen}
C {lab_pin.sym} 600 280 0 1 {name=l105 lab=VSS}
T {the Q0 leg's network: 2 strings of 24 units} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=RSENA[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 1 {name=ls1 lab=VDD,rsena[22:0]}
C {lab_pin.sym} 900 280 0 1 {name=ls2 lab=rsena[22:0],ssen}
C {lab_pin.sym} 880 250 0 0 {name=ls3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 250 0 0 {name=RSENB[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 220 0 1 {name=ls4 lab=VDD,rsenb[22:0]}
C {lab_pin.sym} 1000 280 0 1 {name=ls5 lab=rsenb[22:0],ssen}
C {lab_pin.sym} 980 250 0 0 {name=ls6 lab=VSS}
T {core pfet cascodes: a replica of one degenerated leg, one 0.5 uA unit through 40 units of R, a mirror device and a cascode unit; vcp_core is the gate of both} 0 500 0 0 0.25 0.25 {}
T {40 units of R (0.16 V at -40 C, 0.25 V at 125 C with the bias current) stand for the legs' 0.07 to 0.2 V; the mirror replica W=10 L=10 runs at six times} 0 530 0 0 0.2 0.2 {}
T {the core's current density, so each core mirror keeps at least 0.15 V of Vsd at -40 C and its cascode 0.3 V or more below r2_drive at ss, -40 C, code 0} 0 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=RRP[39:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 620 0 1 {name=lb1 lab=VDD,rrp[38:0]}
C {lab_pin.sym} 0 680 0 1 {name=lb2 lab=rrp[38:0],rps}
C {lab_pin.sym} -20 650 0 0 {name=lb3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 650 0 0 {name=MRP W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 650 0 0 {name=lb4 lab=vcp_core}
C {lab_pin.sym} 220 620 0 1 {name=lb5 lab=rps}
C {lab_pin.sym} 220 650 0 1 {name=lb6 lab=VDD}
C {lab_pin.sym} 220 680 0 1 {name=lb7 lab=rpd}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=MRPC W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 750 0 0 {name=lb8 lab=vcp_core}
C {lab_pin.sym} 220 720 0 1 {name=lb9 lab=rpd}
C {lab_pin.sym} 220 750 0 1 {name=lb10 lab=VDD}
C {lab_pin.sym} 220 780 0 1 {name=lb11 lab=vcp_core}
T {the cascode unit of the core's CTAT legs} 240 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=MNR W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 850 0 0 {name=lb12 lab=vbn}
C {lab_pin.sym} 220 820 0 1 {name=lb13 lab=vcp_core}
C {lab_pin.sym} 220 850 0 1 {name=lb14 lab=VSS}
C {lab_pin.sym} 220 880 0 1 {name=lb15 lab=VSS}
T {0.5 uA unit} 240 830 0 0 0.2 0.2 {}
T {core sink cascodes: I2/2 from five core g2 units over 12 units of R (the R2 leg's network for half its units) through a cascode unit,} 800 500 0 0 0.25 0.25 {}
T {a mirror replica W=2 L=10 and 18 units of R to VSS; the replica's drop is the sink's at every temperature, as both carry I2 over 9 units of R for five units,} 800 530 0 0 0.2 0.2 {}
T {and the W=2 L=10 device gives the sink's mirrors 0.19 V of Vds at -40 C and its cascodes 0.2 V below iout at 125 C; vcn_core is low until g2 conducts} 800 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 650 0 0 {name=RRS[11:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 620 0 1 {name=lb16 lab=VDD,rrs[10:0]}
C {lab_pin.sym} 1300 680 0 1 {name=lb17 lab=rrs[10:0],rss}
C {lab_pin.sym} 1280 650 0 0 {name=lb18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=MRS[4:0] W=48 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 650 0 0 {name=lb19 lab=g2}
C {lab_pin.sym} 820 620 0 1 {name=lb20 lab=rss}
C {lab_pin.sym} 820 650 0 1 {name=lb21 lab=VDD}
C {lab_pin.sym} 820 680 0 1 {name=lb22 lab=vcn_core}
T {the core's g2 unit} 840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MRNC W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=lb23 lab=vcn_core}
C {lab_pin.sym} 820 720 0 1 {name=lb24 lab=vcn_core}
C {lab_pin.sym} 820 750 0 1 {name=lb25 lab=VSS}
C {lab_pin.sym} 820 780 0 1 {name=lb26 lab=rnd}
T {the sink's cascode unit} 840 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=MRN W=2 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=lb27 lab=vcn_core}
C {lab_pin.sym} 820 820 0 1 {name=lb28 lab=rnd}
C {lab_pin.sym} 820 850 0 1 {name=lb29 lab=VSS}
C {lab_pin.sym} 820 880 0 1 {name=lb30 lab=rns}
C {sky130_fd_pr/res_high_po.sym} 1000 950 0 0 {name=RRN[17:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 920 0 1 {name=lb31 lab=rns,rrn[16:0]}
C {lab_pin.sym} 1000 980 0 1 {name=lb32 lab=rrn[16:0],VSS}
C {lab_pin.sym} 980 950 0 0 {name=lb33 lab=VSS}
T {disabled: vcp_core to VDD, vcn_core to VSS, W=1 L=0.5 as the other switches} 1700 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 650 0 0 {name=MD6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 650 0 0 {name=lb34 lab=en_buf}
C {lab_pin.sym} 1720 620 0 1 {name=lb35 lab=VDD}
C {lab_pin.sym} 1720 650 0 1 {name=lb36 lab=VDD}
C {lab_pin.sym} 1720 680 0 1 {name=lb37 lab=vcp_core}
C {sky130_fd_pr/nfet_01v8.sym} 1900 650 0 0 {name=MD7 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 650 0 0 {name=lb38 lab=enb}
C {lab_pin.sym} 1920 620 0 1 {name=lb39 lab=vcn_core}
C {lab_pin.sym} 1920 650 0 1 {name=lb40 lab=VSS}
C {lab_pin.sym} 1920 680 0 1 {name=lb41 lab=VSS}

