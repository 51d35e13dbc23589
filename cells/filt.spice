* skilo loop filter, third order, kit poly resistors and MIM capacitors
.subckt filt in vctrl vss

* zero resistor and integrating capacitor
xr1 in n1 vss sky130_fd_pr__res_high_po w=1 l=35.75   $ 12 k: head 0.3 k plus 36.7 squares
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=75   $ 75 units of 2 pF: 150 pF

* ripple capacitor
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=3   $ 3 units of 2 pF: 6 pF

* third pole
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1 l=14.22   $ 5 k: head 0.3 k plus 14.5 squares
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ 1.0 pF: the varactors add about 0.2 pF
.ends filt
