settling of the output after a 10 us supply ramp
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
set wr_singlescale
save v(vref) v(xbg.vbp) v(xbg.xbias.nrs)
tran 0.1u 300u
wrdata startup.txt v(vref)
* the bias at rest: device figures are those of the last time point
* start-up currents at rest
let kick = abs(@m.xbg.xbias.xmk2.msky130_fd_pr__pfet_01v8[id])
let kick_rest_na = 1e9 * kick
let startup = abs(@m.xbg.xbias.xmsu3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbg.xbias.xmsu5.msky130_fd_pr__nfet_01v8[id])
let startup_rest_na = 1e9 * startup
print kick_rest_na startup_rest_na

* saturation margins, vds - vdsat
let mpb1 = abs(@m.xbg.xbias.xmpb1.msky130_fd_pr__pfet_01v8[vds]) - @m.xbg.xbias.xmpb1.msky130_fd_pr__pfet_01v8[vdsat]
let mpb3 = abs(@m.xbg.xbias.xmpb3.msky130_fd_pr__pfet_01v8[vds]) - @m.xbg.xbias.xmpb3.msky130_fd_pr__pfet_01v8[vdsat]
let mnb5 = @m.xbg.xbias.xmnb5.msky130_fd_pr__nfet_01v8[vds] - @m.xbg.xbias.xmnb5.msky130_fd_pr__nfet_01v8[vdsat]
let ms2 = @m.xbg.xbias.xms2.msky130_fd_pr__nfet_01v8[vds] - @m.xbg.xbias.xms2.msky130_fd_pr__nfet_01v8[vdsat]
let mrp = abs(@m.xbg.xbias.xmrp.msky130_fd_pr__pfet_01v8[vds]) - @m.xbg.xbias.xmrp.msky130_fd_pr__pfet_01v8[vdsat]
let mnr = @m.xbg.xbias.xmnr.msky130_fd_pr__nfet_01v8[vds] - @m.xbg.xbias.xmnr.msky130_fd_pr__nfet_01v8[vdsat]
* ngspice cannot address the bused units of MNB2; each carries a quarter of MNB1's current, so MNB1's vdsat bounds theirs
let mnb2 = v(xbg.vbp)[length(time) - 1] - v(xbg.xbias.nrs)[length(time) - 1] - @m.xbg.xbias.xmnb1.msky130_fd_pr__nfet_01v8[vdsat]

* devices meant to be off, vth - vgs
let msu3 = @m.xbg.xbias.xmsu3.msky130_fd_pr__nfet_01v8[vth] - @m.xbg.xbias.xmsu3.msky130_fd_pr__nfet_01v8[vgs]
let msu5 = @m.xbg.xbias.xmsu5.msky130_fd_pr__nfet_01v8[vth] - @m.xbg.xbias.xmsu5.msky130_fd_pr__nfet_01v8[vgs]
let mk2 = abs(@m.xbg.xbias.xmk2.msky130_fd_pr__pfet_01v8[vth]) - abs(@m.xbg.xbias.xmk2.msky130_fd_pr__pfet_01v8[vgs])

* MRN's vds is the difference of two gate voltages and sits at the edge of saturation by design,
* so it is printed apart; the core's sink mirrors keep their own margin
let mrn_margin_v = @m.xbg.xbias.xmrn.msky130_fd_pr__nfet_01v8[vds] - @m.xbg.xbias.xmrn.msky130_fd_pr__nfet_01v8[vdsat]
print mrn_margin_v

* least margin
let margin_v = 10
set least = none
foreach device mpb1 mnb2 mpb3 mnb5 ms2 mrp mnr msu3 msu5 mk2
  if $device < margin_v
    let margin_v = $device
    set least = $device
  end
end
print margin_v
echo "least margin in $least"
.endc
.end
