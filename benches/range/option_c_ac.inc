option_c small-signal body: divider gain against frequency, range 1
* Loaded by option_c.sp after it copies a corner file to corner.inc in the run folder.
* AC current into each divider through the core's output impedance (0.3 pF, 1 GOhm), on a DC
* input current set by the driver (0 or the 50 nA of tank 2); output into 0.9 V. Bias option_c_vq/R1, R1 = 500 kOhm.
* 1: the class-AB divider alone (design 1); 2: the divider with its ripple split (the design).

.include corner.inc
.include option_c_divider.inc
.option gear reltol=1e-4

vdd avdd 0 {vdd}
vrng rng 0 {vdd}
vr1 r1 0 {vdd}
vr1b r1b 0 0
vfb fb 0 0.9
vlev lev 0 1.05

.subckt option_c_bias avdd ib
i1 0 ib {option_c_vq/500k}
r1 ib avdd 10g
.ends option_c_bias

* 1: divider alone
ii1 0 s1 dc 0 ac 1
c1 s1 0 0.3p
r1 s1 lev 1g
vam1 s1 in1 0
vo1 out1 0 0.9
xb1 avdd ib1 option_c_bias
xd1 avdd 0 in1 out1 ib1 r1 r1b option_c_div_core

* 2: divider with ripple split
ii2 0 s2 dc 0 ac 1
c2 s2 0 0.3p
r2 s2 lev 1g
vam2 s2 in2 0
vo2 out2 0 0.9
xb2 avdd ib2 option_c_bias
xd2 avdd 0 in2 out2 fb ib2 rng option_c_divider

.end
