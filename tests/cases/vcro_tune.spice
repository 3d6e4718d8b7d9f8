* vcro_tune, written by alytune netlist from designs/vcro.toml

.subckt vcro_tune A Y TUNE VDD VSS
XTUNE_N A TUNE Y VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTUNE_P A VSS Y VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 m=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XTUNE_FLOOR A VDD Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vcro_tune
