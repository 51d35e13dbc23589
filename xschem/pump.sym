v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -130 80 130 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vdd dir=inout}
L 4 -100 -110 -80 -110 {}
T {vdd} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
L 4 -100 -90 -80 -90 {}
T {vss} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vref dir=in}
L 4 -100 -70 -80 -70 {}
T {vref} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=up dir=in}
L 4 -100 -50 -80 -50 {}
T {up} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=upb dir=in}
L 4 -100 -30 -80 -30 {}
T {upb} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=dn dir=in}
L 4 -100 -10 -80 -10 {}
T {dn} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=dnb dir=in}
L 4 -100 10 -80 10 {}
T {dnb} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=icp2 dir=in}
L 4 -100 30 -80 30 {}
T {icp2} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=icp1 dir=in}
L 4 -100 50 -80 50 {}
T {icp1} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=icp0 dir=in}
L 4 -100 70 -80 70 {}
T {icp0} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=hold dir=in}
L 4 -100 90 -80 90 {}
T {hold} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=out dir=inout}
L 4 -100 110 -80 110 {}
T {out} -75 104 0 0 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=vlo dir=out}
L 4 80 -110 100 -110 {}
T {vlo} 75 -116 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vhi dir=out}
L 4 80 -90 100 -90 {}
T {vhi} 75 -96 0 1 0.15 0.15 {}
T {@symname} -30 -150 0 0 0.25 0.25 {}
T {@name} -30 135 0 0 0.2 0.2 {}
