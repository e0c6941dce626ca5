* top level with three amplifiers of two sizes
.subckt bandgap VDD VSS vn VBE r1 sense ve2
xbias VDD VSS vbn vbp bandgap_bias

* ptat loop
xa1 VDD VSS vn VBE gp vbn vbp bandgap_amp wpair=1000 lpair=8 wcap=80 scale=4

* ctat loops
xa2 VDD VSS r1 VBE g1 vbn vbp bandgap_amp wpair=200 lpair=4
+ wcap=90 scale=1
xa3 VDD VSS sense ve2 g2 vbn vbp bandgap_amp wpair=200 lpair=4 wcap=85 scale=1
.ends
