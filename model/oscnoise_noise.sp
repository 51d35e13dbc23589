skilo oscillator noise currents into the held tank nodes at code @CODE@
.include @HEADER@
.include @NETLIST@

* supply, reference and enable
vsupply vdd 0 {vdd}
vbandgap bandgap 0 {vref}
xrbandgap bandgap vref 0 sky130_fd_pr__res_high_po w=1 l=2.15
xren vdd en 0 sky130_fd_pr__res_high_po w=1 l=2.15

* Regulator, held at its value in the cycle. Its own output noise reaches the
* phase through the pushing, which is counted elsewhere, so a source holds vreg.
xldo vdd 0 vref en vreg nbias ldo
vholdreg vreg 0 dc 1.5

* core, bank and coil
xvco vreg 0 vctrl tp tn vco
xbank tp tn vctrl vreg 0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 bank
xcoil tp tn ct coil

* divide-by-two and its loads
xdiv2 vreg 0 nbias tp tn ip in qp qn div2
xbuf vdd 0 nbias ip in qp qn lo_ip lo_in lo_qp lo_qn buf
xmixip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmixqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2c vdd 0 ip in ck c2c
xckload ck 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2

* bank code through 1 k, as from a logic buffer
vbits bits_high 0 {vdd}
@BITS@

* The control voltage's own noise belongs to the filter, so a source holds it.
vholdctrl vctrl 0 dc @VCTRL@

* tank nodes held at their values in the cycle
vholdp tp 0 dc 0.75
vholdn tn 0 dc 0.75

* Noiseless read-out of the held nodes' currents: p, n and their difference d,
* which gives the correlation of p and n.
hreadp readp 0 vholdp 1
hreadn readn 0 vholdn 1
hreaddp readd readm vholdp 1
hreaddn readm 0 vholdn -1

* dummy input for .noise
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k

.control
set filetype=ascii
@POINTS@
.endc
.end
