tau: time constant of every code by AC analysis

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
.param vdd=3.3 range=0 vrail=1.2
.param code=0 trim=32

* rail, and a small-signal source across the sensor's terminals
vrail rail_s 0 {vrail}
rrail rail_s vo 5m
vin sw_s vo dc 0 ac 1
rin sw_s sw 0.1

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}
.save v(vsense) v(vsref) v(sw) v(vo)

.control
set num_threads=1
* every code's transfer into tau_h.txt (frequency, code, real, imaginary) for tau_post's flatness
* and lag; 10 Hz to 1 MHz in whole decades, so that 100 Hz and 1 MHz are points
set wr_singlescale
unset appendwrite
* sweep the code; tau from the -45 degree point of (vsense - vsref) / (sw - vo)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  ac dec 40 10 1meg
  let h = (v(vsense) - v(vsref)) / v(sw, vo)
  let code_col = 0 * real(h) + k
  wrdata tau_h.txt code_col real(h) imag(h)
  set appendwrite
  let phase = 180 / pi * cph(h)
  * a failed measure keeps its last value: cleared first, so that a code whose operating point
  * failed prints no number and fails the post step instead of repeating the code before it
  let f45 = 0
  meas ac f45 when phase=-45
  let tau_us = 1e6 / (2 * pi * f45)
  echo "tau_code $&k: $&tau_us us"
  let k = k + 1
end
.endc
.end
