* SIZED AMPLITUDES
.param na_ap_high=0 na_an_high=0 na_pup_high=0 na_pdp_high=0 na_pun_high=0 na_pdn_high=0 na_mid_high=0 na_outp_high=0 na_outn_high=0
.param na_pup_ap_high=0 na_ap_pdp_high=0 na_ap_outn_high=0 na_pun_an_high=0 na_an_pdn_high=0 na_an_outp_high=0 na_outn_mid_high=0
.param na_ap_low=0 na_an_low=0 na_pup_low=0 na_pdp_low=0 na_pun_low=0 na_pdn_low=0 na_mid_low=0 na_outp_low=0 na_outn_low=0
.param na_pup_ap_low=0 na_ap_pdp_low=0 na_ap_outn_low=0 na_pun_an_low=0 na_an_pdn_low=0 na_an_outp_low=0 na_outn_mid_low=0

* SET IN USE
.param gain_high={sqrt(noise_scale)*noise_set} gain_low={sqrt(noise_scale)*(1 - noise_set)}
.param na_ap={gain_high*na_ap_high + gain_low*na_ap_low}
.param na_an={gain_high*na_an_high + gain_low*na_an_low}
.param na_pup={gain_high*na_pup_high + gain_low*na_pup_low}
.param na_pdp={gain_high*na_pdp_high + gain_low*na_pdp_low}
.param na_pun={gain_high*na_pun_high + gain_low*na_pun_low}
.param na_pdn={gain_high*na_pdn_high + gain_low*na_pdn_low}
.param na_mid={gain_high*na_mid_high + gain_low*na_mid_low}
.param na_outp={gain_high*na_outp_high + gain_low*na_outp_low}
.param na_outn={gain_high*na_outn_high + gain_low*na_outn_low}
.param na_pup_ap={gain_high*na_pup_ap_high + gain_low*na_pup_ap_low}
.param na_ap_pdp={gain_high*na_ap_pdp_high + gain_low*na_ap_pdp_low}
.param na_ap_outn={gain_high*na_ap_outn_high + gain_low*na_ap_outn_low}
.param na_pun_an={gain_high*na_pun_an_high + gain_low*na_pun_an_low}
.param na_an_pdn={gain_high*na_an_pdn_high + gain_low*na_an_pdn_low}
.param na_an_outp={gain_high*na_an_outp_high + gain_low*na_an_outp_low}
.param na_outn_mid={gain_high*na_outn_mid_high + gain_low*na_outn_mid_low}

* HELD NODES
* The sizing sets hold to 1 F, which puts each node at AC ground without moving the
* operating point. The default of 1e-21 F leaves the node free for the timed runs.
.param hold=1e-21
.subckt held node
C1 node sense {hold}
V1 sense 0 0
H1 p 0 V1 1
H2 m 0 V1 -1
.ends held
XH_AP xring.xstage1.ap held
XH_AN xring.xstage1.an held
XH_PUP xring.xstage1.pup held
XH_PDP xring.xstage1.pdp held
XH_PUN xring.xstage1.pun held
XH_PDN xring.xstage1.pdn held
XH_MID xring.xstage1.nand_mid held
XH_OUTP ph0 held
XH_OUTN ph4 held
XH_INP ph7 held
XH_INN ph3 held

* SOURCES OF ONE STAGE
* trrandom is used in place of trnoise, because trnoise in ngspice 45 does not repeat
* from run to run for a fixed seed.
.param noise_step=20p
.csparam noise_step={noise_step}
.subckt stage_noise ap an pup pdp pun pdn mid outp outn
IAP ap 0 trrandom(2 {noise_step} 0 {na_ap} 0)
IAN an 0 trrandom(2 {noise_step} 0 {na_an} 0)
IPUP pup 0 trrandom(2 {noise_step} 0 {na_pup} 0)
IPDP pdp 0 trrandom(2 {noise_step} 0 {na_pdp} 0)
IPUN pun 0 trrandom(2 {noise_step} 0 {na_pun} 0)
IPDN pdn 0 trrandom(2 {noise_step} 0 {na_pdn} 0)
IMID mid 0 trrandom(2 {noise_step} 0 {na_mid} 0)
IOUTP outp 0 trrandom(2 {noise_step} 0 {na_outp} 0)
IOUTN outn 0 trrandom(2 {noise_step} 0 {na_outn} 0)
IPUP_AP pup ap trrandom(2 {noise_step} 0 {na_pup_ap} 0)
IAP_PDP ap pdp trrandom(2 {noise_step} 0 {na_ap_pdp} 0)
IAP_OUTN ap outn trrandom(2 {noise_step} 0 {na_ap_outn} 0)
IPUN_AN pun an trrandom(2 {noise_step} 0 {na_pun_an} 0)
IAN_PDN an pdn trrandom(2 {noise_step} 0 {na_an_pdn} 0)
IAN_OUTP an outp trrandom(2 {noise_step} 0 {na_an_outp} 0)
IOUTN_MID outn mid trrandom(2 {noise_step} 0 {na_outn_mid} 0)
.ends stage_noise

.control
set num_threads=1
setplot const
let noise_f0 = 1e9
let density = 0*vector(16)
let pair = 0*vector(7)
let ground = 0*vector(9)
let na_pair = 0*vector(7)
let na_ground = 0*vector(9)
let first = 1
let k = 0
let flicker = 0
let tolerance = 0
let amplitude = 0
let density_pup = 0
let na_pup = 0
alterparam hold = 1
set noise_set = high
foreach tune_now $&tune_high $&tune_low
  alterparam tune = $tune_now
  reset
  op
  if length(v(ph0)) < 1
    echo "error: no operating point at TUNE = $tune_now V"
    quit 1
  end

  * SHORT-CIRCUIT NOISE OF STAGE 1
  * A pair is read as the sum of its two node currents, in which a device between the
  * two nodes cancels. Flicker noise is taken out, because the sources are white.
  let k = 0
  foreach sense v(xh_ap.p) v(xh_an.p) v(xh_pup.p) v(xh_pdp.p) v(xh_pun.p) v(xh_pdn.p) v(xh_mid.p) v(xh_outp.p) v(xh_outn.p) v(xh_pup.p,xh_ap.m) v(xh_ap.p,xh_pdp.m) v(xh_ap.p,xh_outn.m) v(xh_pun.p,xh_an.m) v(xh_an.p,xh_pdn.m) v(xh_an.p,xh_outp.m) v(xh_outn.p,xh_mid.m)
    destroy all
    noise $sense vtune lin 1 $&noise_f0 $&noise_f0 1
    if length(onoise_spectrum) < 1
      echo "error: the noise run on $sense gave no density"
      quit 1
    end
    let flicker = 0
    foreach device $stage_nfets
      let flicker = flicker + "onoise.m.xring.xstage1.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
    end
    foreach device $stage_pfets
      let flicker = flicker + "onoise.m.xring.xstage1.{$device}.msky130_fd_pr__pfet_01v8.1overf"^2
    end
    let density[k] = onoise_spectrum^2 - flicker
    if density[k] ge 0
    else
      echo "error: the density read on $sense is not a number"
      quit 1
    end
    let k = k + 1
  end

  * SPLIT INTO PAIRS AND NODES
  * A share below zero by more than 2 % of the largest reading stops the run. Smaller
  * ones are rounding and are set to zero.
  let pair[0] = 0.5*(density[2] + density[0] - density[9])
  let pair[1] = 0.5*(density[0] + density[3] - density[10])
  let pair[2] = 0.5*(density[0] + density[8] - density[11])
  let pair[3] = 0.5*(density[4] + density[1] - density[12])
  let pair[4] = 0.5*(density[1] + density[5] - density[13])
  let pair[5] = 0.5*(density[1] + density[7] - density[14])
  let pair[6] = 0.5*(density[8] + density[6] - density[15])
  let ground[0] = density[0] - pair[0] - pair[1] - pair[2]
  let ground[1] = density[1] - pair[3] - pair[4] - pair[5]
  let ground[2] = density[2] - pair[0]
  let ground[3] = density[3] - pair[1]
  let ground[4] = density[4] - pair[3]
  let ground[5] = density[5] - pair[4]
  let ground[6] = density[6] - pair[6]
  let ground[7] = density[7] - pair[5]
  let ground[8] = density[8] - pair[2] - pair[6]
  let tolerance = -0.02*vecmax(density)
  if vecmin(pair) < tolerance
    echo "error: a pair of stage 1 reads below zero at TUNE = $tune_now V"
    quit 1
  end
  if vecmin(ground) < tolerance
    echo "error: a node of stage 1 reads below zero at TUNE = $tune_now V"
    quit 1
  end
  let pair = 0.5*(pair + abs(pair))
  let ground = 0.5*(ground + abs(ground))

  * SOURCE AMPLITUDES
  * A value held for one step T with rms NA has the one-sided density 2 NA^2 T at low
  * frequency.
  let na_ground = sqrt(ground/(2*noise_step))
  let na_pair = sqrt(pair/(2*noise_step))
  let k = 0
  foreach node ap an pup pdp pun pdn mid outp outn
    let amplitude = na_ground[k]
    alterparam na_{$node}_{$noise_set} = $&amplitude
    let k = k + 1
  end
  let k = 0
  foreach node pup_ap ap_pdp ap_outn pun_an an_pdn an_outp outn_mid
    let amplitude = na_pair[k]
    alterparam na_{$node}_{$noise_set} = $&amplitude
    let k = k + 1
  end
  echo "densities of stage 1 at TUNE = $tune_now V, nodes then pairs (A2/Hz):"
  print ground pair
  if first = 1
    let density_pup = ground[2]
    let na_pup = na_ground[2]
    print density_pup na_pup
    print noise_step
  end
  let first = 0
  set noise_set = low
end
alterparam tune = $&tune_high
alterparam hold = 1e-21
reset
.endc
