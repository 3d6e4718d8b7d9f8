* fmax: f at TUNE = 1.7 V and at the highest TUNE a 1.8 V buffer can deliver

.include build/spice/vcro.spice
.include $ROOT/build/spice/vcro_bench.spice

.param tune={tune_high}
VDD vdd 0 {vdd}
VTUNE tune 0 {tune}
VR r 0 PWL(0 0 0.2n 0 0.25n {vdd})
VEN en 0 PWL(0 0 0.5n 0 0.55n {vdd})
XRING tune en r ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vcro

.control
set num_threads=1

* TUNE POINTS
* 1.7 V first, then VDD - 0.15 V where that is lower. Both runs take the window of
* the slowest ring expected at 1.7 V.
let skip = 0.55e-9 + settle_periods/slowest_1v7
let stop = skip + count_periods/slowest_1v7
let freq = 0*vector(2)
let k = 0
while k < 2
  let needed = 1
  if k = 1
    let rail = supply - 0.15
    if rail < tune_high
      alterparam tune = $&rail
      reset
    else
      let freq[1] = freq[0]
      let needed = 0
    end
  end
  if needed = 1
    tran 20p $&stop
    let end = vecmax(time)
    if end < stop - 1e-12
      echo "error: run $&k ends at $&end s, before $&stop s"
      quit 1
    end
    let supply = vecmax(v(vdd))

    * PH0 CROSSINGS
    let level = 0.5*supply
    let n = length(time)
    let start = time[0,n-2]
    let dt = time[1,n-1] - start
    let a = v(ph0)[0,n-2]
    let b = v(ph0)[1,n-1]
    let up = (start ge skip)*(a lt level)*(b ge level)
    let at = start + (level - a)*dt/(b - a + 1 - up)
    let count = mean(up)*(n - 1)
    if count > 1
      let freq[k] = (count - 1)/(vecmax(up*at) - vecmin(up*at + (1 - up)))
    end
  end
  let k = k + 1
end

let f_1v7_mhz = freq[0]/1e6
let f_rail_mhz = freq[1]/1e6
print f_1v7_mhz f_rail_mhz
.endc
.end
