ripple bench, sideband: a 10 mV, 10 MHz sine on the 1.8 V rail and its sideband at the LO ports, with the detector, pump and filter in lock at the middle channel

* Rail with its ripple
* 0.2 ohm stands for the pads, bond wires and rail metal between the board's decoupled
* 1.8 V and the IP, as in the vco bench. The ripple is specified on the rail, so the
* source is kept stiff. The sine starts at its peak so that the varactor bias
* low-pass starts close to its steady state.
.param rail_ripple=10m
Vdd supply 0 sin({vdd} {rail_ripple} 10meg 0 0 90)
Rdd supply vdd 0.2

* Bandgap through its output resistance
Vref reference 0 {vref}
Rref reference vref 10k

* Bank code, node A's tuning and the lock offset
* The bench script sets them to those of the band search and the lock deck.
.param code=32
.param tune=0.85
.param lock_offset=1.95n
.csparam run_code={code} run_tune={tune} run_offset={lock_offset}

* Enable and bank code from 1.8 V logic
* The segments turn on from t0 up, as the controller's decoder drives them.
xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vt6 st6 0 {vdd * (floor(code / 8) > 6)}
Vt5 st5 0 {vdd * (floor(code / 8) > 5)}
Vt4 st4 0 {vdd * (floor(code / 8) > 4)}
Vt3 st3 0 {vdd * (floor(code / 8) > 3)}
Vt2 st2 0 {vdd * (floor(code / 8) > 2)}
Vt1 st1 0 {vdd * (floor(code / 8) > 1)}
Vt0 st0 0 {vdd * (floor(code / 8) > 0)}
Vb2 sb2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb1 sb1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb0 sb0 0 {vdd * (code - 2 * floor(code / 2))}
xbt6 st6 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_2
xbt5 st5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 st4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 st3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 st2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 st1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 st0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbb2 sb2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb1 sb1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb0 sb0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* Regulator and tank
* Vload senses the regulator's load for the load step below.
Xldo vdd 0 vref en vreg_out nbias ldo
Vload vreg_out vreg 0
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

* Start-up
.ic v(tp)=0.85 v(tn)=0.65 v(ip)=1.5 v(in)=1.05
Ikick tp tn pulse(0 1m 10p 20p 20p 60p)

* Load step
* The swinging oscillator draws about 1.6 mA more from vreg than at the operating point,
* and vreg dipped 12 mV at the start and was still 0.3 mV low at 350 ns (run
* before_ripple_tt). Icomp draws that difference at the operating point, as a short first
* run measures it, and hands it over to the oscillator in its first nanosecond.
Icomp vreg 0 pwl(0 0 0.1n 0 0.6n 0)

* Reference and divider edges at 96 MHz
* ref rises at half a period and every period after, and the divider's edge follows it by
* the lock offset. The detector is cleared at the operating point and armed at a quarter
* period, before the first reference edge.
.param ref_period={1 / 96e6}
.param arm={ref_period / 4} release={ref_period}
Vrefin refin 0 pulse(0 {vdd} {ref_period / 2} 80p 80p {ref_period / 2 - 80p} {ref_period})
Vdivin divin 0 pulse(0 {vdd} {ref_period / 2 + lock_offset} 80p 80p {ref_period / 2 - 80p} {ref_period})
Varm armin 0 pulse(0 {vdd} {arm} 80p 80p 1 2)

* Pump code 1, the bandwidth rows' code, and hold low
.param pump_code=1
Vicp2 sicp2 0 {vdd * floor(pump_code / 4)}
Vicp1 sicp1 0 {vdd * (floor(pump_code / 2) - 2 * floor(pump_code / 4))}
Vicp0 sicp0 0 {vdd * (pump_code - 2 * floor(pump_code / 2))}

* Logic into the detector and pump through kit buffers
xbref refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbdiv divin 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_2
xbarm armin 0 0 vdd vdd armed sky130_fd_sc_hd__buf_2
xbhold 0 0 0 vdd vdd pump_hold sky130_fd_sc_hd__buf_2
xbicp2 sicp2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_2
xbicp1 sicp1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_2
xbicp0 sicp0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_2

* Detector, pump and filter
Xpfd vdd 0 ref fdiv armed up upb dn dnb pfd
Xpump vdd 0 vref up upb dn dnb icp2 icp1 icp0 pump_hold pump_out window_low window_high pump
Vsense pump_out node_a 0
Xfilt node_a vctrl 0 filt

* Tuning voltage
* Node A is held through the switch at the operating point. The switch opens at release,
* half way down the first cycle's bleed ramp, where node A passes its mean, and from then
* on only the pump and the filter set it.
Vhold hold 0 {tune}
Shold hold node_a holding 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12
Vrelease holding 0 pulse(1 0 {release} 80p 80p 1 2)

.control
option klu
set wr_singlescale
set wr_vecnames

* Fresh circuit
* The circuit is loaded again before the first run, and the solver chosen again: the runs
* then take 10 to 20 % less CPU than on the circuit as first read (20.2 s against 23.0 s
* for the band search's first two counts at tt).
reset
option klu

echo "sideband code $&run_code tune $&run_tune lock_offset $&run_offset"

* Window of the charge reading
* Set before the first run, so that they stay in the const plot.
let ref_period = 1 / 96e6
let sideband_from = 6 * ref_period
let sideband_to = 24 * ref_period

* Load step
* The first run reads the load at the operating point and its mean over 2 to 8 ns, once the
* tank swings.
save vload#branch
tran 6p 8n 0 6p
let load_static = vload#branch[0]
meas tran load_running avg vload#branch from=2n to=8n
let load_step = load_running - load_static
let load_step_ma = 1e3 * load_step
echo "sideband load_step_ma $&load_step_ma"
if load_step lt 0 or load_step gt 10e-3
  echo "ripple: the oscillator's load steps by $&load_step_ma mA at the start, outside 0 to 10 mA"
  quit 1
end
alter @icomp[pwl] = [ 0 $&load_step 0.1n $&load_step 0.6n 0 ]

* Sideband
* The first 60 ns are left out while node A settles from its release. With the load step
* taken up, fits from 60, 80 and 100 ns read -69.55, -70.23 and -70.32 dBc at tt, where
* without it they read -71.58, -73.56 and -68.64 dBc (runs sbG and sbA, 6 ps steps). The
* sideband is fitted over the two ripple periods that follow, a resolution of 5 MHz. The
* run also reads the net charge into node A over the 18 whole reference cycles in the
* window, which stays near zero in lock.
save tp tn lo_ip lo_in lo_qp lo_qn vdd vreg vctrl vsense#branch
tran 6p 260n 55n 6p
meas tran sideband_charge integ i(vsense) from=$&sideband_from to=$&sideband_to
let window_fc = 1e15 * sideband_charge / 18
echo "sideband charge_fc $&window_fc"
let tank = v(tp) - v(tn)
let lo_i = v(lo_ip) - v(lo_in)
let lo_q = v(lo_qp) - v(lo_qn)
let rail = v(vdd)
let regulated = v(vreg)
let control = v(vctrl)
wrdata ripple.txt tank lo_i lo_q rail regulated control
rusage tranpoints time
.endc
.end
