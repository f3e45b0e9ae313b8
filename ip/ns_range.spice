* ns_range: range pin buffer

.subckt ns_range avdd avss range rn rp
* static pin, minimum hv inverters
xmp_rn rn range avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_rn rn range avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp_rp rp rn avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_rp rp rn avss avss sg13_hv_nmos w=0.6u l=0.45u
.ends ns_range
