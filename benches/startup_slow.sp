startup_slow: bias start-up from slow AVDD ramps, whole sensor (a record outside CI)

.include ../ip/nanosense.spice
.include pins.inc
.param vdd=3.3 vrail=1.2 range=0
.param code=13 trim=32 ramp=100u

* rail and tank 1, no load current
vrail rail_s 0 {vrail}
rrail rail_s vo 5m
l1 sw nl 2u
resr nl vo 0.1

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
* AVDD ramps from 0 V through the supply's own 1 Ohm
vdd avdd_s 0 pwl(0 0 {ramp} {vdd})
rdd avdd_s avdd 1
.save v(xdut.xbias.nr) v(avdd)
* Integrate by backward Euler with looser absolute tolerances: with AVDD between 0.4 and 1 V,
* gear of order 2 stops with 'timestep too small' on the isolbox's diodes or the range pin.
* Currents of 0.1 nA and 10 uV are far below the 10 % band that the bench times.
.option itl4=50 abstol=1e-10 vntol=1e-5 maxord=1
* From AVDD at 0 V the strings float, and KLU, the other benches' linear solver, stops on the
* singular matrix that SPARSE pivots around ('timestep too small' at ss_cold, 0.42 us in).
.option sparse

.control
set num_threads=1
* v(nr) is the beta multiplier's current times its resistor.
* Each ramp's waveform goes to the run folder, where the post script times it from the ramp's end.
tran 200n 200u uic
wrdata ramp_100u.txt v(xdut.xbias.nr)
alterparam ramp = 1m
reset
tran 2u 1.2m uic
wrdata ramp_1m.txt v(xdut.xbias.nr)
.endc
.end
