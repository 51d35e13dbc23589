* The cells of this bench
.subckt bank tp tn vctrl vreg vss t6 t5 t4 t3 t2 t1 t0 b2 b1 b0
.ends
