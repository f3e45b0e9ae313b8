* ns_shift: gate-line shifter of string A's selector

.subckt ns_shift avdd wl sel selb out
* PMOS pull-ups four times the cross-coupled pair's strength, so a code change flips it
xp1 out selb avdd avdd sg13_hv_pmos w=2u l=0.45u
xp2 outb sel avdd avdd sg13_hv_pmos w=2u l=0.45u
* in the isolated well; w/l of 1 still slews a gate line at several V/ns behind wl
xn1 out outb wl wl sg13_hv_nmos w=0.6u l=0.6u
xn2 outb out wl wl sg13_hv_nmos w=0.6u l=0.6u
.ends ns_shift
