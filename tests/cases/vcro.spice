* vcro, written by alytune netlist from designs/vcro.toml

.subckt vcro_tune A Y TUNE VDD VSS
XTUNE_N A TUNE Y VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTUNE_P A VSS Y VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 m=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XTUNE_FLOOR A VDD Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vcro_tune

.subckt vcro_stage INP INN OUTP OUTN EN ENB R TUNE VDD VSS
* HALF P
XENABLE_P_P PUP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=6 m=1 ad=3.045 as=6.09 pd=21.29 ps=42.58
XINPUT_P_P AP INP PUP VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 m=1 ad=1.015 as=0.5075 pd=7.58 ps=3.79
XINPUT_N_P AP INP PDP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XENABLE_N_P PDP EN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 m=1 ad=1.305 as=2.61 pd=9.29 ps=18.58
XTP AP OUTN TUNE VDD VSS vcro_tune
* HALF N
XENABLE_P_N PUN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=6 m=1 ad=3.045 as=6.09 pd=21.29 ps=42.58
XINPUT_P_N AN INN PUN VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 m=1 ad=1.015 as=0.5075 pd=7.58 ps=3.79
XINPUT_N_N AN INN PDN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XENABLE_N_N PDN EN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 m=1 ad=1.305 as=2.61 pd=9.29 ps=18.58
XTN AN OUTP TUNE VDD VSS vcro_tune
* LATCH
XNAND_DATA_P OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNAND_RESET_P OUTN R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNAND_DATA_N OUTN OUTP NAND_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNAND_RESET_N NAND_MID R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XLATCH_INV_P OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATCH_INV_N OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vcro_stage

.subckt vcro_enable EN ENI ENB VDD VSS
XENB_DRIVER_P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENB_DRIVER_N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEN_DRIVER_P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEN_DRIVER_N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends vcro_enable

.subckt vcro TUNE EN R PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS
XENABLE EN ENI ENB VDD VSS vcro_enable
XSTAGE1 PH7 PH3 PH0 PH4 ENI ENB R TUNE VDD VSS vcro_stage
XSTAGE2 PH0 PH4 PH1 PH5 ENI ENB R TUNE VDD VSS vcro_stage
XSTAGE3 PH1 PH5 PH2 PH6 ENI ENB R TUNE VDD VSS vcro_stage
XSTAGE4 PH2 PH6 PH3 PH7 ENI ENB R TUNE VDD VSS vcro_stage
.ends vcro
