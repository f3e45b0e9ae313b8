* ns_div: divider by four of the filter current in range 1

.subckt ns_div avdd avss iout vc vsense rn rp

* range 0: the core's output straight into vc
xs0n iout rn vc avss sg13_hv_nmos w=4u l=0.45u
xs0p iout rp vc avdd sg13_hv_pmos w=8u l=0.4u

* range 1: return branch from vsense
* vsense follows vc through the buffer, so at DC a quarter of the output current reaches vc
* through R_a and three quarters return to the buffer through R_b. At the switching frequency
* C_a and C_b split it the same way, C_b to avss, so the ripple's return does not pass the
* buffer's output impedance (420 Ohm at 1 MHz, AC at tt).
xs1n ret rp vsense avss sg13_hv_nmos w=4u l=0.45u
xs1p ret rn vsense avdd sg13_hv_pmos w=8u l=0.4u

* R_a, 24 MOhm into vc
* The buffer's offset drives V_os/(R_a + R_b) into vc, 0.11 of V_os at the input at code 63.
* Its body is vc (an n-well under the strand, tied to vc): the strand's 0.5 pF to its body then
* ends at vc with the current it carries. With the body at avss that current was lost between
* 3 and 300 kHz, and the split dipped 9 % below its DC value at 10 to 30 kHz.
xra iout vc vc ns_div_strand

* R_b, 8 MOhm from the return: three strands like R_a
* Each strand is R_a's own, so R_b's distributed capacitance is three times R_a's at the same RC,
* and the split holds across frequency.
xrb0 ret rb avss ns_div_strand
xrb1 ret rb avss ns_div_strand
xrb2 ret rb avss ns_div_strand
* off in range 0, so the strands do not hang on vc
xs3n rb rp iout avss sg13_hv_nmos w=4u l=0.45u
xs3p rb rn iout avdd sg13_hv_pmos w=8u l=0.4u
* held at avss in range 0: left floating between two off switches, the strands sent every
* operating point into gmin stepping
xs4a ret rn avss avss sg13_hv_nmos w=1u l=0.45u
xs4b rb rn avss avss sg13_hv_nmos w=1u l=0.45u

* C_a 2 pF, C_b four units of 1.51 pF to avss through a switch that is off in range 0
* C_b is set so that the split at 1 MHz equals the split at 100 Hz with the core's output and the
* 40 pF node in place: 0.2394 at 100 Hz and at 1 MHz, within 0.1 % at tt, ss_cold and ff_hot
* (AC of the whole sensor, range 1, codes 0 and 48). 8 pF at the output keeps its ripple near
* 0.1 V peak to peak at tank 2.
xca iout vc cap_cmim w=36.5u l=36.5u
xcb0 iout cb cap_cmim w=31.7u l=31.7u
xcb1 iout cb cap_cmim w=31.7u l=31.7u
xcb2 iout cb cap_cmim w=31.7u l=31.7u
xcb3 iout cb cap_cmim w=31.7u l=31.7u
xs2 cb rp avss avss sg13_hv_nmos w=8u l=0.45u ng=2

.ends ns_div

* one strand of the divider: 24 units of 1 MOhm rhigh
.subckt ns_div_strand a b body
xr0 a n0 body rhigh w=0.5u l=308.7u
xr1 n0 n1 body rhigh w=0.5u l=308.7u
xr2 n1 n2 body rhigh w=0.5u l=308.7u
xr3 n2 n3 body rhigh w=0.5u l=308.7u
xr4 n3 n4 body rhigh w=0.5u l=308.7u
xr5 n4 n5 body rhigh w=0.5u l=308.7u
xr6 n5 n6 body rhigh w=0.5u l=308.7u
xr7 n6 n7 body rhigh w=0.5u l=308.7u
xr8 n7 n8 body rhigh w=0.5u l=308.7u
xr9 n8 n9 body rhigh w=0.5u l=308.7u
xr10 n9 n10 body rhigh w=0.5u l=308.7u
xr11 n10 n11 body rhigh w=0.5u l=308.7u
xr12 n11 n12 body rhigh w=0.5u l=308.7u
xr13 n12 n13 body rhigh w=0.5u l=308.7u
xr14 n13 n14 body rhigh w=0.5u l=308.7u
xr15 n14 n15 body rhigh w=0.5u l=308.7u
xr16 n15 n16 body rhigh w=0.5u l=308.7u
xr17 n16 n17 body rhigh w=0.5u l=308.7u
xr18 n17 n18 body rhigh w=0.5u l=308.7u
xr19 n18 n19 body rhigh w=0.5u l=308.7u
xr20 n19 n20 body rhigh w=0.5u l=308.7u
xr21 n20 n21 body rhigh w=0.5u l=308.7u
xr22 n21 n22 body rhigh w=0.5u l=308.7u
xr23 n22 b body rhigh w=0.5u l=308.7u
.ends ns_div_strand
