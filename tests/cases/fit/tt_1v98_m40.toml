# written by alytune fit from designs/vcro.toml

[point]
name = "tt_1v98_m40"
process = "tt"
vdd = 1.98
temp = -40.0
res = "nom"
cap = "nom"

[nfet]
beta = 0.0005093154924660097
exponent = 1.0942379604730237
vt0 = 0.8210000000000001
gamma = 0.2542957415151049
phi = 0.8
cgate = 1.52444001209e-15
coverlap = 2.463135e-16
cj_area = 8.987184e-16
cj_perimeter = 3.6650825e-17
avt = 0.007193285147193111
abeta = 0.003952342515034601

[pfet]
beta = 0.00015992826964658936
exponent = 1.3083575535830847
vt0 = 0.901
gamma = 0.2291603077418002
phi = 0.8
cgate = 1.3648171e-15
coverlap = 6.70649e-17
cj_area = 5.119997000000001e-16
cj_perimeter = 7.649592499999999e-17
avt = 0.005214865323132121
abeta = 0.003809585862461239

[cell]
latch_p_outn = 10564.997329124448
latch_n_outn = 4566.6187698326585
latch_p_outp = 10576.44678522196
latch_n_outp = 2614.680101134956

[[cell.delay]]
tune = 0.8
outn_fall = 3.090611042472214e-10
outp_rise = 2.5740608642799464e-10
outn_rise = 2.2510978356373987e-10
outp_fall = 2.7517106033234107e-10

[[cell.delay]]
tune = 1.0
outn_fall = 1.5416877690456818e-10
outp_rise = 2.1953835326256468e-10
outn_rise = 2.04661462039539e-10
outp_fall = 1.506940535007889e-10

[[cell.delay]]
tune = 1.2
outn_fall = 1.0624326704250477e-10
outp_rise = 1.9044802944487166e-10
outn_rise = 1.7832176816693187e-10
outp_fall = 1.052205930443209e-10

[[cell.delay]]
tune = 1.4
outn_fall = 8.86587872640366e-11
outp_rise = 1.701735190862264e-10
outn_rise = 1.5954118440405427e-10
outp_fall = 8.804792376686528e-11

[[cell.delay]]
tune = 1.7
outn_fall = 7.827743545294271e-11
outp_rise = 1.4626590498001615e-10
outn_rise = 1.3730811072276754e-10
outp_fall = 7.79597295626984e-11
