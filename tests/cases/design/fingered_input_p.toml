kit = "sky130"
stages = 4
corners = ["tt", "ss", "ff", "sf", "fs"]

[load]
phase_ff = 3.0
ph0_ff = 6.0

[allowance]
phase_ff = 5.0
inverter_ff = 2.7

[sweep]
tune_step = 0.15
slowest_0v8_mhz = 150
slowest_1v7_mhz = 450

[ports]
vcro_stage = ["INP", "INN", "OUTP", "OUTN", "EN", "ENB", "R", "TUNE", "VDD", "VSS"]
vcro_tune = ["A", "Y", "TUNE", "VDD", "VSS"]
vcro_enable = ["EN", "ENI", "ENB", "VDD", "VSS"]
vcro = ["TUNE", "EN", "R", "PH0", "PH1", "PH2", "PH3", "PH4", "PH5", "PH6", "PH7", "VDD", "VSS"]

[device.input_p]
kind = "pfet_01v8"
w = 4.0
l = 0.15
nf = 2
m = 1

[device.enable_p]
kind = "pfet_01v8"
w = 4.0
l = 0.15

[device.input_n]
kind = "nfet_01v8"
w = 2.0
l = 0.15

[device.enable_n]
kind = "nfet_01v8"
w = 2.0
l = 0.15

[device.tune_n]
kind = "nfet_01v8"
w = 3.0
l = 0.15

[device.tune_p]
kind = "pfet_01v8"
w = 1.5
l = 0.15

[device.tune_floor_n]
kind = "nfet_01v8"
w = 0.42
l = 1.0

[device.nand_data_p]
kind = "pfet_01v8"
w = 0.42
l = 0.15

[device.nand_reset_p]
kind = "pfet_01v8"
w = 0.42
l = 0.15

[device.nand_data_n]
kind = "nfet_01v8"
w = 0.42
l = 0.15

[device.nand_reset_n]
kind = "nfet_01v8"
w = 0.42
l = 0.15

[device.latch_inv_p]
kind = "pfet_01v8"
w = 0.42
l = 0.15

[device.latch_inv_n]
kind = "nfet_01v8"
w = 0.42
l = 0.15

[device.enb_driver_p]
kind = "pfet_01v8"
w = 2.0
l = 0.15

[device.enb_driver_n]
kind = "nfet_01v8"
w = 1.0
l = 0.15

[device.en_driver_p]
kind = "pfet_01v8"
w = 1.0
l = 0.15

[device.en_driver_n]
kind = "nfet_01v8"
w = 0.5
l = 0.15
