* noise_static: variance of PH0 with stage 1 held at its trip point, trrandom sources against .noise

.include build/spice/vcro.spice
.include $ROOT/build/spice/vcro_bench.spice
.include $ROOT/benches/noise_sizing.sp

* Two ideal followers take the place of stage 4 and feed stage 1 its own outputs.
* Stage 1 then sits at its trip point with stage 2 as its load.
.param tune={tune_high} noise_scale=1 noise_set=1
VDD vdd 0 {vdd}
VTUNE tune 0 {tune} ac 1
XRING tune vdd vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vcro
EINP ph7 0 ph4 0 1
EINN ph3 0 ph0 0 1
XNOISE1 xring.xstage1.ap xring.xstage1.an xring.xstage1.pup xring.xstage1.pdp xring.xstage1.pun xring.xstage1.pdn xring.xstage1.nand_mid ph0 ph4 stage_noise

.control
set num_threads=1
setplot const
let noise_var = 0
let run = 200e-9
let skip = 2e-9
let stop = skip + run
let flicker = 0

* WHITE NOISE OF PH0
* The band runs from the lowest frequency the transient resolves to the highest the
* sources carry. Flicker noise is taken out, because the sources are white.
let f_low = 1/run
let f_high = 1/(2*noise_step)
destroy all
noise v(ph0) vtune dec 20 $&f_low $&f_high 1
if length(onoise_total) < 1
  echo "error: the noise run on PH0 gave no integral"
  quit 1
end
let flicker = 0
foreach stage 1 2 3 4
  foreach device $stage_nfets
    let flicker = flicker + "onoise_total.m.xring.xstage{$stage}.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
  end
  foreach device $stage_pfets
    let flicker = flicker + "onoise_total.m.xring.xstage{$stage}.{$device}.msky130_fd_pr__pfet_01v8.1overf"^2
  end
end
foreach device $enable_nfets
  let flicker = flicker + "onoise_total.m.xring.xenable.{$device}.msky130_fd_pr__nfet_01v8.1overf"^2
end
foreach device $enable_pfets
  let flicker = flicker + "onoise_total.m.xring.xenable.{$device}.msky130_fd_pr__pfet_01v8.1overf"^2
end
let noise_var = onoise_total^2 - flicker
if noise_var > 0
else
  echo "error: the white noise of PH0 does not read above zero"
  quit 1
end

* VARIANCE IN TIME
tran $&noise_step $&stop
let end = vecmax(time)
if end < stop - 1e-12
  echo "error: the run ends at $&end s, before $&stop s"
  quit 1
end
let n = length(time)
let start = time[0,n-2]
let weight = (start ge skip)*(time[1,n-1] - start)
let a = v(ph0)[0,n-2]
let b = v(ph0)[1,n-1]
let level = mean(weight*0.5*(a + b))/mean(weight)
let tran_var = mean(weight*((a - level)^2 + (a - level)*(b - level) + (b - level)^2)/3)/mean(weight)

* FIGURES
let noise_ratio = tran_var/noise_var
let noise_uv = 1e6*sqrt(noise_var)
let tran_uv = 1e6*sqrt(tran_var)
let level_v = level
print noise_ratio noise_uv tran_uv level_v
.endc
.end
