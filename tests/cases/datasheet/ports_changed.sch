v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {skilo top level} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=ref}
C {opin.sym} -400 -480 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=sclk}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=sen}
C {ipin.sym} -400 -390 0 0 {name=p7 lab=sdi}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=preset}
C {opin.sym} -400 -330 0 0 {name=p9 lab=sdo}
C {opin.sym} -400 -300 0 0 {name=p10 lab=lock}
C {opin.sym} -400 -270 0 0 {name=p11 lab=lo_ip}
C {opin.sym} -400 -240 0 0 {name=p12 lab=lo_in}
C {opin.sym} -400 -210 0 0 {name=p13 lab=lo_qp}
