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
latch_p_outn = 10571.868677383778
latch_n_outn = 4560.40064480494
latch_p_outp = 10576.448350830917
latch_n_outp = 3403.5427443428703

[[cell.delay]]
tune = 0.8
outn_fall = 2.2424057671397553e-10
outp_rise = 2.457913231958213e-10
outn_rise = 2.3441616471078445e-10
outp_fall = 2.1546244759666308e-10

[[cell.delay]]
tune = 1.0
outn_fall = 1.7171323419046155e-10
outp_rise = 2.2922140299777967e-10
outn_rise = 2.197400044627183e-10
outp_fall = 1.674943601852779e-10

[[cell.delay]]
tune = 1.2
outn_fall = 1.3278461856451566e-10
outp_rise = 2.0582034898876067e-10
outn_rise = 1.9759270593969237e-10
outp_fall = 1.3080118116673938e-10

[[cell.delay]]
tune = 1.4
outn_fall = 1.1281622315659499e-10
outp_rise = 1.8494888239166064e-10
outn_rise = 1.776863897453635e-10
outp_fall = 1.1181896533708228e-10

[[cell.delay]]
tune = 1.7
outn_fall = 9.847899390059717e-11
outp_rise = 1.5383963473619275e-10
outn_rise = 1.4827987299974678e-10
outp_fall = 9.810939399380063e-11
