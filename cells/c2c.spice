* c2c: AC-coupled self-biased converter from div2's I output to the 1.8 V divider clock
.subckt c2c vdd vss ip in ck

* Input coupling
xcca ip xa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: 10x the first inverter's input, keeps 90 % of the swing
xccb in xb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches xcca

* Self-biased first stages
xrfa xa ya vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm: biases xa at the trip point, high-pass near 60 MHz
xrfb xb yb vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches xrfa
xn1a ya xa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt: keeps gain at ss_m40, where a standard nfet sits near threshold
xp1a ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 4x the lvt nfet: trip point near mid rail, about 60 uA class A
xn1b yb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xn1a
xp1b yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matches xp1a

* Gain stages
xn2a za ya vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the first stage, so its trip point is the bias of ya
xp2a za ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the first stage
xn2b zb yb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xn2a
xp2b zb yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matches xp2a

* Edge squaring
xn3a wa za vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the output stage
xp3a wa za vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the output stage
xn3b wb zb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xn3a
xp3b wb zb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matches xp3a

* Cross-coupled pair
* A single-ended path would cross at the mean of ip, which sits off the differential zero
* because div2 pulls down faster than it pulls up. Tying the two paths here puts ck's edges
* at the differential zero. The pair acts on full-swing nodes to avoid latching the weak early stages.
xnxa wb wa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the edge stage: aligns the paths without latching them
xpxa wb wa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the edge stage
xnxb wa wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xnxa
xpxb wa wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xpxa

* Output driver
xn4 ck wa vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x: drives about 30 fF of divider clock gates
xp4 ck wa vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=7.88 $ 2x: drives about 30 fF of divider clock gates
xn4b ckb wb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matches xn4, keeps wb loaded like wa
xp4b ckb wb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=7.88 $ matches xp4

* Wire estimates
cwck ck vss 5f $ wire estimate: route to the divider
.ends c2c
