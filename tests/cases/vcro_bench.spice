* vcro_bench, written by alytune netlist from designs/vcro.toml

* LOAD OUTSIDE THE RING
CLOAD_PH0 ph0 0 6f
CLOAD_PH1 ph1 0 3f
CLOAD_PH2 ph2 0 3f
CLOAD_PH3 ph3 0 3f
CLOAD_PH4 ph4 0 3f
CLOAD_PH5 ph5 0 3f
CLOAD_PH6 ph6 0 3f
CLOAD_PH7 ph7 0 3f

* WIRING ALLOWANCE
CWIRE_PH0 ph0 0 5f
CWIRE_PH1 ph1 0 5f
CWIRE_PH2 ph2 0 5f
CWIRE_PH3 ph3 0 5f
CWIRE_PH4 ph4 0 5f
CWIRE_PH5 ph5 0 5f
CWIRE_PH6 ph6 0 5f
CWIRE_PH7 ph7 0 5f
CWIRE_AP1 xring.xstage1.ap 0 2.7f
CWIRE_AN1 xring.xstage1.an 0 2.7f
CWIRE_AP2 xring.xstage2.ap 0 2.7f
CWIRE_AN2 xring.xstage2.an 0 2.7f
CWIRE_AP3 xring.xstage3.ap 0 2.7f
CWIRE_AN3 xring.xstage3.an 0 2.7f
CWIRE_AP4 xring.xstage4.ap 0 2.7f
CWIRE_AN4 xring.xstage4.an 0 2.7f

* SWEEP
.param tune_low=0.8 tune_high=1.7 tune_step=0.15 tune_count=7 tune_mismatch=1.2
.param slowest_0v8=150e6 slowest_1v7=450e6
.param slowest_slope={(slowest_1v7 - slowest_0v8)/(tune_high - tune_low)}

* WINDOWS
.param settle_periods=3 count_periods=8
.func slowest(tune) {slowest_0v8 + slowest_slope*(tune - tune_low)}

* COPIES FOR .CONTROL
.csparam tune_low={tune_low}
.csparam tune_high={tune_high}
.csparam tune_step={tune_step}
.csparam tune_count={tune_count}
.csparam tune_mismatch={tune_mismatch}
.csparam slowest_0v8={slowest_0v8}
.csparam slowest_1v7={slowest_1v7}
.csparam slowest_slope={slowest_slope}
.csparam settle_periods={settle_periods}
.csparam count_periods={count_periods}
* Evaluated again at every reset, at the deck's own tune
.csparam slowest_now={slowest(tune)}

* TRANSISTORS BY KIND
.control
set stage_nfets = ( xinput_n_p xenable_n_p xtp.xtune_n xtp.xtune_floor xinput_n_n xenable_n_n xtn.xtune_n xtn.xtune_floor xnand_data_n xnand_reset_n xlatch_inv_n )
set stage_pfets = ( xenable_p_p xinput_p_p xtp.xtune_p xenable_p_n xinput_p_n xtn.xtune_p xnand_data_p xnand_reset_p xlatch_inv_p )
set enable_nfets = ( xenb_driver_n xen_driver_n )
set enable_pfets = ( xenb_driver_p xen_driver_p )
.endc
