skilo pump characterisation at icp code 1
.include @HEADER@
.include @NETLIST@

* supply and reference
vsupply vdd 0 {vdd}
vbandgap bandgap 0 {vref}

* one pump in each state, their outputs swept together
xup vdd 0 vref1 high low low high low low high low out_up vloup vhiup pump
xdn vdd 0 vref2 low high high low low low high low out_dn vlodn vhidn pump
xoff vdd 0 vref3 low high low high low low high low out_off vlooff vhioff pump
xhold vdd 0 vref4 low high low high low low high high out_hold vlohold vhihold pump
xrref1 bandgap vref1 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrref2 bandgap vref2 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrref3 bandgap vref3 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrref4 bandgap vref4 0 sky130_fd_pr__res_high_po w=1 l=2.15

* a fifth, switches open and hold low as between the detector's pulses, for the
* capacitance of its output, which sits on node A beside the filter's C2
xcap vdd 0 vref5 low high low high low low high low out_cap vlocap vhicap pump
xrref5 bandgap vref5 0 sky130_fd_pr__res_high_po w=1 l=2.15
vcap out_cap 0 dc 0.85 ac 1

* logic levels through 1 k, as from a logic buffer
vhigh highsource 0 {vdd}
xrhigh highsource high 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrlow low 0 0 sky130_fd_pr__res_high_po w=1 l=2.15

* output ramp and ammeters
* A slow ramp stands in for a .dc sweep, which needs gmin stepping at every
* point here. Its 1 V/us costs the output's own capacitance about 1 uA.
vsweep sweep 0 pwl(0 0 100n 0 @RAMP_END@ {vdd})
vup sweep out_up 0
vdn sweep out_dn 0
voff sweep out_off 0
vhold sweep out_hold 0

.tran 1n @RAMP_END@

.control
set wr_singlescale
set wr_vecnames
run
let iup = -i(vup)
let idn = -i(vdn)
let ioff = -i(voff)
let ihold = -i(vhold)
let vout = v(sweep)
linearize vout iup idn ioff ihold
wrdata @OUTPUT@ vout iup idn ioff ihold

* output capacitance at 1 MHz, where the loop's phase is decided
foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vcap dc = $level
  ac lin 1 1e6 1e6
  let cout = imag(-i(vcap)) / (2 * pi * 1e6)
  echo "pump_cap $level $&cout"
  destroy all
end
rusage time
.endc
.end
