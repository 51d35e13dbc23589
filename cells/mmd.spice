* mmd: TSPC 4/5 prescaler with 4-bit program and 2-bit swallow counters, fdiv every 4m + a clocks
.subckt mmd vdd vss ck rstb m3 m2 m1 m0 a1 a0 fdiv

* The counters load m and a on the prescaler edge that raises fdiv, so a value that is
* set after fdiv rises (and settles before the next rise) applies to the period that
* begins at the next fdiv rise, a latency of one fdiv period. After rstb rises, the first
* ck rising edge raises fdiv, with the same ck-to-fdiv delay as every later edge, and that
* first period takes its length from m and a as they stand then.

* Reset inverter
xrstn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: drives two reset devices
xrstp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet for equal edges

* Prescaler flop 1, q1 = not(q2 or q3 and mc)
xf1a f1_u q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: the 3-high pull-up rises within half a ck period at ss_m40
xf1b f1_v q3 f1_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: as f1a
xf1m f1_v mc f1_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: as f1a
xf1c f1_x ck f1_v vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: next to x, so x takes no charge from the stack while ck is high
xf1d f1_x q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: clears x on q2 alone
xf1e f1_x q3 f1_w vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 2-high, only needs to clear x within a ck period
xf1f f1_w mc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as f1e
xf1yp f1_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: evaluates early in the ck high phase
xf1yn f1_y f1_x f1_h vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: evaluates early in the ck high phase
xf1yc f1_h ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: evaluates early in the ck high phase
xf1qp q1 f1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: evaluates early in the ck high phase
xf1qc q1 ck f1_k vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7 um: next to q, so q keeps its charge while the clock is low
xf1qn f1_k f1_y vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7 um: weaker than the y stack, which keeps the q glitch small

* Prescaler flop 2, q2 = q1 held low by reset
xf2a f2_u q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: same pull-up strength as flop 1
xf2b f2_u rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: reset branch, sized as f2a
xf2c f2_x ck f2_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: next to x, as in flop 1
xf2d f2_x q1 f2_w vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 2-high, as f1e
xf2e f2_w rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as f2d
xf2yp f2_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as flop 1
xf2yn f2_y f2_x f2_h vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as flop 1
xf2yc f2_h ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as flop 1
xf2qp q2b f2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as flop 1
xf2qc q2b ck f2_k vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7 um: next to q, so q keeps its charge while the clock is low
xf2qn f2_k f2_y vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7 um: weaker than the y stack, which keeps the q glitch small

* Prescaler flop 3, q3 = q2
xf3a f3_u q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: same pull-up strength as flop 1
xf3c f3_x ck f3_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: next to x, as in flop 1
xf3d f3_x q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: same pull-down as flop 1
xf3yp f3_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as flop 1
xf3yn f3_y f3_x f3_h vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as flop 1
xf3yc f3_h ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as flop 1
xf3qp q3 f3_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: as flop 1
xf3qc q3 ck f3_k vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7 um: next to q, so q keeps its charge while the clock is low
xf3qn f3_k f3_y vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7 um: weaker than the y stack, which keeps the q glitch small

* Prescaler output
xq2n q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: drives flop 1 and the counter clock buffer
xq2p q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 2x the nfet
xpb1n pre_b q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: taper of 2 into pb2
xpb1p pre_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 2x the nfet
xpb2n pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 21 clock gates and the wire
xpb2p pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: 2x the nfet

* Program counter bit 0, loads m0 at the terminal count
xc0a c0_v term vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc0b c0_v m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc0d c0_u pb0 c0_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc0c c0_x pre c0_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: next to x, as in the prescaler
xc0e c0_x term c0_w vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc0f c0_w m0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc0g c0_x pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc0yp c0_y pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc0yn c0_y c0_x c0_h vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc0yc c0_h pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc0qp pb0 c0_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc0qc pb0 pre c0_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: next to q, so q keeps its charge while the clock is low
xc0qn c0_k c0_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: weaker than the y stack, which keeps the q glitch small

* Program counter bit 1
xc1a c1_v term vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc1b c1_v m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc1d c1_t p1 c1_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc1e c1_t p0 c1_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc1f c1_u pb1 c1_t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc1g c1_u pb0 c1_t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc1c c1_x pre c1_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: next to x, as in the prescaler
xc1h c1_x term c1_w1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1i c1_w1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1j c1_x p1 c1_w2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1k c1_w2 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1l c1_x pb1 c1_w3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1m c1_w3 pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1yp c1_y pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1yn c1_y c1_x c1_h vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1yc c1_h pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc1qp pb1 c1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc1qc pb1 pre c1_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: next to q, so q keeps its charge while the clock is low
xc1qn c1_k c1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: weaker than the y stack, which keeps the q glitch small

* Program counter bit 2
xc2a c2_v term vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc2b c2_v m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc2d c2_t p2 c2_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc2e c2_t borrow2b c2_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc2f c2_u pb2 c2_t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc2g c2_u borrow2 c2_t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc2c c2_x pre c2_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: next to x, as in the prescaler
xc2h c2_x term c2_w1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2i c2_w1 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2j c2_x p2 c2_w2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2k c2_w2 borrow2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2l c2_x pb2 c2_w3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2m c2_w3 borrow2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2yp c2_y pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2yn c2_y c2_x c2_h vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2yc c2_h pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc2qp pb2 c2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc2qc pb2 pre c2_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: next to q, so q keeps its charge while the clock is low
xc2qn c2_k c2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: weaker than the y stack, which keeps the q glitch small

* Program counter bit 3
xc3a c3_v term vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc3b c3_v m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc3d c3_t p3 c3_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc3e c3_t borrow3b c3_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc3f c3_u pb3 c3_t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc3g c3_u borrow3 c3_t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc3c c3_x pre c3_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: next to x, as in the prescaler
xc3h c3_x term c3_w1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3i c3_w1 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3j c3_x p3 c3_w2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3k c3_w2 borrow3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3l c3_x pb3 c3_w3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3m c3_w3 borrow3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3yp c3_y pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3yn c3_y c3_x c3_h vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3yc c3_h pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xc3qp pb3 c3_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xc3qc pb3 pre c3_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: next to q, so q keeps its charge while the clock is low
xc3qn c3_k c3_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: weaker than the y stack, which keeps the q glitch small

* Swallow counter bit 0
xs0a s0_v term vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs0b s0_v a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs0d s0_u s1 s0_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs0e s0_u sb0 s0_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs0c s0_x pre s0_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: next to x, as in the prescaler
xs0h s0_x term s0_w1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs0i s0_w1 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs0j s0_x s1 s0_w2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs0k s0_w2 sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs0yp s0_y pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs0yn s0_y s0_x s0_h vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs0yc s0_h pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs0qp sb0 s0_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs0qc sb0 pre s0_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: next to q, so q keeps its charge while the clock is low
xs0qn s0_k s0_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: weaker than the y stack, which keeps the q glitch small

* Swallow counter bit 1
xs1a s1_v term vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs1b s1_v a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs1d s1_u s1 s1_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs1e s1_u s0 s1_v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs1c s1_x pre s1_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: next to x, as in the prescaler
xs1h s1_x term s1_w1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs1i s1_w1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs1j s1_x s1 s1_w2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs1k s1_w2 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs1yp s1_y pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs1yn s1_y s1_x s1_h vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs1yc s1_h pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xs1qp sb1 s1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xs1qc sb1 pre s1_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: next to q, so q keeps its charge while the clock is low
xs1qn s1_k s1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: weaker than the y stack, which keeps the q glitch small

* Output flop, fdiv = term
xfda fd_u termb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xfdc fd_x pre fd_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: next to x, as in the prescaler
xfdd fd_x termb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xfdyp fd_y pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xfdyn fd_y fd_x fd_h vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xfdyc fd_h pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the counters run at ck / 4
xfdqp fds fd_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the counters run at ck / 4
xfdqc fds pre fd_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: next to q, so q keeps its charge while the clock is low
xfdqn fd_k fd_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: weaker than the y stack, which keeps the q glitch small

* Counter reset
xr0 pb0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: holds pb0 low while pre is stopped low
xr1 pb1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: holds pb1 high while pre is stopped low
xr2 pb2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: holds pb2 high while pre is stopped low
xr3 pb3 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: holds pb3 high while pre is stopped low
xr4 sb0 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: holds sb0 high while pre is stopped low
xr5 sb1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: holds sb1 high while pre is stopped low
xr6 fds rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: holds fdiv low while pre is stopped low

* Counter outputs
xip0n p0 pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: a few gates
xip0p p0 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet
xip1n p1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: a few gates
xip1p p1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet
xip2n p2 pb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: a few gates
xip2p p2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet
xip3n p3 pb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: a few gates
xip3p p3 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet
xis0n s0 sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: a few gates
xis0p s0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet
xis1n s1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: a few gates
xis1p s1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet

* Terminal count, p = 1
xt0 term pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xt1 term p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xt2 term p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xt3 term p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xt4 term_a pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 4-high pull-up
xt5 term_b p1 term_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 4-high pull-up
xt6 term_c p2 term_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 4-high pull-up
xt7 term p3 term_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 4-high pull-up
xt8n termb term vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: one gate
xt8p termb term vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet

* Borrows
xb0 borrow2 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xb1 borrow2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xb2 b2_a p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 2-high pull-up
xb3 borrow2 p1 b2_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 2-high pull-up
xb4n borrow2b borrow2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: one gate
xb4p borrow2b borrow2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet
xb5 borrow3 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xb6 borrow3 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xb7 borrow3 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: static, settles within a counter period
xb8 b3_a p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: 3-high pull-up
xb9 b3_b p1 b3_a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: 3-high pull-up
xb10 borrow3 p2 b3_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: 3-high pull-up
xb11n borrow3b borrow3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um: one gate
xb11p borrow3b borrow3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2x the nfet

* Modulus control, divide by 5 while s is not 0
xmc1 mc sb0 mc_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2-high pull-down, mc must settle within 3 ck periods
xmc2 mc_a sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: 2-high pull-down, mc must settle within 3 ck periods
xmc3 mc sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: static, settles within a counter period
xmc4 mc sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: static, settles within a counter period

* Output driver
xo1n fdb fds vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: small load on the dynamic node
xo1p fdb fds vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 2x the nfet
xo2n fdiv fdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: drives a buf_2 and the detector gates with sharp edges
xo2p fdiv fdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: 2x the nfet

* Wire estimates
cwck ck vss 4f $ wire estimate: clock to the three prescaler flops
cwpre pre vss 10f $ wire estimate: counter clock across seven flops
cwfdiv fdiv vss 10f $ wire estimate: route to the detector and the logic
.ends mmd
