v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vreg dir=inout}
L 4 -100 -40 -80 -40 {}
T {vreg} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {vss} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in}
L 4 -100 0 -80 0 {}
T {nbias} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ckp dir=in}
L 4 -100 20 -80 20 {}
T {ckp} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ckn dir=in}
L 4 -100 40 -80 40 {}
T {ckn} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ip dir=out}
L 4 80 -40 100 -40 {}
T {ip} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=in dir=out}
L 4 80 -20 100 -20 {}
T {in} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=qp dir=out}
L 4 80 0 100 0 {}
T {qp} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=qn dir=out}
L 4 80 20 100 20 {}
T {qn} 75 14 0 1 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
