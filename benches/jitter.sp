* jitter: period and cycle-to-cycle jitter of PH0 from white device noise at TUNE = 1.7 and 0.8 V

.include build/spice/vcro.spice
.include $ROOT/build/spice/vcro_bench.spice
.include $ROOT/benches/noise_sizing.sp

* EN and R are held high until start is set, because the sizing needs the ring at its
* trip point. The timed runs then start the ring as the other benches do.
.param tune={tune_high} noise_scale=1 noise_set=1 start=0
VDD vdd 0 {vdd}
VTUNE tune 0 {tune} ac 1
VR r 0 PWL(0 {vdd*(1 - start)} 0.2n {vdd*(1 - start)} 0.25n {vdd})
VEN en 0 PWL(0 {vdd*(1 - start)} 0.5n {vdd*(1 - start)} 0.55n {vdd})
XRING tune en r ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vcro

* NOISE SOURCES
XNOISE1 xring.xstage1.ap xring.xstage1.an xring.xstage1.pup xring.xstage1.pdp xring.xstage1.pun xring.xstage1.pdn xring.xstage1.nand_mid ph0 ph4 stage_noise
XNOISE2 xring.xstage2.ap xring.xstage2.an xring.xstage2.pup xring.xstage2.pdp xring.xstage2.pun xring.xstage2.pdn xring.xstage2.nand_mid ph1 ph5 stage_noise
XNOISE3 xring.xstage3.ap xring.xstage3.an xring.xstage3.pup xring.xstage3.pdp xring.xstage3.pun xring.xstage3.pdn xring.xstage3.nand_mid ph2 ph6 stage_noise
XNOISE4 xring.xstage4.ap xring.xstage4.an xring.xstage4.pup xring.xstage4.pdp xring.xstage4.pun xring.xstage4.pdn xring.xstage4.nand_mid ph3 ph7 stage_noise

.control
set num_threads=1
setplot const
let periods = 300
let settle = 20
* Steps of at most 5 ps hold the jitter of a ring without noise near 0.01 ps. The 20 ps
* steps of the sources alone leave 0.04 ps.
let max_step = 5e-12
let jitter = 0*vector(2)
let cycle = 0*vector(2)
let frequency = 0*vector(2)
let current = 0*vector(2)
let period = 0*vector(periods)
let k = 0
let point = 0
let stop = 0
let end = 0
let level = 0
let first = 0
let last = 0
let next = 0
let set_value = 1

* TUNE POINTS
alterparam start = 1
foreach tune_now $&tune_high $&tune_low
  alterparam tune = $tune_now
  let set_value = 1 - point
  alterparam noise_set = $&set_value
  reset

  * Each run is long enough for a ring 12 to 14 % under the typical one (750 MHz at
  * 1.7 V and 400 MHz at 0.8 V). The deck keeps these in place of the slowest ring of
  * the bench include, which would make its runs up to 2.7 times longer.
  let slowest = 750e6
  if point = 1
    let slowest = 400e6
  end
  let stop = 0.55e-9 + (settle + periods + 2)/slowest
  tran $&noise_step $&stop 0 $&max_step
  let end = vecmax(time)
  if end < stop - 1e-12
    echo "error: the run at TUNE = $tune_now V ends at $&end s, before $&stop s"
    quit 1
  end
  if $?waveform
    set wr_singlescale
    set wr_vecnames
    wrdata jitter_{$&point}.dat v(ph0)
  end

  * RISING CROSSINGS OF PH0
  let level = 0.5*vecmax(v(vdd))
  let n = length(time)
  let start_time = time[0,n-2]
  let dt = time[1,n-1] - start_time
  let a = v(ph0)[0,n-2]
  let b = v(ph0)[1,n-1]
  let up = (a lt level)*(b ge level)
  let at = up*(start_time + (level - a)*dt/(b - a + 1 - up)) + (1 - up)*2*stop
  let count = mean(up)*(n - 1)
  if count < settle + periods + 1
    echo "error: PH0 crosses $&count times at TUNE = $tune_now V, fewer than $&settle + $&periods + 1"
    quit 1
  end
  let first = vecmin(at)
  let k = 0
  while k < settle
    let first = vecmin(at + (at le first)*2*stop)
    let k = k + 1
  end
  let k = 0
  while k < periods
    let next = vecmin(at + (at le first)*2*stop)
    let period[k] = next - first
    let first = next
    let k = k + 1
  end
  let last = first
  let mean_period = mean(period)
  let jitter[point] = sqrt(mean((period - mean_period)^2))
  let step = period[1,periods-1] - period[0,periods-2]
  let cycle[point] = sqrt(mean(step^2))
  let frequency[point] = 1/mean_period

  * SUPPLY CURRENT
  let window = (start_time ge last - periods*mean_period)*(start_time lt last)
  let supply = -i(vdd)
  let current[point] = mean(window*dt*0.5*(supply[0,n-2] + supply[1,n-1]))/mean(window*dt)
  let point = point + 1
end

* FIGURES
let period_jitter_ps = 1e12*jitter[0]
let c2c_jitter_ps = 1e12*cycle[0]
let period_jitter_0v8_ps = 1e12*jitter[1]
let c2c_jitter_0v8_ps = 1e12*cycle[1]
let f_jitter_mhz = frequency[0]/1e6
let f_jitter_0v8_mhz = frequency[1]/1e6
let idd_jitter_ua = 1e6*current[0]
let jitter_periods = periods
let jitter_sampling_pct = 100/sqrt(2*periods)
print period_jitter_ps c2c_jitter_ps period_jitter_0v8_ps c2c_jitter_0v8_ps
print f_jitter_mhz f_jitter_0v8_mhz idd_jitter_ua jitter_periods jitter_sampling_pct
.endc
.end
