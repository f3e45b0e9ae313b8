startup: bias start-up from AVDD ramps, whole sensor

.include ../ip/nanosense.spice
.include pins.inc
.param vdd=3.3 vrail=1.2 range=0
.param code=13 trim=32 ramp=1u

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

.control
set num_threads=1
* v(nr) is the beta multiplier's current times its resistor, vga the reference loop's output.
* Each ramp's waveforms go to the run folder, where the post script times them.
* vsense settles with the filter's time constant, 20 us at tt (32 us at ss_cold), from about
* vsref at power-up: 300 us covers 6.1 of them, to 2 mV, with room for the post script to see
* that it has stopped. Steps may grow to 500 ns where the circuit is quiet: at tt the run takes
* 12 min against about 16, t_us reads 11.378 us as at 50 ns, and t_vsense_us 119.9 and 126.5 us
* against 118.4 and 125.0 (signoff sim, schematic).
tran 50n 300u 0 500n uic
wrdata ramp_1u.txt v(xdut.xbias.nr)
wrdata ref_1u.txt v(xdut.vga)
wrdata vsense_1u.txt v(vsense)
alterparam ramp = 10u
reset
* The 10 us ramp steps at most 250 ns: at 500 ns it stopped at ss_cold with 'timestep too
* small' on string A's isolbox diode, 6.0 us in, with AVDD at 1.8 V (docs/failures.md).
tran 50n 310u 0 250n uic
wrdata ramp_10u.txt v(xdut.xbias.nr)
wrdata ref_10u.txt v(xdut.vga)
wrdata vsense_10u.txt v(vsense)
.endc
.end
