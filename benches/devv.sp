devv: the largest voltage between two terminals of any hv MOS over a switching run

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
* KLU finds no operating point at ss_cold, code 63, where SPARSE's gmin stepping does
.option sparse
.include nodeset_sparse.inc
.param vdd=3.3 vrail=1.5 range=0 trim=32 code=63

* rail with its regulator's output impedance
vrail rail_s 0 {vrail}
rrail rail_s vo 5m

* switch node at the ends of its port range
* A power stage of kit MOS leaves sw at its body diode's drop in each dead time, less than the
* port's -1.0 V at ff_hot; a stiff source walks the whole range instead: 2.6 V high, -1.0 V for
* 10 ns dead times (R3's stress case), -50 mV in the low phase, 2 ns edges, 1 MHz.
vsw sw_s 0 pwl(0 -0.05 400n -0.05 402n -1.0 412n -1.0 414n 2.6 900n 2.6 902n -1.0 912n -1.0
+ 914n -0.05 1u -0.05) r=0
rsw sw_s sw 10m

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}

.control
set num_threads=1
set filetype=binary
* three cycles from the operating point; benches/devv_post.py reads every node from devv.raw,
* at each of the simulator's own time points, so that no peak is interpolated away
tran 0.5n 3u
write devv.raw
meas tran sw_min min v(sw)
meas tran sw_max max v(sw)
.endc
.end
