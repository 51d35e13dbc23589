skilo budget supply: oscillator pushing against vreg at the lock's code and vctrl
.include @HEADER@
.include @NETLIST@

* supply, and the bandgap through its output resistance
* vpush moves the bandgap, and with it vreg, by a few millivolts either way.
vsupply vdd 0 {vdd}
vbandgap reference 0 {vref}
vpush nudged reference 0
rbandgap nudged vref 10k
xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* regulator, with an ammeter on the core and divide-by-two
xldo vdd 0 vref en vreg nbias ldo
vcore vreg vcore 0
xvco vcore 0 vctrl tp tn vco
xbank tp tn vctrl vcore 0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 bank
xcoil tp tn ct coil

* divide-by-two and its loads
xdiv2 vcore 0 nbias tp tn ip in qp qn div2
xbuf vdd 0 nbias ip in qp qn lo_ip lo_in lo_qp lo_qn buf
xmixip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2c vdd 0 ip in ck c2c
xlck ck 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* bank code through 1 k, as from a logic buffer
vbits bits_high 0 {vdd}
@BITS@

* node A held at the lock's vctrl through 93 k and the filter, as the ripple bench holds it
vhold hold 0 @VCTRL@
xrhold hold node_a 0 sky130_fd_pr__res_high_po w=0.35 l=100
xfilt node_a vctrl 0 filt

* A small imbalance starts the tail-less core.
.ic v(tp)=0.85 v(tn)=0.65
.options klu

.control
set wr_singlescale
set wr_vecnames
* Each run reads 14 periods from 15 ns, once the amplitude has settled, as the ripple bench does.
foreach nudge -@NUDGE@ @NUDGE@
  alter vpush dc = $nudge
  tran 6p 22n 0 6p
  meas tran edge_first when v(tp)=v(tn) rise=1 from=15n
  meas tran edge_last when v(tp)=v(tn) rise=15 from=15n
  meas tran vreg_mean avg v(vreg) from=15n to=22n
  meas tran core_mean avg i(vcore) from=15n to=22n
  * echo prints six digits, so the frequency is printed above 2.9 GHz and vreg above 1.4 V
  let above = 14 / (edge_last - edge_first) - 2.9e9
  let vreg_above = vreg_mean - 1.4
  echo "pushing $nudge f_above_hz $&above vreg_above_v $&vreg_above core_a $&core_mean"
  rusage tranpoints
  destroy all
end
rusage time
.endc
.end
