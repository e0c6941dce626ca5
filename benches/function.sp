output at mid-scale codes once settled after a supply ramp
.include ../spice/bandgap.spice

vdd vdd 0 pwl(0 0 10u {vdd})
* enable from logic, a 20 ns edge after the supply is up
ven en_drive 0 pwl(0 0 12u 0 12.02u {vdd})
ren en_drive en 20k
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

* trapezoidal steps collapsed for a minute at ff, 125 C while the disabled macro followed
* the supply ramp; gear integration takes them in a few hundred points
.options klu method=gear
.control
tran 0.2u 300u
meas tran vref_mid avg v(vref) from=290u to=300u
print vref_mid
.endc
.end
