* mc: f at TUNE = 1.2 V, one mismatch sample per run

.include build/spice/vcro.spice
.include $ROOT/build/spice/vcro_bench.spice

.param tune={tune_mismatch}
VDD vdd 0 {vdd}
VTUNE tune 0 {tune}
VR r 0 PWL(0 0 0.2n 0 0.25n {vdd})
VEN en 0 PWL(0 0 0.5n 0 0.55n {vdd})
XRING tune en r ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vcro

.control
set num_threads=1

* WINDOW
let skip = 0.55e-9 + settle_periods/slowest_now
let stop = skip + count_periods/slowest_now
tran 20p $&stop
let end = vecmax(time)
if end < stop - 1e-12
  echo "error: the run ends at $&end s, before $&stop s"
  quit 1
end

* PH0 CROSSINGS
let level = 0.5*vecmax(v(vdd))
let n = length(time)
let start = time[0,n-2]
let dt = time[1,n-1] - start
let a = v(ph0)[0,n-2]
let b = v(ph0)[1,n-1]
let up = (start ge skip)*(a lt level)*(b ge level)
let at = start + (level - a)*dt/(b - a + 1 - up)
let count = mean(up)*(n - 1)
let f_1v2_mhz = 0
if count > 1
  let f_1v2_mhz = (count - 1)/(vecmax(up*at) - vecmin(up*at + (1 - up)))/1e6
end
print f_1v2_mhz
.endc
.end
