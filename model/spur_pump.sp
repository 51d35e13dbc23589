skilo pump currents at the reference spur's code @CODE@
.include @HEADER@
.include @NETLIST@

* supply and reference
vsupply vdd 0 {vdd}
vbandgap bandgap 0 {vref}
xrref1 bandgap vref1 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrref2 bandgap vref2 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrref3 bandgap vref3 0 sky130_fd_pr__res_high_po w=1 l=2.15

* logic levels through 1 k, as from a logic buffer
vhigh highsource 0 {vdd}
xrhigh highsource high 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrlow low 0 0 sky130_fd_pr__res_high_po w=1 l=2.15

* one pump pumping up, one down and one between pulses, outputs held at vctrl
xup vdd 0 vref1 high low low high @ICP2@ @ICP1@ @ICP0@ low out_up vloup vhiup pump
xdn vdd 0 vref2 low high high low @ICP2@ @ICP1@ @ICP0@ low out_dn vlodn vhidn pump
xoff vdd 0 vref3 low high low high @ICP2@ @ICP1@ @ICP0@ low out_off vlooff vhioff pump
vup out_up 0 @VCTRL@
vdn out_dn 0 @VCTRL@
voff out_off 0 @VCTRL@

.control
op
let up = i(vup)
let down = i(vdn)
let off = i(voff)
echo "pump_up = $&up"
echo "pump_down = $&down"
echo "pump_off = $&off"
.endc
.end
