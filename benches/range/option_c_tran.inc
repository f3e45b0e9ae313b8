option_c switching body: the tank-2 current into the divider, range 1
* Loaded by option_c.sp and option_c_mc.sp after they copy a corner file to corner.inc in the
* run folder.
* Input: the core's net output at tank 2, (v_sw - v_vo)/R1 with R1 = 500 kOhm and v_vo = 1.2 V:
* +1.2 uA while sw is at 1.8 V (684 ns), -2.4 uA at 0 V, -4.0 uA in the two dead times at
* -0.8 V (4 ns flat, 1 ns edges); mean 50.0 nA. The waveform is made as a voltage (1 mV per uA)
* through a 20 MHz pole, the core's output pole budget, and delivered by a transconductance
* in parallel with 0.3 pF and 1 GOhm, the cascoded core output. Vsrc* measure the core's current,
* vam* what reaches each divider pin.
* Three copies are driven by the same waveform:
*   1: the class-AB divider alone (option_c_div_core, design 1)
*   2: the divider with its ripple split (option_c_divider, the design)
*   3: a linear split of resistors (mean) and capacitors (ripple, with the 0.3 pF), exact by
*      construction; its error is the floor of the measurement.
* Bias: option_c_vq/R1 with R1 = 500 kOhm, the same at every corner because the code for 320 us
* makes R1 about 500 kOhm at each, delivered through 10 GOhm.

.include corner.inc
.include option_c_divider.inc
.option gear reltol=1e-4

vdd avdd 0 {vdd}
vrng rng 0 {vdd}
vr1 r1 0 {vdd}
vr1b r1b 0 0
vfb fb 0 0.9
vlev lev 0 1.05

* ideal waveform, 1 mV per uA at sh, then the 20 MHz pole
ia 0 sh pulse(-2.4u 1.2u 0.305u 1n 1n 0.684u 1u)
ib 0 sh pulse(0 -1.6u 0.300u 1n 1n 4n 1u)
ic 0 sh pulse(0 -1.6u 0.990u 1n 1n 4n 1u)
rsh sh 0 1k
rf sh f 8k
cf f 0 1p


.subckt option_c_bias avdd ib
i1 0 ib {option_c_vq/500k}
r1 ib avdd 10g
.ends option_c_bias

* 1: divider alone
g1 0 gs1 f 0 1m
vsrc1 gs1 s1 0
cp1 s1 0 0.3p
rp1 s1 lev 1g
vam1 s1 in1 0
vo1 out1 0 0.9
xb1 avdd ib1 option_c_bias
xd1 avdd 0 in1 out1 ib1 r1 r1b option_c_div_core

* 2: divider with ripple split
g2 0 gs2 f 0 1m
vsrc2 gs2 s2 0
cp2 s2 0 0.3p
rp2 s2 lev 1g
vam2 s2 in2 0
vo2 out2 0 0.9
xb2 avdd ib2 option_c_bias
xd2 avdd 0 in2 out2 fb ib2 rng option_c_divider

* 3: linear reference split
g3 0 gs3 f 0 1m
vsrc3 gs3 s3 0
cp3 s3 0 0.3p
rp3 s3 lev 1g
vam3 s3 in3 0
vo3 out3 0 0.9
vb3 b3 0 0.9
ra3 in3 out3 1.2meg
rb3 in3 b3 400k
ca3 in3 out3 2p
cb3 in3 b3 5.7p

.end
