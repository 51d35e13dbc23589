v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout}
L 4 -100 -20 -80 -20 {}
T {in} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=inout}
L 4 -100 0 -80 0 {}
T {vctrl} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.25 0.25 {}
T {@name} -30 45 0 0 0.2 0.2 {}
