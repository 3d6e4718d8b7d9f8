* vcro_enable, written by alytune netlist from designs/vcro.toml

.subckt vcro_enable EN ENI ENB VDD VSS
XENB_DRIVER_P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENB_DRIVER_N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN_DRIVER_P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN_DRIVER_N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vcro_enable
