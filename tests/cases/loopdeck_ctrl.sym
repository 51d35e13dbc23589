v {xschem version=3.4.4 file_version=1.2}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
B 4 -80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ref dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=lock dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=clrb dir=out}
