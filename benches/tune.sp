* tune: f, duty cycle, current and phase spacing of the ring against TUNE

.include build/spice/vcro.spice
.include $ROOT/build/spice/vcro_bench.spice

.param tune={tune_low}
VDD vdd 0 {vdd}
VTUNE tune 0 {tune}
VR r 0 PWL(0 0 0.2n 0 0.25n {vdd})
VEN en 0 PWL(0 0 0.5n 0 0.55n {vdd})
XRING tune en r ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vcro

.control
set num_threads=1

* TUNE POINTS
let tunes = tune_low + tune_step*vector(tune_count)
let points = length(tunes)
let freq = 0*vector(points)
let duty_min_pct = 100
let duty_max_pct = 0
let phase_err_pct = 0
let idd_1v7_ua = 0
let k = 0
while k < points
  let tune_now = tunes[k]
  alterparam tune = $&tune_now
  reset
  let skip = 0.55e-9 + settle_periods/slowest_now
  let stop = skip + count_periods/slowest_now
  tran 20p $&stop
  let end = vecmax(time)
  if end < stop - 1e-12
    echo "error: the run at TUNE = $&tune_now V ends at $&end s, before $&stop s"
    quit 1
  end
  if $?waveform
    set wr_singlescale
    set wr_vecnames
    wrdata tune_{$&k}.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vdd)
  end

  * WINDOW
  * A step belongs to the window when it starts inside it.
  let level = 0.5*vecmax(v(vdd))
  let n = length(time)
  let start = time[0,n-2]
  let dt = time[1,n-1] - start
  let inside = start ge skip

  * EVERY PHASE
  * Duty is the time above VDD/2 from the first to the last rising crossing in the
  * window, a whole number of periods. A phase that crosses fewer than twice reads
  * its time above VDD/2 over the whole window, 0 or 100 % for a stopped ring.
  let first = 0*vector(8)
  let index = 0
  foreach phase ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
    let a = v($phase)[0,n-2]
    let b = v($phase)[1,n-1]

    * Share of each step above VDD/2
    * The 1e-9 V in the divisor keeps a flat step from dividing by zero. The share is
    * then clamped to 0 and 1 with abs, because .control has no min or max of two
    * vectors.
    let above = (0.5*(a + b + abs(b - a)) - level)/(abs(b - a) + 1e-9)
    let above = 0.5*(above + abs(above))
    let above = 0.5*(above + 1 - abs(above - 1))

    * Rising crossings
    * 1 - up in the divisor keeps a step that does not cross from dividing by zero.
    let up = inside*(a lt level)*(b ge level)
    let at = start + (level - a)*dt/(b - a + 1 - up)
    let count = mean(up)*(n - 1)
    let first[index] = vecmin(up*at + (1 - up))
    let last = vecmax(up*at)
    if count > 1
      let periods = (start ge vecmin(up*start + (1 - up)))*(start lt vecmax(up*start))
      let duty = 100*mean(periods*dt*above)*(n - 1)/(last - first[index])
    else
      let duty = 100*mean(inside*dt*above)/mean(inside*dt)
    end
    if duty < duty_min_pct
      let duty_min_pct = duty
    end
    if duty > duty_max_pct
      let duty_max_pct = duty
    end
    if index = 0
      if count > 1
        let freq[k] = (count - 1)/(last - first[0])
        let periods_ph0 = periods
        let length_ph0 = last - first[0]
      end
    end
    let index = index + 1
  end

  * PHASE SPACING
  * A stopped ring reads 100 %.
  if freq[k] > 0
    let period = 1/freq[k]
    let place = 0*vector(9)
    let index = 1
    while index < 8
      let lag = first[index] - first[0]
      while lag < 0
        let lag = lag + period
      end
      while lag >= period
        let lag = lag - period
      end
      let place[index] = lag
      let index = index + 1
    end
    let place[8] = period
    let index = 0
    while index < 8
      let error = 100*abs((place[index + 1] - place[index])/(period/8) - 1)
      if error > phase_err_pct
        let phase_err_pct = error
      end
      let index = index + 1
    end
  else
    let phase_err_pct = 100
  end

  * SUPPLY CURRENT AT 1.7 V
  if k = points - 1
    if freq[k] > 0
      let supply = -i(vdd)
      let charge = mean(periods_ph0*dt*0.5*(supply[0,n-2] + supply[1,n-1]))*(n - 1)
      let idd_1v7_ua = 1e6*charge/length_ph0
    else
      let supply = -i(vdd)
      let idd_1v7_ua = 1e6*mean(inside*dt*0.5*(supply[0,n-2] + supply[1,n-1]))/mean(inside*dt)
    end
  end
  let k = k + 1
end

* LINE THROUGH THE TUNE POINTS
* A ring that stops at 0.8 V has no tuning ratio and reads 0.
let f_0v8_mhz = freq[0]/1e6
let f_ratio = 0
if freq[0] > 0
  let f_ratio = freq[points - 1]/freq[0]
end
let centre = mean(tunes)
let middle = mean(freq)
let slope = mean((tunes - centre)*(freq - middle))/mean((tunes - centre)*(tunes - centre))
let kvco_mhz_per_v = slope/1e6
let span = abs(freq[points - 1] - freq[0])
let lin_dev_pct = 100
if span > 0
  let lin_dev_pct = 100*vecmax(abs(freq - middle - slope*(tunes - centre)))/span
end

print f_0v8_mhz f_ratio lin_dev_pct kvco_mhz_per_v
print duty_min_pct duty_max_pct idd_1v7_ua phase_err_pct
.endc
.end
