noise: output noise from 100 Hz to 1 MHz, a .noise estimate

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
* ngspice has no .noise with KLU, the other benches' linear solver
.option sparse
.include nodeset_sparse.inc
.param vdd=3.3 vrail=1.2 range=0
* the typical code of each range's tank at tt
.param code={13+36*range} trim=32

* rail and the tank's source impedance
vrail rail_s 0 {vrail}
rrail rail_s vo 5m
vin sw_s vo dc 0 ac 1
rin sw_s sw 0.1

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}

.control
set num_threads=1
noise v(vsense) vin dec 20 100 1meg
setplot noise2
let vn = 1000 * onoise_total
echo "vn_mv = $&vn"
.endc
.end
