* buf: CML I/Q buffers on vdd into the mixer's 200 fF
.subckt buf vdd vss nbias ip in qp qn lo_ip lo_in lo_qp lo_qn

* I buffer
xtaili ti nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=125 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 125 x 20 uA: 2.5 mA, 0.5 V swing on 200 ohm
xinip lo_in ip ti vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt, 20 um: full switching on 0.45 V and the tail above 0.3 V
xinin lo_ip in ti vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xinip
xloip vdd lo_ip vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ 200 ohm: 0.5 V swing, output pole near 3.5 GHz with 200 fF
xloin vdd lo_in vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ matches xloip

* Q buffer
xtailq tq nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=125 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xtaili
xinqp lo_qn qp tq vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as xinip
xinqn lo_qp qn tq vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as xinip
xloqp vdd lo_qp vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ same as xloip
xloqn vdd lo_qn vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ same as xloip

* Wire estimates
cwlip lo_ip vss 10f $ wire estimate: route to the mixer
cwlin lo_in vss 10f $ wire estimate: route to the mixer
cwlqp lo_qp vss 10f $ wire estimate: route to the mixer
cwlqn lo_qn vss 10f $ wire estimate: route to the mixer
.ends buf
