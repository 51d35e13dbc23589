skilo detector into the pump, pulse widths and gain against input skew

* Supplies
vsupply vdd 0 dc {vdd}
vbandgap vrefsrc 0 dc {vref}
rbandgap vrefsrc vref 10k

* 96 MHz reference and divider edges through kit buffers
vrefclk refsrc 0 pulse(0 1.7 1n 100p 100p 5.1083n 10.4167n)
vdivclk fdivsrc 0 pulse(0 1.7 1n 100p 100p 5.1083n 10.4167n)
rrefclk refsrc refin 200
rdivclk fdivsrc fdivin 200
xbufref refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbufdiv fdivin 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_2

* Clear from the logic through a kit buffer, a short pulse before the first edges
vclear clearsrc 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 0.5n 0 0.6n {vdd})
rclear clearsrc clearin 200
xbufclear clearin 0 0 vdd vdd clrb sky130_fd_sc_hd__buf_2

* Pump code 1, hold low
xtiehigh vdd 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_2
xtielow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* Detector driving the pump, out held at mid-window
xpfd vdd 0 ref fdiv clrb up upb dn dnb pfd
xpump vdd 0 vref up upb dn dnb low low icp0 low out vlo vhi pump
vforce out 0 dc 0.85

* Every run starts with the down latch set, as the first loop did, so each needs the clear
.ic v(xpfd.qdn)={vdd} v(xpfd.dnqb)=0 v(xpfd.qup)=0 v(xpfd.upqb)={vdd}

.control
let cycle = 10.4167e-9
let from = 2 * cycle + 0.5e-9
let to = 3 * cycle + 0.5e-9

* fdiv 0 ps after ref
let delay = 1e-9 + 0e-12
alter @vdivclk[pulse] = [ 0 1.7 $&delay 100p 100p 5.1083n 10.4167n ]
tran 5p 32n
let half = v(vdd)[0] / 2
meas tran upw trig v(up) val=$&half td=$&from rise=1 targ v(up) val=$&half td=$&from fall=1
meas tran dnw trig v(dn) val=$&half td=$&from rise=1 targ v(dn) val=$&half td=$&from fall=1
meas tran charge integ vforce#branch from=$&from to=$&to
let up_zero = upw * 1e12
let dn_zero = dnw * 1e12
let q_zero = charge * 1e15

* fdiv 500 ps after ref
let delay = 1e-9 + 500e-12
alter @vdivclk[pulse] = [ 0 1.7 $&delay 100p 100p 5.1083n 10.4167n ]
tran 5p 32n
let half = v(vdd)[0] / 2
meas tran upw trig v(up) val=$&half td=$&from rise=1 targ v(up) val=$&half td=$&from fall=1
meas tran dnw trig v(dn) val=$&half td=$&from rise=1 targ v(dn) val=$&half td=$&from fall=1
meas tran charge integ vforce#branch from=$&from to=$&to
let up_p500 = upw * 1e12
let dn_p500 = dnw * 1e12
let q_p500 = charge * 1e15

* fdiv 500 ps before ref
let delay = 1e-9 + -500e-12
alter @vdivclk[pulse] = [ 0 1.7 $&delay 100p 100p 5.1083n 10.4167n ]
tran 5p 32n
let half = v(vdd)[0] / 2
meas tran upw trig v(up) val=$&half td=$&from rise=1 targ v(up) val=$&half td=$&from fall=1
meas tran dnw trig v(dn) val=$&half td=$&from rise=1 targ v(dn) val=$&half td=$&from fall=1
meas tran charge integ vforce#branch from=$&from to=$&to
let up_m500 = upw * 1e12
let dn_m500 = dnw * 1e12
let q_m500 = charge * 1e15

* fdiv 20 ps after ref
let delay = 1e-9 + 20e-12
alter @vdivclk[pulse] = [ 0 1.7 $&delay 100p 100p 5.1083n 10.4167n ]
tran 5p 32n
let half = v(vdd)[0] / 2
meas tran upw trig v(up) val=$&half td=$&from rise=1 targ v(up) val=$&half td=$&from fall=1
meas tran dnw trig v(dn) val=$&half td=$&from rise=1 targ v(dn) val=$&half td=$&from fall=1
meas tran charge integ vforce#branch from=$&from to=$&to
let up_p20 = upw * 1e12
let dn_p20 = dnw * 1e12
let q_p20 = charge * 1e15

* fdiv 20 ps before ref
let delay = 1e-9 + -20e-12
alter @vdivclk[pulse] = [ 0 1.7 $&delay 100p 100p 5.1083n 10.4167n ]
tran 5p 32n
let half = v(vdd)[0] / 2
meas tran upw trig v(up) val=$&half td=$&from rise=1 targ v(up) val=$&half td=$&from fall=1
meas tran dnw trig v(dn) val=$&half td=$&from rise=1 targ v(dn) val=$&half td=$&from fall=1
meas tran charge integ vforce#branch from=$&from to=$&to
let up_m20 = upw * 1e12
let dn_m20 = dnw * 1e12
let q_m20 = charge * 1e15

* Latched down state cleared before the first reference edge, divider 1.3 ns behind
alter @vrefclk[pulse] = [ 0 1.7 6n 100p 100p 5.1083n 10.4167n ]
alter @vdivclk[pulse] = [ 0 1.7 7.3n 100p 100p 5.1083n 10.4167n ]
let high = v(vdd)[0]
alter @vclear[pwl] = [ 0 $&high 1n $&high 1.1n 0 3n 0 3.1n $&high ]
tran 5p 20n
let settled = 5.5e-9
let after = settled + cycle
meas tran dn_latched find v(dn) at=0.9n
meas tran dn_held find v(dn) at=2.9n
meas tran dn_cleared find v(dn) at=$&settled
meas tran up_cleared find v(up) at=$&settled
meas tran up_area integ v(up) from=$&settled to=$&after
meas tran dn_area integ v(dn) from=$&settled to=$&after
let latched_dn = dn_latched
let held_dn = dn_held
let cleared_dn = dn_cleared
let cleared_up = up_cleared
let first_up = up_area / v(vdd)[0] * 1e9
let first_dn = dn_area / v(vdd)[0] * 1e9

* Figures
let net_p500 = tran2.up_p500 - tran2.dn_p500
let net_m500 = tran3.up_m500 - tran3.dn_m500
let small_gain = ((tran4.up_p20 - tran4.dn_p20) - (tran5.up_m20 - tran5.dn_m20)) / 40
let pump_gain = (tran2.q_p500 - tran3.q_m500) / 1000 * 1e3
let up_zero = tran1.up_zero
let dn_zero = tran1.dn_zero
let q_zero = tran1.q_zero
echo "up_width_ps = $&up_zero"
echo "dn_width_ps = $&dn_zero"
echo "net_p500_ps = $&net_p500"
echo "net_m500_ps = $&net_m500"
echo "small_skew_gain = $&small_gain"
echo "pump_gain_ua = $&pump_gain"
echo "charge_zero_fc = $&q_zero"
echo "latched_dn_v = $&latched_dn"
echo "held_dn_v = $&held_dn"
echo "cleared_dn_v = $&cleared_dn"
echo "cleared_up_v = $&cleared_up"
echo "first_up_ns = $&first_up"
echo "first_dn_ns = $&first_dn"
.endc
.end
