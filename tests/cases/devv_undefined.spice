* devv test: a cell that the netlist does not define
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
xother d g mystery
