* nanosense_open: the top with its loops opened
* A diagnostic copy of ip/nanosense.spice with ideal probe sources, outside the IP: the same
* instances, but each port pair that the top ties to one net (ns_vref's vga and vgr, ns_core's
* la and ma for each follower, ns_buf's out and the output vsense) meets through a Tian probe.
* tests/test_open.py checks that it is the top once the probes are shorted.

.subckt nanosense_open avdd avss sw vo vsense vsref range code5 code4 code3 code2 code1 code0
+ trim5 trim4 trim3 trim2 trim1 trim0

* bias and references
xbias avdd avss ib_buf ib_core ib_casc ib_vref ns_bias
* the replica's gate on its own net, vgr
xvref avdd avss ib_vref trim5 trim4 trim3 trim2 trim1 trim0 vga vgb vgc vsref vgr ns_vref

* code decoders
* code[2:0] picks the tap in each group, code[5:3] the group and the degeneration step.
xdec_tap avdd avss code2 code1 code0 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 ns_dec3
xdec_group avdd avss code5 code4 code3 g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 ns_dec3

* gate lines of string A's selector, between avdd and the well wl
xsh_s0 avdd wl s0 sb0 sa0 ns_shift
xsh_s1 avdd wl s1 sb1 sa1 ns_shift
xsh_s2 avdd wl s2 sb2 sa2 ns_shift
xsh_s3 avdd wl s3 sb3 sa3 ns_shift
xsh_s4 avdd wl s4 sb4 sa4 ns_shift
xsh_s5 avdd wl s5 sb5 sa5 ns_shift
xsh_s6 avdd wl s6 sb6 sa6 ns_shift
xsh_s7 avdd wl s7 sb7 sa7 ns_shift
xsh_g0 avdd wl g0 gb0 ga0 ns_shift
xsh_g1 avdd wl g1 gb1 ga1 ns_shift
xsh_g2 avdd wl g2 gb2 ga2 ns_shift
xsh_g3 avdd wl g3 gb3 ga3 ns_shift
xsh_g4 avdd wl g4 gb4 ga4 ns_shift
xsh_g5 avdd wl g5 gb5 ga5 ns_shift
xsh_g6 avdd wl g6 gb6 ga6 ns_shift
xsh_g7 avdd wl g7 gb7 ga7 ns_shift

* range pin
xrange avdd avss range rn rp ns_range

* filter: gm1 and gm2 into the 40 pF node, through the divider in range 1
* gm2's string C hangs on vsense, the buffer output, never on vc.
* each follower's gate line to its sink and copy on its own net, ma to md
xcore avdd avss sw vo vsense vsref iout vga vgb vgc ib_core ib_casc wl
+ s0 s1 s2 s3 s4 s5 s6 s7 g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7
+ la ma lb mb lc mc ld md ns_core
xdiv avdd avss iout vc vsense rn rp ns_div
xcap vc avss ns_cap

* output buffer in unity gain
* the buffer's output pin on its own net, bo
xbuf avdd avss vc vsense bo ib_buf ns_buf

* Tian probes, one a loop, each in the wire from the loop's return to its forward side
* (return, forward): replica r (vga, vgr), followers a to d (la, ma ...), buffer u (bo, vsense)
* Each pair: vp_K in series (ac 1 for the voltage run), vs_K for the forward current, ip_K into
* the forward side (ac 1 for the current run); all at ac 0 the loops are closed.
vp_r t_r vga dc 0 ac 0
vs_r t_r vgr dc 0
ip_r avss t_r dc 0 ac 0
vp_a t_a la dc 0 ac 0
vs_a t_a ma dc 0
ip_a avss t_a dc 0 ac 0
vp_b t_b lb dc 0 ac 0
vs_b t_b mb dc 0
ip_b avss t_b dc 0 ac 0
vp_c t_c lc dc 0 ac 0
vs_c t_c mc dc 0
ip_c avss t_c dc 0 ac 0
vp_d t_d ld dc 0 ac 0
vs_d t_d md dc 0
ip_d avss t_d dc 0 ac 0
vp_u t_u bo dc 0 ac 0
vs_u t_u vsense dc 0
ip_u avss t_u dc 0 ac 0

.ends nanosense_open
