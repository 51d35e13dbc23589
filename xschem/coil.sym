v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tp dir=inout}
L 4 -100 -20 -80 -20 {}
T {tp} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tn dir=inout}
L 4 -100 0 -80 0 {}
T {tn} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ct dir=inout}
L 4 -100 20 -80 20 {}
T {ct} -75 14 0 0 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.25 0.25 {}
T {@name} -30 45 0 0 0.2 0.2 {}
