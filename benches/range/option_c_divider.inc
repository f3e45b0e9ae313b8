* option_c_divider: range-1 current divider by four (range option (c))
*
* In range 1 the core's summed output (gm1 and gm2) goes into pin in instead of vc, and a
* quarter of it comes out of pin out into vc with the same sign. Two paths carry it:
* - the class-AB divider (option_c_div_core) carries the mean and everything slow: a
*   translinear input pair whose two halves each pass through an NMOS and a PMOS cascode
*   mirror of 2:1 (so each half has one mirror of each type and keeps the sign);
* - a capacitive split carries the switching ripple: C_a from in to out and C_b = 3 C_a
*   (less the core's 0.3 pF) from in to fb, the buffered copy of vc (vsense). Both ends sit
*   at vc's AC level, so a quarter of the ripple reaches vc whatever vc's capacitance is,
*   and vc sees no extra capacitance at low frequency: of the (C_a + C_b) dv/dt that vc's
*   motion draws into in, the divider returns a quarter, which is C_a dv/dt.
* The divider then carries only what gets past 8 pF of ripple (in moves about 100 mV) instead
* of the whole +-2.4 uA, so the difference between its two halves' gains hardly moves the
* switching mean.
* In range 0 the bypass connects in to out, the input pair is off and C_b is let go.
*
* Bias: a current of option_c_vq/R1(code) into ib, from the core's replica (I_B*R1 fixed), so
* the divider's offset referred to the input, I_Q*R1 times the halves' gain difference, does
* not move with the code. Standing current, i_b included: 0.016 to 0.037 V/R1 over the corners
* (limit 0.2 V/R1).
.param option_c_vq=4m

.subckt option_c_div_core avdd avss in out ib r1 r1b

* translinear input pair
* At zero input the same current runs through both (nothing else leaves in), so their
* mismatch sets I_Q only. W/L 2 keeps them in weak inversion to about 1 uA, and small for a
* low capacitance at in. The PMOS sits in its own well tied to its source: no body effect,
* so in rests near Vgs_n + |Vgs_p|: 1.0 V at tt, 1.3 V at ss_cold, 0.8 V at ff_hot. The
* core's outputs must work there in range 1 (0.74 to 1.37 V with tank 2's ripple).
xmn1 dp gn in avss sg13_hv_nmos w=4u l=2u
xmp1 dn gp in in sg13_hv_pmos w=4u l=2u

* bias stack
* Copies of the input pair carry i_b, so I_Q = i_b; xmnl sets vbp at one NMOS Vgs.
xmn1r ib ib m avss sg13_hv_nmos w=4u l=2u
xmp1r vbp vbp m m sg13_hv_pmos w=4u l=2u
xmnl vbp vbp avss avss sg13_hv_nmos w=4u l=2u

* positive half, mirror a: NMOS, dn to q, 2:1
* Bottoms 4/20 (80 um2 each, own instances): the area sets the offset, I_Q*R1 times the
* halves' gain difference; at 4 mV that is 0.15 to 0.21 mV sigma over 30 seeds. Two units on
* the diode side and one at the output make the 2:1. Cascodes 4/2 hold both bottoms' drains
* at the same level, so the ratio holds with the output anywhere from 0.7 to 2.8 V.
xna_b1 xa dn avss avss sg13_hv_nmos w=4u l=20u
xna_b2 xa dn avss avss sg13_hv_nmos w=4u l=20u
xna_c1 dn vcn xa avss sg13_hv_nmos w=4u l=2u
xna_c2 dn vcn xa avss sg13_hv_nmos w=4u l=2u
xna_bo ya dn avss avss sg13_hv_nmos w=4u l=20u
xna_co q vcn ya avss sg13_hv_nmos w=4u l=2u

* positive half, mirror b: PMOS, q to out, 2:1
* Bottoms 4/12 (48 um2): PMOS matches better per area (4.5 against 7 mV*um), so less area
* for a like share of the gain difference.
xpb_b1 xb q avdd avdd sg13_hv_pmos w=4u l=12u
xpb_b2 xb q avdd avdd sg13_hv_pmos w=4u l=12u
xpb_c1 q vcp xb avdd sg13_hv_pmos w=4u l=2u
xpb_c2 q vcp xb avdd sg13_hv_pmos w=4u l=2u
xpb_bo yb q avdd avdd sg13_hv_pmos w=4u l=12u
xpb_co out vcp yb avdd sg13_hv_pmos w=4u l=2u

* negative half, mirror c: PMOS, dp to r, 2:1
* Same devices as mirror b, so that each half holds one NMOS and one PMOS mirror and the
* halves' nominal gains agree.
xpc_b1 xc dp avdd avdd sg13_hv_pmos w=4u l=12u
xpc_b2 xc dp avdd avdd sg13_hv_pmos w=4u l=12u
xpc_c1 dp vcp xc avdd sg13_hv_pmos w=4u l=2u
xpc_c2 dp vcp xc avdd sg13_hv_pmos w=4u l=2u
xpc_bo yc dp avdd avdd sg13_hv_pmos w=4u l=12u
xpc_co r vcp yc avdd sg13_hv_pmos w=4u l=2u

* negative half, mirror d: NMOS, r to out, 2:1
* Same devices as mirror a.
xnd_b1 xd r avss avss sg13_hv_nmos w=4u l=20u
xnd_b2 xd r avss avss sg13_hv_nmos w=4u l=20u
xnd_c1 r vcn xd avss sg13_hv_nmos w=4u l=2u
xnd_c2 r vcn xd avss sg13_hv_nmos w=4u l=2u
xnd_bo yd r avss avss sg13_hv_nmos w=4u l=20u
xnd_co out vcn yd avss sg13_hv_nmos w=4u l=2u

* cascode gate lines
* Each line is a replica bottom (4/0.5) under a replica cascode at i_b. At I_Q this puts the
* mirrors' bottom drains near their gate level, 0.3 to 0.6 V over the corners, on both sides;
* the diode-side cascodes then run at 5 to 145 mV of drain, so the two sides' bottom drains
* differ by about 20 mV, small against 0.3 V in weak inversion (ratio error under 0.05 % at
* tt). A lower line would saturate the diode-side cascodes too; not tried.
xncs vcp vbp avss avss sg13_hv_nmos w=4u l=2u
xpcb_b pcb pcb avdd avdd sg13_hv_pmos w=4u l=0.5u
xpcb_c vcp vcp pcb avdd sg13_hv_pmos w=4u l=2u
xpcs vcn pcb avdd avdd sg13_hv_pmos w=4u l=0.5u
xncb_c vcn vcn ncb avss sg13_hv_nmos w=4u l=2u
xncb_b ncb ncb avss avss sg13_hv_nmos w=4u l=0.5u

* range switches
* Range 1 passes ib and vbp to the input pair's gates; range 0 holds the pair and every
* mirror gate off, so no node floats and only leakage reaches out. Minimum useful size.
xsg_n gn r1 ib avss sg13_hv_nmos w=1u l=0.5u
xsg_p gn r1b ib avdd sg13_hv_pmos w=1u l=0.5u
xsg_off gn r1b avss avss sg13_hv_nmos w=1u l=0.5u
xsp_n gp r1 vbp avss sg13_hv_nmos w=1u l=0.5u
xsp_p gp r1b vbp avdd sg13_hv_pmos w=1u l=0.5u
xsp_off gp r1 avdd avdd sg13_hv_pmos w=1u l=0.5u
xsm_dn dn r1b avss avss sg13_hv_nmos w=1u l=0.5u
xsm_r r r1b avss avss sg13_hv_nmos w=1u l=0.5u
xsm_dp dp r1 avdd avdd sg13_hv_pmos w=1u l=0.5u
xsm_q q r1 avdd avdd sg13_hv_pmos w=1u l=0.5u

* bias line decoupling
* 0.5 pF on each line against the input pair's and cascodes' gate coupling from the
* switching nodes; each line is a few MOhm at nA.
xcd_ib ib avss cap_cmim w=18.3u l=18.3u
xcd_vbp vbp avss cap_cmim w=18.3u l=18.3u
xcd_vcn vcn avss cap_cmim w=18.3u l=18.3u
xcd_vcp vcp avss cap_cmim w=18.3u l=18.3u

.ends option_c_div_core


.subckt option_c_divider avdd avss in out fb ib rng

* range pin buffer
xmp_rb r1b rng avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_rb r1b rng avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp_r1 r1 r1b avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_r1 r1 r1b avss avss sg13_hv_nmos w=0.6u l=0.45u

* range-0 bypass
* Carries the core's outputs into vc in range 0: 0.45 to 0.49 kOhm at 0.9 V over the corners.
* 4 um each, because its junctions leak into in and out in range 1, which is offset there:
* at 10 and 20 um it moved the output by 66 pA more than the divider alone at ff_hot.
xby_n in r1b out avss sg13_hv_nmos w=4u l=0.45u
xby_p in r1 out avdd sg13_hv_pmos w=4u l=0.4u

* class-AB divider
xcore avdd avss in out ib r1 r1b option_c_div_core

* ripple split
* C_a 2.0 pF; C_b three units of 1.9 pF, so that C_b plus the core's 0.3 pF is 3 C_a and a
* quarter of the core's ripple reaches out. 8 pF in all keeps in within about 100 mV of
* tank 2's ripple; more would shrink the dip where the divider hands over to the capacitors
* (-23 to -27 % at its lowest, in the tens of kHz), at 1.5 fF per um2 of area.
xca in out cap_cmim w=36.5u l=36.5u
xcb1 in cb cap_cmim w=35.6u l=35.6u
xcb2 in cb cap_cmim w=35.6u l=35.6u
xcb3 in cb cap_cmim w=35.6u l=35.6u
* C_b's switch, on in range 1; five and ten times the bypass's width, near 0.1 kOhm, so that
* with C_b it stays under 1 ns.
xsb_n cb r1 fb avss sg13_hv_nmos w=20u l=0.45u ng=2
xsb_p cb r1b fb avdd sg13_hv_pmos w=40u l=0.4u ng=4

.ends option_c_divider
