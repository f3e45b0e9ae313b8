offset: input-referred offset at zero current, before trim

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
* run by benches/offset.py on KLU; with the tapered ladders 3 of 360 mismatch samples at codes 31
* and 63 (range 0) sent KLU's gmin stepping into a failed transient op on the isolbox's diodes, and
* those run again on SPARSE (sample 5, code 63, 1.5 V rail: 3.07 mV), which takes twice KLU's time
.param vdd=3.3 vrail=1.2 range=0
.param code=63 trim=32

* rail and tank 1, no load current
vrail rail_s 0 {vrail}
rrail rail_s vo 5m
l1 sw nl 2u
resr nl vo 0.1

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}


.control
set num_threads=1
op
* referred to the input by K = 4
let vos = 1000 * (v(vsense) - v(vsref)) / 4
echo "vos_mv = $&vos"
.endc
.end
