vco bench: oscillator band and gain over all 64 codes at vctrl 0.5 and 1.2 V
.csparam high={vdd}
* codes first to final; the command bench runs four such ranges side by side
.csparam first=0
.csparam final=63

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

* Kick of about 1.6 pC, which leaves the tank near its swing within a cycle
Ikick tp tn pulse(0 20m 10p 20p 20p 60p)

.control
option klu
set wr_singlescale
set wr_vecnames
save tp tn vdd#branch

* Each run starts from its own operating point, and the kick brings the swing
* near its final value in the first cycle. The first 1.5 ns, which hold the
* kick's own frequency transient, are not kept, and steps are 50 a cycle of the
* fastest code. A run stops once its swing has settled: the peak of its last
* 1.5 ns and that of 2 to 3.5 ns before the end agree within 0.5 %, and the peak
* 2 to 2.5 ns before the end within 4 %. The post script's windows end at the
* last whole half cycle, up to 0.5 ns before the end, so it then finds the swing
* settled and at least 2 ns of it to read. Up to 4 ns is always run, then 0.5 ns
* at a time, up to 30 ns. ngspice may log the first pause of a run as "Too many
* iterations without convergence". The run goes on unchanged.
* The mid-window gain at code 32 comes from the range that holds it.
foreach tune 0.5 1.2 0.75 0.95
  alter vtune dc = $tune
  let millivolts = 1000 * $tune
  let code = first
  let last = final
  if $tune > 0.6 and $tune < 1.0
    let code = 32
    let last = 32
    if first > 32 or final < 32
      let last = 31
    end
  end
  while code le last
    let segments = floor(code / 8)
    let binary = code - 8 * segments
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

    let halt = 4e-9
    stop when time > $&halt
    tran 6p 30n 1.5n 6p
    let settled = 0
    while halt lt 30e-9 and settled eq 0
      let now = time[length(time) - 1]
      let swing = abs(v(tp) - v(tn))
      let newest = vecmax(swing * (time ge (now - 1.5e-9)))
      let previous = vecmax(swing * (time ge (now - 3.5e-9)) * (time lt (now - 2e-9)))
      let oldest = vecmax(swing * (time ge (now - 2.5e-9)) * (time lt (now - 2e-9)))
      if abs(newest - previous) le 0.005 * newest and abs(oldest - newest) le 0.04 * newest
        let settled = 1
      else
        let halt = halt + 0.5e-9
        delete all
        if halt lt 30e-9
          stop when time > $&halt
        end
        resume
      end
    end
    delete all
    let tank = v(tp) - v(tn)
    let current = -i(vdd)
    wrdata vco_{$&code}_{$&millivolts}.txt tank current
    destroy all
    let code = code + 1
  end
end
.endc
.end
