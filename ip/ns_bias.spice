* Nanosense bias currents

.subckt ns_bias avdd avss ib_buf ib_core ib_casc ib_vref

* PMOS mirror
* W/L 1 at 1 uA; long L keeps the core's supply sensitivity near 1% from 3.0 to 3.6 V
xpleft ngate pgate avdd avdd sg13_hv_pmos w=4u l=4u
xpright pgate pgate avdd avdd sg13_hv_pmos w=4u l=4u
xpref nbot pgate avdd avdd sg13_hv_pmos w=4u l=4u
xpcascode ncas pgate avdd avdd sg13_hv_pmos w=2u l=4u

* Beta multiplier pair
* eight wide units against one; W/L 5 at 1 uA keeps the pair near weak
* inversion, where the current spreads least over corners
xnnarrow ngate ngate avss avss sg13_hv_nmos w=20u l=4u
xnwide1 pgate ngate nr avss sg13_hv_nmos w=20u l=4u
xnwide2 pgate ngate nr avss sg13_hv_nmos w=20u l=4u
xnwide3 pgate ngate nr avss sg13_hv_nmos w=20u l=4u
xnwide4 pgate ngate nr avss sg13_hv_nmos w=20u l=4u
xnwide5 pgate ngate nr avss sg13_hv_nmos w=20u l=4u
xnwide6 pgate ngate nr avss sg13_hv_nmos w=20u l=4u
xnwide7 pgate ngate nr avss sg13_hv_nmos w=20u l=4u
xnwide8 pgate ngate nr avss sg13_hv_nmos w=20u l=4u

* Source chain
* rhigh alone: I = n UT ln(8)/R near weak inversion, so the buffer's gm goes as 1/R and its
* lag as rhigh times cmim, as the lead's does. 48.6 squares give 1 uA at tt; the current is
* 0.52 of that at ss_cold and 1.97 at ff_hot.
xrhigh nr avss avss rhigh w=1u l=48.6u

* Cascode bias
* W/L 1/32 at 0.5 uA holds the bottom outputs 0.35 V or more above ground
xncasbias ncas ncas avss avss sg13_hv_nmos w=0.5u l=16u

* Output reference
* long bottom devices for matching, short cascodes for headroom
xncasref nbot ncas nref avss sg13_hv_nmos w=4u l=1u
xnbotref nref nbot avss avss sg13_hv_nmos w=2u l=8u

* Outputs
* two reference units each, so each port sinks twice the reference current
xcbuf1 ib_buf ncas sbuf avss sg13_hv_nmos w=4u l=1u
xcbuf2 ib_buf ncas sbuf avss sg13_hv_nmos w=4u l=1u
xbbuf1 sbuf nbot avss avss sg13_hv_nmos w=2u l=8u
xbbuf2 sbuf nbot avss avss sg13_hv_nmos w=2u l=8u
xcota1 ib_core ncas sota avss sg13_hv_nmos w=4u l=1u
xcota2 ib_core ncas sota avss sg13_hv_nmos w=4u l=1u
xbota1 sota nbot avss avss sg13_hv_nmos w=2u l=8u
xbota2 sota nbot avss avss sg13_hv_nmos w=2u l=8u
xccasc1 ib_casc ncas scasc avss sg13_hv_nmos w=4u l=1u
xccasc2 ib_casc ncas scasc avss sg13_hv_nmos w=4u l=1u
xbcasc1 scasc nbot avss avss sg13_hv_nmos w=2u l=8u
xbcasc2 scasc nbot avss avss sg13_hv_nmos w=2u l=8u
xcvref1 ib_vref ncas svref avss sg13_hv_nmos w=4u l=1u
xcvref2 ib_vref ncas svref avss sg13_hv_nmos w=4u l=1u
xbvref1 svref nbot avss avss sg13_hv_nmos w=2u l=8u
xbvref2 svref nbot avss avss sg13_hv_nmos w=2u l=8u

* Start-up
* one long PMOS pull-up, 0.28 to 0.32 uA over the corners. A stack of four left nodes between
* its channels with no junction to hold them; the model's channel charge swung them to -12 V
* as avdd rose, and the start-up bench stopped where they snapped back.
xpstart kick avss avdd avdd sg13_hv_pmos w=0.3u l=100u
* W/L 10 in all sinks twice the pair's current, so once ngate rises it holds kick low; four
* units, so the devices after them keep their mismatch draws
xnsense1 kick ngate avss avss sg13_hv_nmos w=5u l=2u
xnsense2 kick ngate avss avss sg13_hv_nmos w=5u l=2u
xnsense3 kick ngate avss avss sg13_hv_nmos w=5u l=2u
xnsense4 kick ngate avss avss sg13_hv_nmos w=5u l=2u
xnkick pgate kick ngate avss sg13_hv_nmos w=1u l=1u
.ends ns_bias
