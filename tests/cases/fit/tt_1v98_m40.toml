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
latch_p_outn = 10564.997583401127
latch_n_outn = 4566.61868599395
latch_p_outp = 10576.447051496589
latch_n_outp = 2614.680073242237

[[cell.delay]]
tune = 0.8
outn_fall = 3.0489808738042904e-10
outp_rise = 2.5613422214101206e-10
outn_rise = 2.2990520714401712e-10
outp_fall = 2.751322581400569e-10

[[cell.delay]]
tune = 1.0
outn_fall = 1.5807695418142384e-10
outp_rise = 2.273006376993032e-10
outn_rise = 2.179037322110721e-10
outp_fall = 1.5447622642950552e-10

[[cell.delay]]
tune = 1.2
outn_fall = 1.0981579811464098e-10
outp_rise = 2.064628725979066e-10
outn_rise = 1.9845007272780795e-10
outp_fall = 1.0836939885448175e-10

[[cell.delay]]
tune = 1.4
outn_fall = 9.22591822149038e-11
outp_rise = 1.8962894058597116e-10
outn_rise = 1.8229662356687592e-10
outp_fall = 9.152136573774449e-11

[[cell.delay]]
tune = 1.7
outn_fall = 8.056098883507993e-11
outp_rise = 1.69978578867441e-10
outn_rise = 1.6294485487312711e-10
outp_fall = 8.018986124840466e-11
