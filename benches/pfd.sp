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

* Pump code 1, hold low
xtiehigh vdd 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_2
xtielow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* Detector driving the pump, out held at mid-window
xpfd vdd 0 ref fdiv up upb dn dnb pfd
xpump vdd 0 vref up upb dn dnb low low icp0 low out vlo vhi pump
vforce out 0 dc 0.85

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
.endc
.end
