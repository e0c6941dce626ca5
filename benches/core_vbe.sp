core alone with ideal amplifiers, delta vbe of the pnp array at mid-scale codes
* the bias, tap regions and string around the core are their schematics, as in the core bench
.include ../build/xschem/bandgap_bias.spice
.include ../build/xschem/bandgap_trim.spice
.include ../build/xschem/bandgap_string.spice
vvdd vdd 0 {vdd}
ven vdd en_drive 0
ren en_drive en 10k
xbias vdd 0 en vbn vbp vcn vcp enb vcp_core vcn_core gp g1 g2 ve1 bandgap_bias
xcore vdd 0 gp g1 g2 vcp_core vcn_core ve1 vn r1 ve2 r2_drive r2_base iout bandgap_core
xtrim vdd 0 slope5 slope4 slope3 slope2 slope1 slope0 mag5 mag4 mag3 mag2 mag1 mag0
+ r2_drive r2_base sense iout string_top vref bandgap_trim
xstring string_top 0 bandgap_string

* ideal amplifiers as in the core bench, smooth so that the operating point settles
bgp gp 0 v = v(vdd) / 2 + (v(vdd) / 2 - 0.05) * tanh(1e4 * (v(vn) - v(ve1)))
bg1 g1 0 v = v(vdd) / 2 + (v(vdd) / 2 - 0.05) * tanh(1e4 * (v(r1) - v(ve1)))
bg2 g2 0 v = v(vdd) / 2 + (v(vdd) / 2 - 0.05) * tanh(1e4 * (v(sense) - v(ve2)))

* codes at 32 through the output resistance of logic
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

.nodeset v(ve1)=0.67 v(vn)=0.67 v(ve2)=0.69 v(r1)=0.67 v(sense)=0.69 v(iout)=0.64
+ v(gp)=0.59 v(g1)=0.63 v(g2)=0.67 v(xcore.nd)=0.76

.control
op
let dvbe_mv = 1000 * (v(ve1) - v(xcore.ve0))
let vbe1 = v(ve1)
print dvbe_mv vbe1
.endc
.end
