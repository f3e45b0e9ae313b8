* Nanosense output buffer

.subckt ns_buf avdd avss inp inn out ib

* bias reference, 2 uA
* From ns_bias's rhigh multiplier: the lag, Cc/gm1, then follows rhigh and cmim like the lead.
* Unit PMOS 2u/2u at 1 uA: long L for mirror accuracy and output resistance.
xbias_1 ib ib avdd avdd sg13_hv_pmos w=2u l=2u
xbias_2 ib ib avdd avdd sg13_hv_pmos w=2u l=2u

* input tail, 3 uA
xtail_1 tail ib avdd avdd sg13_hv_pmos w=2u l=2u
xtail_2 tail ib avdd avdd sg13_hv_pmos w=2u l=2u
xtail_3 tail ib avdd avdd sg13_hv_pmos w=2u l=2u

* input pair
* Weak inversion for gm1 per current; L=1u for gain, the pair sets Rout1.
* Bulk on the tail node keeps the 1.7 V input inside a 3.0 V supply.
xinput_n cascode inn tail tail sg13_hv_pmos w=40u l=1u ng=4
xinput_p first inp tail tail sg13_hv_pmos w=40u l=1u ng=4

* self-biased cascode load
* The HV NMOS Early voltage is only about 7 V per um of L, so the load is
* cascoded instead of lengthened, which would load the mirror node.
* The drop on xshift, about 0.27 V at tt, holds the load feet at 0.18 to 0.34 V
* over corners.
* The load pair is 16 um2 each, as range 1's divider passes the buffer's offset to the input
* at a ninth, where range 0's loop holds it.
xshift cascode mirror avss rhigh w=0.5u l=55u b=0
xcascode_d mirror cascode foot_diode avss sg13_hv_nmos w=4u l=0.5u
xcascode_m first cascode foot_out avss sg13_hv_nmos w=4u l=0.5u
xload_d foot_diode mirror avss avss sg13_hv_nmos w=8u l=2u
xload_m foot_out mirror avss avss sg13_hv_nmos w=8u l=2u

* second-stage drive
* Short and narrow: gate load on the first node limits the phase margin more
* than the lost gain.
xdrive out first avss avss sg13_hv_nmos w=20u l=0.5u ng=2

* second-stage source, 12 uA
* Covers the 2.7 uA drawn by the gm2 string at 1.7 V.
xsource_1 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_2 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_3 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_4 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_5 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_6 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_7 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_8 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_9 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_10 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_11 out ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_12 out ib avdd avdd sg13_hv_pmos w=2u l=2u

* Miller compensation, 0.43 pF
* Cc/gm1 sets the lag at 1 MHz that the lead cancels: 14.9 ns at tt.
* Nulling resistor, 44 kOhm of rhigh: its zero lifts the crossover, falls at ss_cold where gm1
* is least and rises at ff_hot where the output pole sets the margin (11.4, 15.7 and 22.6 MHz;
* 52 kOhm of rppd gave 8.3, 15.4 and 29.9 MHz, 60.7 deg at ff_hot).
xzero first zero avss rhigh w=0.5u l=16u b=0
xcomp zero out cap_cmim w=17u l=17u

.ends ns_buf
