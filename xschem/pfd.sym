v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -50 80 70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 4 -100 -30 -80 -30 {}
T {vdd} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ref dir=in}
L 4 -100 10 -80 10 {}
T {ref} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=fdiv dir=in}
L 4 -100 30 -80 30 {}
T {fdiv} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=clrb dir=in}
L 4 -100 50 -80 50 {}
T {clrb} -75 44 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=up dir=out}
L 4 80 -30 100 -30 {}
T {up} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=upb dir=out}
L 4 80 -10 100 -10 {}
T {upb} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=dn dir=out}
L 4 80 10 100 10 {}
T {dn} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=dnb dir=out}
L 4 80 30 100 30 {}
T {dnb} 75 24 0 1 0.15 0.15 {}
T {@symname} -30 -70 0 0 0.25 0.25 {}
T {@name} -30 75 0 0 0.2 0.2 {}
