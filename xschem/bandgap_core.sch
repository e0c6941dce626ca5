v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1 and Q2 are 4 units, Q0 is 32: delta Vbe = VT ln 16 at k = 2} 0 -1500 0 0 0.3 0.3 {}
T {each copy group is a set of legs of one unit device that share a gate; each leg ties its sources to its own network of res_high_po units (W=1.41 L=42), with a conductance in the ratio of its unit count} 0 -1460 0 0 0.3 0.3 {}
T {every mirror unit has its own cascode unit, so all legs of a group run at one current density and drain voltage; the cascodes are biased from their replica in bandgap_bias} 0 -1420 0 0 0.3 0.3 {}
T {pfet wells are on VDD: the body effect of the degenerated units is counted in the headroom and adds to their degeneration} 0 -1380 0 0 0.3 0.3 {}
T {sizes are set for at most 0.1% sigma per copy at 27 C: sigma = sigma(Vt) / (Id/gm + I Rs) with the networks' own mismatch added} 0 -1340 0 0 0.3 0.3 {}
C {iopin.sym} -600 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -1220 0 0 {name=p3 lab=gp}
C {ipin.sym} -600 -1180 0 0 {name=p4 lab=g1}
C {ipin.sym} -600 -1140 0 0 {name=p5 lab=g2}
C {ipin.sym} -600 -1100 0 0 {name=p6 lab=vcp}
C {ipin.sym} -600 -1060 0 0 {name=p7 lab=vcn}
C {iopin.sym} -600 -1020 0 0 {name=p8 lab=ve1}
C {iopin.sym} -600 -980 0 0 {name=p9 lab=vn}
C {iopin.sym} -600 -940 0 0 {name=p10 lab=r1}
C {iopin.sym} -600 -900 0 0 {name=p11 lab=ve2}
C {iopin.sym} -600 -860 0 0 {name=p12 lab=r2_drive}
C {iopin.sym} -600 -820 0 0 {name=p13 lab=r2_base}
C {iopin.sym} -600 -780 0 0 {name=p14 lab=iout}
T {IP into Q1, 14 units} 0 -1300 0 0 0.25 0.25 {}
T {unit W=30 L=10 (300 um2) at IP/14, about 0.18 uA: Id/gm 58 mV} 0 -1270 0 0 0.18 0.18 {}
T {3 strings of 18 (6 units): I Rs 0.15 V at tt, 0.12 V at ss, -40 C} 0 -1248 0 0 0.18 0.18 {}
T {m n IP copy 0.09% sigma, 0.08 from Vt and 0.04 from the networks} 0 -1226 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1050 0 0 {name=RP1A[17:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1080 0 1 {name=lm1 lab=VDD,rp1a[16:0]}
C {lab_pin.sym} 0 -1020 0 1 {name=lm2 lab=rp1a[16:0],sp1}
C {lab_pin.sym} -20 -1050 0 0 {name=lm3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -1050 0 0 {name=RP1B[17:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -1080 0 1 {name=lm4 lab=VDD,rp1b[16:0]}
C {lab_pin.sym} 100 -1020 0 1 {name=lm5 lab=rp1b[16:0],sp1}
C {lab_pin.sym} 80 -1050 0 0 {name=lm6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1050 0 0 {name=RP1C[17:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1080 0 1 {name=lm7 lab=VDD,rp1c[16:0]}
C {lab_pin.sym} 200 -1020 0 1 {name=lm8 lab=rp1c[16:0],sp1}
C {lab_pin.sym} 180 -1050 0 0 {name=lm9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MP1[13:0] W=30 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -850 0 0 {name=lm10 lab=gp}
C {lab_pin.sym} 20 -880 0 1 {name=lm11 lab=sp1}
C {lab_pin.sym} 20 -850 0 1 {name=lm12 lab=VDD}
C {lab_pin.sym} 20 -820 0 1 {name=lm13 lab=dq1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -750 0 0 {name=MCP1[13:0] W=15 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -750 0 0 {name=lm14 lab=vcp}
C {lab_pin.sym} 20 -780 0 1 {name=lm15 lab=dq1}
C {lab_pin.sym} 20 -750 0 1 {name=lm16 lab=VDD}
C {lab_pin.sym} 20 -720 0 1 {name=lm17 lab=ve1}
T {IP / k into R0 and Q0, 7 units} 600 -1300 0 0 0.25 0.25 {}
T {k = 14/7 = 2} 600 -1270 0 0 0.18 0.18 {}
T {2 strings of 24 (12 units)} 600 -1248 0 0 0.18 0.18 {}
T {its 0.09% moves IP by a third of that} 600 -1226 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 600 -1050 0 0 {name=RP0A[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1080 0 1 {name=lm18 lab=VDD,rp0a[22:0]}
C {lab_pin.sym} 600 -1020 0 1 {name=lm19 lab=rp0a[22:0],sp0}
C {lab_pin.sym} 580 -1050 0 0 {name=lm20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -1050 0 0 {name=RP0B[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -1080 0 1 {name=lm21 lab=VDD,rp0b[22:0]}
C {lab_pin.sym} 700 -1020 0 1 {name=lm22 lab=rp0b[22:0],sp0}
C {lab_pin.sym} 680 -1050 0 0 {name=lm23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -850 0 0 {name=MP0[6:0] W=30 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -850 0 0 {name=lm24 lab=gp}
C {lab_pin.sym} 620 -880 0 1 {name=lm25 lab=sp0}
C {lab_pin.sym} 620 -850 0 1 {name=lm26 lab=VDD}
C {lab_pin.sym} 620 -820 0 1 {name=lm27 lab=dq0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -750 0 0 {name=MCP0[6:0] W=15 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -750 0 0 {name=lm28 lab=vcp}
C {lab_pin.sym} 620 -780 0 1 {name=lm29 lab=dq0}
C {lab_pin.sym} 620 -750 0 1 {name=lm30 lab=VDD}
C {lab_pin.sym} 620 -720 0 1 {name=lm31 lab=vn}
T {IP into Q2, 11 units} 1100 -1300 0 0 0.25 0.25 {}
T {11 of 14 units: IP + I1 into Q2 falls about 130 ppm/K,} 1100 -1270 0 0 0.18 0.18 {}
T {which sets the T ln T balance with R2/R1 (least bow at tt)} 1100 -1248 0 0 0.18 0.18 {}
T {2 strings of 15 (7.5 units, 84/11 exact): Q2 needs no precision} 1100 -1226 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -1050 0 0 {name=RP2A[14:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1080 0 1 {name=lm32 lab=VDD,rp2a[13:0]}
C {lab_pin.sym} 1100 -1020 0 1 {name=lm33 lab=rp2a[13:0],sp2}
C {lab_pin.sym} 1080 -1050 0 0 {name=lm34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -1050 0 0 {name=RP2B[14:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -1080 0 1 {name=lm35 lab=VDD,rp2b[13:0]}
C {lab_pin.sym} 1200 -1020 0 1 {name=lm36 lab=rp2b[13:0],sp2}
C {lab_pin.sym} 1180 -1050 0 0 {name=lm37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -850 0 0 {name=MP2[10:0] W=30 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -850 0 0 {name=lm38 lab=gp}
C {lab_pin.sym} 1120 -880 0 1 {name=lm39 lab=sp2}
C {lab_pin.sym} 1120 -850 0 1 {name=lm40 lab=VDD}
C {lab_pin.sym} 1120 -820 0 1 {name=lm41 lab=dq2p}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -750 0 0 {name=MCP2[10:0] W=15 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -750 0 0 {name=lm42 lab=vcp}
C {lab_pin.sym} 1120 -780 0 1 {name=lm43 lab=dq2p}
C {lab_pin.sym} 1120 -750 0 1 {name=lm44 lab=VDD}
C {lab_pin.sym} 1120 -720 0 1 {name=lm45 lab=ve2}
T {n m IP into the output, 6 units} 1600 -1300 0 0 0.25 0.25 {}
T {m n = 6/14 with R0 of 5.75 units for zero slope at code 32} 1600 -1270 0 0 0.18 0.18 {}
T {2 strings of 28 (14 units)} 1600 -1248 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -1050 0 0 {name=RPMA[27:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -1080 0 1 {name=lm46 lab=VDD,rpma[26:0]}
C {lab_pin.sym} 1600 -1020 0 1 {name=lm47 lab=rpma[26:0],spm}
C {lab_pin.sym} 1580 -1050 0 0 {name=lm48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -1050 0 0 {name=RPMB[27:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -1080 0 1 {name=lm49 lab=VDD,rpmb[26:0]}
C {lab_pin.sym} 1700 -1020 0 1 {name=lm50 lab=rpmb[26:0],spm}
C {lab_pin.sym} 1680 -1050 0 0 {name=lm51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -850 0 0 {name=MPM[5:0] W=30 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -850 0 0 {name=lm52 lab=gp}
C {lab_pin.sym} 1620 -880 0 1 {name=lm53 lab=spm}
C {lab_pin.sym} 1620 -850 0 1 {name=lm54 lab=VDD}
C {lab_pin.sym} 1620 -820 0 1 {name=lm55 lab=dpm}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -750 0 0 {name=MCPM[5:0] W=15 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -750 0 0 {name=lm56 lab=vcp}
C {lab_pin.sym} 1620 -780 0 1 {name=lm57 lab=dpm}
C {lab_pin.sym} 1620 -750 0 1 {name=lm58 lab=VDD}
C {lab_pin.sym} 1620 -720 0 1 {name=lm59 lab=iout}
T {I1 into R1, 5 units} 2100 -1300 0 0 0.25 0.25 {}
T {unit W=48 L=10 (480 um2) at I1/5, about 0.45 uA: Id/gm 59 mV} 2100 -1270 0 0 0.18 0.18 {}
T {4 strings of 18 (4.5 units): I Rs = 0.15 Vbe1, 0.10 V at tt, 0.13 V at ss, -40 C} 2100 -1248 0 0 0.18 0.18 {}
T {n I1 copy 0.09% sigma, 0.086 from Vt and 0.03 from the networks} 2100 -1226 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -1050 0 0 {name=RG1RA[17:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -1080 0 1 {name=lm60 lab=VDD,rg1ra[16:0]}
C {lab_pin.sym} 2100 -1020 0 1 {name=lm61 lab=rg1ra[16:0],s1r}
C {lab_pin.sym} 2080 -1050 0 0 {name=lm62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -1050 0 0 {name=RG1RB[17:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -1080 0 1 {name=lm63 lab=VDD,rg1rb[16:0]}
C {lab_pin.sym} 2200 -1020 0 1 {name=lm64 lab=rg1rb[16:0],s1r}
C {lab_pin.sym} 2180 -1050 0 0 {name=lm65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 -1050 0 0 {name=RG1RC[17:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -1080 0 1 {name=lm66 lab=VDD,rg1rc[16:0]}
C {lab_pin.sym} 2300 -1020 0 1 {name=lm67 lab=rg1rc[16:0],s1r}
C {lab_pin.sym} 2280 -1050 0 0 {name=lm68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -1050 0 0 {name=RG1RD[17:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -1080 0 1 {name=lm69 lab=VDD,rg1rd[16:0]}
C {lab_pin.sym} 2400 -1020 0 1 {name=lm70 lab=rg1rd[16:0],s1r}
C {lab_pin.sym} 2380 -1050 0 0 {name=lm71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -850 0 0 {name=MG1R[4:0] W=48 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -850 0 0 {name=lm72 lab=g1}
C {lab_pin.sym} 2120 -880 0 1 {name=lm73 lab=s1r}
C {lab_pin.sym} 2120 -850 0 1 {name=lm74 lab=VDD}
C {lab_pin.sym} 2120 -820 0 1 {name=lm75 lab=dr1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -750 0 0 {name=MCG1R[4:0] W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -750 0 0 {name=lm76 lab=vcp}
C {lab_pin.sym} 2120 -780 0 1 {name=lm77 lab=dr1}
C {lab_pin.sym} 2120 -750 0 1 {name=lm78 lab=VDD}
C {lab_pin.sym} 2120 -720 0 1 {name=lm79 lab=r1}
T {I1 into Q2, 5 units} 2800 -1300 0 0 0.25 0.25 {}
T {2 strings of 9 (4.5 units)} 2800 -1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -1050 0 0 {name=RG1QA[8:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -1080 0 1 {name=lm80 lab=VDD,rg1qa[7:0]}
C {lab_pin.sym} 2800 -1020 0 1 {name=lm81 lab=rg1qa[7:0],s1q}
C {lab_pin.sym} 2780 -1050 0 0 {name=lm82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2900 -1050 0 0 {name=RG1QB[8:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -1080 0 1 {name=lm83 lab=VDD,rg1qb[7:0]}
C {lab_pin.sym} 2900 -1020 0 1 {name=lm84 lab=rg1qb[7:0],s1q}
C {lab_pin.sym} 2880 -1050 0 0 {name=lm85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -850 0 0 {name=MG1Q[4:0] W=48 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -850 0 0 {name=lm86 lab=g1}
C {lab_pin.sym} 2820 -880 0 1 {name=lm87 lab=s1q}
C {lab_pin.sym} 2820 -850 0 1 {name=lm88 lab=VDD}
C {lab_pin.sym} 2820 -820 0 1 {name=lm89 lab=dq2i}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -750 0 0 {name=MCG1Q[4:0] W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -750 0 0 {name=lm90 lab=vcp}
C {lab_pin.sym} 2820 -780 0 1 {name=lm91 lab=dq2i}
C {lab_pin.sym} 2820 -750 0 1 {name=lm92 lab=VDD}
C {lab_pin.sym} 2820 -720 0 1 {name=lm93 lab=ve2}
T {n I1 into the output, 18 units} 3300 -1300 0 0 0.25 0.25 {}
T {n = 18/5 in both n I1 and n I2, for 0.600 V at zero slope} 3300 -1270 0 0 0.18 0.18 {}
T {8 strings of 10 (1.25 units)} 3300 -1248 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1050 0 0 {name=RG1OA[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1080 0 1 {name=lm94 lab=VDD,rg1oa[8:0]}
C {lab_pin.sym} 3300 -1020 0 1 {name=lm95 lab=rg1oa[8:0],s1o}
C {lab_pin.sym} 3280 -1050 0 0 {name=lm96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3400 -1050 0 0 {name=RG1OB[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 -1080 0 1 {name=lm97 lab=VDD,rg1ob[8:0]}
C {lab_pin.sym} 3400 -1020 0 1 {name=lm98 lab=rg1ob[8:0],s1o}
C {lab_pin.sym} 3380 -1050 0 0 {name=lm99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3500 -1050 0 0 {name=RG1OC[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -1080 0 1 {name=lm100 lab=VDD,rg1oc[8:0]}
C {lab_pin.sym} 3500 -1020 0 1 {name=lm101 lab=rg1oc[8:0],s1o}
C {lab_pin.sym} 3480 -1050 0 0 {name=lm102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 -1050 0 0 {name=RG1OD[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -1080 0 1 {name=lm103 lab=VDD,rg1od[8:0]}
C {lab_pin.sym} 3600 -1020 0 1 {name=lm104 lab=rg1od[8:0],s1o}
C {lab_pin.sym} 3580 -1050 0 0 {name=lm105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3700 -1050 0 0 {name=RG1OE[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 -1080 0 1 {name=lm106 lab=VDD,rg1oe[8:0]}
C {lab_pin.sym} 3700 -1020 0 1 {name=lm107 lab=rg1oe[8:0],s1o}
C {lab_pin.sym} 3680 -1050 0 0 {name=lm108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 -1050 0 0 {name=RG1OF[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -1080 0 1 {name=lm109 lab=VDD,rg1of[8:0]}
C {lab_pin.sym} 3800 -1020 0 1 {name=lm110 lab=rg1of[8:0],s1o}
C {lab_pin.sym} 3780 -1050 0 0 {name=lm111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3900 -1050 0 0 {name=RG1OG[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3900 -1080 0 1 {name=lm112 lab=VDD,rg1og[8:0]}
C {lab_pin.sym} 3900 -1020 0 1 {name=lm113 lab=rg1og[8:0],s1o}
C {lab_pin.sym} 3880 -1050 0 0 {name=lm114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 -1050 0 0 {name=RG1OH[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -1080 0 1 {name=lm115 lab=VDD,rg1oh[8:0]}
C {lab_pin.sym} 4000 -1020 0 1 {name=lm116 lab=rg1oh[8:0],s1o}
C {lab_pin.sym} 3980 -1050 0 0 {name=lm117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -850 0 0 {name=MG1O[17:0] W=48 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -850 0 0 {name=lm118 lab=g1}
C {lab_pin.sym} 3320 -880 0 1 {name=lm119 lab=s1o}
C {lab_pin.sym} 3320 -850 0 1 {name=lm120 lab=VDD}
C {lab_pin.sym} 3320 -820 0 1 {name=lm121 lab=dio}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -750 0 0 {name=MCG1O[17:0] W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -750 0 0 {name=lm122 lab=vcp}
C {lab_pin.sym} 3320 -780 0 1 {name=lm123 lab=dio}
C {lab_pin.sym} 3320 -750 0 1 {name=lm124 lab=VDD}
C {lab_pin.sym} 3320 -720 0 1 {name=lm125 lab=iout}
T {I2 into R2, 10 units} 4400 -1300 0 0 0.25 0.25 {}
T {10 units at I2/10, about 0.19 uA: two legs of 4800 um2} 4400 -1270 0 0 0.18 0.18 {}
T {4 strings of 24 (6 units): I Rs = 0.165 Vbe2, 0.11 V at tt, 0.15 V at ss, -40 C} 4400 -1248 0 0 0.18 0.18 {}
T {I2 copy 0.08% sigma, 0.07 from Vt and 0.04 from the networks; 96 units} 4400 -1226 0 0 0.18 0.18 {}
T {per leg, because the networks' share of a copy error falls with temperature} 4400 -1204 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -1050 0 0 {name=RG2RA[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -1080 0 1 {name=lm126 lab=VDD,rg2ra[22:0]}
C {lab_pin.sym} 4400 -1020 0 1 {name=lm127 lab=rg2ra[22:0],s2r}
C {lab_pin.sym} 4380 -1050 0 0 {name=lm128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4500 -1050 0 0 {name=RG2RB[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 -1080 0 1 {name=lm129 lab=VDD,rg2rb[22:0]}
C {lab_pin.sym} 4500 -1020 0 1 {name=lm130 lab=rg2rb[22:0],s2r}
C {lab_pin.sym} 4480 -1050 0 0 {name=lm131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4600 -1050 0 0 {name=RG2RC[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 -1080 0 1 {name=lm132 lab=VDD,rg2rc[22:0]}
C {lab_pin.sym} 4600 -1020 0 1 {name=lm133 lab=rg2rc[22:0],s2r}
C {lab_pin.sym} 4580 -1050 0 0 {name=lm134 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4700 -1050 0 0 {name=RG2RD[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -1080 0 1 {name=lm135 lab=VDD,rg2rd[22:0]}
C {lab_pin.sym} 4700 -1020 0 1 {name=lm136 lab=rg2rd[22:0],s2r}
C {lab_pin.sym} 4680 -1050 0 0 {name=lm137 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -850 0 0 {name=MG2R[9:0] W=48 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -850 0 0 {name=lm138 lab=g2}
C {lab_pin.sym} 4420 -880 0 1 {name=lm139 lab=s2r}
C {lab_pin.sym} 4420 -850 0 1 {name=lm140 lab=VDD}
C {lab_pin.sym} 4420 -820 0 1 {name=lm141 lab=dr2}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -750 0 0 {name=MCG2R[9:0] W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -750 0 0 {name=lm142 lab=vcp}
C {lab_pin.sym} 4420 -780 0 1 {name=lm143 lab=dr2}
C {lab_pin.sym} 4420 -750 0 1 {name=lm144 lab=VDD}
C {lab_pin.sym} 4420 -720 0 1 {name=lm145 lab=r2_drive}
T {I2 into the sink, 10 units} 5100 -1300 0 0 0.25 0.25 {}
T {4 strings of 24, as the R2 leg} 5100 -1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 5100 -1050 0 0 {name=RG2SA[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5100 -1080 0 1 {name=lm146 lab=VDD,rg2sa[22:0]}
C {lab_pin.sym} 5100 -1020 0 1 {name=lm147 lab=rg2sa[22:0],s2s}
C {lab_pin.sym} 5080 -1050 0 0 {name=lm148 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5200 -1050 0 0 {name=RG2SB[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5200 -1080 0 1 {name=lm149 lab=VDD,rg2sb[22:0]}
C {lab_pin.sym} 5200 -1020 0 1 {name=lm150 lab=rg2sb[22:0],s2s}
C {lab_pin.sym} 5180 -1050 0 0 {name=lm151 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5300 -1050 0 0 {name=RG2SC[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5300 -1080 0 1 {name=lm152 lab=VDD,rg2sc[22:0]}
C {lab_pin.sym} 5300 -1020 0 1 {name=lm153 lab=rg2sc[22:0],s2s}
C {lab_pin.sym} 5280 -1050 0 0 {name=lm154 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5400 -1050 0 0 {name=RG2SD[23:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -1080 0 1 {name=lm155 lab=VDD,rg2sd[22:0]}
C {lab_pin.sym} 5400 -1020 0 1 {name=lm156 lab=rg2sd[22:0],s2s}
C {lab_pin.sym} 5380 -1050 0 0 {name=lm157 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -850 0 0 {name=MG2S[9:0] W=48 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -850 0 0 {name=lm158 lab=g2}
C {lab_pin.sym} 5120 -880 0 1 {name=lm159 lab=s2s}
C {lab_pin.sym} 5120 -850 0 1 {name=lm160 lab=VDD}
C {lab_pin.sym} 5120 -820 0 1 {name=lm161 lab=ds2}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -750 0 0 {name=MCG2S[9:0] W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -750 0 0 {name=lm162 lab=vcp}
C {lab_pin.sym} 5120 -780 0 1 {name=lm163 lab=ds2}
C {lab_pin.sym} 5120 -750 0 1 {name=lm164 lab=VDD}
C {lab_pin.sym} 5120 -720 0 1 {name=lm165 lab=nd}
T {sink input, diode at nd, 5 units} 5800 -500 0 0 0.25 0.25 {}
T {unit W=24 L=12 (288 um2) at I2/5, about 0.38 uA: Id/gm 48 mV} 5800 -470 0 0 0.18 0.18 {}
T {3 strings of 27 (9 units): I Rs 0.17 V at tt, 0.21 V at ss, -40 C} 5800 -448 0 0 0.18 0.18 {}
T {n I2 copy 0.06% sigma, 0.047 from Vt and 0.043 from the networks; the area} 5800 -426 0 0 0.18 0.18 {}
T {halves the change of its Vt share from -40 to 125 C, which no trim removes} 5800 -404 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -300 0 0 {name=MCN[4:0] W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5780 -300 0 0 {name=lm166 lab=vcn}
C {lab_pin.sym} 5820 -330 0 1 {name=lm167 lab=nd}
C {lab_pin.sym} 5820 -300 0 1 {name=lm168 lab=VSS}
C {lab_pin.sym} 5820 -270 0 1 {name=lm169 lab=ns}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -200 0 0 {name=MN[4:0] W=24 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5780 -200 0 0 {name=lm170 lab=nd}
C {lab_pin.sym} 5820 -230 0 1 {name=lm171 lab=ns}
C {lab_pin.sym} 5820 -200 0 1 {name=lm172 lab=VSS}
C {lab_pin.sym} 5820 -170 0 1 {name=lm173 lab=sn}
C {sky130_fd_pr/res_high_po.sym} 5800 -50 0 0 {name=RNA[26:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5800 -80 0 1 {name=lm174 lab=sn,rna[25:0]}
C {lab_pin.sym} 5800 -20 0 1 {name=lm175 lab=rna[25:0],VSS}
C {lab_pin.sym} 5780 -50 0 0 {name=lm176 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5900 -50 0 0 {name=RNB[26:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5900 -80 0 1 {name=lm177 lab=sn,rnb[25:0]}
C {lab_pin.sym} 5900 -20 0 1 {name=lm178 lab=rnb[25:0],VSS}
C {lab_pin.sym} 5880 -50 0 0 {name=lm179 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 -50 0 0 {name=RNC[26:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 -80 0 1 {name=lm180 lab=sn,rnc[25:0]}
C {lab_pin.sym} 6000 -20 0 1 {name=lm181 lab=rnc[25:0],VSS}
C {lab_pin.sym} 5980 -50 0 0 {name=lm182 lab=VSS}
T {sink output n I2, 18 units} 6400 -500 0 0 0.25 0.25 {}
T {4 strings of 10 (2.5 units)} 6400 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -300 0 0 {name=MCNO[17:0] W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 -300 0 0 {name=lm183 lab=vcn}
C {lab_pin.sym} 6420 -330 0 1 {name=lm184 lab=iout}
C {lab_pin.sym} 6420 -300 0 1 {name=lm185 lab=VSS}
C {lab_pin.sym} 6420 -270 0 1 {name=lm186 lab=nso}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -200 0 0 {name=MNO[17:0] W=24 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6380 -200 0 0 {name=lm187 lab=nd}
C {lab_pin.sym} 6420 -230 0 1 {name=lm188 lab=nso}
C {lab_pin.sym} 6420 -200 0 1 {name=lm189 lab=VSS}
C {lab_pin.sym} 6420 -170 0 1 {name=lm190 lab=sno}
C {sky130_fd_pr/res_high_po.sym} 6400 -50 0 0 {name=RNOA[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 -80 0 1 {name=lm191 lab=sno,rnoa[8:0]}
C {lab_pin.sym} 6400 -20 0 1 {name=lm192 lab=rnoa[8:0],VSS}
C {lab_pin.sym} 6380 -50 0 0 {name=lm193 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6500 -50 0 0 {name=RNOB[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500 -80 0 1 {name=lm194 lab=sno,rnob[8:0]}
C {lab_pin.sym} 6500 -20 0 1 {name=lm195 lab=rnob[8:0],VSS}
C {lab_pin.sym} 6480 -50 0 0 {name=lm196 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6600 -50 0 0 {name=RNOC[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 -80 0 1 {name=lm197 lab=sno,rnoc[8:0]}
C {lab_pin.sym} 6600 -20 0 1 {name=lm198 lab=rnoc[8:0],VSS}
C {lab_pin.sym} 6580 -50 0 0 {name=lm199 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6700 -50 0 0 {name=RNOD[9:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6700 -80 0 1 {name=lm200 lab=sno,rnod[8:0]}
C {lab_pin.sym} 6700 -20 0 1 {name=lm201 lab=rnod[8:0],VSS}
C {lab_pin.sym} 6680 -50 0 0 {name=lm202 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 250 0 0 {name=R0PA[2:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 220 0 1 {name=lm203 lab=r0p,r0p0[1:0]}
C {lab_pin.sym} 2300 280 0 1 {name=lm204 lab=r0p0[1:0],ve0}
C {lab_pin.sym} 2280 250 0 0 {name=lm205 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 250 0 0 {name=R0PB[2:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 220 0 1 {name=lm206 lab=r0p,r0p1[1:0]}
C {lab_pin.sym} 2400 280 0 1 {name=lm207 lab=r0p1[1:0],ve0}
C {lab_pin.sym} 2380 250 0 0 {name=lm208 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 250 0 0 {name=R0PC[2:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 220 0 1 {name=lm209 lab=r0p,r0p2[1:0]}
C {lab_pin.sym} 2500 280 0 1 {name=lm210 lab=r0p2[1:0],ve0}
C {lab_pin.sym} 2480 250 0 0 {name=lm211 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 250 0 0 {name=R0PD[2:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 220 0 1 {name=lm212 lab=r0p,r0p3[1:0]}
C {lab_pin.sym} 2600 280 0 1 {name=lm213 lab=r0p3[1:0],ve0}
C {lab_pin.sym} 2580 250 0 0 {name=lm214 lab=VSS}
T {R0: 5 units in series and 4 strings of 3 in parallel, the rest of R0} 2300 160 0 0 0.25 0.25 {}
T {bipolars: collector and base on the substrate} 0 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Q1[3:0] model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {lab_pin.sym} 20 170 0 1 {name=l89 lab=ve1}
C {lab_pin.sym} -20 200 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 200 0 0 {name=Q0[31:0] model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {lab_pin.sym} 220 170 0 1 {name=l92 lab=ve0}
C {lab_pin.sym} 180 200 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 200 0 0 {name=Q2[3:0] model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {lab_pin.sym} 420 170 0 1 {name=l95 lab=ve2}
C {lab_pin.sym} 380 200 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l97 lab=VSS}

T {resistors: one res_high_po unit (W=1.41 L=42, about 10 kOhm) in series strings} 600 100 0 0 0.25 0.25 {}
T {R0: 5.75 units set IP = 2 VT ln 16 / R0, about 2.55 uA} 600 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R0[4:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 1 {name=l98 lab=vn,r0n[3:0]}
C {lab_pin.sym} 600 280 0 1 {name=l99 lab=r0n[3:0],r0p}
C {lab_pin.sym} 580 250 0 0 {name=l100 lab=VSS}
T {R1: 30 units, I1 near 0.88 IP} 900 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R1[29:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 1 {name=l101 lab=r1,r1n[28:0]}
C {lab_pin.sym} 900 280 0 1 {name=l102 lab=r1n[28:0],VSS}
C {lab_pin.sym} 880 250 0 0 {name=l103 lab=VSS}
T {R2base: 35 units, with 1.4 units of the slope region R2 / R1 = 1.21 cancels the T ln T term with Q2's current set by P2} 1200 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=R2[34:0] W=1.41 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 1 {name=l104 lab=r2_base,r2n[33:0]}
C {lab_pin.sym} 1200 280 0 1 {name=l105 lab=r2n[33:0],VSS}
C {lab_pin.sym} 1180 250 0 0 {name=l106 lab=VSS}

T {leakage replica of the slope tree: 192 devices of its size, off, drains on r1 and sources on the floating net lk as the tree's inner nodes, add to I1 the junction leakage that the tree adds to I2, so n (I1 - I2) keeps it out of VREF at 125 C; 192 leave the least nominal bow at tt with ideal amplifiers (126 and 156 gave 6.6 and 3.6 ppm/C, 192 gives 1.5, 312 gives 12.2)} 600 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MLK[191:0] W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 620 470 0 1 {name=l128 lab=r1}
C {lab_pin.sym} 620 500 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l130 lab=lk}
