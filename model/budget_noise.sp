skilo budget noise: the pump in each state and the filter, at the lock's vctrl
.include @HEADER@
.include @NETLIST@

* supply and reference
vsupply vdd 0 {vdd}
vbandgap bandgap 0 {vref}

* logic levels through 1 k, as from a logic buffer
vhigh highsource 0 {vdd}
xrhigh highsource high 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrlow low 0 0 sky130_fd_pr__res_high_po w=1 l=2.15

* one pump at code 1 in each state: up on, down on, both open with the bleed alone
xup vdd 0 vref1 high low low high low low high low out_up vloup vhiup pump
xdn vdd 0 vref2 low high high low low low high low out_dn vlodn vhidn pump
xoff vdd 0 vref3 low high low high low low high low out_off vlooff vhioff pump
xrref1 bandgap vref1 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrref2 bandgap vref2 0 sky130_fd_pr__res_high_po w=1 l=2.15
xrref3 bandgap vref3 0 sky130_fd_pr__res_high_po w=1 l=2.15

* outputs held at the lock's vctrl; each ammeter's current is read as a voltage
* through a 1 ohm transresistance, so its noise density in V^2/Hz is A^2/Hz
vlock lock 0 dc @VCTRL@ ac 1
vup lock out_up 0
vdn lock out_dn 0
voff lock out_off 0
hup sense_up 0 vup 1
hdn sense_dn 0 vdn 1
hoff sense_off 0 voff 1

* filter with the pump's output open
* The pump's output capacitance on node A and the oscillator's load on vctrl are
* the values the linear loop takes. A noiseless 1 Gohm gives node A its bias.
xfilt node_a vctrl 0 filt
cnode node_a 0 @CNODE@
cload vctrl 0 @CLOAD@
rbias node_a bias 1e9 noisy=0
vbias bias 0 dc @VCTRL@ ac 1

.control
set wr_singlescale
set wr_vecnames
op
let iup = -i(vup)
let idn = -i(vdn)
let ioff = -i(voff)
echo "pump_up_a = $&iup"
echo "pump_dn_a = $&idn"
echo "pump_off_a = $&ioff"

* Each noise analysis adds a spectrum plot and a total plot, noise1 to noise8 in order.
noise v(sense_up) vlock dec 20 1k 100meg
setplot noise1
wrdata @OUT@_up.txt onoise_spectrum
noise v(sense_dn) vlock dec 20 1k 100meg
setplot noise3
wrdata @OUT@_down.txt onoise_spectrum
noise v(sense_off) vlock dec 20 1k 100meg
setplot noise5
wrdata @OUT@_bleed.txt onoise_spectrum
noise v(vctrl) vbias dec 20 1k 100meg
setplot noise7
wrdata @OUT@_filter.txt onoise_spectrum
rusage time
.endc
.end
