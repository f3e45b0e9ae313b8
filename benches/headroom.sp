headroom: Vds of the matched sinks, copies and cascodes at the follower's largest current

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
* sw is held 0.3 V above the rail, away from the guesses' zero-current state, so the operating point
* goes to gmin stepping, where KLU, the other benches' linear solver, can stop with 'timestep too
* small' (ss_cold); benches/oprun.py then runs the deck again on SPARSE
.param vdd=3.3 vrail=1.5 range=0 trim=32 code=63

* rail with its regulator's output impedance
vrail rail_s 0 {vrail}
rrail rail_s vo 5m

* switch node held at 1.8 V from a stiff source: string A's follower carries I_B + 0.9 V/R1
vsw sw_s 0 1.8
rsw sw_s sw 10m

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}

.control
set num_threads=1
* one code a run: the row sweeps code 63 and the lowest code of each degeneration group
op
let sink = min(v(xdut.xcore.xa) - v(xdut.xcore.sa), v(xdut.xcore.xb) - v(xdut.xcore.sb))
let copy = min(v(xdut.xcore.ca) - v(xdut.xcore.ea), v(xdut.xcore.cb) - v(xdut.xcore.eb))
let cascode = min(v(xdut.xcore.pin) - v(xdut.xcore.ca), v(xdut.iout) - v(xdut.xcore.cb))
let worst = min(sink, min(copy, cascode))
echo "sink $&sink copy $&copy cascode $&cascode"
echo "vds_min = $&worst"
.endc
.end
