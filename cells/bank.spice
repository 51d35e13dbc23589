* Capacitor bank: seven thermometer segments with gain varactors, three binary bits
.subckt bank tp tn vctrl vreg vss t6 t5 t4 t3 t2 t1 t0 b2 b1 b0

* Varactor coupling
XCP tp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 5x the segment varactors at inversion
XCN tn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 5x the segment varactors at inversion

* Varactor gate bias low-pass
XRG vreg gbias vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 93 kohm: with XCG a pole near 0.84 MHz, a decade under the 10 MHz ripple
XCG gbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF: large beside the gates' load, small enough to draw

* Varactor gate bias
XRP gbias gp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm: far above the gate reactance
XRN gbias gn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm: far above the gate reactance

* Park bias divider
XRT vreg park vss sky130_fd_pr__res_high_po w=0.35 l=65 $ park near mid window, 10 uA
XRB park vss vss sky130_fd_pr__res_high_po w=0.35 l=85 $ park near mid window, 10 uA
XCK park vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ quiet at the second harmonic

* Segment 6 capacitors
XCt6P tp a6 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XCt6N tn c6 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XSt6 a6 t6 c6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 ohm on: Q near 35
XDt6P a6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDt6N c6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUt6P a6 t6 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUt6N c6 t6 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Segment 6 gain varactors
XIt6P n6 t6 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ control inverter
XIt6N n6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ control inverter
XGt6N s6 t6 vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XGt6P s6 n6 vctrl vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XHt6N s6 n6 park vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XHt6P s6 t6 park vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XVt6P s6 gp s6 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XVt6N s6 gn s6 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XFt6 s6 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the channel still at the second harmonic

* Segment 5 capacitors
XCt5P tp a5 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XCt5N tn c5 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XSt5 a5 t5 c5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 ohm on: Q near 35
XDt5P a5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDt5N c5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUt5P a5 t5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUt5N c5 t5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Segment 5 gain varactors
XIt5P n5 t5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ control inverter
XIt5N n5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ control inverter
XGt5N s5 t5 vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XGt5P s5 n5 vctrl vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XHt5N s5 n5 park vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XHt5P s5 t5 park vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XVt5P s5 gp s5 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XVt5N s5 gn s5 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XFt5 s5 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the channel still at the second harmonic

* Segment 4 capacitors
XCt4P tp a4 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XCt4N tn c4 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XSt4 a4 t4 c4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 ohm on: Q near 35
XDt4P a4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDt4N c4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUt4P a4 t4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUt4N c4 t4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Segment 4 gain varactors
XIt4P n4 t4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ control inverter
XIt4N n4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ control inverter
XGt4N s4 t4 vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XGt4P s4 n4 vctrl vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XHt4N s4 n4 park vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XHt4P s4 t4 park vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XVt4P s4 gp s4 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XVt4N s4 gn s4 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XFt4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the channel still at the second harmonic

* Segment 3 capacitors
XCt3P tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XCt3N tn c3 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XSt3 a3 t3 c3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 ohm on: Q near 35
XDt3P a3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDt3N c3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUt3P a3 t3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUt3N c3 t3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Segment 3 gain varactors
XIt3P n3 t3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ control inverter
XIt3N n3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ control inverter
XGt3N s3 t3 vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XGt3P s3 n3 vctrl vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XHt3N s3 n3 park vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XHt3P s3 t3 park vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XVt3P s3 gp s3 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XVt3N s3 gn s3 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XFt3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the channel still at the second harmonic

* Segment 2 capacitors
XCt2P tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XCt2N tn c2 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XSt2 a2 t2 c2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 ohm on: Q near 35
XDt2P a2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDt2N c2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUt2P a2 t2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUt2N c2 t2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Segment 2 gain varactors
XIt2P n2 t2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ control inverter
XIt2N n2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ control inverter
XGt2N s2 t2 vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XGt2P s2 n2 vctrl vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XHt2N s2 n2 park vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XHt2P s2 t2 park vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XVt2P s2 gp s2 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XVt2N s2 gn s2 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XFt2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the channel still at the second harmonic

* Segment 1 capacitors
XCt1P tp a1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XCt1N tn c1 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XSt1 a1 t1 c1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 ohm on: Q near 35
XDt1P a1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDt1N c1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUt1P a1 t1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUt1N c1 t1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Segment 1 gain varactors
XIt1P n1 t1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ control inverter
XIt1N n1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ control inverter
XGt1N s1 t1 vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XGt1P s1 n1 vctrl vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XHt1N s1 n1 park vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XHt1P s1 t1 park vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XVt1P s1 gp s1 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XVt1N s1 gn s1 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XFt1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the channel still at the second harmonic

* Segment 0 capacitors
XCt0P tp a0 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XCt0N tn c0 sky130_fd_pr__cap_mim_m3_1 w=6.7 l=13.4 $ 8 units
XSt0 a0 t0 c0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 ohm on: Q near 35
XDt0P a0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDt0N c0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUt0P a0 t0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUt0N c0 t0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Segment 0 gain varactors
XIt0P n0 t0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ control inverter
XIt0N n0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ control inverter
XGt0N s0 t0 vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XGt0P s0 n0 vctrl vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to vctrl
XHt0N s0 n0 park vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XHt0P s0 t0 park vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small: DC path to park
XVt0P s0 gp s0 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XVt0N s0 gn s0 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ 6 % of the base varactor: flat gain as capacitance is added
XFt0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the channel still at the second harmonic

* Binary bit 2
XCb2P tp e2 sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82 $ 4 units, sides 1.8 % long: the fixed plate pulls take a larger share of a small bit
XCb2N tn f2 sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82 $ 4 units, sides 1.8 % long: the fixed plate pulls take a larger share of a small bit
XSb2 e2 b2 f2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the capacitor
XDb2P e2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDb2N f2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUb2P e2 b2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUb2N f2 b2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Binary bit 1
XCb1P tp e1 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=6.82 $ 2 units, trimmed as bit 2
XCb1N tn f1 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=6.82 $ 2 units, trimmed as bit 2
XSb1 e1 b1 f1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the capacitor
XDb1P e1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDb1N f1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUb1P e1 b1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUb1N f1 b1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

* Binary bit 0
XCb0P tp e0 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ 1 unit, trimmed as bit 2
XCb0N tn f0 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ 1 unit, trimmed as bit 2
XSb0 e0 b0 f0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the capacitor
XDb0P e0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XDb0N f0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the plates at vss when on
XUb0P e0 b0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off
XUb0N f0 b0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: weak pull to vreg, little loss when off

.ends bank
