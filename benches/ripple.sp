ripple bench: a 10 mV, 10 MHz sine on the 1.8 V rail and its sideband at the LO ports

* Rail with its ripple
* 0.2 ohm stands for the pads, bond wires and rail metal between the board's decoupled
* 1.8 V and the IP, as in the vco bench. The ripple is specified on the rail, so the
* source is kept stiff. The sine starts at its peak so that the varactor bias
* low-pass starts close to its steady state.
.param rail_ripple=10m bandgap_ripple=0
Vdd supply 0 sin({vdd} {rail_ripple} 10meg 0 0 90)
Rdd supply vdd 0.2

* Bandgap through its output resistance
Vref reference 0 sin({vref} {bandgap_ripple} 10meg 0 0 90)
Rref reference vref 10k

* Enable and code 33, mid bank, from 1.8 V logic
xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbt6 vdd 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_2
xbt5 vdd 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 vdd 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 vdd 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 0 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbb2 0 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb1 0 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb0 vdd 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* Regulator and tank
Xldo vdd 0 vref en vreg nbias ldo
Xvco vreg 0 vctrl tp tn vco
Xbank tp tn vctrl vreg 0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 bank
Xcoil tp tn ct coil

* Divide-by-two, buffers and converter
Xdiv vreg 0 nbias tp tn ip in qp qn div2
Xbuf vdd 0 nbias ip in qp qn lo_ip lo_in lo_qp lo_qn buf
Xc2c vdd 0 ip in ck c2c

* Divider clock input, 30 fF
XLck ck 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* Mixer, 200 fF a port
XLip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Top-level wire estimates
Cwtp tp 0 6f
Cwtn tn 0 6f
Cwip ip 0 12f
Cwin in 0 12f
Cwqp qp 0 8f
Cwqn qn 0 8f
Cwck ck 0 4f
Cwvctrl vctrl 0 8f
Cwnode node_a 0 5f

* Tuning voltage
* The pump is a current source, so node_a is set to 0.85 V through 93 kohm, far
* above the filter's own impedance at 10 MHz.
Vhold hold 0 0.85
XRhold hold node_a 0 sky130_fd_pr__res_high_po w=0.35 l=100
Xfilt node_a vctrl 0 filt

* Start-up
.ic v(tp)=0.85 v(tn)=0.65 v(ip)=1.5 v(in)=1.05
Ikick tp tn pulse(0 1m 10p 20p 20p 60p)

.control
option klu
set wr_singlescale
set wr_vecnames
save tp tn lo_ip lo_in lo_qp lo_qn vdd vreg

* The first 150 ns are left out while the regulator takes up the oscillator's load.
* A fit from 100 ns reads within 0.1 dB of one from 200 ns, one from 80 ns 1 dB off.
* The sideband is fitted over the two ripple periods that follow, a resolution of 5 MHz.
tran 6p 350n 145n 6p
rusage tranpoints time
let tank = v(tp) - v(tn)
let lo_i = v(lo_ip) - v(lo_in)
let lo_q = v(lo_qp) - v(lo_qn)
let rail = v(vdd)
let regulated = v(vreg)
wrdata ripple.txt tank lo_i lo_q rail regulated

* Pushing
* The ripple moves from the rail to the bandgap, so that only vreg moves the
* oscillator. The record is cut as above.
alterparam rail_ripple=0
alterparam bandgap_ripple=1m
reset
tran 6p 350n 145n 6p
rusage tranpoints time
let tank = v(tp) - v(tn)
let regulated = v(vreg)
wrdata pushing.txt tank regulated
.endc
.end
