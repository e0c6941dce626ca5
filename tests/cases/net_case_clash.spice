* buffered enable named like the pin it buffers
.subckt enable_buffer VDD VSS EN out
xinv1 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinv2 en enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpull out en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
