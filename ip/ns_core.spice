* ns_core: gm1 and gm2

.subckt ns_core avdd avss sw vo vsense vref iout vga vgb vgc ib_core ib_casc wl
+ s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7
+ la ma lb mb lc mc ld md

* Each follower's gate line is two ports, which the top ties to one net: la from its driver,
* ma to its sink M2 and copy M3. A stability bench opens the line between them, where every
* loop through the follower passes (its own, the filter's through gm2's copy, and those through
* the compensation capacitors' returns to the copies).

* code strings
* A and B carry gm1's input, C and D gm2's, R sets the follower bias.
xstr_a sw xa avss wl sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ns_core_string1
xstr_b vo xb avss avss s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 ns_core_string1
xstr_c vsense xc avss avss s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 ns_core_string4
xstr_d vref xd avss avss s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 ns_core_string4
xstr_r avss xr avss avss s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 ns_core_string4

* isolated well of string A's selector
* In the dead time sw and the taps near it go to -1 V. String A's switches sit in a p-well
* isolated by an isolbox and held at wl, the lower of sw and avss; their gate lines come from
* shifters outside the core that swing between avdd and wl.
xiso_a wl avdd avss isolbox w=40u l=40u
* ties wl to avss while sw is high
xmw_hi avss sw wl wl sg13_hv_nmos w=8u l=0.45u ng=2
* ties wl to sw while sw is below avss; wide, as it slews the well and the gate lines in 1 ns
xmw_lo sw avss wl wl sg13_hv_nmos w=40u l=0.45u ng=8
* holds wl at avss while sw sits near zero and both are off; 5 uA from avss at sw = -1 V
xrw wl avss avss rhigh w=0.5u l=61.7u

* replica: I_rep = V(xr) / 4R1(code)
* The follower holds xr at the level of the X nodes, so every bias below keeps I*R1 fixed over code.
xm_rep dr vgc xr avss sg13_hv_nmos w=2u l=1u
* diode at the bias sources' density, a tenth of their current, on the same ladder law
xp_rep dr dr sr avdd sg13_hv_pmos w=16u l=10u ng=2
xl_rep sr avdd avss gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_core_ladder_source2

* follower bias sources
* gm1: ten times the replica, I_B = 2.5 V(xr)/R1, which covers sw down to -1.0 V.
* 400 um2 at 0.4 V of degeneration: 0.07 % A to B from threshold, 0.08 % from the ladders;
* W/L of 16 leaves them saturated under y at code 0.
xp_a ya dr spa avdd sg13_hv_pmos w=80u l=5u ng=8
xl_pa spa avdd avss gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_core_ladder_source
xp_b yb dr spb avdd sg13_hv_pmos w=80u l=5u ng=8
xl_pb spb avdd avss gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_core_ladder_source
* gm2: I_B/10, enough for vsense 0 to 1.8 V; 160 um2, 0.23 % C to D
xp_c yc dr spc avdd sg13_hv_pmos w=16u l=10u ng=2
xl_pc spc avdd avss gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_core_ladder_source2
xp_d yd dr spd avdd sg13_hv_pmos w=16u l=10u ng=2
xl_pd spd avdd avss gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_core_ladder_source2

* followers
* The M1 pairs set X directly: 80 um2 gives 1.1 mV A to B, and gm2's 32 um2 counts a quarter.
* gm2's M1 is a tenth of gm1's W/L, the same density, so all four X nodes sit at one level.
xm1_a ya vga xa avss sg13_hv_nmos w=40u l=2u ng=4
xm1_b yb vgb xb avss sg13_hv_nmos w=40u l=2u ng=4
xm1_c yc vgc xc avss sg13_hv_nmos w=8u l=4u
xm1_d yd vgc xd avss sg13_hv_nmos w=8u l=4u

* follower compensation
* The capacitor at each M1 drain sets the loop's first pole. gm1's gate-line driver (2 uA into
* the 4.7 pF of M2's and M3's gates) has its pole at 2 to 4 MHz, so the loop must cross under it:
* with 1 pF it crossed at 9.3 MHz at code 0 (tt) with 29 deg, with 4 pF at 3.9 MHz with 83 deg
* (loops bench, see docs/failures.md). 3 pF holds 60 deg at ff_hot, code 0, but then tank 2's
* switching run still drifts by 2.4 % of K*R*I at ss_cold, past the ripple deck's 2 % bound, so
* 2 pF (45 deg at ff_hot, code 0; drift 1.96 %) until the driver's pole moves. M1's drain current is fixed by its source, so the
* capacitor's current comes out of M1 and M2 lacks it: 13 % of the string's current at 1 MHz,
* tank 1's code, with 1 pF to avss. Returned to X they ring at 14 MHz, as M1 is then shorted at
* high frequency. So A's capacitor returns to B's copy source and B's to A's: each copy source is
* a cascode's low-impedance input (the pole at y stays), and the current that A's copy lacks,
* B's copy lacks too, so the difference into the output holds the strings' currents exactly.
* gm2 carries a tenth of the ripple's current, so its 1 pF capacitors stay at avss (0.2 % of
* the ripple).
xcy_a ya cb cap_cmim w=36.5u l=36.5u
xcy_b yb ca cap_cmim w=36.5u l=36.5u
xcy_c yc avss cap_cmim w=25.8u l=25.8u
xcy_d yd avss cap_cmim w=25.8u l=25.8u

* gate-line drivers, class AB
* The pull-up NMOS and pull-down PMOS followers carry the standing current of the input NMOS
* follower and PMOS diode, from nb, so a sw edge moves the large gates at once without waiting
* on I_B. The line sits one Vgs below y, so M1 keeps its drain above X. gm1's drivers stand at
* 2 uA, gm2's at 1 uA, as gm2 carries no switching ripple.
* gm1's PMOS half turns off once its line falls under a PMOS threshold: at ff_hot with sw at
* -1.0 V, M2 carries a fifth of I_B and la sits at 0.45 V. The 2 uA sink xdk then keeps the pull-up
* NMOS on, so the line stays 0.73 V under y and M1 keeps 0.14 V of Vds; with the PMOS half alone
* the shift fell to 0.55 V, M1 went into triode and X fell by 62 mV. xdj matches xdk's share in
* the input follower, so the standing current stays near 2 uA in the PMOS half's range. Both
* sinks are the last devices of the cell, so every other device keeps its mismatch draw.
xdu_a avdd ya la avss sg13_hv_nmos w=4u l=1u
xdd_a avss ha la la sg13_hv_pmos w=4u l=1u
xdi_a avdd ya ia avss sg13_hv_nmos w=4u l=1u
xdp_a ha ha ia ia sg13_hv_pmos w=4u l=1u
xds_a ha nb avss avss sg13_hv_nmos w=1u l=2u
xdu_b avdd yb lb avss sg13_hv_nmos w=4u l=1u
xdd_b avss hb lb lb sg13_hv_pmos w=4u l=1u
xdi_b avdd yb ib avss sg13_hv_nmos w=4u l=1u
xdp_b hb hb ib ib sg13_hv_pmos w=4u l=1u
xds_b hb nb avss avss sg13_hv_nmos w=1u l=2u
xdu_c avdd yc lc avss sg13_hv_nmos w=4u l=1u
xdd_c avss hc lc lc sg13_hv_pmos w=4u l=1u
xdi_c avdd yc ic avss sg13_hv_nmos w=4u l=1u
xdp_c hc hc ic ic sg13_hv_pmos w=4u l=1u
xds_c hc nb avss avss sg13_hv_nmos w=1u l=2u
xdu_d avdd yd ld avss sg13_hv_nmos w=4u l=1u
xdd_d avss hd ld ld sg13_hv_pmos w=4u l=1u
xdi_d avdd yd id avss sg13_hv_nmos w=4u l=1u
xdp_d hd hd id id sg13_hv_pmos w=4u l=1u
xds_d hd nb avss avss sg13_hv_nmos w=1u l=2u

* follower sinks M2 and copies M3
* One device each, 960 um2 at 0.25 V of rhigh degeneration: 0.11 % A to B from threshold.
* W/L of 60 keeps them near weak inversion, with a short channel for speed, up to code 0.
* 10 pF of MOS capacitance bypasses each source at the switching frequency, so the follower's
* loop and the ripple's copy see the devices' own gm; the cycle mean keeps the resistors' match.
* At 1 MHz 10 pF is 16 kOhm, about the ladder at tank 1's code, so sa and la still swing (sa
* 0.15 V peak to peak, switching run at tt, tank 1); that costs the ripple nothing while the
* follower capacitors' current comes back through the other path's copy (above).
* a: sink into xa, copy to the output mirror
xcs_a avdd sa avdd avdd sg13_hv_pmos w=200u l=10.75u ng=20
xcs_ea avdd ea avdd avdd sg13_hv_pmos w=200u l=10.75u ng=20
xm2_a xa ma sa avss sg13_hv_nmos w=240u l=4u ng=24
xl_2a sa avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_sink
xm3_a ca ma ea avss sg13_hv_nmos w=240u l=4u ng=24
xl_3a ea avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_sink
xmc_a pin vcn ca avss sg13_hv_nmos w=200u l=1u ng=20
* b: sink into xb, copy from the output
xcs_b avdd sb avdd avdd sg13_hv_pmos w=200u l=10.75u ng=20
xcs_eb avdd eb avdd avdd sg13_hv_pmos w=200u l=10.75u ng=20
xm2_b xb mb sb avss sg13_hv_nmos w=240u l=4u ng=24
xl_2b sb avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_sink
xm3_b cb mb eb avss sg13_hv_nmos w=240u l=4u ng=24
xl_3b eb avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_sink
xmc_b iout vcn cb avss sg13_hv_nmos w=200u l=1u ng=20
* c: sink into xc, copy from the output; gm2 at a tenth of the density, 384 um2 at 0.15 V,
* 0.27 % C to D, which counts 0.225 V at the input
xm2_c xc mc sc avss sg13_hv_nmos w=24u l=16u ng=2
xl_2c sc avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_sink2
xm3_c cc mc ec avss sg13_hv_nmos w=24u l=16u ng=2
xl_3c ec avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_sink2
* 40u, B's density per current: at 8u C's copy fell into triode at 1.5 A at ff_hot
xmc_c iout vcn cc avss sg13_hv_nmos w=40u l=1u ng=4
* d: sink into xd, copy to the output mirror
xm2_d xd md sd avss sg13_hv_nmos w=24u l=16u ng=2
xl_2d sd avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_sink2
xm3_d cd md ed avss sg13_hv_nmos w=24u l=16u ng=2
xl_3d ed avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_sink2
xmc_d pin vcn cd avss sg13_hv_nmos w=40u l=1u ng=4

* output mirror
* Sources the copies of A and D into the output; 200 um2 at 0.35 V of degeneration, cascoded.
* The input diode is in the ripple's path. Each device sits in its own n-well tied to its
* source: with the wells at avdd, 0.7 pF at pin (mostly gate to well) and the body effect on the
* source's swing took 10 % of the ripple's current at 1 MHz, tank 1's code; tied, 0.25 pF is
* left and 3 % (AC, tt). The tie takes the factor n off the degeneration's matching gain: by
* hand the pair's share of the offset goes from 1.5 to 1.9 mV sigma (4.5 mV um over 200 um2,
* V_B*dVth/(n U_T + I R_d)); the term run reads 1.86 to 2.60 mV (docs/offset.md). W/L of 128 at the same area (was 32) keeps the diode near weak
* inversion up to 1.4 I_B, so its cascode stays saturated.
* Each source is bypassed by 50 pF of MOS capacitance. Above the ladder's corner the input
* diode's current divides between pin and the bypass, so the mirror loses C_pin/C_bypass of
* the ripple: with 10 pF that was a 1.5 % shelf at 1 MHz, code 48 (AC, tt), and the shelf
* grows with the code as the ladder's corner falls.
xpm1 p1 pin q1 q1 sg13_hv_pmos w=160u l=1.25u ng=16
xl_q1 q1 avdd avss gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_core_ladder_mirror
xpm2 p2 pin q2 q2 sg13_hv_pmos w=160u l=1.25u ng=16
xl_q2 q2 avdd avss gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_core_ladder_mirror
xcq_1 avss q1 avss avss sg13_hv_nmos w=1000u l=10.75u ng=100
xcq_2 avss q2 avss avss sg13_hv_nmos w=1000u l=10.75u ng=100
* cascodes at W/L 40, alike, so that the mirror's two devices see the same Vsd: at W/L 160 the
* cascodes take 0.15 V less Vsg at ff_hot, but the input cascode's drain puts enough capacitance
* on pin that tank 1's ripple error at ff_hot reads 10.8 % against 8.3 % with the input cascode
* alone at W/L 40 (7.9 % with both, clean-clone CI run); the lower
* gate (740k below) keeps the headroom row at 0.28 V either way
xpm1c pin ib_casc p1 avdd sg13_hv_pmos w=40u l=1u ng=4
xpm2c iout ib_casc p2 avdd sg13_hv_pmos w=40u l=1u ng=4

* local bias from ib_core
xpb0 ib_core ib_core avdd avdd sg13_hv_pmos w=4u l=2u
xpb1 nb ib_core avdd avdd sg13_hv_pmos w=4u l=2u
xnb0 nb nb avss avss sg13_hv_nmos w=2u l=2u

* NMOS cascode gate
* A leg like the copies' at a tenth of their current: a source on the replica's gate line with
* gm2's source ladder (I_B/10 in every group), a diode at the copy cascodes' density, and a sink
* ladder of 0.64 V at the group's top code. The copies' sources sit at 0.25 V on the same law and
* iout at vref, 8/29 of avdd, so the split between copy and cascode follows code and corner. At
* ss_cold, tank 2, B's copy keeps 0.28 V and its cascode 0.12 V; A's copy keeps 0.26 V with sw
* at 1.8 V (headroom bench). A 0.56 V ladder gave B's cascode 0.21 V but A's copy 0.18 V. The
* fixed bias this replaces (two diodes on rhigh from ib_core) left B's cascode 0.02 V at ss_cold
* in range 1 (docs/failures.md).
xpn vcn dr spn avdd sg13_hv_pmos w=16u l=10u ng=2
xl_pn spn avdd avss gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_core_ladder_source2
xnc vcn vcn nd avss sg13_hv_nmos w=20u l=1u ng=2
xl_nc nd avss avss g0 g1 g2 g3 g4 g5 g6 g7 ns_core_ladder_casc

* PMOS cascode gate
* ib_casc is the gate line itself: the bias block sinks 2 uA through 740k below a diode. At ff_hot,
* code 0, 1.4 I_B the mirror's devices keep 0.19 to 0.20 V of Vsd (0.35 V with 160u cascodes)
* under 0.64 V of degeneration and the cascodes' Vsg; with 580k they kept 0.04 V, and the input
* diode's triode pulled pin to 0.52 V and path A's NMOS cascode and copy into triode with it.
xpc pc1 pc1 avdd avdd sg13_hv_pmos w=4u l=1u
xrpc pc1 ib_casc avss rhigh w=0.5u l=230u

* estimated wire loads
xwa xa avss cparasitic c=50f
xwb xb avss cparasitic c=50f
xwc xc avss cparasitic c=50f
xwd xd avss cparasitic c=50f
xwp pin avss cparasitic c=30f
xwv iout avss cparasitic c=100f

* gate-line driver sinks of gm1, from nb (see the drivers above)
xdj_a ia nb avss avss sg13_hv_nmos w=1u l=2u
xdk_a la nb avss avss sg13_hv_nmos w=2u l=2u
xdj_b ib nb avss avss sg13_hv_nmos w=1u l=2u
xdk_b lb nb avss avss sg13_hv_nmos w=2u l=2u

* lead into the output, stepped with code[5:3]
* C_lead*R1 cancels the first moment of the lag from sw to vsense: string A (R1*C/6, which grows
* with the code), the followers, the output mirror and the buffer (about 15 ns at tt, flat in the code,
* on ns_bias's rhigh multiplier, so that it follows rhigh and cmim as the lead does). Each group's
* capacitor is the geometric mean of what its lowest and highest code need (AC of the whole
* sensor at tt: 304 fF at code 0 down to 86 fF at code 63), so the lag left at either end of a
* group is about 3 ns. R1 and the string's own lag follow rhigh's corner together, so a group's
* capacitor holds at every corner. The charge enters iout with the core's current, so range 1's
* divider takes a quarter of it too; into xa it would cut the follower off at each sw edge.
* An unselected capacitor is held at avss, so its lower node does not swing with sw.
xcl0 sw ld0 cap_cmim w=13.39u l=13.39u
xcl1 sw ld1 cap_cmim w=11.87u l=11.87u
xcl2 sw ld2 cap_cmim w=10.58u l=10.58u
xcl3 sw ld3 cap_cmim w=9.52u l=9.52u
xcl4 sw ld4 cap_cmim w=8.69u l=8.69u
* Group 5 is 6 % under the group's mean: its codes serve the longest inductors at ss_cold, where
* the lead over-cancels by the most.
xcl5 sw ld5 cap_cmim w=7.83u l=7.83u
* Groups 6 and 7 carry the largest lag, which a lead in quadrature turns into a magnitude loss
* of (omega*tau)^2/2 at 1 MHz: 6 % at ff_hot, code 58. A series resistor makes the lead
* s*tau/(1 + s*tau_r), whose in-phase part omega^2*tau*tau_r gives the loss back; tau_r is about
* 20 and 30 ns at tt (rhigh, so it follows the lead over the corners). These groups' codes serve
* tt and ff_hot only. Group 7 is 5 % larger for the resistor's own loss of quadrature.
xcl6 rl6 ld6 cap_cmim w=7.70u l=7.70u
xrl6 sw rl6 avss rhigh w=0.5u l=82.7u
xcl7 rl7 ld7 cap_cmim w=7.74u l=7.74u
xrl7 sw rl7 avss rhigh w=0.5u l=129.8u
* selects, one group at a time
xsl0 ld0 g0 iout avss sg13_hv_nmos w=8u l=0.45u ng=2
xsl1 ld1 g1 iout avss sg13_hv_nmos w=8u l=0.45u ng=2
xsl2 ld2 g2 iout avss sg13_hv_nmos w=8u l=0.45u ng=2
xsl3 ld3 g3 iout avss sg13_hv_nmos w=8u l=0.45u ng=2
xsl4 ld4 g4 iout avss sg13_hv_nmos w=8u l=0.45u ng=2
xsl5 ld5 g5 iout avss sg13_hv_nmos w=8u l=0.45u ng=2
xsl6 ld6 g6 iout avss sg13_hv_nmos w=8u l=0.45u ng=2
xsl7 ld7 g7 iout avss sg13_hv_nmos w=8u l=0.45u ng=2
* holds, in the other groups
xhl0 ld0 gb0 avss avss sg13_hv_nmos w=4u l=0.45u
xhl1 ld1 gb1 avss avss sg13_hv_nmos w=4u l=0.45u
xhl2 ld2 gb2 avss avss sg13_hv_nmos w=4u l=0.45u
xhl3 ld3 gb3 avss avss sg13_hv_nmos w=4u l=0.45u
xhl4 ld4 gb4 avss avss sg13_hv_nmos w=4u l=0.45u
xhl5 ld5 gb5 avss avss sg13_hv_nmos w=4u l=0.45u
xhl6 ld6 gb6 avss avss sg13_hv_nmos w=4u l=0.45u
xhl7 ld7 gb7 avss avss sg13_hv_nmos w=4u l=0.45u

.ends ns_core

* begin code strings, written by scripts/gen_strings.py
* R1 strings of gm1: R1(k) = 74k * 1.04^k; one-finger switches
* The tail is 1.5u wide so that the part beyond the head holds 1,300 um2 at code 63.
.subckt ns_core_string1 head out bn bs s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7
* head, shared by every code, wide for matching
xrh0 head h0 bn rhigh w=4.5u l=28.065u
xrh1 h0 h1 bn rhigh w=4.5u l=28.065u
xrh2 h1 h2 bn rhigh w=4.5u l=28.065u
xrh3 h2 h3 bn rhigh w=4.5u l=28.065u
xrh4 h3 h4 bn rhigh w=4.5u l=28.065u
xrh5 h4 h5 bn rhigh w=4.5u l=28.065u
xrh6 h5 h6 bn rhigh w=4.5u l=28.065u
xrh7 h6 t0 bn rhigh w=4.5u l=28.065u
* tap segments, 1.5u wide
xr1 t0 t1 bn rhigh w=1.5u l=2.979u
xr2 t1 t2 bn rhigh w=1.5u l=3.103u
xr3 t2 t3 bn rhigh w=1.5u l=3.231u
xr4 t3 t4 bn rhigh w=1.5u l=3.365u
xr5 t4 t5 bn rhigh w=1.5u l=3.504u
xr6 t5 t6 bn rhigh w=1.5u l=3.649u
xr7 t6 t7 bn rhigh w=1.5u l=3.799u
xr8 t7 t8 bn rhigh w=1.5u l=3.955u
xr9 t8 t9 bn rhigh w=1.5u l=4.118u
xr10 t9 t10 bn rhigh w=1.5u l=4.287u
xr11 t10 t11 bn rhigh w=1.5u l=4.463u
xr12 t11 t12 bn rhigh w=1.5u l=4.646u
xr13 t12 t13 bn rhigh w=1.5u l=4.837u
xr14 t13 t14 bn rhigh w=1.5u l=5.035u
xr15 t14 t15 bn rhigh w=1.5u l=5.240u
xr16 t15 t16 bn rhigh w=1.5u l=5.455u
xr17 t16 t17 bn rhigh w=1.5u l=5.677u
xr18 t17 t18 bn rhigh w=1.5u l=5.909u
xr19 t18 t19 bn rhigh w=1.5u l=6.150u
xr20 t19 t20 bn rhigh w=1.5u l=6.400u
xr21 t20 t21 bn rhigh w=1.5u l=6.660u
xr22 t21 t22 bn rhigh w=1.5u l=6.931u
xr23 t22 t23 bn rhigh w=1.5u l=7.213u
xr24 t23 t24 bn rhigh w=1.5u l=7.506u
xr25 t24 t25 bn rhigh w=1.5u l=7.811u
xr26 t25 t26 bn rhigh w=1.5u l=8.128u
xr27 t26 t27 bn rhigh w=1.5u l=8.457u
xr28 t27 t28 bn rhigh w=1.5u l=8.800u
xr29 t28 t29 bn rhigh w=1.5u l=9.156u
xr30 t29 t30 bn rhigh w=1.5u l=9.527u
xr31 t30 t31 bn rhigh w=1.5u l=9.913u
xr32 t31 t32 bn rhigh w=1.5u l=10.314u
xr33 t32 t33 bn rhigh w=1.5u l=10.731u
xr34 t33 t34 bn rhigh w=1.5u l=11.164u
xr35 t34 t35 bn rhigh w=1.5u l=11.616u
xr36 t35 t36 bn rhigh w=1.5u l=12.085u
xr37 t36 t37 bn rhigh w=1.5u l=12.572u
xr38 t37 t38 bn rhigh w=1.5u l=13.080u
xr39 t38 t39 bn rhigh w=1.5u l=13.607u
xr40 t39 t40 bn rhigh w=1.5u l=14.156u
xr41 t40 t41 bn rhigh w=1.5u l=14.727u
xr42 t41 t42 bn rhigh w=1.5u l=15.321u
xr43 t42 t43 bn rhigh w=1.5u l=15.938u
xr44 t43 t44 bn rhigh w=1.5u l=16.580u
xr45 t44 t45 bn rhigh w=1.5u l=17.247u
xr46 t45 t46 bn rhigh w=1.5u l=17.942u
xr47 t46 t47 bn rhigh w=1.5u l=18.664u
xr48 t47 t48 bn rhigh w=1.5u l=19.415u
xr49 t48 t49 bn rhigh w=1.5u l=20.196u
xr50 t49 t50 bn rhigh w=1.5u l=21.008u
xr51 t50 t51 bn rhigh w=1.5u l=21.853u
xr52 t51 t52 bn rhigh w=1.5u l=22.732u
xr53 t52 t53 bn rhigh w=1.5u l=23.646u
xr54 t53 t54 bn rhigh w=1.5u l=24.596u
xr55 t54 t55 bn rhigh w=1.5u l=25.584u
xr56 t55 t56 bn rhigh w=1.5u l=26.612u
xr57 t56 t57 bn rhigh w=1.5u l=27.681u
xr58 t57 t58 bn rhigh w=1.5u l=28.793u
xr59 t58 t59 bn rhigh w=1.5u l=29.949u
xr60 t59 t60 bn rhigh w=1.5u l=31.151u
xr61 t60 t61 bn rhigh w=1.5u l=32.402u
xr62 t61 t62 bn rhigh w=1.5u l=33.702u
xr63 t62 t63 bn rhigh w=1.5u l=35.055u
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
.ends ns_core_string1

* 4*R1 strings of gm2 and the replica; 1.58u switches keep Ron at 4x
.subckt ns_core_string4 head out bn bs s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7
* head, shared by every code, wide for matching
xrh0 head h0 bn rhigh w=2.25u l=55.226u
xrh1 h0 h1 bn rhigh w=2.25u l=55.226u
xrh2 h1 h2 bn rhigh w=2.25u l=55.226u
xrh3 h2 h3 bn rhigh w=2.25u l=55.226u
xrh4 h3 h4 bn rhigh w=2.25u l=55.226u
xrh5 h4 h5 bn rhigh w=2.25u l=55.226u
xrh6 h5 h6 bn rhigh w=2.25u l=55.226u
xrh7 h6 t0 bn rhigh w=2.25u l=55.226u
* tap segments, 0.5u wide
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
xmt0 t0 s0 n0 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt1 t1 s1 n0 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt2 t2 s2 n0 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt3 t3 s3 n0 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt4 t4 s4 n0 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt5 t5 s5 n0 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt6 t6 s6 n0 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt7 t7 s7 n0 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt8 t8 s0 n1 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt9 t9 s1 n1 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt10 t10 s2 n1 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt11 t11 s3 n1 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt12 t12 s4 n1 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt13 t13 s5 n1 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt14 t14 s6 n1 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt15 t15 s7 n1 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt16 t16 s0 n2 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt17 t17 s1 n2 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt18 t18 s2 n2 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt19 t19 s3 n2 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt20 t20 s4 n2 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt21 t21 s5 n2 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt22 t22 s6 n2 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt23 t23 s7 n2 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt24 t24 s0 n3 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt25 t25 s1 n3 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt26 t26 s2 n3 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt27 t27 s3 n3 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt28 t28 s4 n3 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt29 t29 s5 n3 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt30 t30 s6 n3 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt31 t31 s7 n3 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt32 t32 s0 n4 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt33 t33 s1 n4 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt34 t34 s2 n4 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt35 t35 s3 n4 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt36 t36 s4 n4 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt37 t37 s5 n4 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt38 t38 s6 n4 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt39 t39 s7 n4 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt40 t40 s0 n5 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt41 t41 s1 n5 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt42 t42 s2 n5 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt43 t43 s3 n5 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt44 t44 s4 n5 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt45 t45 s5 n5 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt46 t46 s6 n5 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt47 t47 s7 n5 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt48 t48 s0 n6 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt49 t49 s1 n6 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt50 t50 s2 n6 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt51 t51 s3 n6 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt52 t52 s4 n6 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt53 t53 s5 n6 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt54 t54 s6 n6 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt55 t55 s7 n6 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt56 t56 s0 n7 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt57 t57 s1 n7 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt58 t58 s2 n7 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt59 t59 s3 n7 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt60 t60 s4 n7 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt61 t61 s5 n7 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt62 t62 s6 n7 bs sg13_hv_nmos w=1u l=1.58u ng=1
xmt63 t63 s7 n7 bs sg13_hv_nmos w=1u l=1.58u ng=1
* group switches into the follower node
xmg0 n0 g0 out bs sg13_hv_nmos w=1u l=1.58u ng=1
xmg1 n1 g1 out bs sg13_hv_nmos w=1u l=1.58u ng=1
xmg2 n2 g2 out bs sg13_hv_nmos w=1u l=1.58u ng=1
xmg3 n3 g3 out bs sg13_hv_nmos w=1u l=1.58u ng=1
xmg4 n4 g4 out bs sg13_hv_nmos w=1u l=1.58u ng=1
xmg5 n5 g5 out bs sg13_hv_nmos w=1u l=1.58u ng=1
xmg6 n6 g6 out bs sg13_hv_nmos w=1u l=1.58u ng=1
xmg7 n7 g7 out bs sg13_hv_nmos w=1u l=1.58u ng=1
.ends ns_core_string4

* degeneration ladders: drop, share of I_B, tapered widths and switch in scripts/gen_strings.py
.subckt ns_core_ladder_sink top rail bn q0 q1 q2 q3 q4 q5 q6 q7
xr0 top t0 bn rhigh w=30u l=237.683u
xr1 t0 t1 bn rhigh w=20u l=58.270u
xr2 t1 t2 bn rhigh w=18u l=71.789u
xr3 t2 t3 bn rhigh w=14u l=76.334u
xr4 t3 t4 bn rhigh w=12u l=89.473u
xr5 t4 t5 bn rhigh w=11u l=112.251u
xr6 t5 t6 bn rhigh w=9u l=125.422u
xr7 t6 t7 bn rhigh w=7u l=133.229u
xs0 t0 q0 rail rail sg13_hv_nmos w=20u l=0.45u ng=4
xs1 t1 q1 rail rail sg13_hv_nmos w=20u l=0.45u ng=4
xs2 t2 q2 rail rail sg13_hv_nmos w=20u l=0.45u ng=4
xs3 t3 q3 rail rail sg13_hv_nmos w=20u l=0.45u ng=4
xs4 t4 q4 rail rail sg13_hv_nmos w=20u l=0.45u ng=4
xs5 t5 q5 rail rail sg13_hv_nmos w=20u l=0.45u ng=4
xs6 t6 q6 rail rail sg13_hv_nmos w=20u l=0.45u ng=4
xs7 t7 q7 rail rail sg13_hv_nmos w=20u l=0.45u ng=4
.ends ns_core_ladder_sink
.subckt ns_core_ladder_sink2 top rail bn q0 q1 q2 q3 q4 q5 q6 q7
xr0 top t0 bn rhigh w=7u l=330.262u
xr1 t0 t1 bn rhigh w=4.5u l=77.648u
xr2 t1 t2 bn rhigh w=3.5u l=82.224u
xr3 t2 t3 bn rhigh w=3.5u l=112.571u
xr4 t3 t4 bn rhigh w=3u l=131.558u
xr5 t4 t5 bn rhigh w=2.25u l=133.822u
xr6 t5 t6 bn rhigh w=2u l=162.071u
xr7 t6 t7 bn rhigh w=1.5u l=164.047u
xs0 t0 q0 rail rail sg13_hv_nmos w=2u l=0.45u
xs1 t1 q1 rail rail sg13_hv_nmos w=2u l=0.45u
xs2 t2 q2 rail rail sg13_hv_nmos w=2u l=0.45u
xs3 t3 q3 rail rail sg13_hv_nmos w=2u l=0.45u
xs4 t4 q4 rail rail sg13_hv_nmos w=2u l=0.45u
xs5 t5 q5 rail rail sg13_hv_nmos w=2u l=0.45u
xs6 t6 q6 rail rail sg13_hv_nmos w=2u l=0.45u
xs7 t7 q7 rail rail sg13_hv_nmos w=2u l=0.45u
.ends ns_core_ladder_sink2
.subckt ns_core_ladder_source top rail bn q0 q1 q2 q3 q4 q5 q6 q7
xr0 top t0 bn rhigh w=27u l=342.691u
xr1 t0 t1 bn rhigh w=18u l=83.949u
xr2 t1 t2 bn rhigh w=16u l=102.135u
xr3 t2 t3 bn rhigh w=13u l=113.376u
xr4 t3 t4 bn rhigh w=11u l=131.252u
xr5 t4 t5 bn rhigh w=9u l=146.653u
xr6 t5 t6 bn rhigh w=8u l=178.290u
xr7 t6 t7 bn rhigh w=6u l=182.398u
xs0 t0 q0 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs1 t1 q1 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs2 t2 q2 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs3 t3 q3 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs4 t4 q4 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs5 t5 q5 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs6 t6 q6 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs7 t7 q7 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
.ends ns_core_ladder_source
.subckt ns_core_ladder_source2 top rail bn q0 q1 q2 q3 q4 q5 q6 q7
xr0 top t0 bn rhigh w=5u l=626.216u
xr1 t0 t1 bn rhigh w=3.5u l=160.323u
xr2 t1 t2 bn rhigh w=3u l=187.354u
xr3 t2 t3 bn rhigh w=2.25u l=190.578u
xr4 t3 t4 bn rhigh w=2.25u l=260.862u
xr5 t4 t5 bn rhigh w=1.75u l=274.734u
xr6 t5 t6 bn rhigh w=1.5u l=319.752u
xr7 t6 t7 bn rhigh w=1.25u l=360.557u
xs0 t0 q0 rail rail sg13_hv_pmos w=4u l=0.4u
xs1 t1 q1 rail rail sg13_hv_pmos w=4u l=0.4u
xs2 t2 q2 rail rail sg13_hv_pmos w=4u l=0.4u
xs3 t3 q3 rail rail sg13_hv_pmos w=4u l=0.4u
xs4 t4 q4 rail rail sg13_hv_pmos w=4u l=0.4u
xs5 t5 q5 rail rail sg13_hv_pmos w=4u l=0.4u
xs6 t6 q6 rail rail sg13_hv_pmos w=4u l=0.4u
xs7 t7 q7 rail rail sg13_hv_pmos w=4u l=0.4u
.ends ns_core_ladder_source2
.subckt ns_core_ladder_casc top rail bn q0 q1 q2 q3 q4 q5 q6 q7
xr0 top t0 bn rhigh w=3.5u l=696.362u
xr1 t0 t1 bn rhigh w=2.25u l=162.785u
xr2 t1 t2 bn rhigh w=1.75u l=171.446u
xr3 t2 t3 bn rhigh w=1.75u l=234.676u
xr4 t3 t4 bn rhigh w=1.5u l=273.133u
xr5 t4 t5 bn rhigh w=1.25u l=307.991u
xr6 t5 t6 bn rhigh w=1.0u l=330.728u
xr7 t6 t7 bn rhigh w=0.5u l=207.060u
xs0 t0 q0 rail rail sg13_hv_nmos w=2u l=0.45u
xs1 t1 q1 rail rail sg13_hv_nmos w=2u l=0.45u
xs2 t2 q2 rail rail sg13_hv_nmos w=2u l=0.45u
xs3 t3 q3 rail rail sg13_hv_nmos w=2u l=0.45u
xs4 t4 q4 rail rail sg13_hv_nmos w=2u l=0.45u
xs5 t5 q5 rail rail sg13_hv_nmos w=2u l=0.45u
xs6 t6 q6 rail rail sg13_hv_nmos w=2u l=0.45u
xs7 t7 q7 rail rail sg13_hv_nmos w=2u l=0.45u
.ends ns_core_ladder_casc
.subckt ns_core_ladder_mirror top rail bn q0 q1 q2 q3 q4 q5 q6 q7
xr0 top t0 bn rhigh w=27u l=299.840u
xr1 t0 t1 bn rhigh w=18u l=73.440u
xr2 t1 t2 bn rhigh w=16u l=89.353u
xr3 t2 t3 bn rhigh w=13u l=99.189u
xr4 t3 t4 bn rhigh w=11u l=114.831u
xr5 t4 t5 bn rhigh w=9u l=128.305u
xr6 t5 t6 bn rhigh w=8u l=155.988u
xr7 t6 t7 bn rhigh w=6u l=159.584u
xs0 t0 q0 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs1 t1 q1 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs2 t2 q2 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs3 t3 q3 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs4 t4 q4 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs5 t5 q5 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs6 t6 q6 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
xs7 t7 q7 rail rail sg13_hv_pmos w=40u l=0.4u ng=8
.ends ns_core_ladder_mirror
* end code strings
