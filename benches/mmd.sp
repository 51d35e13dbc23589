mmd bench: divider ratios 12 to 19 at 1492 MHz and at the band search's highest frequency, driven by the divide-by-two
* The first run takes the stand-in at 2984 MHz and the main ratio words. The second
* (search = 1) takes the search top and its own words, set from the table below.
.param search=0 drive_hz=2984e6 drive_side=0.45
.param word_high={vdd*(1-search)} search_high={vdd*search}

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

* Oscillator stand-in on the tank's 300 ohm
Vtp tankp 0 sin(0.75 {drive_side} {drive_hz} 0 0 0)
Vtn tankn 0 sin(0.75 {drive_side} {drive_hz} 0 0 180)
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
Vm2 sm2 tm2 pwl(0n 0 21.46n 0 21.56n {word_high} 52.63n {word_high} 52.73n 0 84.8n 0 84.9n {word_high} 116n {word_high} 116.1n 0 148.1n 0 148.2n {word_high} 179.3n {word_high} 179.4n 0 211.5n 0 211.6n {word_high})
Va1 sa1 ta1 pwl(0n 0 21.46n 0 21.56n {word_high} 52.63n {word_high} 52.73n 0 84.8n 0 84.9n {word_high} 148.1n {word_high} 148.2n 0 179.3n 0 179.4n {word_high} 211.5n {word_high} 211.6n 0)
Va0 sa0 ta0 pwl(0n 0 21.46n 0 21.56n {word_high} 84.8n {word_high} 84.9n 0 148.1n 0 148.2n {word_high} 211.5n {word_high} 211.6n 0)

* Search-top words in series with the main ones, each ratio once: 12 from reset, then
* 19 13 18 14 17 15 16. They change in the middle of a period, one period before each
* is due, counted in ck periods from the first fdiv edge, about 1 ns after the release.
.param tck={2/drive_hz} edge0=9.2n
.param w13={edge0+6*tck} w18={edge0+21.5*tck} w14={edge0+37.5*tck}
.param w17={edge0+53*tck} w15={edge0+69*tck} w16={edge0+84.5*tck}
Vm2s tm2 0 pwl(0 {search_high} {w13} {search_high} {w13+0.1n} 0 {w18} 0 {w18+0.1n} {search_high} {w14} {search_high} {w14+0.1n} 0 {w17} 0 {w17+0.1n} {search_high} {w15} {search_high} {w15+0.1n} 0 {w16} 0 {w16+0.1n} {search_high})
Va1s ta1 0 pwl(0 {search_high} {w13} {search_high} {w13+0.1n} 0 {w18} 0 {w18+0.1n} {search_high} {w17} {search_high} {w17+0.1n} 0 {w15} 0 {w15+0.1n} {search_high} {w16} {search_high} {w16+0.1n} 0)
Va0s ta0 0 pwl(0 {search_high} {w18} {search_high} {w18+0.1n} 0 {w17} 0 {w17+0.1n} {search_high} {w16} {search_high} {w16+0.1n} 0)

Rm2 sm2 dm2 1k
Ra1 sa1 da1 1k
Ra0 sa0 da0 1k
Xfm2 fclk dm2 rstb 0 0 vdd vdd m2 sky130_fd_sc_hd__dfrtp_1
Xfa1 fclk da1 rstb 0 0 vdd vdd a1 sky130_fd_sc_hd__dfrtp_1
Xfa0 fclk da0 rstb 0 0 vdd vdd a0 sky130_fd_sc_hd__dfrtp_1
Xm1 m2 0 0 vdd vdd m1 sky130_fd_sc_hd__inv_1
Xm0 m2 0 0 vdd vdd m0 sky130_fd_sc_hd__inv_1
Rm3 m3 0 1k

* Temperature probe: with the supply it tells the sign-off corners apart
Bheat heat 0 v=temper

* 15 ps steps, 22 a cycle of the drive: against 10 ps the errors stay 0 and the edge
* timings move by at most 3 ps at tt and ss_m40 (runs before_mmd_tt, mmd15, mmdss10,
* mmdss15), for a third fewer points.
.tran 15p 260n 0 15p

.control
set wr_singlescale
set wr_vecnames
option klu
run
wrdata mmd.txt v(ck) v(fdiv) v(rstb) v(m3) v(m2) v(m1) v(m0) v(a1) v(a0) v(xmmd.pre)

* Search top by corner
* The highest oscillator frequency that the band search visits over every channel
* comes from the vco bench's tables at 0.85 V through the search's keep rule (design
* review of the built loop, F9). The drive is the least settled tank swing, peak
* differential: startup_amplitude_v of the vco bench's start-up runs f9/after_startup,
* the lesser of codes 0 and 63 at vctrl 0.5 V, on the present core, bank and
* divide-by-two. Against run ci20b, which the review's tables come from, the
* divide-by-two's clock bias moved the tank's resonance up by 0.4 to 1.8 MHz.
*   corner   temperature  supply  search top  tank swing
*   tt       27 C         1.80 V  3009.6 MHz  1.168 V
*   ss_m40   -40 C        1.71 V  3011.5 MHz  1.042 V
*   ff       85 C         1.89 V  3007.9 MHz  1.224 V
* Any other corner takes the highest frequency and the least swing of the three.
let celsius = v(heat)[0]
let volts = v(supply)[0]
let hertz = 3011.5e6
let swing = 1.042
let typical = (abs(celsius - 27) lt 1) and (abs(volts - 1.8) lt 0.005)
let slow = (abs(celsius + 40) lt 1) and (abs(volts - 1.71) lt 0.005)
let fast = (abs(celsius - 85) lt 1) and (abs(volts - 1.89) lt 0.005)
if typical gt 0
  let hertz = 3009.6e6
  let swing = 1.168
end
if slow gt 0
  let hertz = 3011.5e6
  let swing = 1.042
end
if fast gt 0
  let hertz = 3007.9e6
  let swing = 1.224
end
let side = swing / 2
alterparam drive_hz = $&hertz
alterparam drive_side = $&side
alterparam search = 1
reset

* Each ratio once, to about 1.5 ns past the last fdiv edge
tran 15p 94n 0 15p
wrdata mmd_top.txt v(ck) v(fdiv) v(rstb) v(m3) v(m2) v(m1) v(m0) v(a1) v(a0)
let drive = v(tp) - v(tn)
meas tran drive_peak max drive from=20n to=94n
echo "search_top_drive_v = $&drive_peak"
.endc
.end
