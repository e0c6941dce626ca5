supply current once settled after a 10 us ramp
.include ../spice/bandgap.spice

vdd vdd 0 pwl(0 0 10u {vdd})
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
tran 0.2u 150u
meas tran idd avg i(vdd) from=140u to=150u
let idd_ua = -1e6 * idd
print idd_ua
.endc
.end
