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
