* Ring and converter at the reference band, its first time point
.temp {celsius}
.include vco_ring.sp
.tran 0.5p 0.5p 0 0.5p

.control
set filetype=ascii
alter Vc dc=$level
run
write {$run}.raw all
.endc
