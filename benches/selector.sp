selector: string A's input current over the whole sw range

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
* sw starts 0.3 V under the rail, away from the guesses' zero-current state, so the operating point
* goes to gmin stepping, where KLU, the other benches' linear solver, stops with 'timestep too
* small' at ss_cold; SPARSE solves it
.option sparse
.include nodeset_sparse.inc
.save v(sw) v(xdut.xcore.xstr_a.h0)
.param vdd=3.3 vrail=1.2 range=0 trim=32 code=63

* rail with its regulator's output impedance
vrail rail_s 0 {vrail}
rrail rail_s vo 5m

* switch node from a stiff source
vsw sw_s 0 0.9
rsw sw_s sw 10m

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}

.control
set num_threads=1
* Sweep sw down from 1.1 V to the architecture's -1.0 V at the longest code, at code 48 and at code 0,
* where the taps near sw are the selected group's own.
* The current in the first piece of string A's head, all that the string draws from sw, is a
* line while every unselected switch and junction stays off; the figure is its worst departure
* below 0.2 V from the line through 1.1 and 0.6 V, in mV at the input (departure over slope).
* The well's own current from sw doesn't pass the string and isn't counted.
foreach c 63 48 0
  alterparam code = $c
  reset
  dc vsw 1.1 -1.0 -0.1
  let ihead = v(sw) - v(xdut.xcore.xstr_a.h0)
  let slope = (ihead[0] - ihead[5]) / (v(sw)[0] - v(sw)[5])
  let line = ihead[0] + slope * (v(sw) - v(sw)[0])
  let dev = abs(ihead - line)
  let worst = vecmax(dev[9,21]) / slope * 1000
  echo "leak_mv = $&worst"
end
.endc
.end
