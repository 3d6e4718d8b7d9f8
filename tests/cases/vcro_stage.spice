* vcro_stage, written by alytune netlist from designs/vcro.toml

.subckt vcro_tune A Y TUNE VDD VSS
XTUNE_N A TUNE Y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1
XTUNE_P A VSS Y VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 m=1
.ends vcro_tune

.subckt vcro_stage INP INN OUTP OUTN EN ENB R TUNE VDD VSS
* HALF P
XINPUT_P_P PUP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1
XENABLE_P_P AP ENB PUP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1
XENABLE_N_P AP EN PDP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
XINPUT_N_P PDP INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
XTP AP OUTN TUNE VDD VSS vcro_tune
* HALF N
XINPUT_P_N PUN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1
XENABLE_P_N AN ENB PUN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1
XENABLE_N_N AN EN PDN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
XINPUT_N_N PDN INN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
XTN AN OUTP TUNE VDD VSS vcro_tune
* LATCH
XNAND_DATA_P OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XNAND_RESET_P OUTN R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XNAND_DATA_N OUTN OUTP NAND_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XNAND_RESET_N NAND_MID R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XLATCH_INV_P OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XLATCH_INV_N OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
.ends vcro_stage
