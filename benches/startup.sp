startup: bias start-up from one AVDD ramp, whole sensor

.include ../ip/nanosense.spice
.include pins.inc
.param vdd=3.3 vrail=1.2 range=0
.param code=13 trim=32
* the ramp and its run; benches/startup_run.py runs each ramp of the startup and startup_slow
* benches with its own
.param ramp=1u tstep=50n tstop=300u tmax=500n

* rail and tank 1, no load current
vrail rail_s 0 {vrail}
rrail rail_s vo 5m
l1 sw nl 2u
resr nl vo 0.1

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
* AVDD ramps from 0 V through the supply's own 1 Ohm
vdd avdd_s 0 pwl(0 0 {ramp} {vdd})
rdd avdd_s avdd 1
.save v(xdut.xbias.nr) v(avdd) v(xdut.vga) v(vsense)
* Integrate by backward Euler with looser absolute tolerances: with AVDD between 0.4 and 1 V,
* gear of order 2 stops with 'timestep too small' on the isolbox's diodes or the range pin.
* Currents of 0.1 nA and 10 uV are far below the bands that the bench times (10 %, 1 %, 2 mV).
.option itl4=50 abstol=1e-10 vntol=1e-5 maxord=1
* From AVDD at 0 V the strings float, and KLU, the other benches' linear solver, stops on the
* singular matrix that SPARSE pivots around ('timestep too small' at ss_cold, 0.42 us in).
.option sparse
* Steps may grow to tmax where the circuit is quiet (startup_run.py sets it for each ramp): at
* 500 ns the run at tt took 12 min against about 16 at 50 ns, with t_us at 11.378 us as at 50 ns
* and t_vsense_us 119.9 and 126.5 us against 118.4 and 125.0 (signoff sim, schematic).
.tran {tstep} {tstop} 0 {tmax} uic

.control
set num_threads=1
* v(nr) is the beta multiplier's current times its resistor, vga the reference loop's output;
* the waveforms go to the run's folder, where startup_run.py times them
run
wrdata bias.txt v(xdut.xbias.nr)
wrdata ref.txt v(xdut.vga)
wrdata vsense.txt v(vsense)
.endc
.end
