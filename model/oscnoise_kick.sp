skilo oscillator impulse sensitivity at code @CODE@
.include @HEADER@
.include @NETLIST@

* supply, reference and enable
vsupply vdd 0 {vdd}
vbandgap bandgap 0 {vref}
xrbandgap bandgap vref 0 sky130_fd_pr__res_high_po w=1 l=2.15
xren vdd en 0 sky130_fd_pr__res_high_po w=1 l=2.15

* regulator, core, bank and coil
xldo vdd 0 vref en vreg nbias ldo
xvco vreg 0 vctrl tp tn vco
xbank tp tn vctrl vreg 0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 bank
xcoil tp tn ct coil

* divide-by-two and its loads
xdiv2 vreg 0 nbias tp tn ip in qp qn div2
xbuf vdd 0 nbias ip in qp qn lo_ip lo_in lo_qp lo_qn buf
xmixip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2c vdd 0 ip in ck c2c
* wire estimate for the divider input
xckload ck 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2

* bank code through 1 k, as from a logic buffer
vbits bits_high 0 {vdd}
@BITS@

* control voltage held through 1 k
vhold hold 0 @VCTRL@
xrhold hold vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.15

* Charge kicks into tp. A current source is the test stimulus here: its infinite
* impedance leaves the tank as it is between kicks.
ikick 0 tp pwl(@KICKS@)

* A small imbalance starts the tail-less core, which a noiseless run would
* otherwise leave at its symmetric operating point.
.ic v(tp)=0.85 v(tn)=0.65
.tran @TSTEP@ @TSTOP@ 0 @TSTEP@
.options klu method=trap
* only the written nodes are kept: every node of the oscillator over the kicks held some 3 GB
.save v(tp) v(tn) v(vreg)

.control
set wr_singlescale
set wr_vecnames
run
rusage time
let points = length(time)
echo "points = $&points"
let dv = v(tp) - v(tn)
wrdata @OUTPUT@ dv v(tp) v(tn) v(vreg)
.endc
.end
