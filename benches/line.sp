output change over the supply range from 1.62 V to 1.98 V
.include ../spice/bandgap.spice

* the row sweeps the whole supply range at each corner, so {vdd} is not used
vdd vdd 0 1.62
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

.options klu
.control
dc vdd 1.62 1.98 0.18
meas dc vmax max v(vref)
meas dc vmin min v(vref)
* a solution with the core off would read as a flat line
if vmin < 0.5
  echo "Error: VREF $&vmin V at its lowest, so the core is off"
end
let line_mv = 1000 * (vmax - vmin)
print line_mv
.endc
.end
