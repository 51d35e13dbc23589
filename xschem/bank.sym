v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -160 80 160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=tp dir=inout}
L 4 -100 -140 -80 -140 {}
T {tp} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=tn dir=inout}
L 4 -100 -120 -80 -120 {}
T {tn} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vctrl dir=in}
L 4 -100 -100 -80 -100 {}
T {vctrl} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vreg dir=inout}
L 4 -100 -80 -80 -80 {}
T {vreg} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {vss} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t6 dir=in}
L 4 -100 -40 -80 -40 {}
T {t6} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t5 dir=in}
L 4 -100 -20 -80 -20 {}
T {t5} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=t4 dir=in}
L 4 -100 0 -80 0 {}
T {t4} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=t3 dir=in}
L 4 -100 20 -80 20 {}
T {t3} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t2 dir=in}
L 4 -100 40 -80 40 {}
T {t2} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t1 dir=in}
L 4 -100 60 -80 60 {}
T {t1} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=t0 dir=in}
L 4 -100 80 -80 80 {}
T {t0} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=b2 dir=in}
L 4 -100 100 -80 100 {}
T {b2} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=b1 dir=in}
L 4 -100 120 -80 120 {}
T {b1} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=b0 dir=in}
L 4 -100 140 -80 140 {}
T {b0} -75 134 0 0 0.15 0.15 {}
T {@symname} -30 -180 0 0 0.25 0.25 {}
T {@name} -30 165 0 0 0.2 0.2 {}
