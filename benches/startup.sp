* startup: start from reset in phase order, then the freeze with EN low

.include build/spice/vcro.spice
.include $ROOT/build/spice/vcro_bench.spice

* EN rises at 0.5 ns and falls after four periods of the slowest ring expected at
* this TUNE
.param tune={tune_low}
.param freeze={0.55e-9 + 4/slowest(tune)}
.csparam freeze={freeze}
VDD vdd 0 {vdd}
VTUNE tune 0 {tune}
VR r 0 PWL(0 0 0.2n 0 0.25n {vdd})
VEN en 0 PWL(0 0 0.5n 0 0.55n {vdd} {freeze} {vdd} {freeze + 50p} 0)
XRING tune en r ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vcro

.control
set num_threads=1
let start_ok = 1
let freeze_ok = 1
let first_edge_ps = 0
let tunes = tune_low + (tune_high - tune_low)*vector(2)
let k = 0
while k < 2
  let tune_now = tunes[k]
  alterparam tune = $&tune_now
  reset
  let hold_from = freeze + 1/slowest_now
  let stop = hold_from + 100e-9
  tran 50p $&stop
  let end = vecmax(time)
  if end < stop - 1e-12
    echo "error: the run at TUNE = $&tune_now V ends at $&end s, before $&stop s"
    quit 1
  end
  if $?waveform
    set wr_singlescale
    set wr_vecnames
    wrdata startup_{$&k}.dat v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
  end

  let supply = vecmax(v(vdd))
  let level = 0.5*supply
  let n = length(time)
  let start = time[0,n-2]
  let dt = time[1,n-1] - start
  let enable = 0.525e-9

  * EVERY PHASE
  * The ring must sit in its reset state when EN rises, PH0 to PH3 low and PH4 to
  * PH7 high. first holds each phase's first rising crossing after EN, and moved
  * its first crossing of either sense. Each phase must hold within a tenth of
  * VDD of one rail from one slowest period after EN falls, for 100 ns. The latch
  * can take longer than that to finish an edge that EN catches at TUNE = 1.7 V,
  * so the result depends on this deck's EN timing (doc/benches.md).
  let first = 0*vector(8)
  let moved = 0*vector(8)
  let index = 0
  foreach phase ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
    let wave = v($phase)
    let a = wave[0,n-2]
    let b = wave[1,n-1]
    let running = (start ge enable)*(start lt freeze)
    let up = running*(a lt level)*(b ge level)
    let down = running*(a gt level)*(b le level)
    let at = start + (level - a)*dt/(b - a + 1 - up - down)
    let first[index] = vecmin(up*at + (1 - up))
    let moved[index] = vecmin((up + down)*at + (1 - up - down))
    let reset_high = index ge 4
    let before = mean((start lt enable)*(abs(a - reset_high*supply) gt level))
    if before > 0
      let start_ok = 0
    end
    let held = start ge hold_from
    let high = vecmax(held*a)
    let low = vecmin(held*a + (1 - held)*supply)
    if high > 0.1*supply
      if low < 0.9*supply
        let freeze_ok = 0
      end
    end
    if index = 0
      let count = mean(up)*(n - 1)
      let period = 0
      if count > 2
        let second = vecmin(up*at + (1 - up)*(first[0] + 1) + (at le first[0]))
        let third = vecmin(up*at + (1 - up)*(second + 1) + (at le second))
        let period = third - second
      end
    end
    let index = index + 1
  end

  * ORDER AND TIME
  * Stage 1 moves first, PH0 up and PH4 down, every phase then rises in order,
  * and PH7 has risen within two periods of EN.
  if period = 0
    let start_ok = 0
  else
    let index = 1
    while index < 8
      if first[index] le first[index - 1]
        let start_ok = 0
      end
      if index ne 4
        if moved[index] lt moved[0]
          let start_ok = 0
        end
      end
      let index = index + 1
    end
    if first[7] - enable > 2*period
      let start_ok = 0
    end
  end
  let edge = 1e12*(first[0] - enable)
  if edge > first_edge_ps
    let first_edge_ps = edge
  end
  let k = k + 1
end

print start_ok first_edge_ps freeze_ok
.endc
.end
