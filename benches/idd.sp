idd: supply current from a transient, at code 0 and at the shortest target's code

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
.param vdd=3.3 vrail=1.2 range=0
.param code=0 trim=32

* rail and tank 1, no load current
vrail rail_s 0 {vrail}
rrail rail_s vo 5m
l1 sw nl 2u
resr nl vo 0.1

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}
.save v(vsense) vdd#branch

.control
set num_threads=1
* code 13 is the 20 us (range 0) and 80 us (range 1) code at tt, from the tau bench
foreach selected 0 13
  alterparam code = $selected
  reset
  tran 50n 4u
  meas tran iavg avg i(vdd) from=2u to=4u
  let idd = -1e6 * iavg
  echo "idd_ua = $&idd"
end
.endc
.end
