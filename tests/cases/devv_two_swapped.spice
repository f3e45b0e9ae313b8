* devv test: devv_two.spice with its devices in the other order
.subckt inner p q
xhigh p q 0 p sg13_hv_pmos w=1u l=1u
.ends inner
.subckt pair a b c
xr a m 0 rhigh w=0.5u l=10u
xnest b m inner
xlow a b c c sg13_hv_nmos w=1u l=0.45u
.ends pair
xtop n1 n2 n3 pair
