* the cells of the bandwidth bench, ports only
.subckt ldo vdd vss vref en vreg nbias
.ends ldo
.subckt vco vreg vss vctrl tp tn
.ends vco
.subckt bank tp tn vctrl vreg vss t6 t5 t4 t3 t2 t1 t0 b2 b1 b0
.ends bank
.subckt coil tp tn ct
.ends coil
.subckt div2 vreg vss nbias ckp ckn ip in qp qn
.ends div2
.subckt buf vdd vss nbias ip in qp qn lo_ip lo_in lo_qp lo_qn
.ends buf
.subckt c2c vdd vss ip in ck
.ends c2c
.subckt pump vdd vss vref up upb dn dnb icp2 icp1 icp0 hold out vlo vhi
.ends pump
.subckt filt in vctrl vss
.ends filt
