v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 4 -100 -30 -80 -30 {}
T {vdd} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ip dir=in}
L 4 -100 10 -80 10 {}
T {ip} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=in dir=in}
L 4 -100 30 -80 30 {}
T {in} -75 24 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ck dir=out}
L 4 80 -30 100 -30 {}
T {ck} 75 -36 0 1 0.15 0.15 {}
T {@symname} -30 -70 0 0 0.25 0.25 {}
T {@name} -30 55 0 0 0.2 0.2 {}
