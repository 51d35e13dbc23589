v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -240 80 280 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=vdd dir=inout}
L 4 -100 -220 -80 -220 {}
T {vdd} -75 -226 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=vss dir=inout}
L 4 -100 -200 -80 -200 {}
T {vss} -75 -206 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=ref dir=in}
L 4 -100 -180 -80 -180 {}
T {ref} -75 -186 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=fdiv dir=in}
L 4 -100 -160 -80 -160 {}
T {fdiv} -75 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=rst_n dir=in}
L 4 -100 -140 -80 -140 {}
T {rst_n} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=sclk dir=in}
L 4 -100 -120 -80 -120 {}
T {sclk} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=sen dir=in}
L 4 -100 -100 -80 -100 {}
T {sen} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sdi dir=in}
L 4 -100 -80 -80 -80 {}
T {sdi} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=preset dir=in}
L 4 -100 -60 -80 -60 {}
T {preset} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vlo dir=in}
L 4 -100 -40 -80 -40 {}
T {vlo} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vhi dir=in}
L 4 -100 -20 -80 -20 {}
T {vhi} -75 -26 0 0 0.15 0.15 {}
B 5 97.5 -222.5 102.5 -217.5 {name=sdo dir=out}
L 4 80 -220 100 -220 {}
T {sdo} 75 -226 0 1 0.15 0.15 {}
B 5 97.5 -202.5 102.5 -197.5 {name=lock dir=out}
L 4 80 -200 100 -200 {}
T {lock} 75 -206 0 1 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=en dir=out}
L 4 80 -180 100 -180 {}
T {en} 75 -186 0 1 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=rstb dir=out}
L 4 80 -160 100 -160 {}
T {rstb} 75 -166 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=hold dir=out}
L 4 80 -140 100 -140 {}
T {hold} 75 -146 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=clrb dir=out}
L 4 80 -120 100 -120 {}
T {clrb} 75 -126 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=m3 dir=out}
L 4 80 -100 100 -100 {}
T {m3} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=m2 dir=out}
L 4 80 -80 100 -80 {}
T {m2} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=m1 dir=out}
L 4 80 -60 100 -60 {}
T {m1} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=m0 dir=out}
L 4 80 -40 100 -40 {}
T {m0} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=a1 dir=out}
L 4 80 -20 100 -20 {}
T {a1} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=a0 dir=out}
L 4 80 0 100 0 {}
T {a0} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=t6 dir=out}
L 4 80 20 100 20 {}
T {t6} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=t5 dir=out}
L 4 80 40 100 40 {}
T {t5} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=t4 dir=out}
L 4 80 60 100 60 {}
T {t4} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=t3 dir=out}
L 4 80 80 100 80 {}
T {t3} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=t2 dir=out}
L 4 80 100 100 100 {}
T {t2} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=t1 dir=out}
L 4 80 120 100 120 {}
T {t1} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=t0 dir=out}
L 4 80 140 100 140 {}
T {t0} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=b2 dir=out}
L 4 80 160 100 160 {}
T {b2} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=b1 dir=out}
L 4 80 180 100 180 {}
T {b1} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=b0 dir=out}
L 4 80 200 100 200 {}
T {b0} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=icp2 dir=out}
L 4 80 220 100 220 {}
T {icp2} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=icp1 dir=out}
L 4 80 240 100 240 {}
T {icp1} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=icp0 dir=out}
L 4 80 260 100 260 {}
T {icp0} 75 254 0 1 0.15 0.15 {}
T {@symname} -30 -260 0 0 0.25 0.25 {}
T {@name} -30 285 0 0 0.2 0.2 {}
