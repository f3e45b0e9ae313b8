* ns_core: gm1 and gm2

.subckt ns_core avdd avss sw vo vsense vref vc vga vgb vgc ib_core ib_casc range
+ code5 code4 code3 code2 code1 code0

* code decoders
* code[2:0] picks the tap in each group, code[5:3] the group.
xdec_tap avdd avss code2 code1 code0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 ns_dec3
xdec_group avdd avss code5 code4 code3 g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_dec3

* range pin buffer
xmp_rn rn range avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_rn rn range avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp_rp rp rn avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_rp rp rn avss avss sg13_hv_nmos w=0.6u l=0.45u

* code strings
* A and B carry gm1's input, C and D gm2's, R sets the follower bias.
xstr_a sw xa avss wl sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ns_core_string1
xstr_b vo xb avss avss s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 ns_core_string1
xstr_c vsense xc avss avss s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 ns_core_string4
xstr_d vref xd avss avss s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 ns_core_string4
xstr_r avss xr avss avss s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 ns_core_string4

* isolated well of string A's selector
* In the dead time sw and the taps near it go to -1 V. String A's switches sit in a p-well
* isolated by an isolbox and held at wl, the lower of sw and avss, and their gates are driven
* between avdd and wl, so an unselected switch keeps Vgs <= 0 and its junctions reverse-biased.
xiso_a wl avdd avss isolbox w=40u l=40u
* ties wl to avss while sw is high
xmw_hi avss sw wl wl sg13_hv_nmos w=8u l=0.45u ng=2
* ties wl to sw while sw is below avss; wide, as it slews the well and the gate lines in 1 ns
xmw_lo sw avss wl wl sg13_hv_nmos w=40u l=0.45u ng=8
* holds wl at avss while sw sits near zero and both are off; 5 uA from avss at sw = -1 V
xrw wl avss avss rhigh w=0.5u l=61.7u
xsh_s0 avdd wl s0 sb0 sa0 ns_core_shift
xsh_s1 avdd wl s1 sb1 sa1 ns_core_shift
xsh_s2 avdd wl s2 sb2 sa2 ns_core_shift
xsh_s3 avdd wl s3 sb3 sa3 ns_core_shift
xsh_s4 avdd wl s4 sb4 sa4 ns_core_shift
xsh_s5 avdd wl s5 sb5 sa5 ns_core_shift
xsh_s6 avdd wl s6 sb6 sa6 ns_core_shift
xsh_s7 avdd wl s7 sb7 sa7 ns_core_shift
xsh_g0 avdd wl g0 gb0 ga0 ns_core_shift
xsh_g1 avdd wl g1 gb1 ga1 ns_core_shift
xsh_g2 avdd wl g2 gb2 ga2 ns_core_shift
xsh_g3 avdd wl g3 gb3 ga3 ns_core_shift
xsh_g4 avdd wl g4 gb4 ga4 ns_core_shift
xsh_g5 avdd wl g5 gb5 ga5 ns_core_shift
xsh_g6 avdd wl g6 gb6 ga6 ns_core_shift
xsh_g7 avdd wl g7 gb7 ga7 ns_core_shift

* replica: I_rep = V(xr) / 4R1(code)
* The follower holds xr at the level of the X nodes, so every bias below keeps I*R1 fixed over code.
xm_rep dr vgc xr avss sg13_hv_nmos w=2u l=1u
xp_rep dr dr avdd avdd sg13_hv_pmos w=4u l=2u ng=2

* follower bias sources
* gm1: 20 units, I_B = 10 I_rep, so I_B*R1 = 2.5 V(xr) covers sw down to -1.0 V.
* gm2: 2 units, I_B/10, enough for vsense 0 to 1.8 V.
xp_a ya dr avdd avdd sg13_hv_pmos w=40u l=2u ng=20
xp_b yb dr avdd avdd sg13_hv_pmos w=40u l=2u ng=20
xp_c yc dr avdd avdd sg13_hv_pmos w=4u l=2u ng=2
xp_d yd dr avdd avdd sg13_hv_pmos w=4u l=2u ng=2

* followers
* gm2's M1 is a tenth of gm1's, the same density, so all four X nodes sit at one level.
xm1_a ya vga xa avss sg13_hv_nmos w=20u l=1u ng=2
xm1_b yb vgb xb avss sg13_hv_nmos w=20u l=1u ng=2
xm1_c yc vgc xc avss sg13_hv_nmos w=2u l=1u
xm1_d yd vgc xd avss sg13_hv_nmos w=2u l=1u

* level shifters
* The mirror gate sits one Vgs below y, so M1 keeps its drain above X at the lowest current.
xms_a avdd ya ga avss sg13_hv_nmos w=4u l=1u
xms_b avdd yb gb avss sg13_hv_nmos w=4u l=1u
xms_c avdd yc gc avss sg13_hv_nmos w=4u l=1u
xms_d avdd yd gd avss sg13_hv_nmos w=4u l=1u
xns_a ga nb avss avss sg13_hv_nmos w=2u l=2u
xns_b gb nb avss avss sg13_hv_nmos w=2u l=2u
xns_c gc nb avss avss sg13_hv_nmos w=2u l=2u
xns_d gd nb avss avss sg13_hv_nmos w=2u l=2u

* level-shift bypass
* The shifter pulls g down with its 2 uA sink only, so after a falling sw edge M2 would go on
* sinking for microseconds; 1 pF from y to g carries the edge at once.
xcy_a ya ga cap_cmim w=25.8u l=25.8u
xcy_b yb gb cap_cmim w=25.8u l=25.8u
xcy_c yc gc cap_cmim w=25.8u l=25.8u
xcy_d yd gd cap_cmim w=25.8u l=25.8u

* follower sinks M2 and copies M3
* Four units each with 20k of rppd; unit 0 of every copy always conducts, units 1 to 3 only in
* range 0, so range 1 divides both outputs by four with the strings unchanged.
* a: sink into xa, copy to pin
xm2_a0 xa ga da0 avss sg13_hv_nmos w=10u l=2u
xrd_a0 da0 avss avss rppd w=1u l=76.6u
xm2_a1 xa ga da1 avss sg13_hv_nmos w=10u l=2u
xrd_a1 da1 avss avss rppd w=1u l=76.6u
xm2_a2 xa ga da2 avss sg13_hv_nmos w=10u l=2u
xrd_a2 da2 avss avss rppd w=1u l=76.6u
xm2_a3 xa ga da3 avss sg13_hv_nmos w=10u l=2u
xrd_a3 da3 avss avss rppd w=1u l=76.6u
xm3_a0 ca0 ga ea0 avss sg13_hv_nmos w=10u l=2u
xre_a0 ea0 avss avss rppd w=1u l=76.6u
xmc_a0 pin vcn ca0 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_a1 ca1 ga ea1 avss sg13_hv_nmos w=10u l=2u
xre_a1 ea1 avss avss rppd w=1u l=76.6u
xmc_a1 pin vcs ca1 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_a2 ca2 ga ea2 avss sg13_hv_nmos w=10u l=2u
xre_a2 ea2 avss avss rppd w=1u l=76.6u
xmc_a2 pin vcs ca2 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_a3 ca3 ga ea3 avss sg13_hv_nmos w=10u l=2u
xre_a3 ea3 avss avss rppd w=1u l=76.6u
xmc_a3 pin vcs ca3 avss sg13_hv_nmos w=20u l=1u ng=2
* b: sink into xb, copy to vc
xm2_b0 xb gb db0 avss sg13_hv_nmos w=10u l=2u
xrd_b0 db0 avss avss rppd w=1u l=76.6u
xm2_b1 xb gb db1 avss sg13_hv_nmos w=10u l=2u
xrd_b1 db1 avss avss rppd w=1u l=76.6u
xm2_b2 xb gb db2 avss sg13_hv_nmos w=10u l=2u
xrd_b2 db2 avss avss rppd w=1u l=76.6u
xm2_b3 xb gb db3 avss sg13_hv_nmos w=10u l=2u
xrd_b3 db3 avss avss rppd w=1u l=76.6u
xm3_b0 cb0 gb eb0 avss sg13_hv_nmos w=10u l=2u
xre_b0 eb0 avss avss rppd w=1u l=76.6u
xmc_b0 vc vcn cb0 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_b1 cb1 gb eb1 avss sg13_hv_nmos w=10u l=2u
xre_b1 eb1 avss avss rppd w=1u l=76.6u
xmc_b1 vc vcs cb1 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_b2 cb2 gb eb2 avss sg13_hv_nmos w=10u l=2u
xre_b2 eb2 avss avss rppd w=1u l=76.6u
xmc_b2 vc vcs cb2 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_b3 cb3 gb eb3 avss sg13_hv_nmos w=10u l=2u
xre_b3 eb3 avss avss rppd w=1u l=76.6u
xmc_b3 vc vcs cb3 avss sg13_hv_nmos w=20u l=1u ng=2
* c: sink into xc, copy to vc
xm2_c0 xc gc dc0 avss sg13_hv_nmos w=10u l=2u
xrd_c0 dc0 avss avss rppd w=1u l=76.6u
xm2_c1 xc gc dc1 avss sg13_hv_nmos w=10u l=2u
xrd_c1 dc1 avss avss rppd w=1u l=76.6u
xm2_c2 xc gc dc2 avss sg13_hv_nmos w=10u l=2u
xrd_c2 dc2 avss avss rppd w=1u l=76.6u
xm2_c3 xc gc dc3 avss sg13_hv_nmos w=10u l=2u
xrd_c3 dc3 avss avss rppd w=1u l=76.6u
xm3_c0 cc0 gc ec0 avss sg13_hv_nmos w=10u l=2u
xre_c0 ec0 avss avss rppd w=1u l=76.6u
xmc_c0 vc vcn cc0 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_c1 cc1 gc ec1 avss sg13_hv_nmos w=10u l=2u
xre_c1 ec1 avss avss rppd w=1u l=76.6u
xmc_c1 vc vcs cc1 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_c2 cc2 gc ec2 avss sg13_hv_nmos w=10u l=2u
xre_c2 ec2 avss avss rppd w=1u l=76.6u
xmc_c2 vc vcs cc2 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_c3 cc3 gc ec3 avss sg13_hv_nmos w=10u l=2u
xre_c3 ec3 avss avss rppd w=1u l=76.6u
xmc_c3 vc vcs cc3 avss sg13_hv_nmos w=20u l=1u ng=2
* d: sink into xd, copy to pin
xm2_d0 xd gd dd0 avss sg13_hv_nmos w=10u l=2u
xrd_d0 dd0 avss avss rppd w=1u l=76.6u
xm2_d1 xd gd dd1 avss sg13_hv_nmos w=10u l=2u
xrd_d1 dd1 avss avss rppd w=1u l=76.6u
xm2_d2 xd gd dd2 avss sg13_hv_nmos w=10u l=2u
xrd_d2 dd2 avss avss rppd w=1u l=76.6u
xm2_d3 xd gd dd3 avss sg13_hv_nmos w=10u l=2u
xrd_d3 dd3 avss avss rppd w=1u l=76.6u
xm3_d0 cd0 gd ed0 avss sg13_hv_nmos w=10u l=2u
xre_d0 ed0 avss avss rppd w=1u l=76.6u
xmc_d0 pin vcn cd0 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_d1 cd1 gd ed1 avss sg13_hv_nmos w=10u l=2u
xre_d1 ed1 avss avss rppd w=1u l=76.6u
xmc_d1 pin vcs cd1 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_d2 cd2 gd ed2 avss sg13_hv_nmos w=10u l=2u
xre_d2 ed2 avss avss rppd w=1u l=76.6u
xmc_d2 pin vcs cd2 avss sg13_hv_nmos w=20u l=1u ng=2
xm3_d3 cd3 gd ed3 avss sg13_hv_nmos w=10u l=2u
xre_d3 ed3 avss avss rppd w=1u l=76.6u
xmc_d3 pin vcs cd3 avss sg13_hv_nmos w=20u l=1u ng=2

* output mirror
* Sums the copies of A and D and sources them into vc; rppd degeneration for match.
xrq1 avdd q1 avdd rppd w=2u l=23u
xrq2 avdd q2 avdd rppd w=2u l=23u
xpm1 p1 pin q1 avdd sg13_hv_pmos w=40u l=2u ng=4
xpm2 p2 pin q2 avdd sg13_hv_pmos w=40u l=2u ng=4
xpm1c pin ib_casc p1 avdd sg13_hv_pmos w=40u l=1u ng=4
xpm2c vc ib_casc p2 avdd sg13_hv_pmos w=40u l=1u ng=4

* local bias from ib_core
xpb0 ib_core ib_core avdd avdd sg13_hv_pmos w=4u l=2u
xpb1 nb ib_core avdd avdd sg13_hv_pmos w=4u l=2u
xnb0 nb nb avss avss sg13_hv_nmos w=2u l=2u
xpb2 vcn ib_core avdd avdd sg13_hv_pmos w=4u l=2u

* NMOS cascode gate
* 2 uA into 300k of rhigh puts the copies' drains near 0.6 V, so vc may go down to 0.75 V.
xnc vcn vcn ncs avss sg13_hv_nmos w=20u l=1u ng=2
xrc ncs avss avss rhigh w=0.5u l=92.6u

* range switch of copy units 1 to 3
xmr_n vcn rn vcs avss sg13_hv_nmos w=1u l=0.45u
xmr_p vcn rp vcs avdd sg13_hv_pmos w=1u l=0.4u
xmr_off vcs rp avss avss sg13_hv_nmos w=1u l=0.45u

* PMOS cascode gate
* ib_casc is the gate line itself: the bias block sinks 2 uA through 350k below a diode.
xpc pc1 pc1 avdd avdd sg13_hv_pmos w=4u l=1u
xrpc pc1 ib_casc avss rhigh w=0.5u l=108u

* estimated wire loads
xwa xa avss cparasitic c=50f
xwb xb avss cparasitic c=50f
xwc xc avss cparasitic c=50f
xwd xd avss cparasitic c=50f
xwp pin avss cparasitic c=30f
xwv vc avss cparasitic c=100f

.ends ns_core

* gate-line shifter of string A: out follows sel at avdd, and wl when unselected
.subckt ns_core_shift avdd wl sel selb out
* PMOS pull-ups four times the cross-coupled pair's strength, so a code change flips it
xp1 out selb avdd avdd sg13_hv_pmos w=2u l=0.45u
xp2 outb sel avdd avdd sg13_hv_pmos w=2u l=0.45u
* in the isolated well; w/l of 1 still slews a gate line at several V/ns behind wl
xn1 out outb wl wl sg13_hv_nmos w=0.6u l=0.6u
xn2 outb out wl wl sg13_hv_nmos w=0.6u l=0.6u
.ends ns_core_shift

* begin code strings, written by scripts/gen_strings.py
* R1 strings of gm1: R1(k) = 74k * 1.04^k; 4-finger switches
.subckt ns_core_string1 head out bn bs s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7
* head, shared by every code, wide for matching
xrh0 head h0 bn rhigh w=4.5u l=29.477u
xrh1 h0 h1 bn rhigh w=4.5u l=29.477u
xrh2 h1 h2 bn rhigh w=4.5u l=29.477u
xrh3 h2 h3 bn rhigh w=4.5u l=29.477u
xrh4 h3 h4 bn rhigh w=4.5u l=29.477u
xrh5 h4 h5 bn rhigh w=4.5u l=29.477u
xrh6 h5 h6 bn rhigh w=4.5u l=29.477u
xrh7 h6 t0 bn rhigh w=4.5u l=29.477u
* tap segments, minimum width for speed
xr1 t0 t1 bn rhigh w=0.5u l=0.815u
xr2 t1 t2 bn rhigh w=0.5u l=0.852u
xr3 t2 t3 bn rhigh w=0.5u l=0.890u
xr4 t3 t4 bn rhigh w=0.5u l=0.929u
xr5 t4 t5 bn rhigh w=0.5u l=0.970u
xr6 t5 t6 bn rhigh w=0.5u l=1.013u
xr7 t6 t7 bn rhigh w=0.5u l=1.058u
xr8 t7 t8 bn rhigh w=0.5u l=1.104u
xr9 t8 t9 bn rhigh w=0.5u l=1.152u
xr10 t9 t10 bn rhigh w=0.5u l=1.202u
xr11 t10 t11 bn rhigh w=0.5u l=1.254u
xr12 t11 t12 bn rhigh w=0.5u l=1.308u
xr13 t12 t13 bn rhigh w=0.5u l=1.364u
xr14 t13 t14 bn rhigh w=0.5u l=1.423u
xr15 t14 t15 bn rhigh w=0.5u l=1.484u
xr16 t15 t16 bn rhigh w=0.5u l=1.547u
xr17 t16 t17 bn rhigh w=0.5u l=1.613u
xr18 t17 t18 bn rhigh w=0.5u l=1.682u
xr19 t18 t19 bn rhigh w=0.5u l=1.753u
xr20 t19 t20 bn rhigh w=0.5u l=1.827u
xr21 t20 t21 bn rhigh w=0.5u l=1.904u
xr22 t21 t22 bn rhigh w=0.5u l=1.984u
xr23 t22 t23 bn rhigh w=0.5u l=2.067u
xr24 t23 t24 bn rhigh w=0.5u l=2.154u
xr25 t24 t25 bn rhigh w=0.5u l=2.244u
xr26 t25 t26 bn rhigh w=0.5u l=2.338u
xr27 t26 t27 bn rhigh w=0.5u l=2.435u
xr28 t27 t28 bn rhigh w=0.5u l=2.537u
xr29 t28 t29 bn rhigh w=0.5u l=2.642u
xr30 t29 t30 bn rhigh w=0.5u l=2.752u
xr31 t30 t31 bn rhigh w=0.5u l=2.866u
xr32 t31 t32 bn rhigh w=0.5u l=2.984u
xr33 t32 t33 bn rhigh w=0.5u l=3.108u
xr34 t33 t34 bn rhigh w=0.5u l=3.236u
xr35 t34 t35 bn rhigh w=0.5u l=3.369u
xr36 t35 t36 bn rhigh w=0.5u l=3.508u
xr37 t36 t37 bn rhigh w=0.5u l=3.652u
xr38 t37 t38 bn rhigh w=0.5u l=3.803u
xr39 t38 t39 bn rhigh w=0.5u l=3.959u
xr40 t39 t40 bn rhigh w=0.5u l=4.121u
xr41 t40 t41 bn rhigh w=0.5u l=4.290u
xr42 t41 t42 bn rhigh w=0.5u l=4.465u
xr43 t42 t43 bn rhigh w=0.5u l=4.648u
xr44 t43 t44 bn rhigh w=0.5u l=4.838u
xr45 t44 t45 bn rhigh w=0.5u l=5.035u
xr46 t45 t46 bn rhigh w=0.5u l=5.241u
xr47 t46 t47 bn rhigh w=0.5u l=5.454u
xr48 t47 t48 bn rhigh w=0.5u l=5.676u
xr49 t48 t49 bn rhigh w=0.5u l=5.907u
xr50 t49 t50 bn rhigh w=0.5u l=6.148u
xr51 t50 t51 bn rhigh w=0.5u l=6.397u
xr52 t51 t52 bn rhigh w=0.5u l=6.657u
xr53 t52 t53 bn rhigh w=0.5u l=6.928u
xr54 t53 t54 bn rhigh w=0.5u l=7.209u
xr55 t54 t55 bn rhigh w=0.5u l=7.501u
xr56 t55 t56 bn rhigh w=0.5u l=7.805u
xr57 t56 t57 bn rhigh w=0.5u l=8.121u
xr58 t57 t58 bn rhigh w=0.5u l=8.450u
xr59 t58 t59 bn rhigh w=0.5u l=8.792u
xr60 t59 t60 bn rhigh w=0.5u l=9.147u
xr61 t60 t61 bn rhigh w=0.5u l=9.517u
xr62 t61 t62 bn rhigh w=0.5u l=9.902u
xr63 t62 t63 bn rhigh w=0.5u l=10.302u
* tap switches into group nodes
xmt0 t0 s0 n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt1 t1 s1 n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt2 t2 s2 n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt3 t3 s3 n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt4 t4 s4 n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt5 t5 s5 n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt6 t6 s6 n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt7 t7 s7 n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt8 t8 s0 n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt9 t9 s1 n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt10 t10 s2 n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt11 t11 s3 n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt12 t12 s4 n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt13 t13 s5 n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt14 t14 s6 n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt15 t15 s7 n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt16 t16 s0 n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt17 t17 s1 n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt18 t18 s2 n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt19 t19 s3 n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt20 t20 s4 n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt21 t21 s5 n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt22 t22 s6 n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt23 t23 s7 n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt24 t24 s0 n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt25 t25 s1 n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt26 t26 s2 n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt27 t27 s3 n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt28 t28 s4 n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt29 t29 s5 n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt30 t30 s6 n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt31 t31 s7 n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt32 t32 s0 n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt33 t33 s1 n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt34 t34 s2 n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt35 t35 s3 n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt36 t36 s4 n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt37 t37 s5 n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt38 t38 s6 n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt39 t39 s7 n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt40 t40 s0 n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt41 t41 s1 n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt42 t42 s2 n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt43 t43 s3 n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt44 t44 s4 n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt45 t45 s5 n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt46 t46 s6 n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt47 t47 s7 n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt48 t48 s0 n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt49 t49 s1 n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt50 t50 s2 n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt51 t51 s3 n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt52 t52 s4 n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt53 t53 s5 n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt54 t54 s6 n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt55 t55 s7 n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt56 t56 s0 n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt57 t57 s1 n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt58 t58 s2 n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt59 t59 s3 n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt60 t60 s4 n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt61 t61 s5 n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt62 t62 s6 n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
xmt63 t63 s7 n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
* group switches into the follower node
xmg0 n0 g0 out bs sg13_hv_nmos w=4u l=0.45u ng=4
xmg1 n1 g1 out bs sg13_hv_nmos w=4u l=0.45u ng=4
xmg2 n2 g2 out bs sg13_hv_nmos w=4u l=0.45u ng=4
xmg3 n3 g3 out bs sg13_hv_nmos w=4u l=0.45u ng=4
xmg4 n4 g4 out bs sg13_hv_nmos w=4u l=0.45u ng=4
xmg5 n5 g5 out bs sg13_hv_nmos w=4u l=0.45u ng=4
xmg6 n6 g6 out bs sg13_hv_nmos w=4u l=0.45u ng=4
xmg7 n7 g7 out bs sg13_hv_nmos w=4u l=0.45u ng=4
.ends ns_core_string1

* 4*R1 strings of gm2 and the replica; 1-finger switches keep Ron at 4x
.subckt ns_core_string4 head out bn bs s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7
* head, shared by every code, wide for matching
xrh0 head h0 bn rhigh w=2.25u l=58.000u
xrh1 h0 h1 bn rhigh w=2.25u l=58.000u
xrh2 h1 h2 bn rhigh w=2.25u l=58.000u
xrh3 h2 h3 bn rhigh w=2.25u l=58.000u
xrh4 h3 h4 bn rhigh w=2.25u l=58.000u
xrh5 h4 h5 bn rhigh w=2.25u l=58.000u
xrh6 h5 h6 bn rhigh w=2.25u l=58.000u
xrh7 h6 t0 bn rhigh w=2.25u l=58.000u
* tap segments, minimum width for speed
xr1 t0 t1 bn rhigh w=0.5u l=3.557u
xr2 t1 t2 bn rhigh w=0.5u l=3.704u
xr3 t2 t3 bn rhigh w=0.5u l=3.856u
xr4 t3 t4 bn rhigh w=0.5u l=4.014u
xr5 t4 t5 bn rhigh w=0.5u l=4.179u
xr6 t5 t6 bn rhigh w=0.5u l=4.350u
xr7 t6 t7 bn rhigh w=0.5u l=4.528u
xr8 t7 t8 bn rhigh w=0.5u l=4.713u
xr9 t8 t9 bn rhigh w=0.5u l=4.905u
xr10 t9 t10 bn rhigh w=0.5u l=5.105u
xr11 t10 t11 bn rhigh w=0.5u l=5.313u
xr12 t11 t12 bn rhigh w=0.5u l=5.530u
xr13 t12 t13 bn rhigh w=0.5u l=5.755u
xr14 t13 t14 bn rhigh w=0.5u l=5.989u
xr15 t14 t15 bn rhigh w=0.5u l=6.233u
xr16 t15 t16 bn rhigh w=0.5u l=6.486u
xr17 t16 t17 bn rhigh w=0.5u l=6.750u
xr18 t17 t18 bn rhigh w=0.5u l=7.024u
xr19 t18 t19 bn rhigh w=0.5u l=7.308u
xr20 t19 t20 bn rhigh w=0.5u l=7.605u
xr21 t20 t21 bn rhigh w=0.5u l=7.913u
xr22 t21 t22 bn rhigh w=0.5u l=8.233u
xr23 t22 t23 bn rhigh w=0.5u l=8.567u
xr24 t23 t24 bn rhigh w=0.5u l=8.913u
xr25 t24 t25 bn rhigh w=0.5u l=9.274u
xr26 t25 t26 bn rhigh w=0.5u l=9.649u
xr27 t26 t27 bn rhigh w=0.5u l=10.039u
xr28 t27 t28 bn rhigh w=0.5u l=10.444u
xr29 t28 t29 bn rhigh w=0.5u l=10.866u
xr30 t29 t30 bn rhigh w=0.5u l=11.304u
xr31 t30 t31 bn rhigh w=0.5u l=11.761u
xr32 t31 t32 bn rhigh w=0.5u l=12.235u
xr33 t32 t33 bn rhigh w=0.5u l=12.728u
xr34 t33 t34 bn rhigh w=0.5u l=13.241u
xr35 t34 t35 bn rhigh w=0.5u l=13.775u
xr36 t35 t36 bn rhigh w=0.5u l=14.330u
xr37 t36 t37 bn rhigh w=0.5u l=14.907u
xr38 t37 t38 bn rhigh w=0.5u l=15.507u
xr39 t38 t39 bn rhigh w=0.5u l=16.132u
xr40 t39 t40 bn rhigh w=0.5u l=16.781u
xr41 t40 t41 bn rhigh w=0.5u l=17.456u
xr42 t41 t42 bn rhigh w=0.5u l=18.158u
xr43 t42 t43 bn rhigh w=0.5u l=18.889u
xr44 t43 t44 bn rhigh w=0.5u l=19.648u
xr45 t44 t45 bn rhigh w=0.5u l=20.438u
xr46 t45 t46 bn rhigh w=0.5u l=21.260u
xr47 t46 t47 bn rhigh w=0.5u l=22.114u
xr48 t47 t48 bn rhigh w=0.5u l=23.002u
xr49 t48 t49 bn rhigh w=0.5u l=23.927u
xr50 t49 t50 bn rhigh w=0.5u l=24.888u
xr51 t50 t51 bn rhigh w=0.5u l=25.887u
xr52 t51 t52 bn rhigh w=0.5u l=26.926u
xr53 t52 t53 bn rhigh w=0.5u l=28.007u
xr54 t53 t54 bn rhigh w=0.5u l=29.132u
xr55 t54 t55 bn rhigh w=0.5u l=30.301u
xr56 t55 t56 bn rhigh w=0.5u l=31.517u
xr57 t56 t57 bn rhigh w=0.5u l=32.782u
xr58 t57 t58 bn rhigh w=0.5u l=34.097u
xr59 t58 t59 bn rhigh w=0.5u l=35.465u
xr60 t59 t60 bn rhigh w=0.5u l=36.887u
xr61 t60 t61 bn rhigh w=0.5u l=38.367u
xr62 t61 t62 bn rhigh w=0.5u l=39.905u
xr63 t62 t63 bn rhigh w=0.5u l=41.506u
* tap switches into group nodes
xmt0 t0 s0 n0 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt1 t1 s1 n0 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt2 t2 s2 n0 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt3 t3 s3 n0 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt4 t4 s4 n0 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt5 t5 s5 n0 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt6 t6 s6 n0 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt7 t7 s7 n0 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt8 t8 s0 n1 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt9 t9 s1 n1 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt10 t10 s2 n1 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt11 t11 s3 n1 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt12 t12 s4 n1 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt13 t13 s5 n1 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt14 t14 s6 n1 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt15 t15 s7 n1 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt16 t16 s0 n2 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt17 t17 s1 n2 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt18 t18 s2 n2 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt19 t19 s3 n2 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt20 t20 s4 n2 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt21 t21 s5 n2 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt22 t22 s6 n2 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt23 t23 s7 n2 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt24 t24 s0 n3 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt25 t25 s1 n3 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt26 t26 s2 n3 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt27 t27 s3 n3 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt28 t28 s4 n3 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt29 t29 s5 n3 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt30 t30 s6 n3 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt31 t31 s7 n3 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt32 t32 s0 n4 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt33 t33 s1 n4 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt34 t34 s2 n4 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt35 t35 s3 n4 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt36 t36 s4 n4 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt37 t37 s5 n4 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt38 t38 s6 n4 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt39 t39 s7 n4 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt40 t40 s0 n5 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt41 t41 s1 n5 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt42 t42 s2 n5 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt43 t43 s3 n5 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt44 t44 s4 n5 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt45 t45 s5 n5 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt46 t46 s6 n5 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt47 t47 s7 n5 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt48 t48 s0 n6 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt49 t49 s1 n6 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt50 t50 s2 n6 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt51 t51 s3 n6 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt52 t52 s4 n6 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt53 t53 s5 n6 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt54 t54 s6 n6 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt55 t55 s7 n6 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt56 t56 s0 n7 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt57 t57 s1 n7 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt58 t58 s2 n7 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt59 t59 s3 n7 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt60 t60 s4 n7 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt61 t61 s5 n7 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt62 t62 s6 n7 bs sg13_hv_nmos w=1u l=0.45u ng=1
xmt63 t63 s7 n7 bs sg13_hv_nmos w=1u l=0.45u ng=1
* group switches into the follower node
xmg0 n0 g0 out bs sg13_hv_nmos w=1u l=0.45u ng=1
xmg1 n1 g1 out bs sg13_hv_nmos w=1u l=0.45u ng=1
xmg2 n2 g2 out bs sg13_hv_nmos w=1u l=0.45u ng=1
xmg3 n3 g3 out bs sg13_hv_nmos w=1u l=0.45u ng=1
xmg4 n4 g4 out bs sg13_hv_nmos w=1u l=0.45u ng=1
xmg5 n5 g5 out bs sg13_hv_nmos w=1u l=0.45u ng=1
xmg6 n6 g6 out bs sg13_hv_nmos w=1u l=0.45u ng=1
xmg7 n7 g7 out bs sg13_hv_nmos w=1u l=0.45u ng=1
.ends ns_core_string4
* end code strings
