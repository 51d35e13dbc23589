* skilo loop filter, third order, kit poly resistors and MIM capacitors
.subckt filt in vctrl vss

* zero resistor and integrating capacitor
xr1 in n1 vss sky130_fd_pr__res_high_po w=1 l=44.98   $ 15 k: head 0.38 k plus 45 um at 325 ohm/um, centres the bandwidth with Icp at the searched codes
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=40   $ 40 units of 2 pF: 80 pF puts the zero at 1.2 us, as high as 1.5 dB of peaking allows

* ripple capacitor
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=3   $ 3 units of 1 pF: 3 pF, C1 / C2 near 27 keeps 55 degrees of margin

* third pole
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1 l=14.22   $ 5 k: head 0.38 k plus 14.2 um, pole near 25 MHz
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ 1.0 pF: the varactors add about 0.2 pF
.ends filt
