skilo budget regulator: output noise loaded by the core's current at the lock
.include @HEADER@
.include @NETLIST@

* rails, the bandgap through 10 k and the enable from a logic buffer
vsupply vdd 0 {vdd} ac 0
vaux aux 0 {vdd}
xenb aux 0 0 aux aux en sky130_fd_sc_hd__buf_2
vbandgap vrefsrc 0 {vref}
rbandgap vrefsrc vref 10k

* regulator under test
xdut vdd 0 vref en vreg nbias ldo

* oscillator and divide-by-two load, sized for the current they drew at the lock
vload vreg vl 0
xload vl 0 0 sky130_fd_pr__res_high_po w=10 l=@LLOAD@

* CML tails of div2 and buf on nbias, 400 units, as the regulator bench loads it
vtail aux tails 0
xtails tails nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=400 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set wr_singlescale
set wr_vecnames
op
let load_a = i(vload)
let vreg_v = v(vreg)
echo "load_a = $&load_a"
echo "vreg_v = $&vreg_v"
noise v(vreg) vsupply dec 20 1k 100meg
setplot noise1
wrdata @OUT@_vreg.txt onoise_spectrum
rusage time
.endc
.end
