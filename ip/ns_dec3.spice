* ns_dec3: 3-to-8 decoder
* written by scripts/gen_dec3.py

.subckt ns_dec3 avdd avss a2 a1 a0 y0 y1 y2 y3 y4 y5 y6 y7 yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7

* input buffers, true and complement
* Static pins only, so minimum hv devices; the two stages keep pin capacitance off the decode lines.
xmp_a2n a2n a2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_a2n a2n a2 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp_a2p a2p a2n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_a2p a2p a2n avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp_a1n a1n a1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_a1n a1n a1 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp_a1p a1p a1n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_a1p a1p a1n avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp_a0n a0n a0 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_a0n a0n a0 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp_a0p a0p a0n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn_a0p a0p a0n avss avss sg13_hv_nmos w=0.6u l=0.45u

* one NAND3 and one inverter per output
* Series NMOS at 1.2u so the stack pulls down as hard as a single pull-up.
xmp0a yb0 a2n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp0b yb0 a1n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp0c yb0 a0n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn0a yb0 a2n s0a avss sg13_hv_nmos w=1.2u l=0.45u
xmn0b s0a a1n s0b avss sg13_hv_nmos w=1.2u l=0.45u
xmn0c s0b a0n avss avss sg13_hv_nmos w=1.2u l=0.45u
xmp0y y0 yb0 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn0y y0 yb0 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp1a yb1 a2n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp1b yb1 a1n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp1c yb1 a0p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn1a yb1 a2n s1a avss sg13_hv_nmos w=1.2u l=0.45u
xmn1b s1a a1n s1b avss sg13_hv_nmos w=1.2u l=0.45u
xmn1c s1b a0p avss avss sg13_hv_nmos w=1.2u l=0.45u
xmp1y y1 yb1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn1y y1 yb1 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp2a yb2 a2n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp2b yb2 a1p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp2c yb2 a0n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn2a yb2 a2n s2a avss sg13_hv_nmos w=1.2u l=0.45u
xmn2b s2a a1p s2b avss sg13_hv_nmos w=1.2u l=0.45u
xmn2c s2b a0n avss avss sg13_hv_nmos w=1.2u l=0.45u
xmp2y y2 yb2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn2y y2 yb2 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp3a yb3 a2n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp3b yb3 a1p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp3c yb3 a0p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn3a yb3 a2n s3a avss sg13_hv_nmos w=1.2u l=0.45u
xmn3b s3a a1p s3b avss sg13_hv_nmos w=1.2u l=0.45u
xmn3c s3b a0p avss avss sg13_hv_nmos w=1.2u l=0.45u
xmp3y y3 yb3 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn3y y3 yb3 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp4a yb4 a2p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp4b yb4 a1n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp4c yb4 a0n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn4a yb4 a2p s4a avss sg13_hv_nmos w=1.2u l=0.45u
xmn4b s4a a1n s4b avss sg13_hv_nmos w=1.2u l=0.45u
xmn4c s4b a0n avss avss sg13_hv_nmos w=1.2u l=0.45u
xmp4y y4 yb4 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn4y y4 yb4 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp5a yb5 a2p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp5b yb5 a1n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp5c yb5 a0p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn5a yb5 a2p s5a avss sg13_hv_nmos w=1.2u l=0.45u
xmn5b s5a a1n s5b avss sg13_hv_nmos w=1.2u l=0.45u
xmn5c s5b a0p avss avss sg13_hv_nmos w=1.2u l=0.45u
xmp5y y5 yb5 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn5y y5 yb5 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp6a yb6 a2p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp6b yb6 a1p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp6c yb6 a0n avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn6a yb6 a2p s6a avss sg13_hv_nmos w=1.2u l=0.45u
xmn6b s6a a1p s6b avss sg13_hv_nmos w=1.2u l=0.45u
xmn6c s6b a0n avss avss sg13_hv_nmos w=1.2u l=0.45u
xmp6y y6 yb6 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn6y y6 yb6 avss avss sg13_hv_nmos w=0.6u l=0.45u
xmp7a yb7 a2p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp7b yb7 a1p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmp7c yb7 a0p avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn7a yb7 a2p s7a avss sg13_hv_nmos w=1.2u l=0.45u
xmn7b s7a a1p s7b avss sg13_hv_nmos w=1.2u l=0.45u
xmn7c s7b a0p avss avss sg13_hv_nmos w=1.2u l=0.45u
xmp7y y7 yb7 avdd avdd sg13_hv_pmos w=1u l=0.4u
xmn7y y7 yb7 avss avss sg13_hv_nmos w=0.6u l=0.45u

.ends ns_dec3
