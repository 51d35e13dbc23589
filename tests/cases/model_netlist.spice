* a netlist with none of the characterised blocks
.subckt filt in vctrl vss
r1 in vctrl 5k
c1 vctrl vss 1p
.ends filt
