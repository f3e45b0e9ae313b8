* ns_div: divider by four of the filter current in range 1

.subckt ns_div avdd avss iout vc vsense rn rp

* range 0: the core's output straight into vc
xs0n iout rn vc avss sg13_hv_nmos w=4u l=0.45u
xs0p iout rp vc avdd sg13_hv_pmos w=8u l=0.4u

* range 1: return branch from vsense
* vsense follows vc through the buffer, so at DC a quarter of the output current reaches vc
* through R_a and three quarters return to the buffer through R_b. At the switching frequency
* C_a and C_b split it the same way, C_b to avss, so the ripple's return does not pass the
* buffer's output impedance. R_a*C_a = R_b*(C_b + the core's own capacitance at iout), and the
* split is the same for both signs, so the ripple's mean is not moved.
* The divider's time constant, 12 us, sits a decade above the filter's band in range 1 (80 to
* 320 us): an error of its compensation then moves range 1's time constant by that error times
* 12 us over tau, and a switching run's start settles within the run's first 10 us.
xs1n ret rp vsense avss sg13_hv_nmos w=4u l=0.45u
xs1p ret rn vsense avdd sg13_hv_pmos w=8u l=0.4u

* R_a, 12 MOhm into vc
* The buffer's offset drives V_os/(R_a + R_b) into vc, about a fifth of V_os at the input at
* code 63. 1 MOhm units of rhigh, as in R_b, so the 3:1 ratio is one of units.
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
xra11 a10 vc avss rhigh w=0.5u l=308.7u

* R_b, 4 MOhm from the return
xrb0 ret b0 avss rhigh w=0.5u l=308.7u
xrb1 b0 b1 avss rhigh w=0.5u l=308.7u
xrb2 b1 b2 avss rhigh w=0.5u l=308.7u
xrb3 b2 iout avss rhigh w=0.5u l=308.7u

* C_a 1 pF; C_b three units of 0.9 pF to avss through a switch that is off in range 0
* C_b is less than three times C_a by the core's own capacitance at iout, found from the split
* at 1 MHz, code 48, tt (vc's response in range 1 against range 0 by AC: 0.259 with 2.55 pF,
* aimed at 0.250 with 2.70 pF). At low frequency the resistors' own capacitance adds, and
* range 1's time constant at code 0 reads 4.16 times range 0's at tt (4.00 at code 63).
xca iout vc cap_cmim w=25.8u l=25.8u
xcb0 iout cb cap_cmim w=24.5u l=24.5u
xcb1 iout cb cap_cmim w=24.5u l=24.5u
xcb2 iout cb cap_cmim w=24.5u l=24.5u
xs2 cb rp avss avss sg13_hv_nmos w=8u l=0.45u ng=2

.ends ns_div
