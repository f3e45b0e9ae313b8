* static pins of the sensor
* Each pin is a CMOS level through 1k, from the params code, trim and range, with 1 pF of pad
* and wire.
vrng rng_s 0 {vdd*range}
rrng rng_s rng 1k
vc5 c5_s 0 {vdd*floor(code/32)}
vc4 c4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0_s 0 {vdd*(code-2*floor(code/2))}
rc5 c5_s c5 1k
rc4 c4_s c4 1k
rc3 c3_s c3 1k
rc2 c2_s c2 1k
rc1 c1_s c1 1k
rc0 c0_s c0 1k
vt5 t5_s 0 {vdd*floor(trim/32)}
vt4 t4_s 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 t3_s 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 t2_s 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 t1_s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0_s 0 {vdd*(trim-2*floor(trim/2))}
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k

crng rng 0 1p
cc5 c5 0 1p
cc4 c4 0 1p
cc3 c3 0 1p
cc2 c2 0 1p
cc1 c1 0 1p
cc0 c0 0 1p
ct5 t5 0 1p
ct4 t4 0 1p
ct3 t3 0 1p
ct2 t2 0 1p
ct1 t1 0 1p
ct0 t0 0 1p

* output loads
cvs vsense 0 2p
cvr vsref 0 2p
