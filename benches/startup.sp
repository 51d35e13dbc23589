startup bench: oscillator growth from a sub-millivolt kick at vctrl 0.5 V, and its tank admittance
.csparam high={vdd}
* the vco bench runs this deck at code 0 and at code 63 side by side
.csparam code=63

* Supplies
Vdd supply 0 {vdd}
Rdd supply vdd 0.2
Vref reference 0 {vref}
Rref reference vref 10k
Ven enable 0 {vdd}
Ren enable en 1k

* Regulator
Xldo vdd 0 vref en vreg nbias ldo

* Tank
Xvco vreg 0 vctrl tp tn vco
Xcoil tp tn ct coil
Xbank tp tn vctrl vreg 0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 bank

* Divide-by-two and its load
Xdiv vreg 0 nbias tp tn ip in qp qn div2
XLip ip 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XLin in 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XLqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XLqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* Tuning voltage through the loop filter's last section
Vtune tune 0 0.5
XR3 tune vctrl 0 sky130_fd_pr__res_high_po w=1 l=15
XC3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Code bits from 1.8 V logic
Vt6 s6 0 0
Vt5 s5 0 0
Vt4 s4 0 0
Vt3 s3 0 0
Vt2 s2 0 0
Vt1 s1 0 0
Vt0 s0 0 0
Vb2 r2 0 0
Vb1 r1 0 0
Vb0 r0 0 0
Rt6 s6 t6 1k
Rt5 s5 t5 1k
Rt4 s4 t4 1k
Rt3 s3 t3 1k
Rt2 s2 t2 1k
Rt1 s1 t1 1k
Rt0 s0 t0 1k
Rb2 r2 b2 1k
Rb1 r1 b1 1k
Rb0 r0 b0 1k

* Kick and admittance probe
* Opposite 0.1 V steps through 8 fF put about 0.8 fC on each side of the tank, about
* 0.4 mV differential. The same path carries the AC probe, whose currents are saved.
Vkp kickp 0 dc 0 ac 0.5 pulse(0 0.1 50p 20p 20p 1)
Vkn kickn 0 dc 0 ac 0.5 180 pulse(0 -0.1 50p 20p 20p 1)
Rkp kickp kp 1k
Rkn kickn kn 1k
XCkp kp tp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCkn kn tn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
option klu
set wr_singlescale
set wr_vecnames

let level = code
let segments = floor(level / 8)
let binary = level - 8 * segments
let level = high * (segments gt 0)
alter vt6 dc = $&level
let level = high * (segments gt 1)
alter vt5 dc = $&level
let level = high * (segments gt 2)
alter vt4 dc = $&level
let level = high * (segments gt 3)
alter vt3 dc = $&level
let level = high * (segments gt 4)
alter vt2 dc = $&level
let level = high * (segments gt 5)
alter vt1 dc = $&level
let level = high * (segments gt 6)
alter vt0 dc = $&level
let level = high * floor(binary / 4)
alter vb2 dc = $&level
let level = high * (floor(binary / 2) - 2 * floor(binary / 4))
alter vb1 dc = $&level
let level = high * (binary - 2 * floor(binary / 2))
alter vb0 dc = $&level

* Core transconductance at the operating point
op
let gmn = @m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gdsn = @m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gdsp = @m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
wrdata startup_{$&code}_op.txt gmn gmp gdsn gdsp
destroy all

* Tank admittance around the band
ac lin 801 2.2g 3.8g
let vre = real(v(tp) - v(tn))
let vim = imag(v(tp) - v(tn))
let ire = real(i(vkn) - i(vkp)) / 2
let iim = imag(i(vkn) - i(vkp)) / 2
wrdata startup_{$&code}_ac.txt vre vim ire iim
destroy all

* Growth at 50 time steps a cycle, until the swing has settled: the peak of the
* last 1.5 ns and that of 2 to 3.5 ns before the end agree within 0.5 %, the
* peak 2.5 to 3 ns before the end within 4 %, and the swing is over 0.1 V. Up to
* 12 ns is always run, then 1.5 ns at a time, up to 30 ns. A pause adds a time
* point and moves the steps after it, so the first comes after the growth fit's
* peaks: code 63 at ss_m40 reaches 100 times its kick at 9.5 ns (run
* before_ss_m40).
save tp tn
let halt = 12e-9
stop when time > $&halt
tran 6p 30n 0 6p
let settled = 0
while halt lt 30e-9 and settled eq 0
  let now = time[length(time) - 1]
  let swing = abs(v(tp) - v(tn))
  let newest = vecmax(swing * (time ge (now - 1.5e-9)))
  let previous = vecmax(swing * (time ge (now - 3.5e-9)) * (time lt (now - 2e-9)))
  let oldest = vecmax(swing * (time ge (now - 3e-9)) * (time lt (now - 2.5e-9)))
  if newest gt 0.1 and abs(newest - previous) le 0.005 * newest and abs(oldest - newest) le 0.04 * newest
    let settled = 1
  else
    let halt = halt + 1.5e-9
    delete all
    if halt lt 30e-9
      stop when time > $&halt
    end
    resume
  end
end
delete all
let tank = v(tp) - v(tn)
wrdata startup_{$&code}_tran.txt tank
.endc
.end
