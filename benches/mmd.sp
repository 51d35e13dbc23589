mmd bench: divider ratios 12 to 19 at 1492 MHz, driven by the divide-by-two

* Supplies
Vdd supply 0 {vdd}
Rdd supply vdd 0.2

* Regulator and bias, from a high-impedance 1.2 V reference
Vref reference 0 {vref}
Rref reference vref 10k
Ven enable 0 {vdd}
Ren enable enin 1k
Xen enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xldo vdd 0 vref en vreg nbias ldo

* Oscillator stand-in, 2984 MHz on the tank's 300 ohm
Vtp tankp 0 sin(0.75 0.45 2984e6 0 0 0)
Vtn tankn 0 sin(0.75 0.45 2984e6 0 0 180)
Rtp tankp tp 150
Rtn tankn tn 150

* Divide-by-two, its buffers and the mixer load
Xdiv vreg 0 nbias tp tn ip in qp qn div2
Xbuf vdd 0 nbias ip in qp qn lo_ip lo_in lo_qp lo_qn buf
XLip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Converter and divider
Xc2c vdd 0 ip in ck c2c
Xmmd vdd 0 ck rstb m3 m2 m1 m0 a1 a0 fdiv mmd

* Reset, released once the converter has settled
Vrst release 0 pwl(0 0 8n 0 8.1n {vdd})
Rrst release rstin 1k
Xrst rstin 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1

* Detector input load
Xpfd1 fdiv refq 0 0 vdd vdd pfd1 sky130_fd_sc_hd__nand2_1
Xpfd2 fdiv 0 0 vdd vdd pfd2 sky130_fd_sc_hd__inv_2
Vrefq refq 0 {vdd}

* Ratio words, retimed on fdiv like the logic and reset to 12 (m 0011, a 00)
* The sources change in the middle of a period, one period before each word is due.
Xclk fdiv 0 0 vdd vdd fclk sky130_fd_sc_hd__buf_2
Vm2 sm2 0 pwl(0n 0 21.46n 0 21.56n {vdd} 52.63n {vdd} 52.73n 0 84.8n 0 84.9n {vdd} 116n {vdd} 116.1n 0 148.1n 0 148.2n {vdd} 179.3n {vdd} 179.4n 0 211.5n 0 211.6n {vdd})
Va1 sa1 0 pwl(0n 0 21.46n 0 21.56n {vdd} 52.63n {vdd} 52.73n 0 84.8n 0 84.9n {vdd} 148.1n {vdd} 148.2n 0 179.3n 0 179.4n {vdd} 211.5n {vdd} 211.6n 0)
Va0 sa0 0 pwl(0n 0 21.46n 0 21.56n {vdd} 84.8n {vdd} 84.9n 0 148.1n 0 148.2n {vdd} 211.5n {vdd} 211.6n 0)
Rm2 sm2 dm2 1k
Ra1 sa1 da1 1k
Ra0 sa0 da0 1k
Xfm2 fclk dm2 rstb 0 0 vdd vdd m2 sky130_fd_sc_hd__dfrtp_1
Xfa1 fclk da1 rstb 0 0 vdd vdd a1 sky130_fd_sc_hd__dfrtp_1
Xfa0 fclk da0 rstb 0 0 vdd vdd a0 sky130_fd_sc_hd__dfrtp_1
Xm1 m2 0 0 vdd vdd m1 sky130_fd_sc_hd__inv_1
Xm0 m2 0 0 vdd vdd m0 sky130_fd_sc_hd__inv_1
Rm3 m3 0 1k

.tran 10p 260n 0 10p

.control
set wr_singlescale
set wr_vecnames
option klu
run
wrdata mmd.txt v(ck) v(fdiv) v(rstb) v(m3) v(m2) v(m1) v(m0) v(a1) v(a0) v(xmmd.pre)
.endc
.end
