loop gain of the three loops by their zero-volt probes (voltage and current injection)
.include ../spice/bandgap.spice

vdd vdd 0 {vdd}
* enable tied high by logic on the same supply
ren vdd en 20k
* codes at 32 from logic through its output resistance
rslope5 vdd slope5 10k
rslope4 0 slope4 10k
rslope3 0 slope3 10k
rslope2 0 slope2 10k
rslope1 0 slope1 10k
rslope0 0 slope0 10k
rmag5 vdd mag5 10k
rmag4 0 mag4 10k
rmag3 0 mag3 10k
rmag2 0 mag2 10k
rmag1 0 mag1 10k
rmag0 0 mag0 10k
xbg vdd 0 en slope5 slope4 slope3 slope2 slope1 slope0 mag5 mag4 mag3 mag2 mag1 mag0 vref vbe bandgap
cload vref 0 10p

.options klu
.control
set wr_singlescale
op
alter @v.xbg.vloop_ptat[acmag]=1
ac dec 20 10 100meg
wrdata loop_ptat_v.txt v(xbg.gp_amp) v(xbg.gp) i(v.xbg.vloop_ptat)
alter @v.xbg.vloop_ptat[acmag]=0
alter @i.xbg.iloop_ptat[acmag]=1
ac dec 20 10 100meg
wrdata loop_ptat_i.txt v(xbg.gp_amp) v(xbg.gp) i(v.xbg.vloop_ptat)
alter @i.xbg.iloop_ptat[acmag]=0

alter @v.xbg.vloop_ctat1[acmag]=1
ac dec 20 10 100meg
wrdata loop_ctat1_v.txt v(xbg.g1_amp) v(xbg.g1) i(v.xbg.vloop_ctat1)
wrdata node_ctat1.txt v(xbg.g1) v(xbg.r1)
alter @v.xbg.vloop_ctat1[acmag]=0
alter @i.xbg.iloop_ctat1[acmag]=1
ac dec 20 10 100meg
wrdata loop_ctat1_i.txt v(xbg.g1_amp) v(xbg.g1) i(v.xbg.vloop_ctat1)
alter @i.xbg.iloop_ctat1[acmag]=0

alter @v.xbg.vloop_ctat2[acmag]=1
ac dec 20 10 100meg
wrdata loop_ctat2_v.txt v(xbg.g2_amp) v(xbg.g2) i(v.xbg.vloop_ctat2)
wrdata node_ctat2.txt v(xbg.g2) v(xbg.sense)
alter @v.xbg.vloop_ctat2[acmag]=0
alter @i.xbg.iloop_ctat2[acmag]=1
ac dec 20 10 100meg
wrdata loop_ctat2_i.txt v(xbg.g2_amp) v(xbg.g2) i(v.xbg.vloop_ctat2)
.endc
.end
