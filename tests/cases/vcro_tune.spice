* vcro_tune, written by alytune netlist from designs/vcro.toml

.subckt vcro_tune A Y TUNE VDD VSS
XTUNE_N A TUNE Y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTUNE_P A VSS Y VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends vcro_tune
