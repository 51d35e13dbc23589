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

* The currents follow the ramp quasi-statically, so a 2 ns step reads them as a 1 ns one did
* at half the points (tt, netlist of run bw_before_tt: iup alike to six digits, slopes within 0.2 %).
.tran 1n @RAMP_END@ 0 2n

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

rusage time
.endc
.end
