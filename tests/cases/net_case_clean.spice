* buffered enable with its own name
.subckt enable_buffer VDD VSS EN out
xinv1 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinv2 en_buf enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpull out en_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
* the top level may reuse a name that a subcircuit holds in another case
xbuffer vdd 0 En out enable_buffer
rload out 0 10k
