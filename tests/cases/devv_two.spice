* devv test: a cell with a nested cell, and a passive that carries no MOS
.subckt pair a b c
xlow a b c c sg13_hv_nmos w=1u l=0.45u
xnest b m inner
xr a m 0 rhigh w=0.5u l=10u
.ends pair
.subckt inner p q
xhigh p q 0 p sg13_hv_pmos w=1u l=1u
.ends inner
xtop n1 n2 n3 pair
