* vcro_enable, written by alytune netlist from designs/vcro.toml

.subckt vcro_enable EN ENI ENB VDD VSS
XENB_DRIVER_P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENB_DRIVER_N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEN_DRIVER_P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEN_DRIVER_N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends vcro_enable
