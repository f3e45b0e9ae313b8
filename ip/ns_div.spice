* ns_div: divider by four of the filter current in range 1

.subckt ns_div avdd avss iout vc vsense rn rp

* range 0: the core's output straight into vc
xs0n iout rn vc avss sg13_hv_nmos w=4u l=0.45u
xs0p iout rp vc avdd sg13_hv_pmos w=8u l=0.4u

* range 1: return branch from vsense
* vsense follows vc through the buffer, so at DC a quarter of the output current reaches vc
* through R_a and three quarters return to the buffer through R_b. At the switching frequency
* C_a and C_b split it the same way, C_b to avss, so the ripple's return does not pass the
* buffer's output impedance. R_a*C_a = R_b*C_b, and the split is the same for both signs, so
* the ripple's mean is not moved.
xs1n ret rp vsense avss sg13_hv_nmos w=4u l=0.45u
xs1p ret rn vsense avdd sg13_hv_pmos w=8u l=0.4u

* R_a, 24 MOhm into vc
* The buffer's offset drives V_os/(R_a + R_b) into vc, 0.11 of V_os at the input at code 63.
* 1 MOhm units of rhigh, as in R_b, so the 3:1 ratio is one of units.
xra0 iout a0 avss rhigh w=0.5u l=308.7u
xra1 a0 a1 avss rhigh w=0.5u l=308.7u
xra2 a1 a2 avss rhigh w=0.5u l=308.7u
xra3 a2 a3 avss rhigh w=0.5u l=308.7u
xra4 a3 a4 avss rhigh w=0.5u l=308.7u
xra5 a4 a5 avss rhigh w=0.5u l=308.7u
xra6 a5 a6 avss rhigh w=0.5u l=308.7u
xra7 a6 a7 avss rhigh w=0.5u l=308.7u
xra8 a7 a8 avss rhigh w=0.5u l=308.7u
xra9 a8 a9 avss rhigh w=0.5u l=308.7u
xra10 a9 a10 avss rhigh w=0.5u l=308.7u
xra11 a10 a11 avss rhigh w=0.5u l=308.7u
xra12 a11 a12 avss rhigh w=0.5u l=308.7u
xra13 a12 a13 avss rhigh w=0.5u l=308.7u
xra14 a13 a14 avss rhigh w=0.5u l=308.7u
xra15 a14 a15 avss rhigh w=0.5u l=308.7u
xra16 a15 a16 avss rhigh w=0.5u l=308.7u
xra17 a16 a17 avss rhigh w=0.5u l=308.7u
xra18 a17 a18 avss rhigh w=0.5u l=308.7u
xra19 a18 a19 avss rhigh w=0.5u l=308.7u
xra20 a19 a20 avss rhigh w=0.5u l=308.7u
xra21 a20 a21 avss rhigh w=0.5u l=308.7u
xra22 a21 a22 avss rhigh w=0.5u l=308.7u
xra23 a22 vc avss rhigh w=0.5u l=308.7u

* R_b, 8 MOhm from the return
xrb0 ret b0 avss rhigh w=0.5u l=308.7u
xrb1 b0 b1 avss rhigh w=0.5u l=308.7u
xrb2 b1 b2 avss rhigh w=0.5u l=308.7u
xrb3 b2 b3 avss rhigh w=0.5u l=308.7u
xrb4 b3 b4 avss rhigh w=0.5u l=308.7u
xrb5 b4 b5 avss rhigh w=0.5u l=308.7u
xrb6 b5 b6 avss rhigh w=0.5u l=308.7u
xrb7 b6 iout avss rhigh w=0.5u l=308.7u

* C_a 2 pF, C_b three units of 1.6 pF to avss through a switch that is off in range 0
* C_b is less than three times C_a by the 1.2 pF of the core's output and the resistors, found
* from range 1's time constant at code 0, ss_cold (ratio to range 0: 4.56 with 6 pF, 3.92 with
* 4.8 pF). 8 pF at the output keeps its ripple near 0.1 V peak to peak at tank 2.
xca iout vc cap_cmim w=36.5u l=36.5u
xcb0 iout cb cap_cmim w=32.6u l=32.6u
xcb1 iout cb cap_cmim w=32.6u l=32.6u
xcb2 iout cb cap_cmim w=32.6u l=32.6u
xs2 cb rp avss avss sg13_hv_nmos w=8u l=0.45u ng=2

.ends ns_div
