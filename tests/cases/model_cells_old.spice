* a detector cell without the clear port
.subckt pfd vdd vss ref fdiv
+ up upb dn dnb
m1 up ref vss vss nmos w=1u l=0.15u
.ends pfd
.subckt filt in vctrl vss
r1 in vctrl 5k
.ends filt
