v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
L 4 -100 -90 -80 -90 {}
T {vdd} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
L 4 -100 -70 -80 -70 {}
T {vss} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ck dir=in}
L 4 -100 -50 -80 -50 {}
T {ck} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rstb dir=in}
L 4 -100 -30 -80 -30 {}
T {rstb} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=m3 dir=in}
L 4 -100 -10 -80 -10 {}
T {m3} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=m2 dir=in}
L 4 -100 10 -80 10 {}
T {m2} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=m1 dir=in}
L 4 -100 30 -80 30 {}
T {m1} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=m0 dir=in}
L 4 -100 50 -80 50 {}
T {m0} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=a1 dir=in}
L 4 -100 70 -80 70 {}
T {a1} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=a0 dir=in}
L 4 -100 90 -80 90 {}
T {a0} -75 84 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=fdiv dir=out}
L 4 80 -90 100 -90 {}
T {fdiv} 75 -96 0 1 0.15 0.15 {}
T {@symname} -30 -130 0 0 0.25 0.25 {}
T {@name} -30 115 0 0 0.2 0.2 {}
