* devv test: a cell given fewer nodes than it has ports
.subckt pair a b c
xlow a b c c sg13_hv_nmos w=1u l=0.45u
.ends pair
xtop n1 n2 pair
