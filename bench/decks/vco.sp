* Ring and converter at one band and temperature, a run for each control voltage
.temp {celsius}
.include vco_ring.sp

* A 2 ns run at a 4 ps step reads the thermometer-band ring within 0.15% of a 6 ns run at 1 ps near
* 4 GHz at tt, and up to 0.26% low near 8 GHz, where 4 ps is 32 steps a cycle. Read up to 1.6 ns, the
* same runs read within 0.15% of their 2 ns figures and the gains within about 1%, while 1.4 ns or a
* 5 ps step moves a gain by up to 2.6%. The run goes on past 1.6 ns only to judge the swing of the
* ring's ports, and stops at {stop} at the latest.
.tran 0.5p {stop} 0 4p

.control
foreach level $levels
  alter Vc dc=$level

  * A pause sets a breakpoint, which moves the time points after it, so the first pause comes two steps
  * past the read window and the read edges keep the time points of a run without pauses.
  stop when time > $shortest
  run
  delete all

  * count the ports' rising edges after settle, and go on to where the missing ones should fall
  let rounds = 0
  while rounds < 40
    let rounds = rounds + 1
    let ports = v(op) - v(on)
    let points = length(ports)
    let rises = (ports[1,points-1] ge 0) * (ports[0,points-2] lt 0) * (time[0,points-2] ge $settle)
    let count = mean(rises) * length(rises)
    let now = time[points-1]
    if count ge $edges
      break
    end
    if now ge $longest
      break
    end
    let next = now + 0.4e-9
    if count ge 2
      let at = rises * time[1,points-1]
      let last = vecmax(at)
      let period = (last - vecmin(at + 1 - rises)) / (count - 1)
      let next = last + ($edges - count + 0.25) * period
      if next le now
        let next = now + period
      end
    end
    stop when time > $&next
    resume
    delete all
  end
  echo level $level: $&count rising edges after $settle by $&now
  wrdata {$run}_{$level}.txt v(ck) v(op) v(on)
end
.endc
