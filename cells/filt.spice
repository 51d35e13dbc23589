* skilo loop filter, third order, kit poly resistors and MIM capacitors
.subckt filt in vctrl vss

* zero resistor and integrating capacitor
xr1 in n1 vss sky130_fd_pr__res_high_po w=1 l=44.98   $ 15 k: head 0.38 k plus 45 um at 325 ohm/um, centres the bandwidth with Icp at the searched codes
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=50   $ 50 units of 2 pF: 100 pF puts the zero at 1.5 us, where ff keeps 0.14 dB under 1.5 dB of peaking

* ripple capacitor
* The pump's output adds 1.5 to 4 pF to node A over the locked vctrl (more towards the
* window's ends, where its cascodes leave saturation), so C2 itself is one unit.
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ 1 pF: with the pump's 1.5 to 4 pF, 53 to 59 degrees of margin

* third pole
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1 l=14.22   $ 5 k: head 0.38 k plus 14.2 um, pole near 25 MHz
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ 1.0 pF: the varactors add about 0.2 pF
.ends filt
