* devv test: one hv NMOS at the top, four nets
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
