* ns_core_follower: NMOS flipped voltage follower with a class-AB gate-line driver
*
* x is held at vg - Vgs(M1). M1's drain y takes I_B from a PMOS bias source outside this cell;
* the sink M2 and the copy M3 (outside, gates on g) carry I_B + (v_sw - x)/R1. The driver moves
* g from y one Vgs down, with its own standing current, so that M1 keeps its drain above x and the
* gate line's charge does not come from I_B. Compensation is at y, switched with the range:
* the loop crosses over at gm2,eff/C_y, and gm2,eff follows I_B, which range 1 divides by four.
*
* ports: avdd avss | x follower node | vg gate reference | y M1's drain, where I_B enters |
*        g gate line of M2 and M3 | ib driver bias into the cell: 1 uA in range 1, 4 uA in
*        range 0, as option (a) scales every current | r0 high in range 0
.subckt ns_core_follower avdd avss x vg y g ib r0

* M1: 48 um2 gives 1 mV of Vth sigma (7 mV*um), 1.4 mV between followers A and B, inside
* the 1.5 mV dX budget; 40u wide keeps it near weak inversion at 1 uA for the most gm per uA.
xm1 y vg x avss sg13_hv_nmos w=40u l=1.2u ng=4

* driver bias: ib mirrored 1:1 into the translinear pair; long devices, as only the mirror's
* DC accuracy matters here
xmr ib ib avss avss sg13_hv_nmos w=4u l=4u
xms h ib avss avss sg13_hv_nmos w=4u l=4u

* translinear loop: Vgs(mnb) + Vsg(mpb) = Vgs(mna) + Vsg(mpa), so the output pair runs at three
* times the input pair's ib (3 uA standing in range 1, 12 uA in range 0), set by width ratio.
* Short channels (1 um) keep their capacitance small against the 5 pF gate line. Every driver
* device sits on its own source: the PMOS in their own n-wells, the NMOS in isolated p-wells,
* so that the loop has no body effect and y sits only one bare Vgs above g (with the bodies at
* avss, y reached 2.61 V at ss_cold in range 0 with sw at 1.8 V and left the bias source 0.15 V).
xmnb avdd y k k sg13_hv_nmos w=4u l=1u
xisonb k avdd avss isolbox w=10u l=6u
xmpb h h k k sg13_hv_pmos w=8u l=1u ng=2
* output pair: mna pulls g up, mpa pulls it down, each far beyond its standing current in a
* transient
xmna avdd y g g sg13_hv_nmos w=12u l=1u ng=3
xisona g avdd avss isolbox w=16u l=8u
xmpa avss h g g sg13_hv_pmos w=24u l=1u ng=6

* compensation at y. Range 1 (1.1 uA at tank 2's code): 0.35 pF, for 56 to 65 deg over the three
* corners with sw held at 1.8 V and at 0 V; the second pole there is the sinks' own delay (63 ns
* for 60u/16u at 1.3 uA, ss_cold). Range 0 (I_B and the driver's bias four times larger, 18 uA at
* tank 1's code): 1.5 pF more, switched in by r0, for 52 to 66 deg; the driver's pole (12 uA into
* the 5 pF gate line) is then the second pole.
xcy1 y avss cap_cmim w=15.3u l=15.3u
xcy2 y cyb cap_cmim w=31.6u l=31.6u
xmcy cyb r0 avss avss sg13_hv_nmos w=4u l=0.45u
.ends ns_core_follower
