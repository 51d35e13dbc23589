* Tail-less NP-core oscillator with MIM-coupled base varactors
.subckt vco vreg vss vctrl tp tn

* Cross-coupled nfet pair
XMN1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt: start-up gain at ss and -40 C
XMN2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt: start-up gain at ss and -40 C

* Cross-coupled pfet pair
XMP1 tp tn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt at its least length, balances the nfets
XMP2 tn tp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt at its least length, balances the nfets

* Fixed tank capacitance
XCF tp tn sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22 $ sets the top of the band

* Varactor coupling
XCP tp gp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 2x the varactor at inversion
XCN tn gn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 2x the varactor at inversion

* Varactor gate bias low-pass
XRG vreg gbias vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 93 kohm: with XCG a pole near 0.84 MHz, a decade under the 10 MHz ripple
XCG gbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF: large beside the gates' load, small enough to draw

* Varactor gate bias
XRP gbias gp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm: far above the gate reactance
XRN gbias gn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm: far above the gate reactance

* Base varactors
XVP vctrl gp vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the gain at code 0
XVN vctrl gn vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the gain at code 0

* Wire estimates
cwtp tp vss 10f $ wire estimate: core to coil and bank
cwtn tn vss 10f $ wire estimate: core to coil and bank

.ends vco
