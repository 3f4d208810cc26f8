* Ring and converter at one band and temperature, a run for each control voltage
.temp {celsius}
.include vco_ring.sp

* A 2 ns run at a 4 ps step reads the thermometer-band ring within 0.15% of a 6 ns run at 1 ps near
* 4 GHz at tt, and up to 0.26% low near 8 GHz, where 4 ps is 32 steps a cycle. Read up to 1.6 ns, the
* same runs read within 0.15% of their 2 ns figures and the gains within about 1%, while 1.4 ns or a
* 5 ps step moves a gain by up to 2.6%. The run goes on past 1.6 ns (stop) only to judge the swing.
.tran 0.5p {stop} 0 4p

.control
foreach level $levels
  alter Vc dc=$level
  run
  wrdata {$run}_{$level}.txt v(ck) v(op) v(on)
end
.endc
