* the cells of the transistor settling run, ports only
.subckt pfd vdd vss ref fdiv clrb up upb dn dnb
r1 up vss 1k
.ends pfd
.subckt pump vdd vss vref up upb dn dnb icp2 icp1 icp0 hold
+ out vlo vhi
r1 out vss 1k
.ends pump
.subckt filt in vctrl vss
r1 in vctrl 5k
.ends filt
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
r1 A X 1k
.ends sky130_fd_sc_hd__buf_2
