skilo pump output capacitance at icp code 1
.include @HEADER@
.include @NETLIST@

* supply and reference
vsupply vdd 0 {vdd}
vbandgap bandgap 0 {vref}

* A pump with its switches open and hold low, as between the detector's pulses, for the
* capacitance of its output, which sits on node A beside the filter's C2. It runs apart from the
* four pumps of the current ramp because each level's operating point steps gmin over the whole
* circuit: alone it took 1.5 s where beside them it took 16 s for the same capacitance to five digits
* (tt, netlist of run bw_before_tt).
xcap vdd 0 vref5 low high low high low low high low out_cap vlocap vhicap pump
xrref5 bandgap vref5 0 sky130_fd_pr__res_high_po w=1 l=2.15
vcap out_cap 0 dc 0.85 ac 1

* logic levels through 1 k, as from a logic buffer
vhigh highsource 0 {vdd}
xrhigh highsource high 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrlow low 0 0 sky130_fd_pr__res_high_po w=1 l=2.15

.control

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
