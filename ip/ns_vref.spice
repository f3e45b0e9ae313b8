* Nanosense gate references and trim
* written by scripts/gen_vref.py

.subckt ns_vref avdd avss ib trim5 trim4 trim3 trim2 trim1 trim0 vga vgb vgc vref vgr

* bias reference
* Unit PMOS 2u/2u at 1 uA, as in the output buffer; ib is sunk by the bias block.
xbias_1 ib ib avdd avdd sg13_hv_pmos w=2u l=2u
xbias_2 ib ib avdd avdd sg13_hv_pmos w=2u l=2u

* NMOS sink reference, 1 uA
* L=4u for mirror accuracy and a low saturation voltage under vref
xsinkref_p sinkref ib avdd avdd sg13_hv_pmos w=2u l=2u
xsinkref_n sinkref sinkref avss avss sg13_hv_nmos w=2u l=4u

* follower target
* Follower node at 8/29 of avdd, 0.910 V at 3.3 V; 29 equal rhigh units, 1 uA.
* Tracking the supply keeps the headroom above the follower node in proportion.
* 10 mV above 0.9 V centres the core node, which sits about 10 mV below vref, in its +-0.1 V window over 3.0 to 3.6 V.
xdivider_1 divider1 avss avss rhigh w=0.5u l=17.5u b=1
xdivider_2 divider2 divider1 avss rhigh w=0.5u l=17.5u b=1
xdivider_3 divider3 divider2 avss rhigh w=0.5u l=17.5u b=1
xdivider_4 divider4 divider3 avss rhigh w=0.5u l=17.5u b=1
xdivider_5 divider5 divider4 avss rhigh w=0.5u l=17.5u b=1
xdivider_6 divider6 divider5 avss rhigh w=0.5u l=17.5u b=1
xdivider_7 divider7 divider6 avss rhigh w=0.5u l=17.5u b=1
xdivider_8 target divider7 avss rhigh w=0.5u l=17.5u b=1
xdivider_9 divider9 target avss rhigh w=0.5u l=17.5u b=1
xdivider_10 divider10 divider9 avss rhigh w=0.5u l=17.5u b=1
xdivider_11 divider11 divider10 avss rhigh w=0.5u l=17.5u b=1
xdivider_12 divider12 divider11 avss rhigh w=0.5u l=17.5u b=1
xdivider_13 divider13 divider12 avss rhigh w=0.5u l=17.5u b=1
xdivider_14 divider14 divider13 avss rhigh w=0.5u l=17.5u b=1
xdivider_15 divider15 divider14 avss rhigh w=0.5u l=17.5u b=1
xdivider_16 divider16 divider15 avss rhigh w=0.5u l=17.5u b=1
xdivider_17 divider17 divider16 avss rhigh w=0.5u l=17.5u b=1
xdivider_18 divider18 divider17 avss rhigh w=0.5u l=17.5u b=1
xdivider_19 divider19 divider18 avss rhigh w=0.5u l=17.5u b=1
xdivider_20 divider20 divider19 avss rhigh w=0.5u l=17.5u b=1
xdivider_21 divider21 divider20 avss rhigh w=0.5u l=17.5u b=1
xdivider_22 divider22 divider21 avss rhigh w=0.5u l=17.5u b=1
xdivider_23 divider23 divider22 avss rhigh w=0.5u l=17.5u b=1
xdivider_24 divider24 divider23 avss rhigh w=0.5u l=17.5u b=1
xdivider_25 divider25 divider24 avss rhigh w=0.5u l=17.5u b=1
xdivider_26 divider26 divider25 avss rhigh w=0.5u l=17.5u b=1
xdivider_27 divider27 divider26 avss rhigh w=0.5u l=17.5u b=1
xdivider_28 divider28 divider27 avss rhigh w=0.5u l=17.5u b=1
xdivider_29 avdd divider28 avss rhigh w=0.5u l=17.5u b=1

* error amplifier tail, 1 uA
xtail tail ib avdd avdd sg13_hv_pmos w=2u l=2u

* input pair
* PMOS pair for the 0.9 V inputs; bulk on the tail lowers Vsg and leaves the tail unit 1.3 V at 3.0 V
xinput_t first target tail tail sg13_hv_pmos w=8u l=2u ng=2
xinput_r mirror replica tail tail sg13_hv_pmos w=8u l=2u ng=2

* first-stage load
* L=4u for gain; the HV NMOS Early voltage is low
xload_d mirror mirror avss avss sg13_hv_nmos w=2u l=4u
xload_m first mirror avss avss sg13_hv_nmos w=2u l=4u

* second-stage drive
* Sinks what the string leaves of the 4 uA source, about 2.5 uA at tt; short L for gm
xdrive tap63 first avss avss sg13_hv_nmos w=10u l=1u

* second-stage source, 4 uA
* Four units: at ss_cold the bias is 0.52 of tt's and the string takes 1.3 uA, so the drive
* keeps about 0.8 uA
xsource_1 tap63 ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_2 tap63 ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_3 tap63 ib avdd avdd sg13_hv_pmos w=2u l=2u
xsource_4 tap63 ib avdd avdd sg13_hv_pmos w=2u l=2u

* Miller compensation
* 1 pF puts the loop crossing near 0.9 MHz; 50 kOhm, above 1/gm of the drive, moves the zero to the left half plane.
xzero first zero avss rppd w=0.5u l=100u b=0
xcomp zero tap63 cap_cmim w=25.8u l=25.8u

* trim string
* Step = vga * Rsegment / R(vga to avss), about vga/1810 = 0.985 mV; 1.44 uA at tt.
* The loop sets the string's current, so the step is a ratio times vga and not a bias current;
* vga, 8/29 avdd plus the replica's Vgs, moves it -2.7 % at ss_cold (3.0 V) and +3.7 % at ff_hot.
* Codes -32..+31 need at least 0.968 mV for +-30 mV, and the limit is 1.0 mV, so the step sits between.
* Segments 2u wide keep the contact share near 5%: contacts do not follow the sheet corners.
xsegment_63 tap63 tap62 avss rppd w=2u l=5u b=0
xsegment_62 tap62 tap61 avss rppd w=2u l=5u b=0
xsegment_61 tap61 tap60 avss rppd w=2u l=5u b=0
xsegment_60 tap60 tap59 avss rppd w=2u l=5u b=0
xsegment_59 tap59 tap58 avss rppd w=2u l=5u b=0
xsegment_58 tap58 tap57 avss rppd w=2u l=5u b=0
xsegment_57 tap57 tap56 avss rppd w=2u l=5u b=0
xsegment_56 tap56 tap55 avss rppd w=2u l=5u b=0
xsegment_55 tap55 tap54 avss rppd w=2u l=5u b=0
xsegment_54 tap54 tap53 avss rppd w=2u l=5u b=0
xsegment_53 tap53 tap52 avss rppd w=2u l=5u b=0
xsegment_52 tap52 tap51 avss rppd w=2u l=5u b=0
xsegment_51 tap51 tap50 avss rppd w=2u l=5u b=0
xsegment_50 tap50 tap49 avss rppd w=2u l=5u b=0
xsegment_49 tap49 tap48 avss rppd w=2u l=5u b=0
xsegment_48 tap48 tap47 avss rppd w=2u l=5u b=0
xsegment_47 tap47 tap46 avss rppd w=2u l=5u b=0
xsegment_46 tap46 tap45 avss rppd w=2u l=5u b=0
xsegment_45 tap45 tap44 avss rppd w=2u l=5u b=0
xsegment_44 tap44 tap43 avss rppd w=2u l=5u b=0
xsegment_43 tap43 tap42 avss rppd w=2u l=5u b=0
xsegment_42 tap42 tap41 avss rppd w=2u l=5u b=0
xsegment_41 tap41 tap40 avss rppd w=2u l=5u b=0
xsegment_40 tap40 tap39 avss rppd w=2u l=5u b=0
xsegment_39 tap39 tap38 avss rppd w=2u l=5u b=0
xsegment_38 tap38 tap37 avss rppd w=2u l=5u b=0
xsegment_37 tap37 tap36 avss rppd w=2u l=5u b=0
xsegment_36 tap36 tap35 avss rppd w=2u l=5u b=0
xsegment_35 tap35 tap34 avss rppd w=2u l=5u b=0
xsegment_34 tap34 tap33 avss rppd w=2u l=5u b=0
xsegment_33 tap33 vga avss rppd w=2u l=5u b=0
xsegment_32 vga tap31 avss rppd w=2u l=5u b=0
xsegment_31 tap31 tap30 avss rppd w=2u l=5u b=0
xsegment_30 tap30 tap29 avss rppd w=2u l=5u b=0
xsegment_29 tap29 tap28 avss rppd w=2u l=5u b=0
xsegment_28 tap28 tap27 avss rppd w=2u l=5u b=0
xsegment_27 tap27 tap26 avss rppd w=2u l=5u b=0
xsegment_26 tap26 tap25 avss rppd w=2u l=5u b=0
xsegment_25 tap25 tap24 avss rppd w=2u l=5u b=0
xsegment_24 tap24 tap23 avss rppd w=2u l=5u b=0
xsegment_23 tap23 tap22 avss rppd w=2u l=5u b=0
xsegment_22 tap22 tap21 avss rppd w=2u l=5u b=0
xsegment_21 tap21 tap20 avss rppd w=2u l=5u b=0
xsegment_20 tap20 tap19 avss rppd w=2u l=5u b=0
xsegment_19 tap19 tap18 avss rppd w=2u l=5u b=0
xsegment_18 tap18 tap17 avss rppd w=2u l=5u b=0
xsegment_17 tap17 tap16 avss rppd w=2u l=5u b=0
xsegment_16 tap16 tap15 avss rppd w=2u l=5u b=0
xsegment_15 tap15 tap14 avss rppd w=2u l=5u b=0
xsegment_14 tap14 tap13 avss rppd w=2u l=5u b=0
xsegment_13 tap13 tap12 avss rppd w=2u l=5u b=0
xsegment_12 tap12 tap11 avss rppd w=2u l=5u b=0
xsegment_11 tap11 tap10 avss rppd w=2u l=5u b=0
xsegment_10 tap10 tap9 avss rppd w=2u l=5u b=0
xsegment_9 tap9 tap8 avss rppd w=2u l=5u b=0
xsegment_8 tap8 tap7 avss rppd w=2u l=5u b=0
xsegment_7 tap7 tap6 avss rppd w=2u l=5u b=0
xsegment_6 tap6 tap5 avss rppd w=2u l=5u b=0
xsegment_5 tap5 tap4 avss rppd w=2u l=5u b=0
xsegment_4 tap4 tap3 avss rppd w=2u l=5u b=0
xsegment_3 tap3 tap2 avss rppd w=2u l=5u b=0
xsegment_2 tap2 tap1 avss rppd w=2u l=5u b=0
xsegment_1 tap1 tap0 avss rppd w=2u l=5u b=0

* string foot
* 1.22 MOhm of rppd in ten folded units, same layer as the segments
xfoot_1 tap0 foot1 avss rppd w=0.5u l=47.4u b=4
xfoot_2 foot1 foot2 avss rppd w=0.5u l=47.4u b=4
xfoot_3 foot2 foot3 avss rppd w=0.5u l=47.4u b=4
xfoot_4 foot3 foot4 avss rppd w=0.5u l=47.4u b=4
xfoot_5 foot4 foot5 avss rppd w=0.5u l=47.4u b=4
xfoot_6 foot5 foot6 avss rppd w=0.5u l=47.4u b=4
xfoot_7 foot6 foot7 avss rppd w=0.5u l=47.4u b=4
xfoot_8 foot7 foot8 avss rppd w=0.5u l=47.4u b=4
xfoot_9 foot8 foot9 avss rppd w=0.5u l=47.4u b=4
xfoot_10 foot9 avss avss rppd w=0.5u l=47.4u b=4

* fixed references
* vgc shares the middle tap; the link only joins the two pins and carries no current.
xlink vga vgc avss rppd w=0.5u l=1u b=0

* tap decoder, trim[2:0]
xtapdec avdd avss trim2 trim1 trim0 tapsel0 tapsel1 tapsel2 tapsel3 tapsel4 tapsel5 tapsel6 tapsel7 tapselb0 tapselb1 tapselb2 tapselb3 tapselb4 tapselb5 tapselb6 tapselb7 ns_dec3

* group decoder, trim[5:3]
xgroupdec avdd avss trim5 trim4 trim3 groupsel0 groupsel1 groupsel2 groupsel3 groupsel4 groupsel5 groupsel6 groupsel7 groupselb0 groupselb1 groupselb2 groupselb3 groupselb4 groupselb5 groupselb6 groupselb7 ns_dec3

* tap switches
* Minimum transmission gates; no DC current flows, so only leakage matters
* The PMOS carries the 1.8 V taps; the NMOS half is nearly off there.
xtapn_0 tap0 tapsel0 group0 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_0 tap0 tapselb0 group0 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_1 tap1 tapsel1 group0 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_1 tap1 tapselb1 group0 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_2 tap2 tapsel2 group0 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_2 tap2 tapselb2 group0 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_3 tap3 tapsel3 group0 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_3 tap3 tapselb3 group0 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_4 tap4 tapsel4 group0 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_4 tap4 tapselb4 group0 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_5 tap5 tapsel5 group0 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_5 tap5 tapselb5 group0 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_6 tap6 tapsel6 group0 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_6 tap6 tapselb6 group0 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_7 tap7 tapsel7 group0 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_7 tap7 tapselb7 group0 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_8 tap8 tapsel0 group1 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_8 tap8 tapselb0 group1 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_9 tap9 tapsel1 group1 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_9 tap9 tapselb1 group1 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_10 tap10 tapsel2 group1 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_10 tap10 tapselb2 group1 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_11 tap11 tapsel3 group1 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_11 tap11 tapselb3 group1 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_12 tap12 tapsel4 group1 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_12 tap12 tapselb4 group1 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_13 tap13 tapsel5 group1 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_13 tap13 tapselb5 group1 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_14 tap14 tapsel6 group1 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_14 tap14 tapselb6 group1 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_15 tap15 tapsel7 group1 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_15 tap15 tapselb7 group1 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_16 tap16 tapsel0 group2 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_16 tap16 tapselb0 group2 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_17 tap17 tapsel1 group2 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_17 tap17 tapselb1 group2 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_18 tap18 tapsel2 group2 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_18 tap18 tapselb2 group2 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_19 tap19 tapsel3 group2 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_19 tap19 tapselb3 group2 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_20 tap20 tapsel4 group2 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_20 tap20 tapselb4 group2 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_21 tap21 tapsel5 group2 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_21 tap21 tapselb5 group2 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_22 tap22 tapsel6 group2 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_22 tap22 tapselb6 group2 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_23 tap23 tapsel7 group2 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_23 tap23 tapselb7 group2 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_24 tap24 tapsel0 group3 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_24 tap24 tapselb0 group3 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_25 tap25 tapsel1 group3 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_25 tap25 tapselb1 group3 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_26 tap26 tapsel2 group3 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_26 tap26 tapselb2 group3 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_27 tap27 tapsel3 group3 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_27 tap27 tapselb3 group3 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_28 tap28 tapsel4 group3 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_28 tap28 tapselb4 group3 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_29 tap29 tapsel5 group3 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_29 tap29 tapselb5 group3 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_30 tap30 tapsel6 group3 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_30 tap30 tapselb6 group3 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_31 tap31 tapsel7 group3 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_31 tap31 tapselb7 group3 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_32 vga tapsel0 group4 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_32 vga tapselb0 group4 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_33 tap33 tapsel1 group4 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_33 tap33 tapselb1 group4 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_34 tap34 tapsel2 group4 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_34 tap34 tapselb2 group4 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_35 tap35 tapsel3 group4 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_35 tap35 tapselb3 group4 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_36 tap36 tapsel4 group4 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_36 tap36 tapselb4 group4 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_37 tap37 tapsel5 group4 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_37 tap37 tapselb5 group4 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_38 tap38 tapsel6 group4 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_38 tap38 tapselb6 group4 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_39 tap39 tapsel7 group4 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_39 tap39 tapselb7 group4 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_40 tap40 tapsel0 group5 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_40 tap40 tapselb0 group5 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_41 tap41 tapsel1 group5 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_41 tap41 tapselb1 group5 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_42 tap42 tapsel2 group5 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_42 tap42 tapselb2 group5 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_43 tap43 tapsel3 group5 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_43 tap43 tapselb3 group5 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_44 tap44 tapsel4 group5 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_44 tap44 tapselb4 group5 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_45 tap45 tapsel5 group5 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_45 tap45 tapselb5 group5 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_46 tap46 tapsel6 group5 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_46 tap46 tapselb6 group5 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_47 tap47 tapsel7 group5 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_47 tap47 tapselb7 group5 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_48 tap48 tapsel0 group6 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_48 tap48 tapselb0 group6 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_49 tap49 tapsel1 group6 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_49 tap49 tapselb1 group6 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_50 tap50 tapsel2 group6 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_50 tap50 tapselb2 group6 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_51 tap51 tapsel3 group6 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_51 tap51 tapselb3 group6 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_52 tap52 tapsel4 group6 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_52 tap52 tapselb4 group6 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_53 tap53 tapsel5 group6 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_53 tap53 tapselb5 group6 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_54 tap54 tapsel6 group6 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_54 tap54 tapselb6 group6 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_55 tap55 tapsel7 group6 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_55 tap55 tapselb7 group6 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_56 tap56 tapsel0 group7 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_56 tap56 tapselb0 group7 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_57 tap57 tapsel1 group7 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_57 tap57 tapselb1 group7 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_58 tap58 tapsel2 group7 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_58 tap58 tapselb2 group7 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_59 tap59 tapsel3 group7 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_59 tap59 tapselb3 group7 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_60 tap60 tapsel4 group7 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_60 tap60 tapselb4 group7 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_61 tap61 tapsel5 group7 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_61 tap61 tapselb5 group7 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_62 tap62 tapsel6 group7 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_62 tap62 tapselb6 group7 avdd sg13_hv_pmos w=1u l=0.4u
xtapn_63 tap63 tapsel7 group7 avss sg13_hv_nmos w=0.6u l=0.45u
xtapp_63 tap63 tapselb7 group7 avdd sg13_hv_pmos w=1u l=0.4u

* group switches
xgroupn_0 group0 groupsel0 vgb avss sg13_hv_nmos w=0.6u l=0.45u
xgroupp_0 group0 groupselb0 vgb avdd sg13_hv_pmos w=1u l=0.4u
xgroupn_1 group1 groupsel1 vgb avss sg13_hv_nmos w=0.6u l=0.45u
xgroupp_1 group1 groupselb1 vgb avdd sg13_hv_pmos w=1u l=0.4u
xgroupn_2 group2 groupsel2 vgb avss sg13_hv_nmos w=0.6u l=0.45u
xgroupp_2 group2 groupselb2 vgb avdd sg13_hv_pmos w=1u l=0.4u
xgroupn_3 group3 groupsel3 vgb avss sg13_hv_nmos w=0.6u l=0.45u
xgroupp_3 group3 groupselb3 vgb avdd sg13_hv_pmos w=1u l=0.4u
xgroupn_4 group4 groupsel4 vgb avss sg13_hv_nmos w=0.6u l=0.45u
xgroupp_4 group4 groupselb4 vgb avdd sg13_hv_pmos w=1u l=0.4u
xgroupn_5 group5 groupsel5 vgb avss sg13_hv_nmos w=0.6u l=0.45u
xgroupp_5 group5 groupselb5 vgb avdd sg13_hv_pmos w=1u l=0.4u
xgroupn_6 group6 groupsel6 vgb avss sg13_hv_nmos w=0.6u l=0.45u
xgroupp_6 group6 groupselb6 vgb avdd sg13_hv_pmos w=1u l=0.4u
xgroupn_7 group7 groupsel7 vgb avss sg13_hv_nmos w=0.6u l=0.45u
xgroupp_7 group7 groupselb7 vgb avdd sg13_hv_pmos w=1u l=0.4u

* loop replica, 1 uA
* Same density as the core follower (0.5 uA/um at L=1u); the loop holds its source at the target.
* Its gate is the port vgr, which the top ties to vga: a stability bench opens the loop there.
xreplica avdd vgr replica avss sg13_hv_nmos w=2u l=1u
xreplica_sink replica sinkref avss avss sg13_hv_nmos w=2u l=4u

* vref follower, 2 uA
* Two replica fingers at the same density; outside the loop so a load on vref cannot move vga
* The 2u fingers sit about 10 mV lower in Vgs than the 10u fingers of the core follower, so vref reads that much above it.
* Its gate sees vga through a 30 kHz low-pass: the followers' M1 gates couple the swing of the X
* nodes into vga at MHz, and vref passed it on into vsense - vsref (12 % of v(vc) at 1 MHz, ss_cold, range 1).
* 1 MOhm of rhigh and 5 pF; no current flows in it, so vref keeps its level.
xfilt_r vga vgf avss rhigh w=0.5u l=367.6u b=0
xfilt_c vgf avss cap_cmim w=57.7u l=57.7u
xfollow avdd vgf vref avss sg13_hv_nmos w=4u l=1u ng=2
xfollow_sink_1 vref sinkref avss avss sg13_hv_nmos w=2u l=4u
xfollow_sink_2 vref sinkref avss avss sg13_hv_nmos w=2u l=4u

.ends ns_vref
