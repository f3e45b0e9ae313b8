dc: sense-gain slope by operating-point sweep

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
.param vdd=3.3 vrail=1.2 tank=1
* current step of the sweep; make stress runs it negative
.param istep=0.5
.csparam istepv={istep}
.csparam istopv={3*istep}
.param range={tank-1} trim=32
* typical code of each tank at tt, from the tau bench
.param code={13+36*(tank-1)}
.param resr={0.1-0.075*(tank-1)} lval={2e-6+6e-6*(tank-1)}

* rail with its regulator's output impedance
vrail rail_s 0 {vrail}
rrail rail_s vo 5m

* tank: copper winding, ESR +3900 ppm/C
* In an operating point the inductor is a short, so v(sw,vo) is R_ESR(T)*I exactly.
l1 sw nl {lval}
resr nl vo {resr} tc1=3.9e-3
itank 0 sw dc 1
rleak sw 0 1meg

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}

.control
set num_threads=1
* from zero current, where the operating-point guesses hold, to 1.5 A; slope from 0.5 to 1.5 A
let istop = istopv
let istep = istepv
dc itank 0 $&istop $&istep
let dvs = v(vsense)[3] - v(vsense)[1]
let dvin = v(sw,vo)[3] - v(sw,vo)[1]
let g = dvs / dvin
echo "gain = $&g"
* headroom: follower sink and copy of B at 1.5 A, where the rail path carries most, and the
* output cascode of B at 0.5 A
let m2 = v(xdut.xcore.xb)[3] - v(xdut.xcore.sb)[3]
let m3 = v(xdut.xcore.cb)[3] - v(xdut.xcore.eb)[3]
let cascode = v(xdut.iout)[1] - v(xdut.xcore.cb)[1]
echo "m2_vds = $&m2"
echo "m3_vds = $&m3"
echo "cascode_vds = $&cascode"
.endc
.end
