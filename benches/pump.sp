skilo charge pump and loop filter, static currents over the output window and the filter's R1

* Supplies
vsupply vdd 0 dc {vdd}
vbandgap vrefsrc 0 dc {vref}
rbandgap vrefsrc vref 10k

* Switch and code drivers, kit cells on vdd
vselup selup 0 dc 0
vseldn seldn 0 dc 0
vselicp0 selicp0 0 dc 1.8
vselicp1 selicp1 0 dc 0
vselicp2 selicp2 0 dc 0
vselhold selhold 0 dc 0
xdrvup selup 0 0 vdd vdd up sky130_fd_sc_hd__buf_4
xdrvupb selup 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xdrvdn seldn 0 0 vdd vdd dn sky130_fd_sc_hd__buf_4
xdrvdnb seldn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4
xdrvicp0 selicp0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_2
xdrvicp1 selicp1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_2
xdrvicp2 selicp2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_2
xdrvhold selhold 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* Pump into the filter, out forced over the window
xpump vdd 0 vref up upb dn dnb icp2 icp1 icp0 hold out vlo vhi pump
xfilt out vctrl 0 filt
vforce out 0 dc 0.85

* R1 probe across the filter's zero resistor
* Held at 0 V through the pump sweeps, where R1 carries no DC current anyway.
vprobe out xfilt.n1 dc 0

.control
set wr_singlescale
set wr_vecnames

* Window sweeps
* Every point of a sweep restarts Newton with gmin stepping, about 0.12 s each, so the
* window is read at five points. The mismatch falls steadily from 0.5 to 1.2 V in the
* nominal runs and in every mismatch sample at tt, ss_m40 and ff (runs
* before_pump_tt, before_pump_ss_m40, before_pump_ff at 50 mV steps), so its worst lies
* at an end, and 0.85 V stays a point of the sweep.

* Up on, down off
alter vselup dc = 1.8
alter vseldn dc = 0
dc vforce 0.5 1.2 0.175
let iout_up = vforce#branch

* Down on, up off
alter vselup dc = 0
alter vseldn dc = 1.8
dc vforce 0.5 1.2 0.175
let iout_dn = vforce#branch

* Both off, bleed alone
alter vselup dc = 0
alter vseldn dc = 0
dc vforce 0.5 1.2 0.175
let iout_off = vforce#branch
let vout = v(out)
let iout_up = dc1.iout_up
let iout_dn = dc2.iout_dn
let isupply = -vsupply#branch
wrdata pump_currents.txt vout iout_up iout_dn iout_off

* Supply current with both switches open, bleed on, at 0.85 V
meas dc isupply_off find isupply at=0.85
let supply_ua = isupply_off * 1e6
echo "supply_ua = $&supply_ua"

* Up and bleed currents at codes 0, 1, 3 and 7, out at 0.85 V, hold low
alter vforce dc = 0.85
foreach code 0 1 3 7
  let level0 = 1.8 * ($code - 2 * floor($code / 2))
  let level1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
  let level2 = 1.8 * floor($code / 4)
  alter vselicp0 dc = $&level0
  alter vselicp1 dc = $&level1
  alter vselicp2 dc = $&level2
  alter vselup dc = 1.8
  op
  let current = vforce#branch
  set up_$code = "$&current"
  alter vselup dc = 0
  op
  let current = vforce#branch
  set off_$code = "$&current"
end
alter vselicp0 dc = 1.8
alter vselicp1 dc = 0
alter vselicp2 dc = 0
let iout_up_code0 = $up_0
let iout_off_code0 = $off_0
let iout_up_code1 = $up_1
let iout_off_code1 = $off_1
let iout_up_code3 = $up_3
let iout_off_code3 = $off_3
let iout_up_code7 = $up_7
let iout_off_code7 = $off_7
wrdata pump_codes.txt iout_up_code0 iout_off_code0 iout_up_code1 iout_off_code1 iout_up_code3 iout_off_code3 iout_up_code7 iout_off_code7

* R1 at 0.85 V, n1 held 10 mV below the filter input, and the bandgap beside it
alter vforce dc = 0.85
alter vprobe dc = 0.01
op
let r1_drop = v(out) - v(xfilt.n1)
let r1_current = -vprobe#branch
let vref_source = v(vrefsrc)
wrdata pump_r1.txt r1_drop r1_current vref_source
.endc
.end
